#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py  edge model and lock runs of the PLL at one corner
# ----------------------------------------------------------------------------
"""Usage: pll.py model
       pll.py loop
       pll.py whole [--stop-ns N]
       pll.py timing [--stop-ns N]

model   measures the blocks at the corner (pump, detector, filter, oscillator
        curves at five temperatures, held vctrl, amplitude flags, feedback chain),
        writes the fit to model_fit.txt and runs the edge model: cold start, band
        searches at -40 and 125 C with temperature ramps for three targets, and
        the loop's bandwidth and phase margin at every operating point.
loop    goes on from the same measurements to the specification's two runs: the
        settling run (transistor bias, pfd, cp and lpf around a stand-in for the
        oscillator and dividers fitted at the corner, reference 200 ps late) with
        the edge model's phase errors beside it, and ten reference cycles of the
        whole transistor deck started in lock.
whole   runs the whole transistor deck from the held vctrl for stop-ns (a make
        target: about 8 CPU seconds a simulated ns at tt).
timing  runs the first stop-ns of the whole deck and prints its CPU time.
"""

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, model, noise, oscillator, spice  # noqa: E402
from dolac.blocks import (  # noqa: E402
    DETECTOR_AVERAGE, DETECTOR_STEP, F_REF, LOGIC_INPUT, MODEL_DWELL, MODEL_SETTLE, SUPPLIES,
    SWEEP_TEMPS, TOP, TRAN_OPTIONS, bias, chain_delay, charge_nodes, curve_run, detector_run,
    filter_ac, held_sweep, held_vctrl, mean_over, overlap, pump_node, pump_sweep, sweep_values, tag,
    temperature_sweep, time_average, top_wire, volts_tag)

ROOT = spice.ROOT
AIDS = ROOT / "benches" / "aids" / "behavioural.spice"

F_TARGET         = 16e9
RATIO            = 32
REF_LATE         = 200e-12
LOCK_NUDGE       = 20e-12     # reference late in the transistor cycles
LOCK_CYCLES      = 10
RELAXED_EDGE     = 6
JUDGED_ERROR     = 3e-12      # least distance from the zero-charge skew that is judged
PULSE_WINDOWS    = ((-0.8e-9, -0.2e-9), (0.6e-9, 1.0e-9))   # about a ref edge, clear of the pulses
LOCK_START_STOP  = (3.6e-9, 6e-9)
TANK_Q           = 10         # the coil's Q, which sets the tank start from a preset
PUMP_NODES       = ("xcp.idle", "xcp.vcf")
JUMP_START       = 0.2e-9     # the tank's start-up before vctrl's jump is read
JUMP_SPAN        = 0.15e-9    # each side of the first fb edge, before its dn current acts
WHOLE_TANK_IC    = 0.3        # V a side, the preset of the whole run
LOAD_SERIALIZER  = "60f"
SETTLE_TOLERANCE = 5e-12
FINAL_WINDOW     = 100e-9
SETTLE_STOP      = 1.5e-6
SETTLE_STEP      = 10e-12     # largest step; at 50 ps the pfd's reset delay jumped by 6 ps
FIRST_FB         = 0.5e-9     # first fb edge of the settling run
WHOLE_STEP       = 2e-12
LOCK_STEP        = oscillator.STEP
MODEL_TEMPERATURES = (-40, 0, 40, 85, 125)
CURVE_POINTS     = (0.2, 0.35, 0.6, 0.85, 1.0)

# oscillator runs of the model
BANK_BANDS       = (0, 31)
BANK_POINTS      = (0.2, 0.6, 1.0)
TRIM_CODES       = (0, 15)

# block sweeps of the model
PUMP_TEMPS       = (-40, 0, 27, 40, 85, 125)
FLAG_SWEEP       = (0.3, 1.2, 0.01)     # the top follows the corner's vdd
PULSE_POINTS     = (0.35, 0.6, 0.85)
PULSE_SKEWS      = (-5e-12, 5e-12)
PULSE_CYCLES     = 5
HOLD_RESISTOR    = "10meg"    # holds the filter node at DC only

# edge model runs
TARGETS          = (15.6e9, 16.0e9, 16.4e9)
RAMP_ENDS        = (-40.0, 125.0)
RAMP_LEG         = 40e-6
BW_LIMITS        = (3e6, 8e6)
MODEL_WORKERS    = 8


# ============================================================================
# Trim and band, as the logic's TRIM and SEARCH states choose them
# ============================================================================

def pick_band(vctrl: float, trim: int) -> tuple[int, float]:
    """Binary search on the band at vctrl, then the nearer of the two neighbours."""
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = oscillator.frequency(band, vctrl, trim)
        return cache[band]

    rising = frequency(31) > frequency(0)
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        above = frequency(middle) > F_TARGET
        if above == rising:
            high = middle
        else:
            low = middle
    band = min((low, high), key=lambda code: abs(frequency(code) - F_TARGET))
    return band, frequency(band)


# ============================================================================
# Block measurements for the edge model
# ============================================================================

def tail_constant(time, vtail, final, start, stop) -> float:
    """Time for vtail to close 1 - 1/e of its distance from final after start.

    vtail carries ripple at twice the tank frequency, so it is averaged over 64 ps
    (two ripple periods) first.
    """
    step = 8e-12
    grid = np.arange(start, stop, step)
    values = np.convolve(np.interp(grid, time, vtail), np.ones(8) / 8, mode="valid")
    distance = np.abs(values - final)
    if distance[0] <= 0:
        raise spice.SpiceError("vtail starts at its final value, no settling to time")
    below = np.nonzero(distance < distance[0] / math.e)[0]
    if below.size == 0:
        raise spice.SpiceError("vtail does not settle within its run")
    return float(below[0] * step)


