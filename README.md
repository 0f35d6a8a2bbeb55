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

The table below comes from the sign-off run of `.ci/run` on a clean clone of commit a2a6cd2 (`signoff run
signoff/dolac.toml` and `signoff/divq.toml`, tt, slow and fast as the specification defines them), where divq ended
SIGNOFF PASS and dolac SIGNOFF FAIL, because two benches stopped; the commits after it fix both (below). It is the table of the datasheet
(`doc/datasheet.rst`, section 6), written by `doc/results.py` from that run. Every bench simulates the drawn divq,
div2, obuf and bias from their capacitance-only extractions and the other blocks from their schematics; the source
column names the bench and says which blocks were extracted, and "model" marks figures of the edge model fitted
from transistor benches in the same run. Where a row holds at several temperatures or mismatch samples of a corner,
the worst is given.

In that run the tuning bench stopped at slow, because one anchor run took no first time step from its varactor
gate presets, so its rows have no slow figure, and divider_count_ends and divider_lv_stress_ends failed at tt and
-40 C on a tspc4 rail setpoint of 1.97 vref. d558f55 runs such an oscillator run again without those presets and
puts the setpoint back at 2.02 vref. Its design runs give, at slow, band_low 14.01 GHz, band_high 16.69 GHz,
band_overlap 71.8 %, varactor_stress 1.265 V and switch_stress 1.145 V, at tt and -40 C a division by 32 with
1.255 V, and at fast divider_fmax 31.0 GHz, where the table's 27.63 GHz comes from the withdrawn setpoint.
Placing pwin in the settling run as its input gates only (30218b9) cut that run from about 730 to 300 CPU s at
tt and slow with every lock row met, but at fast its operating point failed, with the self-heating of the drawn
bias block's HBT reading NaN, so it was withdrawn (69071ef).

