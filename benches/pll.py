#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py  lock runs of the PLL at one corner
# ----------------------------------------------------------------------------
"""Usage: pll.py loop
       pll.py whole [--stop-ns N]
       pll.py timing [--stop-ns N]

loop    measures the oscillator, the feedback chain and the held control voltage at
        the corner, trims the amplitude set point and picks the band for 16 GHz, then
        makes the specification's two runs: the settling run (transistor bias, pfd,
        cp and lpf around a stand-in for the oscillator and dividers fitted to those
        measurements, reference 200 ps late) and ten reference cycles of the whole
        transistor deck started in lock.
whole   runs the whole transistor deck from the same start for stop-ns (a make
        target: about 8 CPU seconds a simulated ns at tt).
timing  runs the first stop-ns of the whole deck and prints its CPU time.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, oscillator, spice  # noqa: E402

ROOT = spice.ROOT
TOP = ROOT / "top" / "dolac.spice"
AIDS = ROOT / "benches" / "aids" / "behavioural.spice"

F_TARGET         = 16e9
F_REF            = 500e6
RATIO            = 32
REF_LATE         = 200e-12
LOCK_NUDGE       = 20e-12     # reference late in the transistor cycles
LOCK_CYCLES      = 10
RELAXED_EDGE     = 6
LOAD_SERIALIZER  = "60f"
SETTLE_TOLERANCE = 5e-12
FINAL_WINDOW     = 100e-9
SETTLE_STOP      = 1.5e-6
WHOLE_STEP       = 2e-12
LOCK_STEP        = oscillator.STEP
MODEL_TEMPERATURES = (-40, 0, 40, 85, 125)
TRAN_OPTIONS     = "minbreak=1e-14"
CURVE_POINTS     = (0.2, 0.35, 0.6, 0.85, 1.0)


# ============================================================================
# Held control voltage
# ============================================================================

def held_vctrl(temp=None) -> float:
    """vctrl with the transistor bias and pump in hold, at the corner or at temp."""
    body = f"""
Vvdd   vdd 0 {{vdd}}
Vvcc   vcc 0 {{vcc}}
xbias  vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
xcp    0 vdd 0 vdd vdd vctrl vpreset ib_cp vdd 0 cp
xlpf   vctrl 0 lpf
xaacin ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u
{"" if temp is None else f".temp {temp}"}
.op
"""
    name = "held_vctrl" if temp is None else f"held_vctrl_{temp}"
    result = spice.run(name, body, save=["v(vctrl)", "v(vpreset)"])
    return float(result["v(vctrl)"][0])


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
# Fits for the settling run
# ============================================================================

def fit_oscillator(band: int, trim: int) -> dict:
    """Cubic frequency curve about 0.6 V and vctrl capacitance of the chosen band."""
    points, result = oscillator.run(band, CURVE_POINTS, trim, save=["v(vctrl_set)"],
                                    name=f"curve_b{band:02d}")
    vctrl = np.array([point.vctrl for point in points])
    freq = np.array([point.frequency for point in points])
    k3, k2, k1, f0 = np.polyfit(vctrl - 0.6, freq, 3)
    capacitance = oscillator.vctrl_capacitance(result, CURVE_POINTS, (0.6,))[0]
    if not (np.all(np.diff(freq) > 0) or np.all(np.diff(freq) < 0)):
        raise spice.SpiceError(f"band {band}: frequency not monotonic in vctrl: {freq}")
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "cvar": capacitance,
            "curve": (vctrl, freq)}


def chain_delay(result, start: float) -> float:
    """Tank-to-fb delay of the feedback chain, stage by stage as the divchain bench times it."""
    latency = measure.latency
    time = result["time"]
    half = spice.corner().vdd / 2

    def pair(node):
        return result[f"v(xdolac.{node}p)"] - result[f"v(xdolac.{node}n)"]

    tank = result["v(xdolac.tp)"] - result["v(xdolac.tn)"]
    f2g, c2, fb = (result[f"v(xdolac.{node})"] for node in ("f2g", "xfbdiv.c2", "fb"))
    stages = [latency(time, (tank, 0.0), (pair("i"), 0.0), start=start),
              latency(time, (pair("i"), 0.0), (pair("d4"), 0.0), start=start),
              latency(time, (pair("d4"), 0.0), (pair("d2"), 0.0), start=start),
              latency(time, (pair("d2"), 0.0), (f2g, half), source_rising=False,
                      target_rising=(True,), start=start),
              latency(time, (f2g, half), (c2, half), source_rising=True, start=start),
              latency(time, (c2, half), (fb, half), source_rising=True, target_rising=(True,),
                      start=start)]
    return float(sum(stages))


def lock_vctrl(fit: dict) -> float:
    """Control voltage at which the fitted curve gives 16 GHz."""
    vctrl, freq = fit["curve"]
    if not freq.min() <= F_TARGET <= freq.max():
        raise spice.SpiceError(f"16 GHz lies outside the band's {freq.min() / 1e9:.3f} "
                               f"to {freq.max() / 1e9:.3f} GHz")
    grid = np.linspace(vctrl.min(), vctrl.max(), 801)
    curve = fit["f0"] + fit["k1"] * (grid - 0.6) + fit["k2"] * (grid - 0.6) ** 2 \
        + fit["k3"] * (grid - 0.6) ** 3
    return float(grid[np.argmin(np.abs(curve - F_TARGET))])


# ============================================================================
# Settling run
# ============================================================================

def settling_run(fit: dict, delay: float, vctrl: float) -> dict:
    """Transistor bias, pfd, cp and lpf around the fitted oscillator and divider."""
    # fb is low at t = 0 and its first rising edge is at first_fb
    first_fb = 0.5e-9
    period = 1 / F_REF
    phase0 = -2 * np.pi * F_REF * first_fb
    body = f"""