def flag_sweep(corner_=None) -> dict:
    """vtail at which amp_lo clears and amp_hi sets, over temperature, tank at rest."""
    corner_ = corner_ or spice.corner()
    low, high, step = FLAG_SWEEP
    high = round(corner_.vdd / step) * step
    volts = sweep_values(low, high, step)
    body = f"""
Vvdd   vdd 0 {{vdd}}
Vvcc   vcc 0 {{vcc}}
Ven    en 0 {{vdd}}
Vt3    trim3 0 {{vdd}}
Vtail  vtail 0 0.8
xbias  en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
xcpin  ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xaac   vcc vcc 0 0 0 trim3 en vtail amp_lo amp_hi amp_set ib_aac vcc vdd 0 aac
"""
    temps, rows = temperature_sweep("model_flags", body, f"Vtail {low} {high} {step}",
                                    SWEEP_TEMPS, ["v(amp_lo)", "v(amp_hi)"], corner_)
    half = (corner_ or spice.corner()).vdd / 2
    low_flag, high_flag = rows["v(amp_lo)"], rows["v(amp_hi)"]
    lows, highs = [], []
    for lo_row, hi_row in zip(low_flag, high_flag):
        clears = measure.crossings(volts, lo_row, half, rising=False)
        sets = measure.crossings(volts, hi_row, half, rising=True)
        if clears.size != 1 or sets.size > 1:
            raise spice.SpiceError("model_flags: a flag switches more than once, or amp_lo "
                                   "never clears, over vtail up to vdd")
        lows.append(float(clears[0]))
        # An amp_hi that never sets below vdd is taken to set at vdd, which vtail
        # can't pass, and is counted.
        highs.append(float(sets[0]) if sets.size else float(volts[-1]))
    return {"temps": temps, "low": np.array(lows), "high": np.array(highs)}


def pulse_run(vctrl: float, cvar: float, corner_=None) -> tuple:
    """Zero-charge skew and charge per skew of pfd and cp on the settling run's filter node.

    ref comes through the settling run's source, and fb is the stand-in's output
    expression at a fixed phase. The node is lpf, the stand-in's varactors and the
    pump's own node, held at vctrl only through a large resistor, so it carries the
    pulses' ripple.
    Within five cycles the ripple has not settled, which leaves the charge per
    skew short by about a fifth but the zero-charge skew within 0.3 ps, so the
    loop takes only the charge per skew's change over vctrl from these runs.
    """
    corner_ = corner_ or spice.corner()
    period = 1 / F_REF
    stop = PULSE_CYCLES * period
    start = stop - DETECTOR_AVERAGE * period
    phase0 = -2 * np.pi * F_REF * FIRST_FB
    body = SUPPLIES + f"Vset   vset 0 {vctrl:.4f}\n"
    save, copies = [], [f"s{k}" for k in range(len(PULSE_SKEWS))]
    for s, skew in zip(copies, PULSE_SKEWS):
        body += bias(s) + f"""
Vref{s}    refsrc{s} 0 pulse(0 {{vdd}} {FIRST_FB - skew - 15e-12:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
Rref{s}    refsrc{s} ref{s} 50
Crefdiv{s} ref{s} 0 3f
Bfb{s}     fb{s} 0 v = v(vdd) * 0.5 * (1 + tanh(sin(6.283185307 * {F_REF:.6e} * time + {phase0:.6f}) / 0.05))
Cvar{s}    node{s} 0 {cvar:.4e}
Cfbin{s}   fb{s} 0 3f
xpfd{s}    ref{s} fb{s} up{s} upb{s} dn{s} dnb{s} vdd 0 pfd
xpwin{s}   up{s} dn{s} wide{s} vdd 0 pwin
Cwide{s}   wide{s} 0 {LOGIC_INPUT}
xcp{s}     up{s} upb{s} dn{s} dnb{s} 0 out{s} vpreset{s} ib_cp{s} vdd 0 cp
Vm{s}      out{s} node{s} 0
xlpf{s}    node{s} 0 lpf
Rhold{s}   node{s} vset {HOLD_RESISTOR}
.ic v(node{s})={vctrl:.4f} v(xlpf{s}.mid)={vctrl:.4f}
"""
        save += [f"v(ref{s})", f"v(fb{s})", f"i(vm{s})"]
    body += f".tran {DETECTOR_STEP:g} {stop:g} 0 {DETECTOR_STEP:g}\n"
    name = f"model_pulse_{volts_tag(vctrl)}"
    result = spice.run(name, body, save=save, options=TRAN_OPTIONS, corner_=corner_)
    time = result["time"]
    inside = time >= start
    span = time[inside][-1] - time[inside][0]
    half = corner_.vdd / 2
    points = []
    for s in copies:
        ref_edges = measure.crossings(time, result[f"v(ref{s})"], half, True, start)
        fb_edges = measure.crossings(time, result[f"v(fb{s})"], half, True, start)
        count = min(ref_edges.size, fb_edges.size)
        if count < DETECTOR_AVERAGE - 1:
            raise spice.SpiceError(f"{name}: too few clock edges")
        charge = np.trapezoid(result[f"i(vm{s})"][inside], time[inside]) / span * period
        points.append((float(np.mean(fb_edges[:count] - ref_edges[:count])), float(charge)))
    skew, gain = zero_charge(points, name)
    return vctrl, skew, gain


def zero_charge(points, name: str) -> tuple:
    """Zero-charge skew and charge per skew of the line through two (skew, charge) points."""
    (skew_a, charge_a), (skew_b, charge_b) = points
    gain = (charge_b - charge_a) / (skew_b - skew_a)
    if not gain > 0:
        raise spice.SpiceError(f"{name}: pump charge does not rise with fb lag")
    return skew_a - charge_a / gain, gain


def varactor_estimate(found: dict, temp: float):
    """Varactor capacitance at vctrl and temp from the band 16 charge chords."""
    runs = [run for _, run in found["curve_run"] if run["band"] == 16 and run["chords"]]
    temps = np.array([run["temp"] for run in runs])
    order = np.argsort(temps)

    def capacitance(vctrl):
        values = [np.interp(vctrl, *zip(*runs[k]["chords"])) for k in order]
        return float(np.interp(temp, temps[order], values))
    return capacitance


def _dispatch(function, args, corner_=None):
    return function(*args, corner_=corner_)


def _in_corner_folder(function, args, corner_=None):
    """A pool job that writes its runs beside the bench's own, in the corner's folder."""
    return function(*args)


def nearest_temperature(temp: float) -> float:
    return float(min(MODEL_TEMPERATURES, key=lambda t: abs(t - temp)))