| row | limit | tt | slow | fast | source | state |
|---|---|---|---|---|---|---|
| band_low, GHz | at most 15.6 |  |  |  | tuning: schematic, with bias and divq extracted | not measured |
| band_high, GHz | at least 16.4 |  |  |  | tuning: schematic, with bias and divq extracted | not measured |
| band_overlap, % | at least 30 |  |  |  | tuning: schematic, with bias and divq extracted | not measured |
| drift, ppm/C | at most 50 | 28.45 | 47.90 | 23.05 | drift: schematic, with bias and divq extracted | met |
| drift_stretch, ppm/C | at most 25 | 28.45 | 47.90 | 23.05 | drift: schematic, with bias and divq extracted | stretch missed |
| drift_frozen, ppm/C | recorded | 31.88 | 50.57 | 26.46 | drift: schematic, with bias and divq extracted | recorded |
| divider_fmax, GHz | at least 18 | 25 | 18.25 | 27.62 | divchain: schematic, with bias, div2, divq and obuf extracted | met |
| lock_typical, ns | at most 1000 | 395.9 |  |  | loop: settling run, schematic bias, pfd, cp and lpf around a stand-in fitted at the corner | met |
| lock, ns | at most 1000 | 395.9 | 389.2 | 358.5 | loop: settling run, schematic bias, pfd, cp and lpf around a stand-in fitted at the corner | met |
| step_agreement, % | at most 20 | 9.307 | 11.22 | 5.947 | loop: model against the settling run, schematic bias, pfd, cp and lpf around a stand-in fitted at the corner | met |
| ramp_vctrl_low, V | at least 0.35 | 0.5356 | 0.4896 | 0.4854 | model: model | met |
| ramp_vctrl_high, V | at most 0.85 | 0.7744 | 0.7309 | 0.7865 | model: model | met |
| ramp_held | at most 0 | 0 | 0 | 0 | model: model | met |
| loop_bandwidth, MHz | 3 to 8 | 4.201 | 3.823 | 3.169 | model: model | met |
| loop_phase_margin, deg | at least 55 | 59.61 | 58.45 | 58.99 | model: model | met |
| coldstart, us | at most 30 | 38.87 | 39.90 | 38.87 | model: model | stretch missed |
| jitter, ps | at most 1.5 | 0.4431 |  |  | jitter: schematic, with bias, div2, divq and obuf extracted (estimate from .noise and impulse sensitivity) | met |
| ref_spur, dBc | at most -40 | -56.46 | -55.77 | -54.77 | spur: schematic, with bias and divq extracted | met |
| quadrature, deg | at most 2 |  | 1.350 |  | quad: schematic, with bias, div2, divq and obuf extracted | met |
| power, mW | at most 40 | 34.26 |  |  | loop: schematic, with bias, div2, divq and obuf extracted (ten cycles of the whole transistor deck) | met |
| logic_failures | at most 0 | 0 |  |  | logic: model (cocotb around the edge model) | met |
| logic_cases | at least 10 | 22 |  |  | logic: model (cocotb around the edge model) | met |
| flow_setup_slack, ns | at least 0 | 0.3000 |  |  | flow: routed layout | met |
| flow_hold_slack, ns | at least 0 | 0.1068 |  |  | flow: routed layout | met |
| flow_drc | at most 0 | 2 |  |  | flow: routed layout | missed, listed |
| flow_lvs | at most 0 | 0 |  |  | flow: routed layout | met |
| logic_power, mW | recorded | 3.672 |  |  | flow: routed layout | recorded |
| loop_bandwidth_low, MHz | at least 3 | 4.201 | 3.823 | 3.169 | model: model | met |
| loop_bandwidth_high, MHz | at most 8 | 6.473 | 6.277 | 6.821 | model: model | met |
| trim_cold_to_hot | at least 1 | 1 | 1 | 1 | aac: schematic, with bias and divq extracted | met |
| trim_hot_to_cold | at least 1 | 1 | 1 | 1 | aac: schematic, with bias and divq extracted | met |
| detector_emitter, V | at least 0.2 | 0.3403 | 0.2846 | 0.3935 | aac: schematic, with bias and divq extracted | met |
| replica_emitter, V | at least 0.2 | 0.3613 | 0.3095 | 0.4068 | aac: schematic, with bias and divq extracted | met |
| amplitude_window_low, V | at least 0.28 | 0.3117 | 0.3114 | 0.3217 | aac: schematic, with bias and divq extracted | met |
| amplitude_window_high, V | at most 0.39 | 0.3279 | 0.3329 | 0.3276 | aac: schematic, with bias and divq extracted | met |
| amplitude_flags_clear | at least 1 | 1 | 1 | 1 | aac: schematic, with bias and divq extracted | met |
| amp_hi_below_ceiling, V | at least 0 | 0.0333 | 0.0386 | 0.0036 | aac: schematic, with bias and divq extracted | met |
| aac_power, mW | at most 1 | 0.5256 | 0.4175 | 0.7054 | aac: schematic, with bias and divq extracted | met |
| varactor_stress, V | at most 1.32 |  |  |  | tuning: schematic, with bias and divq extracted | not measured |
| switch_stress, V | at most 1.32 |  |  |  | tuning: schematic, with bias and divq extracted | not measured |
| varactor_stress_ends, V | at most 1.32 | 1.231 | 1.257 | 1.252 | stress: schematic, with bias and divq extracted | met |
| switch_stress_ends, V | at most 1.32 | 1.172 | 1.120 | 1.230 | stress: schematic, with bias and divq extracted | met |
| lv_stress_ends, V | at most 1.32 | 1.231 | 1.257 | 1.279 | stress: schematic, with bias and divq extracted | met |
| divider_lv_stress, V | at most 1.32 | 1.251 | 1.221 | 1.309 | divchain: schematic, with bias, div2, divq and obuf extracted | met |
| divider_lv_stress_ends, V | at most 1.32 |  |  |  | divlevels: schematic, with bias, div2, divq and obuf extracted | not measured |
| divider_count_ends | at least 1 |  |  |  | divlevels: schematic, with bias, div2, divq and obuf extracted | not measured |
| divider_fmax_window_low, GHz | at least 18 | 25.50 | 18.75 | 27.62 | divchain: schematic, with bias, div2, divq and obuf extracted | met |
| pump_current_flat, % | at most 10 | 2.172 | 4.257 | 0.4465 | pump: schematic, with bias extracted | met |
| hold_error, mV | at most 5 | 0.5361 | 3.406 | 2.716 | spur: schematic, with bias and divq extracted | met |
| pfd_overlap, ps | 150 to 250 | 197.3 | 237.4 | 159.3 | spur: schematic, with bias and divq extracted | met |
| phase_window, ps | 300 to 800 | 481.3 | 540.9 | 389.1 | spur: schematic, with bias and divq extracted | met |
| phase_window_early, ps | 300 to 800 | 478.7 | 579.1 | 410.9 | spur: schematic, with bias and divq extracted | met |
| phase_window_locked | at most 0 | 0 | 0 | 0 | spur: schematic, with bias and divq extracted | met |
| phase_window_late | at least 1 | 1 | 1 | 1 | spur: schematic, with bias and divq extracted | met |
| pump_range_low, % | -5 to 5 | 0.0669 | 0.2699 | 0.0467 | spur: schematic, with bias and divq extracted | met |
| pump_range_high, % | -5 to 5 | -0.0682 | -1.259 | -0.0336 | spur: schematic, with bias and divq extracted | met |
| divider_vce, V | at least 0.3 | 0.4473 | 0.4151 | 0.4761 | divchain: schematic, with bias, div2, divq and obuf extracted | met |
| divider_vbc, V | at most 0.4 | 0.3312 | 0.2849 | 0.3589 | divchain: schematic, with bias, div2, divq and obuf extracted | met |
| converter_duty, % | 45 to 55 | 50.87 | 47.83 | 50.92 | divchain: schematic, with bias, div2, divq and obuf extracted | met |
| lock_count | at least 1 | 1 | 1 | 1 | loop: schematic, with bias, div2, divq and obuf extracted (ten cycles of the whole transistor deck) | met |
| lock_correction | at least 1 | 1 | 1 | 1 | loop: schematic, with bias, div2, divq and obuf extracted (ten cycles of the whole transistor deck) | met |
| total_power_mw (goal) | at most 40 | 37.94 |  |  | sum of power and logic_power | met |
| quadrature_drawn, deg | at most 2 |  | 1.352 |  | quad: extracted bias, div2, divq and obuf | met |

