#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pll.py  whole-loop lock run of the transistor PLL
# ----------------------------------------------------------------------------
"""Usage: pll.py loop [--stop-ns N] [--aid BLOCK,...]

loop   measures the oscillator and the held control voltage at the corner, picks
       the band for 16 GHz and runs the whole transistor deck from that band and
       the held vctrl with the reference 200 ps late.
--aid  swaps the named blocks for the behavioural stand-ins of
       benches/aids/behavioural.spice (design aid, never used by sign-off).
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, spice  # noqa: E402

ROOT = spice.ROOT
TOP = ROOT / "top" / "dolac.spice"
AIDS = ROOT / "benches" / "aids" / "behavioural.spice"

F_TARGET = 16e9
F_REF = 500e6
REF_LATE = 200e-12
N_DIVIDE = 32
LOAD_SERIALIZER = "60f"
SETTLE_TOLERANCE = 5e-12
FINAL_WINDOW = 100e-9
MODEL_TEMPERATURES = (-40, 0, 40, 85, 125)


# ============================================================================
# Netlist with optional stand-ins
# ============================================================================

def top_netlist(aids) -> Path:
    """The top level, with the named blocks swapped for their stand-ins."""
    text = TOP.read_text()
    for block in aids:
        text = re.sub(rf"^(x\S+\s.*\s){block}(\s*)$", rf"\g<1>{block}_aid\g<2>", text,
                      flags=re.MULTILINE)
    folder = spice.corner().folder
    path = folder / "dolac_top.spice"
    path.write_text(text)
    return path


# ============================================================================
# Held control voltage
# ============================================================================

def held_vctrl(aids, temp=None) -> float:
    """vctrl with the bias and pump in hold, at the corner or at temp."""
    def name(block):
        return f"{block}_aid" if block in aids else block

    body = f"""
Vvdd   vdd 0 {{vdd}}
Vvcc   vcc 0 {{vcc}}
xbias  vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 {name("bias")}
xcp    0 vdd 0 vdd vdd vctrl vpreset ib_cp vdd 0 {name("cp")}
xlpf   vctrl 0 {name("lpf")}
Rl_aac ib_aac 0 10k
{"" if temp is None else f".temp {temp}"}
.op
"""
    result = spice.run("held_vctrl" if temp is None else f"held_vctrl_{temp}", body, save=["v(vctrl)", "v(vpreset)"],
                       includes=aid_includes(aids))
    return float(result["v(vctrl)"][0])


# ============================================================================
# Band choice
# ============================================================================

def pick_band(vctrl: float) -> tuple[int, float]:
    """Binary search on the band at vctrl, then the nearer of the two neighbours."""
    from dolac import oscillator

    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = oscillator.frequency(band, vctrl)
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
# Whole-loop deck
# ============================================================================

def loop_deck(band: int, vctrl: float, trim: int, ref_delay: float, stop: float) -> str:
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
        f".ic v(xdolac.vctrl)={vctrl:.4f} v(xdolac.tp)={{vcc+0.3}} v(xdolac.tn)={{vcc-0.3}}",
        ".save v(ref) v(xdolac.fb) v(xdolac.vctrl) i(vvdd) i(vvcc)",
        f".tran 2p {stop:.6e} 0 3p",
    ]
    return "\n".join(lines)


def first_feedback_edge(band, vctrl, trim, aids) -> float:
    """First rising fb edge of the deck with the reference held off."""
    deck = loop_deck(band, vctrl, trim, ref_delay=1.0, stop=6e-9)
    result = spice.run("loop_start", deck, includes=[top_netlist(aids), *aid_includes(aids)])
    vdd = spice.corner().vdd
    edges = measure.edge_times(result["time"], result["v(xdolac.fb)"], vdd / 2)
    return float(edges[0])


def aid_includes(aids):
    return [AIDS] if aids else []


def write_trace(path, header, *columns) -> None:
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=",".join(header),
               comments="", fmt="%.6g")


def time_average(time, values) -> float:
    if time.size < 2 or time[-1] <= time[0]:
        raise ValueError("no locked interval to average over")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# ============================================================================
# Loop mode
# ============================================================================

def loop(stop_ns: float, aids, band=None, trim=None) -> dict:
    corner = spice.corner()
    vctrl = held_vctrl(aids)
    held = {temp: held_vctrl(aids, temp) for temp in MODEL_TEMPERATURES}
    if band is None:
        band, f_band = pick_band(vctrl)
    else:
        f_band = float("nan")
    if trim is None:
        from dolac import oscillator

        trim = oscillator.default_trim()
    first_fb = first_feedback_edge(band, vctrl, trim, aids)
    ref_delay = first_fb + REF_LATE

    stop = stop_ns * 1e-9
    deck = loop_deck(band, vctrl, trim, ref_delay, stop)
    result = spice.run("loop", deck, includes=[top_netlist(aids), *aid_includes(aids)])
    time = result["time"]
    ref_edges = measure.edge_times(time, result["v(ref)"], corner.vdd / 2)
    fb_edges = measure.edge_times(time, result["v(xdolac.fb)"], corner.vdd / 2)
    paired = measure.phase_error(ref_edges, fb_edges)
    settle, final_mean = measure.settle_time(paired.times, paired.errors,
                                             SETTLE_TOLERANCE, FINAL_WINDOW)
    settle += paired.times[0]

    write_trace(corner.folder / "loop_phase.csv", ["time_ns", "phase_error_ps"],
                paired.times * 1e9, paired.errors * 1e12)
    step = max(1, time.size // 4000)
    write_trace(corner.folder / "loop_vctrl.csv", ["time_ns", "vctrl_v"],
                time[::step] * 1e9, result["v(xdolac.vctrl)"][::step])

    locked = time >= settle
    power = corner.vdd * -result["i(vvdd)"] + corner.vcc * -result["i(vvcc)"]
    power_mw = time_average(time[locked], power[locked]) * 1e3
    return {
        "loop.settle_ns": settle * 1e9,
        "loop.phase_offset_ps": final_mean * 1e12,
        "loop.power_mw": power_mw,
        "loop.band": band,
        "loop.f_band_ghz": f_band / 1e9,
        "loop.vctrl_hold_v": vctrl,
        "loop.vctrl_final_v": float(result["v(xdolac.vctrl)"][-1]),
        "loop.first_error_ps": paired.errors[0] * 1e12,
        "loop.stop_ns": stop_ns,
        **{f"loop.vhold_{str(temp).replace('-', 'm')}_v": value for temp, value in held.items()},
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["loop"])
    parser.add_argument("--stop-ns", type=float, default=1200.0)
    parser.add_argument("--aid", default="")
    parser.add_argument("--band", type=int)
    parser.add_argument("--trim", type=int)
    args = parser.parse_args(argv)
    aids = [name for name in args.aid.split(",") if name]
    figures = loop(args.stop_ns, aids, args.band, args.trim)
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