Vvdd   vdd 0 {{vdd}}
Vvcc   vcc 0 {{vcc}}
Vhold  hold 0 0
Vref   refsrc 0 pulse(0 {{vdd}} {first_fb + REF_LATE:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
Rref   refsrc ref 50
xbias  vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
xpfd   ref fb up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb hold vctrl vpreset ib_cp vdd 0 cp
xlpf   vctrl 0 lpf
xaacin ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u
xosc   vctrl fb vdd 0 vcofb_aid fref={F_REF:.6e} ratio={RATIO} f0={fit["f0"]:.6e}
+ k1={fit["k1"]:.6e} k2={fit["k2"]:.6e} k3={fit["k3"]:.6e} cvar={fit["cvar"]:.4e}
+ delay={delay:.4e} phase0={phase0:.6f}
Crefdiv ref 0 3f
Cfbin   fb 0 3f
.ic v(vctrl)={vctrl:.4f} v(xlpf.mid)={vctrl:.4f} v(xosc.phi)=0 v(xosc.phid)=0
.save v(ref) v(fb) v(vctrl)
.tran 5p {SETTLE_STOP:.4e} 0 50p
"""
    result = spice.run("settling", body, includes=[AIDS], options=TRAN_OPTIONS)
    corner = spice.corner()
    time = result["time"]
    ref_edges = measure.edge_times(time, result["v(ref)"], corner.vdd / 2)
    fb_edges = measure.edge_times(time, result["v(fb)"], corner.vdd / 2)
    paired = measure.phase_error(ref_edges, fb_edges)
    settle, final_mean = measure.settle_time(paired.times, paired.errors,
                                             SETTLE_TOLERANCE, FINAL_WINDOW)
    write_trace(corner.folder / "loop_phase.csv", ["time_ns", "phase_error_ps"],
                paired.times * 1e9, paired.errors * 1e12)
    step = max(1, time.size // 4000)
    write_trace(corner.folder / "loop_vctrl.csv", ["time_ns", "vctrl_v"],
                time[::step] * 1e9, result["v(vctrl)"][::step])
    return {"loop.settle_ns": (paired.times[0] + settle) * 1e9,
            "loop.phase_offset_ps": final_mean * 1e12,
            "loop.first_error_ps": paired.errors[0] * 1e12,
            "loop.vctrl_final_v": float(result["v(vctrl)"][-1])}


# ============================================================================
# Whole transistor deck
# ============================================================================

def top_netlist() -> Path:
    path = spice.corner().folder / "dolac_top.spice"
    path.write_text(TOP.read_text())
    return path


def whole_deck(band: int, vctrl: float, trim: int, ref_delay: float, stop: float,
               step: float) -> str:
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
        f"xdolac ref {bits} {trims} hold en en oip oin oqp oqn clk fbclk amp_lo amp_hi vcc vdd 0 dolac",
        f"Cl_ip oip 0 {LOAD_SERIALIZER}",
        f"Cl_in oin 0 {LOAD_SERIALIZER}",
        f"Cl_qp oqp 0 {LOAD_SERIALIZER}",
        f"Cl_qn oqn 0 {LOAD_SERIALIZER}",
        f".ic v(xdolac.vctrl)={vctrl:.4f} v(xdolac.xlpf.mid)={vctrl:.4f}",
        ".ic v(xdolac.tp)={vcc+0.3} v(xdolac.tn)={vcc-0.3}",
        # The TSPC stages keep their state on floating nodes, and the whole deck's
        # operating point fails unless the feedback divider's clock and output are
        # pinned low while it is solved.
        ".ic v(xdolac.f2g)=0 v(xdolac.fb)=0",
        ".save v(ref) v(xdolac.fb) v(xdolac.vctrl) v(xdolac.tp) v(xdolac.tn) i(vvdd) i(vvcc)",
        ".save v(xdolac.ip) v(xdolac.in) v(xdolac.d4p) v(xdolac.d4n) v(xdolac.d2p) v(xdolac.d2n)",
        ".save v(xdolac.f2g) v(xdolac.xfbdiv.c2)",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
    ]
    return "\n".join(lines)


def first_feedback_edge(band, vctrl, trim, step) -> float:
    """First rising fb edge of the whole deck with the reference held off."""
    deck = whole_deck(band, vctrl, trim, ref_delay=1.0, stop=6e-9, step=step)
    result = spice.run("lock_start", deck, includes=[top_netlist()], options=TRAN_OPTIONS)
    edges = measure.edge_times(result["time"], result["v(xdolac.fb)"], spice.corner().vdd / 2)
    return float(edges[0])


def edges_and_power(result, start):
    corner = spice.corner()
    time = result["time"]
    ref_edges = measure.edge_times(time, result["v(ref)"], corner.vdd / 2)
    fb_edges = measure.edge_times(time, result["v(xdolac.fb)"], corner.vdd / 2)
    keep = time >= start
    power = corner.vdd * -result["i(vvdd)"] + corner.vcc * -result["i(vvcc)"]
    return ref_edges, fb_edges, time_average(time[keep], power[keep])


def lock_cycles(band: int, vctrl: float, trim: int) -> dict:
    """Ten reference cycles of the whole transistor deck started in lock."""
    first_fb = first_feedback_edge(band, vctrl, trim, LOCK_STEP)
    ref_delay = first_fb + LOCK_NUDGE
    stop = ref_delay + (LOCK_CYCLES + 0.5) / F_REF
    deck = whole_deck(band, vctrl, trim, ref_delay, stop, LOCK_STEP)
    result = spice.run("lock_cycles", deck, includes=[top_netlist()], options=TRAN_OPTIONS)
    return lock_figures(result, ref_delay)


def lock_figures(result, ref_delay: float) -> dict:
    """Count, correction sign, chain delay and power of the transistor cycles."""
    time = result["time"]
    ref_edges, fb_edges, power = edges_and_power(result, ref_delay)
    in_run = fb_edges[fb_edges > ref_delay - 0.5 / F_REF]
    tank = result["v(xdolac.tp)"] - result["v(xdolac.tn)"]
    counts = []
    # The first fb edge is the chain leaving its pinned start, so counting starts at
    # the second.
    for start, end in zip(fb_edges[1:-1], fb_edges[2:]):
        chosen = (time >= start) & (time < end)
        counts.append(measure.crossings(time[chosen], tank[chosen]).size)

    # Each pump pulse must move vctrl the way its phase error asks: down for an early
    # fb. vctrl carries several mV of tank ripple through the varactors and relaxes
    # through R1 from the preset, so each step is a difference of window means less
    # the drift before the edge. Only the edges after the first six are judged: the
    # preset relaxes through R1 into the vctrl node with a time constant of about
    # 10 ns, and by then it has faded.
    paired = measure.phase_error(ref_edges, fb_edges)
    vctrl_trace = result["v(xdolac.vctrl)"]

    def mean(start, end):
        chosen = (time >= start) & (time <= end)
        return time_average(time[chosen], vctrl_trace[chosen])

    first = RELAXED_EDGE
    steps = np.zeros(paired.times.size)
    for index, edge in enumerate(paired.times[first:], start=first):
        earlier, before = mean(edge - 1.3e-9, edge - 0.7e-9), mean(edge - 0.7e-9, edge - 0.1e-9)
        after = mean(edge + 0.4e-9, edge + 1.0e-9)
        steps[index] = (after - before) - (before - earlier) * 1.1 / 0.6
    judged = np.abs(paired.errors) > 3e-12
    judged[:first] = False
    agree = np.sign(steps[judged]) == np.sign(paired.errors[judged])
    count_ok = in_run.size == ref_edges.size and set(counts) == {RATIO}
    delay = chain_delay(result, ref_delay)
    return {"loop.chain_delay_ps": delay * 1e12,
            "loop.lock_fb_edges": in_run.size,
            "loop.lock_ref_edges": ref_edges.size,
            "loop.lock_vco_cycles_min": min(counts),
            "loop.lock_vco_cycles_max": max(counts),
            "loop.lock_count_ok": int(count_ok),
            "loop.lock_first_error_ps": paired.errors[0] * 1e12,
            "loop.lock_last_error_ps": paired.errors[-1] * 1e12,
            "loop.lock_edges_judged": int(np.count_nonzero(judged)),
            "loop.lock_correction_ok": int(judged.any() and agree.all()),
            "loop.power_mw": power * 1e3}


# ============================================================================
# Modes
# ============================================================================

def write_trace(path, header, *columns) -> None:
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=",".join(header),
               comments="", fmt="%.6g")


def time_average(time, values) -> float:
    if time.size < 2 or time[-1] <= time[0]:
        raise ValueError("no interval to average over")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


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


def loop() -> dict:
    figures = start_point()
    band, trim, held = figures["loop.band"], figures["loop.trim"], figures["loop.vctrl_hold_v"]
    fit = fit_oscillator(band, trim)
    figures.update({"loop.kvco_mhz_per_v": fit["k1"] / 1e6, "loop.cvar_ff": fit["cvar"] * 1e15})
    figures.update(lock_cycles(band, lock_vctrl(fit), trim))
    figures.update(settling_run(fit, figures["loop.chain_delay_ps"] * 1e-12, held))
    return figures


def whole(stop_ns: float) -> dict:
    figures = start_point()
    band, trim, held = figures["loop.band"], figures["loop.trim"], figures["loop.vctrl_hold_v"]
    first_fb = first_feedback_edge(band, held, trim, WHOLE_STEP)
    ref_delay = first_fb + REF_LATE
    deck = whole_deck(band, held, trim, ref_delay, stop_ns * 1e-9, WHOLE_STEP)
    result = spice.run("whole", deck, includes=[top_netlist()], options=TRAN_OPTIONS)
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
    parser.add_argument("mode", choices=["loop", "whole", "timing"])
    parser.add_argument("--stop-ns", type=float, default=700.0)
    args = parser.parse_args(argv)
    if args.mode == "loop":
        figures = loop()
    elif args.mode == "whole":
        figures = whole(args.stop_ns)
    else:
        figures = timing(args.stop_ns)
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
