# DOLAC

DOLAC is the transmit clock IP of a 16 Gb/s half-rate serializer in IHP SG13G2. It is an integer-N charge-pump PLL
that multiplies a 500 MHz reference by 32 into a 16 GHz npn13G2 LC oscillator and divides that into 8 GHz I and Q
for the serializer. An amplitude loop of peak detectors, a replica and an OTA sets the oscillator's tail and holds
its swing, and a second varactor pair biased from a temperature-sloped node takes out the drift that the coil's
resistance leaves. Every block is a hand-written ngspice subcircuit on the kit's devices. The control logic, the
edge model and the drawn divider are not built yet (see `signoff/pending`).

```
ref 500M ──┬──────────────────────────────────────────► pfd ─up/dn─► cp ─vctrl─► lpf
           └► tspc4 (refdiv) ─clk 125M─► logic (not built)              │
                                                                        ▼
  coil (pi, Q 10) ══ tp/tn ══ vco (npn13G2 pair, 5-bit bank, varactors) ──► divq ─I─► obuf_i ─► serializer
            │            ▲ vtail                                            │   └─Q─► obuf_q ─► serializer
            └──────► aac ┘ (detectors, replica, trim, OTA, amp_lo/amp_hi)   I     Q ─► dummy div2
                                                                            ▼
                      div2 (8→4G) ► div2 (4→2G) ► cml2cmos ► tspc4 (fbdiv) ─fb 500M─► pfd
                                                                         └► tspc4 (countdiv) ─fbclk 125M─► logic
  bias: one rppd-set current mirrored to every block, a pump reference, vb_cml, vbvar, vpreset
```

## Results

Every figure below comes from the schematic, with estimated wire loads, in the sign-off run of `make test` on
commit 25b9663 (`signoff run signoff/dolac.toml`, kind models, tt, slow and fast as the specification defines them).
Nothing is extracted yet. That run ended SIGNOFF FAIL because the pending list of that commit was out of date: the
four rows it missed at slow (divider_fmax, pump_range_high, lock_count, lock_correction) are now listed in
`signoff/pending`, and the quadrature row, which it met on the schematic, is no longer listed. Every other failure
was already pending, so the same figures give SIGNOFF OPEN with the present list; the whole of `.ci/run` has not
been run again since. It took 50 minutes on 8 cores, against the 30 minutes that CI aims at.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| band_low, GHz | at most 15.6 | 14.67 | 14.08 | 15.26 | met |
| band_high, GHz | at least 16.4 | 17.54 | 16.85 | 18.13 | met |
| band_overlap, % | at least 30 | 80.5 | 73.9 | 82.9 | met |
| drift, ppm/C (amplitude loop active) | at most 50 | 35.0 | 43.3 | 30.1 | met (stretch 25 missed) |
| drift_frozen, ppm/C (tail frozen at 27 C) | recorded | 38.3 | 46.1 | 29.9 | recorded |
| divider_fmax, GHz | at least 18 | 24.3 | 16.9 | 26.3 | missed at slow |
| lock_typical and lock, settle ns (settling run) | at most 1000 | 298 | 364 | 326 | met, two-run form |
| static phase offset, ps (settling run) | recorded | 11.4 | -0.4 | -2.9 | recorded |
| power, mW (whole transistor deck in lock) | at most 40, tt | 30.9 | 21.7 | 40.4 | met at tt |
| jitter, ps rms, estimate | at most 1.5, tt | 0.66 | | | met (estimate) |
| ref_spur, dBc | at most -40 | -59.7 | -59.2 | -59.3 | met |
| quadrature, deg, worst of 20 samples | at most 2.0, slow | | 1.57 | | schematic only, the row wants the drawn divider |
| step_agreement, ramp, loop dynamics | | | | | model not built |
| logic, flow | | | | | not built |

The lock rows are judged by the specification's two-run form, because the whole transistor deck takes about 8 CPU
seconds a simulated ns (20 ns of it took 123 s at tt). The settling run has the transistor bias, pfd, cp and lpf
around a stand-in for the oscillator and dividers that is fitted at the corner to the transistor oscillator's
curve, its vctrl capacitance and the chain delay. The second run is ten reference cycles of the whole transistor
deck started in lock: at tt and fast it shows one fb edge a reference edge, 32 tank cycles each and pump corrections
of the right sign; at slow the feedback chain miscounts, which is open. The jitter figure is an estimate from
`.noise` at the oscillator's cycle points and its impulse sensitivity, with the pump, filter, varactor bias and
divider noise shaped by the loop; it is not the jitter of a noiseless run. Plots: `doc/lock.png` (settling run,
tt), `doc/tuning.png` and `doc/phase_noise.png` (this run, tt).

## Set-up, sign-off run and tests

The project needs the `signoff` command of this machine (`signoff help`), ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT`, with Python 3 and pip. Set-up is two commands:

```
apt-get update && apt-get install -y make
make setup
```

The main job is the sign-off run. The tests are the unit tests of the measurement and noise code followed by the
sign-off run of every configuration in `signoff/`, with the pending list printed at the end:

```
make signoff
make test
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make test` accepts and prints; `SIGNOFF FAIL` fails the tests and CI.
`make sim BENCH=tuning CORNER=tt` runs one bench while designing, `make whole` runs the whole transistor loop at tt
(about two hours of one core) and `make quad200` the 200-sample quadrature statistics. `make plots` redraws the
plots of `doc/` from the last sign-off run.

## Layout

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a block |
| `top/` | the PLL netlist |
| `benches/` | bench scripts, and `aids/` with the behavioural stand-ins of the settling run |
| `dolac/` | ngspice runner, waveform measurements, oscillator harness, phase-noise arithmetic |
| `tests/` | known-answer tests, with `cases/` |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, design notes, plots |