def measure_blocks(corner_only: bool = False) -> tuple:
    """Every block measurement of the model at the corner, in parallel workers.

    corner_only keeps the oscillator runs at the corner's own temperature, which
    is all that the lock runs and their comparison with the model need.
    """
    corner = spice.corner()
    bank_temp = float(corner.temp) if corner_only else nearest_temperature(corner.temp)
    temps = (bank_temp,) if corner_only else MODEL_TEMPERATURES
    trim = oscillator.TRIM_DEFAULT
    held = charge_nodes(corner)
    jobs = [(curve_run, (16, float(bank_temp), CURVE_POINTS, trim, held, True))]
    jobs += [(curve_run, (16, float(t), CURVE_POINTS, trim, held)) for t in temps
             if t != bank_temp]
    jobs += [(curve_run, (band, float(bank_temp), BANK_POINTS, trim, held)) for band in BANK_BANDS]
    jobs += [(curve_run, (16, float(bank_temp), (0.6,), code, held)) for code in TRIM_CODES]
    jobs += [(detector_run, ())]
    jobs += [(pump_sweep, ()), (held_sweep, ()), (flag_sweep, ()), (pump_node, ())]
    jobs += [(filter_ac, (float(t),)) for t in MODEL_TEMPERATURES]
    done = spice.pool(_dispatch, [((function, args), {}) for function, args in jobs],
                      corner_=corner, workers=MODEL_WORKERS)
    found = {}
    for (function, args), value in zip(jobs, done):
        found.setdefault(function.__name__, []).append((args, value))

    # The pulse runs load the node with the varactors, so they follow the oscillator runs.
    varactor, wire = varactor_estimate(found, corner.temp), top_wire()
    jobs = [((pulse_run, (v, varactor(v) + wire)), {}) for v in PULSE_POINTS]
    found["pulse_run"] = spice.pool(_dispatch, jobs, corner_=corner, workers=len(jobs))
    return found, bank_temp, trim


# ============================================================================
# Fit of the corner
# ============================================================================

def build_fit(found: dict, bank_temp: float, trim: int,
              min_temperatures: int = model.MIN_TEMPERATURES) -> tuple:
    """The corner's Fit and the measured figures printed beside the model's."""
    corner = spice.corner()
    figures = {}

    # oscillator curves and varactor charge
    oscillator_rows, varactor_rows, chain, trims, constants = [], [], None, [], []
    amplitudes = []
    dropped = []
    for args, run in sorted(found["curve_run"], key=lambda item: (item[0][0], item[0][1])):
        if len(run["rows"]) == 1:
            trims.append((args[3], run["rows"][0]["vtail"]))
            # the chain run steps vctrl and its amplitude is still moving, so only
            # these single-point runs give the amplitude table
            amplitudes.append((args[3], run["rows"][0]["amplitude"], run["rows"][0]["comparator"]))
            time, vtail = run["tail"]
            try:
                constants.append(tail_constant(time, vtail, run["rows"][0]["vtail"], 0.3e-9,
                                               MODEL_SETTLE + MODEL_DWELL))
            except spice.SpiceError as error:
                print(f"model: trim {args[3]}: {error}", file=sys.stderr)
            continue
        # A point that does not rise above the one below it is still settling at the
        # end of its dwell (the saturated top of a band, or the first point after the
        # start). It is left out and counted, because the model needs a rising curve.
        highest = -math.inf
        for row in run["rows"]:
            if row["frequency"] <= highest:
                dropped.append(f"band {run['band']} {run['temp']:g} C {row['vctrl']:.2f} V")
                continue
            highest = row["frequency"]
            oscillator_rows.append([run["band"], run["temp"], row["vctrl"], row["frequency"],
                                    row["vtail"]])
        if run["band"] == 16:
            varactor_rows += [[run["temp"], v, c] for v, c in run["chords"]]
            curve = ([r["vctrl"] for r in run["rows"]], [r["frequency"] for r in run["rows"]])
            figures[f"f16_060_{tag(run['temp'])}_ghz"] = float(np.interp(0.6, *curve)) / 1e9
        if "chain_delay" in run:
            chain = run
            trims.append((trim, float(np.interp(0.6, [r["vctrl"] for r in run["rows"]],
                                                [r["vtail"] for r in run["rows"]]))))
    if not constants:
        raise spice.SpiceError("no trim run shows the amplitude loop settling")
    figures["curve_points_dropped"] = len(dropped)
    if dropped:
        print("model: points left out of the curves: " + ", ".join(dropped), file=sys.stderr)

    # pump
    pump = found["pump_sweep"][0][1]
    pump_rows = []
    for temp in PUMP_TEMPS:
        up = np.array([np.interp(temp, pump["temps"], column) for column in pump["up"].T])
        down = np.array([np.interp(temp, pump["temps"], column) for column in pump["down"].T])
        if np.any(up < 0) or np.any(down < 0):
            bad = pump["volts"][(up < 0) | (down < 0)]
            raise spice.SpiceError(f"model_pump: current reversed at {temp} C, "
                                   f"vctrl {bad.min():.2f} to {bad.max():.2f} V")
        pump_rows += [[temp, v, u, d] for v, u, d in zip(pump["volts"], up, down)]

    # detector
    detector = found["detector_run"][0][1]
    offset, slope = zero_charge([(detector[s]["skew"], detector[s]["charge"]) for s in ("s0", "s1")],
                                "model_detector")
    overlap = float(np.mean([detector[s]["overlap"] for s in ("s0", "s1")]))
    if overlap <= 0:
        raise spice.SpiceError("up and dn never overlap")
    pump_delay = detector["delay"]
    held, flags = found["held_sweep"][0][1], found["flag_sweep"][0][1]

    fit = model.Fit(
        corner=corner.name, temp_c=corner.temp, bank_temp_c=bank_temp, trim=trim,
        overlap_s=overlap, charge_offset_c=0.0, static_offset_s=offset, pulse_gain_a=slope,
        chain_delay_s=chain["chain_delay"], pump_delay_s=pump_delay, wire_f=top_wire(),
        aac_tau_s=float(np.mean(constants)),
        oscillator=oscillator_rows,
        varactor=varactor_rows,
        pump=pump_rows,
        pump_node=[[v, c] for v, c, _, _, _ in found["pump_node"][0][1]],
        pump_branch=[[v, r, c] for v, _, r, c, _ in found["pump_node"][0][1]],
        offset=[list(run) for run in found["pulse_run"]],
        filter=[[args[0], *value] for args, value in sorted(found["filter_ac"])],
        held=np.column_stack([held["temps"], held["vctrl"]]),
        flags=np.column_stack([flags["temps"], flags["low"], flags["high"]]),
        trims=sorted(trims),
        amplitudes=[row[:2] for row in sorted(amplitudes)],
        amp_target_v=comparator_target(amplitudes),
        min_temperatures=min_temperatures,
    )

    # The measured zero-charge skew sets the charge that the currents and overlap
    # leave out (switch charge and the detector's own skew).
    up, down = fit.pump_currents(0.6, corner.temp)
    fit = dataclasses.replace(fit, charge_offset_c=-model.pump_charge(fit.static_offset_s, up, down,
                                                                      overlap))

    # measured figures
    for volts, skew, gain in fit.offset:
        figures[f"offset_ps_node_{volts_tag(volts)}"] = skew * 1e12
        figures[f"pulse_gain_node_ua_{volts_tag(volts)}"] = gain * 1e6
    for volts, parallel, resistance, series, _ in found["pump_node"][0][1]:
        s = volts_tag(volts)
        figures[f"pump_node_ff_{s}"] = parallel * 1e15
        figures[f"pump_branch_kohm_{s}"] = resistance / 1e3
        figures[f"pump_branch_ff_{s}"] = series * 1e15
    figures["pump_node_fit_pct"] = 100 * max(run[4] for run in found["pump_node"][0][1])
    for temp in (-40, 27, 125):
        currents = [fit.pump_currents(v, temp) for v in (0.2, 0.35, 0.6, 0.85, 1.0)]
        figures[f"icp_{tag(temp)}_ua"] = sum(currents[2]) / 2e-6
        figures[f"iup_{tag(temp)}_ua"] = currents[2][0] * 1e6
        figures[f"idn_{tag(temp)}_ua"] = currents[2][1] * 1e6
        spread = [200 * (u - d) / (u + d) for u, d in currents]
        figures[f"mismatch_{tag(temp)}_pct"] = max(spread, key=abs)
    figures["offset_ps_060"] = offset * 1e12
    figures["icp_pulse_ua_060"] = slope * 1e6
    figures["overlap_ps"] = overlap * 1e12
    figures["offset_currents_ps"] = model.static_offset(up, down, overlap) * 1e12
    figures["charge_offset_fc"] = fit.charge_offset_c * 1e15
    figures["pump_delay_ps"] = pump_delay * 1e12
    figures["chain_delay_ps"] = chain["chain_delay"] * 1e12
    middle = [r["vctrl"] for r in chain["rows"]]
    figures["tank_amplitude_v"] = float(np.interp(0.6, middle, [r["amplitude"] for r in chain["rows"]]))
    for node in chain["rows"][0]["loop_nodes"]:
        name = node.replace("xaac.", "aac_")
        figures[f"{name}_v"] = float(np.interp(0.6, middle,
                                               [r["loop_nodes"][node] for r in chain["rows"]]))
    figures["chain_divides"] = int(measure.divides(chain["chain_cycles"], RATIO))
    r1, c1, c2 = fit.filter_at(corner.temp)
    for v in (0.35, 0.6, 0.85):
        figures[f"cnode_ff_{volts_tag(v)}"] = (c2 + fit.node_capacitance(v, corner.temp)) * 1e15
    figures.update({"r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12, "c2_ff": c2 * 1e15,
                    "wire_ff": fit.wire_f * 1e15})
    for temp in MODEL_TEMPERATURES:
        figures[f"vhold_{tag(temp)}_v"] = fit.vpreset(temp)
    low, high = fit.thresholds(corner.temp)
    figures["amp_hi_unset_temps"] = int(np.count_nonzero(flags["high"] >= corner.vdd - 0.01))
    figures.update({"amp_lo_below_v": low, "amp_hi_above_v": high,
                    "aac_tau_ns": fit.aac_tau_s * 1e9})
    for code, vtail in fit.trims:
        figures[f"vtail_t{int(code):02d}_v"] = vtail
    for code, amplitude in fit.amplitudes:
        figures[f"amplitude_t{int(code):02d}_v"] = amplitude
    figures["amp_target_v"] = fit.amp_target_v
    return fit, figures