The rows loop_bandwidth_lock and loop_phase_margin_lock, the edge model's open loop at the corner's lock point
from the gain bench (`benches/gain.py`), came after that run. Its design runs of 7716eae (schematic, with the drawn
blocks extracted) give 5.62, 4.08 and 7.45 MHz and 62.7, 65.0 and 59.4 deg at tt, slow and fast, and the pump
mirror fault is aimed at the first of them.

The lock rows are judged by the specification's two-run form, because the whole transistor deck takes about 8 CPU
seconds a simulated ns. The settling run has the transistor bias, pfd, pwin, cp and lpf around a stand-in for the
oscillator and dividers that is fitted at the corner (`doc/notes/loop-settling-200ns.rst`), and ten reference
cycles of the whole transistor deck, started in lock, give lock_count, lock_correction and the power. The jitter
figure is an estimate from `.noise` at the oscillator's cycle points and its impulse sensitivity, with the pump,
filter, varactor bias and divider noise shaped by the loop. Every oscillator bench runs at the trim code that the
start-up search on amp_set keeps at its corner and temperature, except quad, which runs its mismatch samples at
code 8 (`signoff/pending`). The logic locks by count and by the phase window that pwin reads from up and dn, so a
held pump 50 ppm off sets lol within about 1 us (`doc/notes/logic-stuck-hold.rst`, `doc/notes/pwin-window.rst`).
The amplitude loop filters vtail once a timer from en has run out, which took the tail path of the free-running
phase noise from -95.6 to about -114 dBc/Hz (`doc/notes/aac-tail-filter.rst`). The logic is routed by the stock
OpenROAD flow (`flow/run.sh`): its slack is met at the slow and fast Liberty with a 5 % derate and LVS matches, but
the kit's deck finds two global density markers on the block (`doc/notes/flow-logic.rst`). The crossings of the
specification's ranges run outside CI (`make crossings`, `doc/notes/corners-crossings.rst`). Plots: `doc/tuning.png`,
`doc/lock.png`, `doc/phase_noise.png` and the layouts, each redrawn from the run above (`make plots`).

