# DOLAC

DOLAC is the transmit clock IP of a 16 Gb/s half-rate serializer in IHP SG13G2. It is an integer-N charge-pump PLL
that multiplies a 500 MHz reference by 32 into a 16 GHz npn13G2 LC oscillator and divides that into 8 GHz I and Q
for the serializer. An amplitude loop of peak detectors, a replica and an OTA sets the oscillator's tail and holds
its swing, and a second varactor pair biased from a temperature-sloped node takes out the drift that the coil's
resistance leaves. A DC-coupled detector on the tank tells the logic whether the amplitude lies above a
temperature-flat target (amp_set), and the logic trims the set point against process by a 4-bit search on it.
Every CML tail copies a bandgap current over rppd, so the divider swings hold over process, supply and temperature,
and each TSPC divider regulates its own stage rail below the oxide limit. Every block is a hand-written ngspice
subcircuit on the kit's devices. SystemVerilog logic at 125 MHz starts the PLL, trims the amplitude set point,
searches the band by frequency count, watches the lock by count and by a phase window on the detector's pulses,
and drops it when the reference stops. An edge-by-edge Python model, fitted from transistor benches at each corner
with the pump's whole node, carries the loop through cold start and temperature ramps. The quadrature divider, the
divide-by-2 stages, the output buffers and the bias block are drawn by klayout.db scripts, pass the kit's DRC and
LVS, and every bench simulates their extractions. The logic is routed by the kit's stock OpenROAD flow.