def comparator_target(rows) -> float:
    """Amplitude at which the amp_set inputs meet, from (code, amplitude, difference) rows.

    The difference is close to linear in the amplitude (about 0.47 V/V), so a
    straight line through every row is solved for zero. A difference that does
    not rise with the amplitude leaves no target.
    """
    rows = np.array(sorted(rows), dtype=float)
    if rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise spice.SpiceError("model: two trim runs at least are needed for the amp_set target")
    slope, offset = np.polyfit(rows[:, 1], rows[:, 2], 1)
    if not slope > 0:
        raise spice.SpiceError("model: the amp_set inputs do not move with the tank amplitude")
    return float(-offset / slope)


# ============================================================================
# Edge model runs
# ============================================================================

def ramp_job(fit, target, start, end):
    return model.ramp(fit, target, start, end, leg_s=RAMP_LEG)


def cold_start_job(fit, target, temp):
    plant = model.Plant(fit, temp)
    plant.f_ref_hz = target / RATIO
    logic = model.Sequencer(plant)
    start = logic.cold_start()
    return start, logic.locked, plant.vctrl


def model_runs(fit: model.Fit) -> dict:
    """Cold start at the corner, the six ramps, and the loop at every point they visit."""
    corner = spice.corner()
    jobs = [(target, start, end) for target in TARGETS for start, end in
            (RAMP_ENDS, RAMP_ENDS[::-1])]
    with ProcessPoolExecutor(max_workers=MODEL_WORKERS) as executor:
        cold = executor.submit(cold_start_job, fit, F_TARGET, corner.temp)
        ramps = list(executor.map(ramp_job, *zip(*[(fit, *job) for job in jobs])))
        start, locked, _ = cold.result()

    figures = {}
    if start.state != "LOCKED" or not locked:
        raise spice.SpiceError(f"model: the cold start at {corner.temp:g} C ends in {start.state}")
    figures["coldstart_us"] = start.time_s * 1e6
    figures["coldstart_band"] = start.band
    figures["coldstart_trim"] = start.trim
    figures["coldstart_trim_miss"] = int(start.trim_miss)

    points, losses = [], 0
    low, high = math.inf, -math.inf
    for run in ramps:
        name = f"ramp_{run.target_hz / 1e8:.0f}_{tag(run.start_c)}"
        figures[f"{name}_band"] = run.band
        figures[f"{name}_losses"] = run.losses
        if run.state != "LOCKED":
            print(f"model: {name}: search ended in {run.state}", file=sys.stderr)
        else:
            figures[f"{name}_vmin_v"] = run.vctrl_min
            figures[f"{name}_vmax_v"] = run.vctrl_max
            figures[f"{name}_error_ps"] = run.phase_error_max_s * 1e12
            low, high = min(low, run.vctrl_min), max(high, run.vctrl_max)
            points += run.points
        losses += run.losses
    if not points:
        raise spice.SpiceError("model: no ramp reached lock, so no loop figures")
    loops = model.loop_figures(fit, points)
    bandwidths = [bw for bw, _ in loops]
    margins = [pm for _, pm in loops]
    figures.update({
        "ramp_vctrl_min_v":          low,
        "ramp_vctrl_max_v":          high,
        "ramp_losses":               losses,
        "bw_mhz":                    model.nearest_limit(bandwidths, *BW_LIMITS) / 1e6,
        "pm_deg":                    min(margins),
        "bw_min_mhz":                min(bandwidths) / 1e6,
        "bw_max_mhz":                max(bandwidths) / 1e6,
        "pm_max_deg":                max(margins),
        "loop_points":               len(points),
    })
    return figures


