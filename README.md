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

The figures below come from the schematic, with estimated wire loads. Nothing is extracted yet. Each comes from the
sign-off run of `.ci/run` on a clean clone of commit aadfb73 (`signoff run signoff/dolac.toml`, tt, slow and fast as
the specification defines them), where dolac and divq ended SIGNOFF OPEN with every failure on the pending list.
Rows marked "model" are figures of the edge model fitted from transistor benches in the same run; the others come
from transistor simulation.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| band_low, GHz | at most 15.6 | 14.67 | 14.09 | 15.26 | met |
| band_high, GHz | at least 16.4 | 17.45 | 16.82 | 18.04 | met |
| band_overlap, % | at least 30 | 77.9 | 72.2 | 80.5 | met |
| drift, ppm/C (amplitude loop active) | at most 50 | 25.7 | 41.6 | 19.5 | met (stretch 25 missed at tt and slow) |
| drift_frozen, ppm/C (tail frozen at 27 C) | recorded | 28.9 | 40.8 | 29.9 | recorded |
| tank amplitude window, V a side (corner, -40, 125 C) | 0.28 to 0.39 | 0.320 to 0.347 | 0.289 to 0.314 | 0.363 to 0.377 | met |
| divider_fmax, GHz (0.3 V) | at least 18 | 32.5 | 20.9 | 40 (search top) | met |
| ramp_vctrl_low / high, V (model) | 0.35 / 0.85 | 0.541 / 0.743 | 0.501 / 0.775 | 0.489 / 0.789 | met, no losses |
| loop bandwidth, MHz (model, every ramp point) | 3 to 8 | 5.03 to 6.41 | 4.11 to 6.38 | 3.32 to 7.07 | met |
| phase margin, deg (model) | at least 55 | 59.7 | 57.4 | 59.4 | met |
| coldstart, us (model) | stretch, 30 | 35.8 | 35.8 | 35.8 | stretch missed |
| pump current spread -40 to 125 C, % | at most 10 | 2.2 | 4.3 | 0.5 | met |
| pfd_overlap, ps | 150 to 250 | 198 | 239 | 160 | met |
| lock_typical and lock, settle ns (settling run) | at most 1000 | 188 | 582 | 459 | met |
| step_agreement, % | at most 20 | 25.0 | 32.0 | 35.2 | missed, listed |
| lock_count (ten transistor cycles) | right count | met | met | met | met |
| lock_correction (ten transistor cycles) | right sign | met | met | met | met |
| power, mW (whole transistor deck in lock) | at most 40, tt | 35.2 | | | met |
| jitter, ps rms, estimate | at most 1.5, tt | 0.47 | | | met (estimate) |
| ref_spur, dBc | at most -40 | -55.0 | -55.5 | -57.5 | met |
| quadrature, deg, worst of 20 samples | at most 2.0, slow | | 2.89 | | missed on the schematic, listed |
| logic, failures of 18 cocotb cases (model fits) | 0 | 0 | | | met |
| divider Vce / Vbc, V | 0.3 / 0.4 | 0.270 / 0.487 | 0.309 / 0.374 | 0.211 / 0.594 | missed at tt and fast, listed |
| divider LV stress, V | at most 1.32 | 1.331 | 1.237 | 1.381 | missed at tt and fast, listed |
| flow rows | | | | | not built |

The lock rows are judged by the specification's two-run form, because the whole transistor deck takes about 8 CPU
seconds a simulated ns. The settling run has the transistor bias, pfd, cp and lpf around a stand-in for the
oscillator and dividers that is fitted at the corner. The pump's replica amplifier takes vctrl through a 100 kohm
and 1 pF low-pass, which removed the limit cycle of the first loop (`doc/notes/loop-pump-limit-cycle.rst`). The
ten transistor cycles of lock_count and lock_correction start from a settled tank and amplitude loop and judge each
pulse by the charge it leaves on the filter, and tspc4 drives fb through three inverters on vdd, so that fb reaches
the detector with the full swing and the edge of the detector bench's clocks (`doc/notes/loop-lock-correction.rst`). The jitter figure is an
estimate from `.noise` at the oscillator's cycle points and its impulse sensitivity, with the pump, filter,
varactor bias and divider noise shaped by the loop, whose figures (pump current, filter, Kvco, chain and detector
delay) are measured from the transistor blocks in the same run. `make whole` ran once at tt on the blocks of the
first loop and settled in 566 ns (`doc/design_review.rst`, section 5). Plots: `doc/lock.png`, `doc/tuning.png` and
`doc/phase_noise.png` come from the first loop's sign-off run and have not been redrawn.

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

`make test` runs both configurations at once; `.ci/run` took 38.3 minutes on 8 cores for aadfb73 (sign-off spec
stage 29.3 minutes, faults 8.2), 41.6 minutes for 75bfb4e and 42.1 minutes for affbf2d, which gave the same
figures, and it prints the CPU minutes of every bench and corner at its end. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make test` accepts and prints; `SIGNOFF FAIL` fails the tests and CI.
`make sim BENCH=tuning CORNER=tt` runs one bench while designing, `make whole` runs the whole transistor loop at tt
(about two hours of one core), `make quad200` the 200-sample quadrature statistics, `make aac-start` the amplitude
loop's settling from enable at each corner and `make model-cases`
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