```
ref 500M ──┬──────────────────────────────────────────► pfd ─up/dn─► cp ─vctrl─► lpf
           └► tspc4 (refdiv) ─clk 125M─► logic ─band, trim, hold─┐      │
                                                                 ▼      ▼
  coil (pi, Q 10) ══ tp/tn ══ vco (npn13G2 pair, 5-bit bank, varactors) ──► divq ─I─► obuf_i ─► serializer
            │            ▲ vtail                                            │   └─Q─► obuf_q ─► serializer
            └──────► aac ┘ (detectors, replica, OTA, amp_set, amp flags)     I     Q ─► dummy div2
                                                                            ▼
                      div2 (8→4G) ► div2 (4→2G) ► cml2cmos ► tspc4 (fbdiv) ─fb 500M─► pfd
                                                                         └► tspc4 (countdiv) ─fbclk 125M─► logic
  bias: an rppd-set current and a bandgap current (pump reference, vb_cml), vbvar, vpreset
  tspc4: two toggle stages on a regulated local rail, output buffer on vdd
  pwin: watches up and dn and gives the logic phase_wide when the phase leaves a window of about 500 ps
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 6579c69 (`signoff run
signoff/dolac.toml` and `signoff/divq.toml`, tt, slow and fast as the specification defines them), where dolac and
divq ended SIGNOFF OPEN with every failure on the pending list. Every bench simulates the drawn quadrature divider
from its capacitance-only extraction, and every other block from its schematic with estimated wire loads. Rows
marked "model" are figures of the edge model fitted from transistor benches in the same run; the others come from
transistor simulation.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| band_low, GHz | at most 15.6 | 14.61 | 14.02 | 15.20 | met |
| band_high, GHz | at least 16.4 | 17.35 | 16.72 | 17.95 | met |
| band_overlap, % | at least 30 | 77.7 | 72.4 | 80.4 | met |
| drift, ppm/C (amplitude loop active) | at most 50 | 27.0 | 42.3 | 19.9 | met (stretch 25 missed at tt and slow) |
| drift_frozen, ppm/C (tail frozen at 27 C) | recorded | 29.8 | 42.5 | 28.0 | recorded |
| tank amplitude at the kept trim code, V a side (corner, -40, 125 C) | 0.28 to 0.39 | 0.330 to 0.356 | 0.328 to 0.335 | 0.334 to 0.335 | met |
| kept trim code (corner, -40, 125 C) | | 7, 7, 9 | 7, 5, 7 | 10, 10, 10 | amp_set search |
| divider_fmax, GHz (0.3 V), extracted divq | at least 18 | 25.38 | 19.00 | 31.38 | met |
| ramp_vctrl_low / high, V (model) | 0.35 / 0.85 | 0.501 / 0.752 | 0.495 / 0.780 | 0.490 / 0.783 | met, no losses |
| loop bandwidth, MHz (model, every ramp point, pump branch carried) | 3 to 8 | 4.65 to 6.19 | 3.57 to 6.20 | 3.32 to 6.37 | met |
| phase margin, deg (model) | at least 55 | 60.2 | 58.8 | 59.2 | met |
| coldstart, us (model) | stretch, 30 | 38.9 | 39.9 | 38.9 | stretch missed |
| pump current spread -40 to 125 C, % | at most 10 | 2.2 | 4.3 | 0.4 | met |
| pfd_overlap, ps | 150 to 250 | 198 | 239 | 160 | met |
| lock_typical and lock, settle ns (settling run) | at most 1000 | 407 | 341 | 397 | met |
| step_agreement, % | at most 20 | 10.2 | 10.1 | 11.3 | met |
| lock_count (ten transistor cycles) | right count | met | met | met | met |
| lock_correction (ten transistor cycles) | right sign | met | met | met | met |
| power, mW (whole transistor deck in lock) | at most 40, tt | 33.2 | 28.9 | 40.0 | met (row at tt only) |
| jitter, ps rms, estimate | at most 1.5, tt | 0.47 | | | met (estimate) |
| ref_spur, dBc | at most -40 | -56.1 | -56.4 | -58.3 | met |
| quadrature, deg, worst of 20 samples, extracted divq | at most 2.0, slow | | 1.40 | | met |
| quadrature_drawn, deg, worst of 20 samples, divq alone, extracted | at most 2.0, slow | | 1.41 | | met on the extraction, listed: its testbench loads are not drawn |
| divq DRC errors / LVS | 0 / match | 0 / match | | | met (73 devices, 15,129 um2) |
| logic, failures of 22 cocotb cases (model fits) | 0 | 0 | | | met, stuck_hold a listed miss |
| divider Vce / Vbc, V | 0.3 / 0.4 | 0.446 / 0.328 | 0.406 / 0.288 | 0.480 / 0.351 | met |
| divider LV stress, V (corner, -40, 125 C) | at most 1.32 | 1.240 to 1.255 | 1.281 to 1.289 | 1.296 to 1.309 | met |
| flow rows | | | | | not built |

The lock rows are judged by the specification's two-run form, because the whole transistor deck takes about 8 CPU
seconds a simulated ns. The settling run has the transistor bias, pfd, cp and lpf around a stand-in for the
oscillator and dividers that is fitted at the corner, stepped at most 10 ps (`doc/notes/loop-settling-200ns.rst`).
The pump's replica amplifier takes vctrl through a 400 kohm and 0.25 pF low-pass, which removed the limit cycle of
the first loop (`doc/notes/loop-pump-limit-cycle.rst`). The edge model and its loop arithmetic carry that branch,
fitted from the idle pump's admittance over the loop band, take Icp from the detector's charge per skew and the
static offset from a table of zero-charge skews measured on the settling run's own filter node
(`doc/notes/model-pump-node.rst`, `doc/notes/loop-step-agreement.rst`). The ten transistor cycles of lock_count and
lock_correction start from a settled tank and amplitude loop and judge each pulse by the charge it leaves on the
filter, and tspc4 drives fb through three inverters on vdd, so that fb reaches the detector with the full swing
(`doc/notes/loop-lock-correction.rst`). The power row is judged at tt; the fast corner's 40.0 mW is printed for the
record. The cocotb case stuck_hold is a listed miss: with these fits the band held at vpreset sits 50 ppm from the
target, and the count-difference detector needs about 320 us to set lol where the case waits 100 us
(`signoff/pending`). The jitter figure is an estimate from `.noise` at the oscillator's cycle points and its impulse
sensitivity, with the pump, filter, varactor bias and divider noise shaped by the loop, whose figures (pump
current, filter and pump branch, Kvco, chain and detector delay) are measured from the transistor blocks in the same
run. `make whole` ran once at tt on the blocks of the first loop and settled in 566 ns (`doc/design_review.rst`,
section 5). Plots: `doc/lock.png`, `doc/tuning.png` and `doc/phase_noise.png` come from the first loop's sign-off
run and have not been redrawn.

The quadrature divider is drawn by `layout/divq.py`, which places the kit's PCells at written coordinates and wires
them by hand, with the two latches mirrored about one axis and the I and Q paths alike. Each hold pair is two half
pairs on their own emitter nodes, so that the extraction keeps the kit's per-instance HBT mismatch draws apart, and
div2 carries the wire estimates of the drawn Q dummy. `doc/divq_layout.png` is drawn by `layout/png.py`
(`make layout-png`). The row quadrature_drawn is met on the extraction but stays listed, because its testbench loads
divq with div2 and obuf and feeds it from the bias block, which are not drawn. The schematic against the
extraction, the matching runs and the 200-sample statistics are in `doc/design_review.rst`, section 8.

## Set-up, sign-off run and tests

The project needs the `signoff` command of this machine (`signoff help`), ngspice 45, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module (`$PYTHON_EXE`), with Python 3 and pip (numpy, scipy, matplotlib, pytest and cocotb, pinned in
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

`make test` draws the divider (`make layout`) and runs both configurations at once; `.ci/run` took 26.9 minutes on 8
cores for 6579c69 (sign-off spec stage 21.5 minutes, faults 5.1, 159.8 CPU minutes of ngspice in dolac and 4.7 in
divq), and it prints the CPU minutes of every bench and corner at its end. A second run on 3dab5b9, which adds the
records, gave the same figure for every row in 27.0 minutes. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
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
| `layout/` | the klayout.db script of the drawn divider (`make layout` writes `build/gds/divq.gds`) and its plot |
| `doc/` | design review, design notes, plots |