# ============================================================================
# Stand-in of the settling run, from the fit
# ============================================================================

def stand_in(fit: model.Fit, band: int, temp: float) -> dict:
    """Cubic frequency curve about 0.6 V and varactor capacitance of a band, from the fit."""
    grid = np.linspace(CURVE_POINTS[0], CURVE_POINTS[-1], 41)
    curve = np.array([fit.frequency(band, v, temp) for v in grid])
    k3, k2, k1, f0 = np.polyfit(grid - 0.6, curve, 3)
    if not np.all(np.diff(curve) > 0):
        raise spice.SpiceError(f"band {band}: the fitted curve does not rise with vctrl")
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "curve": (grid, curve)}


def lock_vctrl(fit: model.Fit, band: int, temp: float) -> float:
    """Control voltage at which the band gives 16 GHz."""
    grid = np.linspace(CURVE_POINTS[0], CURVE_POINTS[-1], 801)
    curve = np.array([fit.frequency(band, v, temp) for v in grid])
    if not curve.min() <= F_TARGET <= curve.max():
        raise spice.SpiceError(f"16 GHz lies outside band {band}'s {curve.min() / 1e9:.3f} "
                               f"to {curve.max() / 1e9:.3f} GHz")
    return float(grid[np.argmin(np.abs(curve - F_TARGET))])


# ============================================================================
# Settling run
# ============================================================================

def input_gates(cell: str, inputs: tuple, corner_=None) -> str:
    """The MOS devices of cell whose gate is one of inputs, as the subcircuit CELL_gates."""
    corner_ = corner_ or spice.corner()
    text = re.sub(r"\n\+", " ", corner_.netlist.read_text())
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if found is None:
        raise spice.SpiceError(f"the netlist has no {cell}")
    supplies = [port for port in found.group(1).split() if port in ("vdd", "vss")]
    devices, driven = [], set()
    for line in found.group(2).splitlines():
        words = line.split(";")[0].split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5].startswith("sg13_lv_") \
                and words[2] in inputs:
            devices.append(" ".join(words))
            driven.add(words[2])
    if driven != set(inputs):
        raise spice.SpiceError(f"{cell}: not every one of {', '.join(inputs)} drives a gate")
    return "\n".join([f".subckt {cell}_gates {' '.join(inputs)} {' '.join(supplies)}", *devices,
                      f".ends {cell}_gates"]) + "\n"