## Set-up, sign-off run and tests

The project needs the `signoff` command of this machine (`signoff help`), ngspice 45, Icarus Verilog, OpenROAD,
Yosys with its built-in read_slang and KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT` and a Python with the klayout module (`$PYTHON_EXE`), with Python 3 and pip (numpy, scipy,
matplotlib, pytest and cocotb, pinned in `requirements.txt`). Set-up is two commands:

```
apt-get update && apt-get install -y make iverilog
make setup
```

The main job is the sign-off run. The tests are the unit tests (measurements, noise, edge model, netlist walker,
flow reports and the logic's Icarus reset test) followed by the sign-off run of every configuration in `signoff/`,
with the pending list printed at the end:

```
make signoff
make test
```

`make test` draws the four analog blocks (`make layout`) and runs both configurations at once. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `make test` accepts and prints; `SIGNOFF FAIL` fails the tests and CI. `.ci/run` on a clean
clone of a2a6cd2 took 59 minutes on 8 cores (spec stage 45.9 minutes, faults 12.8) with 323.8 CPU minutes of
ngspice and the flow in dolac and 10.7 in divq, and a clean-clone run of 10065f1 on a slower machine took 1 h 52 min
and 730 CPU minutes. Since then the settling run places pwin as its input gates, the pump mirror fault reruns the
short gain bench instead of the model bench, and the divchain window search starts nearer its answer
(`doc/notes/ci-run-time.rst`). No clean-clone run has been made on those commits yet, and from the design runs the
total stays near 290 CPU minutes, over the aim of 45 minutes and 200 CPU minutes. `.ci/run` prints the time of each
stage, and `make test` prints the CPU minutes of every bench and corner, the fault reruns included, and the wall time
of each sign-off check.

`make sim BENCH=tuning CORNER=tt` runs one bench while designing, `make flow` the logic's flow outside sign-off,
`make crossings BENCH=pump` one bench at the four crossings of the specification's ranges, `make whole` the whole
transistor loop at tt (about two hours of one core), `make quad200` the 200-sample quadrature statistics,
`make aac-start` the amplitude loop's settling from enable, `make drift-compensation` the drift with the
compensation varactors' channel held, and `make model-cases` the model fits in `tests/cases/` that the logic bench
reads. `make plots RUN='sign-off run of X'` redraws the plots and the results table of `doc/` from the sign-off run
in `build/signoff`.

## Layout

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a block |
| `rtl/` | the control logic in SystemVerilog |
| `top/` | the PLL netlist |
| `benches/` | bench scripts, and `aids/` with the behavioural stand-ins of the settling run |
| `dolac/` | ngspice runner with its worker pool, waveform measurements, netlist walker, oscillator harness, phase-noise arithmetic, the edge model, the crossings and the CPU table |
| `tests/` | known-answer tests, the logic's reset test and cocotb bench (`logic/`), planted faults (`faults/`) and the model fits the logic bench reads (`cases/`, from `make model-cases`) |
| `signoff/` | the configurations, the locked limits and `pending` |
| `layout/` | the klayout.db scripts of divq, div2, obuf and bias (`make layout` writes `build/gds/`) and the plots of them and of the routed logic |
| `flow/` | the stock OpenROAD flow of the logic: configuration, constraints, fill and one run script |
| `doc/` | the datasheet (`datasheet.rst`, with `results.rst` from `doc/results.py`), design review, design notes, plots |
