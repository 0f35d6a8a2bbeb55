# DOLAC

DOLAC is the transmit clock IP of a 16 Gb/s half-rate serializer in IHP SG13G2. It is an integer-N charge-pump PLL
that multiplies a 500 MHz reference by 32 into a 16 GHz npn13G2 LC oscillator and divides that into 8 GHz I and Q
for the serializer. An amplitude loop of peak detectors, a replica and an OTA sets the oscillator's tail and holds
its swing, and a second varactor pair biased from a temperature-sloped node takes out the drift that the coil's
resistance leaves. Every block is a hand-written ngspice subcircuit on the kit's devices. SystemVerilog logic at
125 MHz starts the PLL, trims the amplitude set point, searches the band by frequency count and watches the lock,
and an edge-by-edge Python model, fitted from transistor benches at each corner, carries the loop through cold
start and temperature ramps. The drawn divider and the logic's OpenROAD flow are not built yet (see
`signoff/pending`).

```
ref 500M ──┬──────────────────────────────────────────► pfd ─up/dn─► cp ─vctrl─► lpf
           └► tspc4 (refdiv) ─clk 125M─► logic ─band, trim, hold─┐      │
                                                                 ▼      ▼
  coil (pi, Q 10) ══ tp/tn ══ vco (npn13G2 pair, 5-bit bank, varactors) ──► divq ─I─► obuf_i ─► serializer
            │            ▲ vtail                                            │   └─Q─► obuf_q ─► serializer
            └──────► aac ┘ (detectors, replica, trim, OTA, amp_lo/amp_hi)   I     Q ─► dummy div2
                                                                            ▼
                      div2 (8→4G) ► div2 (4→2G) ► cml2cmos ► tspc4 (fbdiv) ─fb 500M─► pfd
                                                                         └► tspc4 (countdiv) ─fbclk 125M─► logic
  bias: one rppd-set current mirrored to every block, a pump reference, vb_cml, vbvar, vpreset
```

## Results

The figures below come from the schematic, with estimated wire loads. Nothing is extracted yet. Unless a row
says otherwise, each comes from the sign-off run of `make test` on a clean clone of commit 33613af (`signoff run
signoff/dolac.toml`, tt, slow and fast as the specification defines them). There dolac ended SIGNOFF OPEN with
every failure on its pending list, and divq ended SIGNOFF FAIL because its pending list lacked the schematic item
of quadrature_drawn, which is now listed. The next commit cut the pump current to 94 uA at tt (xm4 of the pump from
7 to 5.5 um) and turned the idle branch off in hold. The rows marked "cp 5.5 um" come from benches run at each
corner after that change with `signoff sim` (the model bench through `make model-cases`). The whole of `.ci/run`
has not been run again on the final commit.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| band_low, GHz | at most 15.6 | 14.67 | 14.09 | 15.25 | met |
| band_high, GHz | at least 16.4 | 17.45 | 16.82 | 18.04 | met |
| band_overlap, % | at least 30 | 77.8 | 72.3 | 80.3 | met |
| drift, ppm/C (amplitude loop active) | at most 50 | 25.0 | 41.3 | 19.4 | met (stretch 25 missed at tt and slow) |
| drift_frozen, ppm/C (tail frozen at 27 C) | recorded | 28.8 | 40.0 | 32.3 | recorded |
| tank amplitude window, V a side (corner, -40, 125 C) | 0.28 to 0.39 | 0.320 to 0.343 | 0.289 to 0.314 | 0.362 to 0.377 | met |
| divider_fmax, GHz (0.3 V) | at least 18 | 28.75 | 18.5 | 40 (search top) | met |
| ramp_vctrl_min / max, V (model, cp 5.5 um) | 0.35 / 0.85 | 0.501 / 0.771 | 0.504 / 0.731 | 0.494 / 0.788 | met, no losses |
| loop bandwidth, MHz (model, cp 5.5 um) | 3 to 8 | 4.82 to 6.44 | 4.74 to 6.64 | 3.37 to 7.09 | met (8.54 at fast with the 7 um pump) |
| phase margin, deg (model, cp 5.5 um) | at least 55 | 61.6 | 60.9 | 60.5 | met |
| coldstart, us (model) | stretch, 30 | 35.8 | 35.8 | 35.8 | stretch missed |
| pump current spread -40 to 125 C, % (cp 5.5 um) | at most 10 | 2.2 | 4.3 | 0.5 | met |
| lock_typical and lock, settle ns (settling run, cp 5.5 um) | at most 1000 | 992 | 256 | 424 | met (tt and slow never settled with the 7 um pump) |
| step_agreement, % (cp 5.5 um) | at most 20 | 35.9 | 19.7 | 34.7 | missed at tt and fast, listed |
| lock_count (ten transistor cycles, cp 5.5 um) | right count | met | met | met | met |
| lock_correction (ten transistor cycles, cp 5.5 um) | right sign | missed | missed | missed | listed |
| power, mW (whole transistor deck in lock, cp 5.5 um) | at most 40, tt | 36.0 | 26.9 | 47.7 | met at tt |
| jitter, ps rms, estimate (cp 5.5 um) | at most 1.5, tt | 0.47 | | | met (estimate) |
| ref_spur, dBc (cp 5.5 um) | at most -40 | -55.6 | -57.0 | -58.1 | met |
| quadrature, deg, worst of 20 samples | at most 2.0, slow | | 3 samples fail, 2.97 | | missed on the schematic, listed |
| logic, failures of 18 cocotb cases (model fits, cp 5.5 um) | 0 | 0 | | | met |
| divider Vce / Vbc, V | 0.3 / 0.4 | 0.266 / 0.491 | 0.313 / 0.374 | 0.207 / 0.600 | missed at tt and fast, listed |
| flow rows | | | | | not built |