def settling_run(curve: dict, cvar: float, delay: float, vctrl: float) -> tuple:
    """Transistor bias, pfd, cp and lpf around the fitted oscillator and divider."""
    # fb is low at t = 0 and its first rising edge is at FIRST_FB
    period = 1 / F_REF
    phase0 = -2 * np.pi * F_REF * FIRST_FB
    # pwin is placed as its input gates, all that up and dn see of it. Its flag
    # goes only to the logic, which this run does not hold, and the whole circuit
    # nearly tripled the run's CPU time.
    body = input_gates("pwin", ("up", "dn")) + f"""
Vvdd   vdd 0 {{vdd}}
Vvcc   vcc 0 {{vcc}}
Vhold  hold 0 0
Vref   refsrc 0 pulse(0 {{vdd}} {FIRST_FB + REF_LATE:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
Rref   refsrc ref 50
xbias  vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
xpfd   ref fb up upb dn dnb vdd 0 pfd
xpwin  up dn vdd 0 pwin_gates
xcp    up upb dn dnb hold vctrl vpreset ib_cp vdd 0 cp
xlpf   vctrl 0 lpf
xaacin ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u
xosc   vctrl fb vdd 0 vcofb_aid fref={F_REF:.6e} ratio={RATIO} f0={curve["f0"]:.6e}
+ k1={curve["k1"]:.6e} k2={curve["k2"]:.6e} k3={curve["k3"]:.6e} cvar={cvar:.4e}
+ delay={delay:.4e} phase0={phase0:.6f}
Crefdiv ref 0 3f
Cfbin   fb 0 3f
.ic v(vctrl)={vctrl:.4f} v(xlpf.mid)={vctrl:.4f} v(xosc.phi)=0 v(xosc.phid)=0
.save v(ref) v(fb) v(vctrl)
.tran 5p {SETTLE_STOP:.4e} 0 {SETTLE_STEP:g}
"""
    result = spice.run("settling", body, includes=[AIDS], options=TRAN_OPTIONS)
    corner = spice.corner()
    time = result["time"]
    ref_edges = measure.edge_times(time, result["v(ref)"], corner.vdd / 2)
    fb_edges = measure.edge_times(time, result["v(fb)"], corner.vdd / 2)
    paired = measure.phase_error(ref_edges, fb_edges)
    write_trace(corner.folder / "loop_phase.csv", ["time_ns", "phase_error_ps"],
                paired.times * 1e9, paired.errors * 1e12)
    step = max(1, time.size // 4000)
    write_trace(corner.folder / "loop_vctrl.csv", ["time_ns", "vctrl_v"],
                time[::step] * 1e9, result["v(vctrl)"][::step])
    figures = {"loop.first_error_ps": paired.errors[0] * 1e12,
               "loop.vctrl_final_v": float(result["v(vctrl)"][-1])}

    # A run that has not settled has no settle_ns, so the lock rows find no figure
    # and fail, while the comparison with the model is still printed.
    try:
        settle, final_mean = measure.settle_time(paired.times, paired.errors,
                                                 SETTLE_TOLERANCE, FINAL_WINDOW)
    except ValueError as error:
        print(f"pll.py loop: settling run: {error}", file=sys.stderr)
        figures["loop.settled"] = 0
        return paired, figures
    figures.update({"loop.settled": 1,
                    "loop.settle_ns": (paired.times[0] + settle) * 1e9,
                    "loop.phase_offset_ps": final_mean * 1e12})
    return paired, figures


def model_step(fit: model.Fit, band: int, temp: float, vctrl: float, edges) -> np.ndarray:
    """The edge model's phase error at each reference edge of the settling run, same start."""
    plant = model.Plant(fit, temp)
    plant.band = band
    # The model's reference edges fall where the run's ref crosses vdd/2, about
    # half its 30 ps edge after the source starts to rise.
    plant.ref_delay_s = float(edges[0])
    plant.preset_lock(vctrl, FIRST_FB)
    errors = []
    for edge in edges:
        index = round((edge - plant.ref_delay_s) * F_REF)
        plant.advance(plant.reference_edge(index) + 0.5 / F_REF)
        errors.append(plant.phase_error_s)
    return np.array(errors)


# ============================================================================
# Whole transistor deck
# ============================================================================

def top_netlist() -> Path:
    path = spice.corner().folder / "dolac_top.spice"
    path.write_text(TOP.read_text())
    return path


def whole_deck(band: int, vctrl: float, trim: int, ref_delay: float, stop: float,
               step: float, tank_ic: float = WHOLE_TANK_IC, preset: dict | None = None,
               jump: float = 0.0) -> str:
    vdd = spice.corner().vdd
    bits = " ".join(f"b{index}" for index in range(5))
    trims = " ".join(f"t{index}" for index in range(4))
    sources = [f"Vb{index} b{index} 0 {vdd if band >> index & 1 else 0}" for index in range(5)]
    sources += [f"Vt{index} t{index} 0 {vdd if trim >> index & 1 else 0}" for index in range(4)]
    period = 1 / F_REF
    lines = [
        "Vvdd vdd 0 {vdd}",
        "Vvcc vcc 0 {vcc}",
        *sources,
        "Vhold hold 0 0",
        "Ven en 0 {vdd}",
        f"Vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
        "Rref refsrc ref 50",
        f"xdolac ref {bits} {trims} hold en en oip oin oqp oqn clk fbclk amp_lo amp_hi amp_set phase_wide vcc vdd 0 dolac",
        f"Cl_wide phase_wide 0 {LOGIC_INPUT}",
        f"Cl_ip oip 0 {LOAD_SERIALIZER}",
        f"Cl_in oin 0 {LOAD_SERIALIZER}",
        f"Cl_qp oqp 0 {LOAD_SERIALIZER}",
        f"Cl_qn oqn 0 {LOAD_SERIALIZER}",
        f".ic v(xdolac.vctrl)={vctrl - jump:.4f} v(xdolac.xlpf.mid)={vctrl:.4f}",
        f".ic v(xdolac.tp)={{vcc+{tank_ic:.4f}}} v(xdolac.tn)={{vcc-{tank_ic:.4f}}}",
        # The TSPC stages keep their state on floating nodes, and the whole deck's
        # operating point fails unless the feedback divider's clock and output are
        # pinned low while it is solved.
        ".ic v(xdolac.f2g)=0 v(xdolac.fb)=0",
        *[f".ic v(xdolac.{node})={value:.4f}" for node, value in (preset or {}).items()],
        ".save v(ref) v(xdolac.fb) v(xdolac.vctrl) v(xdolac.tp) v(xdolac.tn) i(vvdd) i(vvcc)",
        ".save v(xdolac.ip) v(xdolac.in) v(xdolac.d4p) v(xdolac.d4n) v(xdolac.d2p) v(xdolac.d2n)",
        ".save v(xdolac.f2g) v(xdolac.xfbdiv.c2) v(xdolac.xlpf.mid)",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
    ]
    return "\n".join(lines)


def lock_start(band, vctrl, trim, step, edges_needed, tank_ic=WHOLE_TANK_IC, preset=None):
    """The whole deck with the reference held off, and the rising fb edges of its run.

    The short run is tried first, and the longer one only when it holds fewer than
    edges_needed edges.
    """
    for stop in LOCK_START_STOP:
        deck = whole_deck(band, vctrl, trim, ref_delay=1.0, stop=stop, step=step, tank_ic=tank_ic,
                          preset=preset)
        result = spice.run("lock_start", deck, includes=[top_netlist()], options=TRAN_OPTIONS,
                           klu=True)
        edges = measure.crossings(result["time"], result["v(xdolac.fb)"], spice.corner().vdd / 2)
        if edges.size >= edges_needed:
            return result, edges
    raise spice.SpiceError(f"lock_start: too few fb edges within {LOCK_START_STOP[-1] * 1e9:g} ns")


def first_feedback_edge(band, vctrl, trim, step) -> float:
    """First rising fb edge of the whole deck with the reference held off."""
    _, edges = lock_start(band, vctrl, trim, step, 1)
    return float(edges[0])


def vctrl_jump(result, edges, vctrl: float) -> float:
    """How far vctrl has moved from its preset by the first fb edge.

    It is the charge that the varactors give up as the tank starts, read before
    the first edge's dn current acts.
    """
    start = max(JUMP_START, edges[0] - JUMP_SPAN)
    if edges[0] + JUMP_SPAN - start < JUMP_SPAN:
        raise spice.SpiceError(f"lock_start: fb rises at {edges[0] * 1e9:.3f} ns, too early to "
                               f"read the jump of vctrl")
    return mean_over(result["time"], result["v(xdolac.vctrl)"], start, edges[0] + JUMP_SPAN) - vctrl


def edges_and_power(result, start):
    corner = spice.corner()
    time = result["time"]
    ref_edges = measure.edge_times(time, result["v(ref)"], corner.vdd / 2)
    fb_edges = measure.edge_times(time, result["v(xdolac.fb)"], corner.vdd / 2)
    keep = time >= start
    power = corner.vdd * -result["i(vvdd)"] + corner.vcc * -result["i(vvcc)"]
    return ref_edges, fb_edges, time_average(time[keep], power[keep])


def lock_cycles(band: int, vctrl: float, trim: int, fit: model.Fit, amplitude: float,
                preset: dict) -> dict:
    """Ten reference cycles of the whole transistor deck started in lock.

    The tank is preset to its measured amplitude over Q, and the amplitude loop
    to its settled nodes. With the tank at rest in the operating point, the loop
    drives the tail fully on, the tank overshoots to about 0.8 V a side, and its
    varactor charge lifts vctrl by 0.14 V in the first 0.5 ns. The pump's idle
    node and the replica amplifier's filtered input start at the lock voltage,
    because the idle follower slews about 2 mV/ns onto its reservoir, and an idle
    node left below vctrl shares about 5 fC into vctrl at every switch edge.
    """
    preset = dict(preset)
    preset.update({node: vctrl for node in PUMP_NODES})
    tank_ic = amplitude / TANK_Q
    # The first fb edge is the chain leaving its pinned start at no fixed phase, so
    # the reference lines up with the second.
    result, edges = lock_start(band, vctrl, trim, LOCK_STEP, 2, tank_ic, preset)
    second_fb, moved = float(edges[1]), vctrl_jump(result, edges, vctrl)
    ref_delay = second_fb - 1 / F_REF + LOCK_NUDGE
    if ref_delay <= 0:
        raise spice.SpiceError(f"lock_start: the second fb edge at {second_fb * 1e9:.3f} ns leaves "
                               f"no room for a reference edge before it")
    stop = ref_delay + (LOCK_CYCLES + 0.6) / F_REF
    # vctrl starts short of the filter's mid node by the jump, so that both sit at
    # the lock voltage once the tank runs.
    deck = whole_deck(band, vctrl, trim, ref_delay, stop, LOCK_STEP, tank_ic, preset, moved)
    result = spice.run("lock_cycles", deck, includes=[top_netlist()], options=TRAN_OPTIONS,
                       klu=True)
    temp = spice.corner().temp
    _, c_mid, c_ripple = fit.filter_at(temp)
    c_node = c_ripple + fit.node_capacitance(vctrl, temp)
    figures = lock_figures(result, ref_delay, c_node, c_mid, fit.static_offset_s)
    figures["lock_tank_ic_v"] = tank_ic
    figures["lock_vctrl_jump_mv"] = moved * 1e3
    return figures


def lock_figures(result, ref_delay: float, c_node: float, c_mid: float, skew: float) -> dict:
    """Count, correction sign, chain delay and power of the transistor cycles."""
    time = result["time"]
    ref_edges, fb_edges, power = edges_and_power(result, ref_delay)
    in_run = fb_edges[fb_edges > ref_delay - 0.5 / F_REF]
    tank = result["v(xdolac.tp)"] - result["v(xdolac.tn)"]
    # The first fb edge is the chain leaving its pinned start, so counting starts at
    # the second.
    counts = measure.cycles_per_period(fb_edges[1:], measure.crossings(time, tank))

    # Each pump pulse must move vctrl the way its phase error asks, read from the
    # skew at which the detector and pump leave no charge (the model's measured
    # static offset). The pulse is judged by the charge it leaves on the filter,
    # because vctrl itself keeps relaxing through R1 for about 10 ns after every
    # pulse and carries several mV of tank ripple. The first edges are left out
    # while the tank and the amplitude loop settle from the preset.
    paired = measure.phase_error(ref_edges, fb_edges)
    inside = paired.times + PULSE_WINDOWS[1][1] <= time[-1]
    inside[:RELAXED_EDGE] = False
    edges, errors = paired.times[inside], paired.errors[inside]
    charges = measure.pulse_charges(time, result["v(xdolac.vctrl)"], result["v(xdolac.xlpf.mid)"],
                                    edges, c_node, c_mid, *PULSE_WINDOWS)
    asked = errors - skew
    judged = np.abs(asked) > JUDGED_ERROR
    agree = np.sign(charges[judged]) == np.sign(asked[judged])
    raw_judged = np.abs(errors) > JUDGED_ERROR
    raw_agree = np.sign(charges[raw_judged]) == np.sign(errors[raw_judged])
    write_trace(spice.corner().folder / "lock_pulses.csv", ["time_ns", "phase_error_ps", "charge_fc"],
                edges * 1e9, errors * 1e12, charges * 1e15)
    count_ok = in_run.size == ref_edges.size and measure.divides(counts, RATIO)
    delay = chain_delay(result, ref_delay)
    return {"loop.chain_delay_ps": delay * 1e12,
            "loop.lock_fb_edges": in_run.size,
            "loop.lock_ref_edges": ref_edges.size,
            "loop.lock_vco_cycles_min": float(np.min(counts)),
            "loop.lock_vco_cycles_max": float(np.max(counts)),
            "loop.lock_count_ok": int(count_ok),
            "loop.lock_first_error_ps": paired.errors[0] * 1e12,
            "loop.lock_last_error_ps": paired.errors[-1] * 1e12,
            "loop.lock_edges_judged": int(np.count_nonzero(judged)),
            "loop.lock_skew_ps": skew * 1e12,
            "loop.lock_correction_ok": int(judged.any() and agree.all()),
            "loop.lock_correction_plain_ok": int(raw_judged.any() and raw_agree.all()),
            "loop.power_mw": power * 1e3}


# ============================================================================
# Modes
# ============================================================================

def write_trace(path, header, *columns) -> None:
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=",".join(header),
               comments="", fmt="%.6g")