The lock rows are judged by the specification's two-run form, because the whole transistor deck takes about 8 CPU
seconds a simulated ns. The settling run has the transistor bias, pfd, cp and lpf around a stand-in for the
oscillator and dividers that is fitted at the corner. With the 7 um pump it held a 34.5 MHz limit cycle through the
pump's replica amplifier at tt and slow and never settled (`doc/notes/loop-pump-limit-cycle.rst`); with the 5.5 um
pump it settles at every corner, at tt only 8 ns inside the limit. The jitter figure is an
estimate from `.noise` at the oscillator's cycle points and its impulse sensitivity, with the pump, filter, varactor
bias and divider noise shaped by the loop. The loop figures it uses (pump current, filter, Kvco and the delay of the
chain and phase detector) are measured from the transistor blocks in the same run. `make whole` ran once at tt on
the blocks of the first loop and settled in 566 ns (`doc/design_review.rst`, section 5). Plots: `doc/lock.png`,
`doc/tuning.png` and `doc/phase_noise.png` come from the first loop's sign-off run and have not been redrawn.

## Set-up, sign-off run and tests

The project needs the `signoff` command of this machine (`signoff help`), ngspice 45, Icarus Verilog and the IHP
SG13G2 kit under `$PDK_ROOT`, with Python 3 and pip (numpy, scipy, matplotlib, pytest and cocotb, pinned in
`requirements.txt`). Set-up is two commands:

```
apt-get update && apt-get install -y make iverilog
make setup
```

The main job is the sign-off run. The tests are the unit tests (measurements, noise, edge model, netlist walker and the
logic's Icarus reset test) followed by the sign-off run of every configuration in `signoff/`, with the pending list printed at the end:

```
make signoff
make test
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make test` accepts and prints; `SIGNOFF FAIL` fails the tests and CI.
`make sim BENCH=tuning CORNER=tt` runs one bench while designing, `make whole` runs the whole transistor loop at tt
(about two hours of one core), `make quad200` the 200-sample quadrature statistics and `make model-cases`
the model fits in `tests/cases/` that the logic bench reads. `make plots` redraws the
plots of `doc/` from the last sign-off run.

## Layout

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a block |
| `rtl/` | the control logic in SystemVerilog |
| `top/` | the PLL netlist |
| `benches/` | bench scripts, and `aids/` with the behavioural stand-ins of the settling run |
| `dolac/` | ngspice runner with its worker pool, waveform measurements, netlist walker, oscillator harness, phase-noise arithmetic, the edge model and the CPU table |
| `tests/` | known-answer tests, the logic's reset test and cocotb bench (`logic/`), planted faults (`faults/`) and the model fits the logic bench reads (`cases/`, from `make model-cases`) |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, design notes, plots |