def start_point() -> dict:
    """Held vctrl at the corner and five temperatures, trim and band as the logic picks them."""
    held = held_vctrl()
    trim = oscillator.trim_search(16, held)[0]
    band, f_band = pick_band(held, trim)
    figures = {"loop.vctrl_hold_v": held, "loop.trim": trim, "loop.band": band,
               "loop.f_band_ghz": f_band / 1e9}
    for temp in MODEL_TEMPERATURES:
        figures[f"loop.vhold_{str(temp).replace('-', 'm')}_v"] = held_vctrl(temp)
    return figures


def corner_fit(corner_only: bool = False) -> tuple:
    """Block measurements and the fit of the corner, saved beside the bench's runs.

    The loop's fit holds the oscillator at the corner temperature alone and is
    saved as loop_fit.txt, which the model's five-temperature check refuses.
    """
    corner = spice.corner()
    found, bank_temp, trim = measure_blocks(corner_only)
    fit, figures = build_fit(found, bank_temp, trim, 1 if corner_only else model.MIN_TEMPERATURES)
    generator = (f"benches/pll.py {sys.argv[1] if len(sys.argv) > 1 else 'model'}, corner "
                 f"{corner.name} ({corner.process or 'tt'}, vdd {corner.vdd:g} V, vcc {corner.vcc:g} V, "
                 f"{corner.temp:g} C), schematic blocks")
    fit.save(corner.folder / ("loop_fit.txt" if corner_only else "model_fit.txt"), generator)
    return fit, figures


def model_mode() -> dict:
    fit, figures = corner_fit()
    figures.update(model_runs(fit))
    return figures


def loop() -> dict:
    corner = spice.corner()
    fit, measured = corner_fit(corner_only=True)
    start, locked, _ = cold_start_job(fit, F_TARGET, corner.temp)
    if not locked:
        raise spice.SpiceError(f"the edge model's cold start at {corner.temp:g} C ends in {start.state}")
    band, trim = start.band, start.trim
    held = fit.vpreset(corner.temp)
    figures = {"loop.vctrl_hold_v": held, "loop.trim": trim, "loop.band": band,
               "loop.f_band_ghz": fit.frequency(band, held, corner.temp) / 1e9}
    for temp in MODEL_TEMPERATURES:
        figures[f"loop.vhold_{str(temp).replace('-', 'm')}_v"] = fit.vpreset(temp)
    for name in ("chain_delay_ps", "overlap_ps", "offset_ps_060", "icp_p027_ua"):
        if name in measured:
            figures[f"loop.model_{name}"] = measured[name]

    curve = stand_in(fit, band, corner.temp)
    vctrl = lock_vctrl(fit, band, corner.temp)
    cvar = fit.varactor_capacitance(held, corner.temp) + fit.wire_f
    figures.update({"loop.kvco_mhz_per_v": curve["k1"] / 1e6, "loop.cvar_ff": cvar * 1e15,
                    "loop.model_skew_lock_ps": fit.zero_charge_skew(vctrl) * 1e12})
    preset = {node: measured[f"{node.replace('xaac.', 'aac_')}_v"] for node in oscillator.LOOP_NODES
              if f"{node.replace('xaac.', 'aac_')}_v" in measured}
    # the two transistor runs are independent, and the longest steps of the bench
    jobs = [((lock_cycles, (band, vctrl, trim, fit, measured["tank_amplitude_v"], preset)), {}),
            ((settling_run, (curve, cvar, fit.chain_delay_s, held)), {})]
    cycles, (paired, settling) = spice.pool(_in_corner_folder, jobs, corner_=corner, workers=2)
    figures.update(cycles)
    figures.update(settling)
    modelled = model_step(fit, band, corner.temp, held, paired.times)
    write_trace(corner.folder / "loop_model_phase.csv",
                ["time_ns", "transistor_ps", "model_ps"],
                paired.times * 1e9, paired.errors * 1e12, modelled * 1e12)
    figures["loop.step_mismatch_pct"] = model.step_mismatch(paired.errors, modelled)
    figures["loop.model_offset_ps"] = float(np.mean(modelled[-50:])) * 1e12
    return figures


def whole(stop_ns: float) -> dict:
    figures = start_point()
    band, trim, held = figures["loop.band"], figures["loop.trim"], figures["loop.vctrl_hold_v"]
    first_fb = first_feedback_edge(band, held, trim, WHOLE_STEP)
    ref_delay = first_fb + REF_LATE
    deck = whole_deck(band, held, trim, ref_delay, stop_ns * 1e-9, WHOLE_STEP)
    result = spice.run("whole", deck, includes=[top_netlist()], options=TRAN_OPTIONS,
                       klu=True)
    ref_edges, fb_edges, _ = edges_and_power(result, 0.0)
    paired = measure.phase_error(ref_edges, fb_edges)
    corner = spice.corner()
    time = result["time"]
    write_trace(corner.folder / "whole_phase.csv", ["time_ns", "phase_error_ps"],
                paired.times * 1e9, paired.errors * 1e12)
    step = max(1, time.size // 4000)
    write_trace(corner.folder / "whole_vctrl.csv", ["time_ns", "vctrl_v"],
                time[::step] * 1e9, result["v(xdolac.vctrl)"][::step])
    settle, final_mean = measure.settle_time(paired.times, paired.errors,
                                             SETTLE_TOLERANCE, FINAL_WINDOW)
    settled = paired.times[0] + settle
    _, _, power = edges_and_power(result, settled)
    figures.update({"whole.settle_ns": settled * 1e9,
                    "whole.phase_offset_ps": final_mean * 1e12,
                    "whole.power_mw": power * 1e3,
                    "whole.stop_ns": stop_ns})
    return figures


def timing(stop_ns: float) -> dict:
    held = held_vctrl()
    deck = whole_deck(16, held, oscillator.default_trim(), ref_delay=1.0,
                      stop=stop_ns * 1e-9, step=WHOLE_STEP)
    result = spice.run("timing", deck, includes=[top_netlist()])
    return {"timing.stop_ns": stop_ns,
            "timing.points": result["time"].size,
            "timing.cpu_s": spice.CPU.runs["timing"]}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["model", "loop", "whole", "timing"])
    parser.add_argument("--stop-ns", type=float, default=700.0)
    args = parser.parse_args(argv)
    try:
        if args.mode == "model":
            figures = model_mode()
        elif args.mode == "loop":
            figures = loop()
        elif args.mode == "whole":
            figures = whole(args.stop_ns)
        else:
            figures = timing(args.stop_ns)
    except (spice.SpiceError, ValueError) as error:
        print(f"pll.py {args.mode}: {error}", file=sys.stderr)
        return 1
    spice.report(figures)
    spice.report_runs(total=args.mode in ("model", "loop"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
