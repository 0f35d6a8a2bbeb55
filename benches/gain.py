#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain.py  open-loop gain of the edge model at lock
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import blocks, model, oscillator, spice  # noqa: E402

BAND        = model.REFERENCE_BAND
TRIM        = oscillator.TRIM_DEFAULT
STEP_V      = 0.05        # each side of the lock voltage
WORKERS     = 2


# ============================================================================
# Figures from the block runs
# ============================================================================

def oscillator_gain(runs) -> tuple:
    """Frequency, Kvco in Hz/V and varactor capacitance from two-point curve runs.

    Each run steps vctrl once, one run up and one down, so that a tail still
    settling after the step enters the two chords with opposite signs.
    """
    frequencies, slopes, chords = [], [], []
    for run in runs:
        rows = run.get("rows", [])
        if len(rows) != 2 or len(run.get("chords", [])) != 1:
            raise ValueError("each oscillator run must hold two points and one charge chord")
        (low, high) = sorted(rows, key=lambda row: row["vctrl"])
        span = high["vctrl"] - low["vctrl"]
        if not span > 0:
            raise ValueError("the two points of a run sit at one control voltage")
        slopes.append((high["frequency"] - low["frequency"]) / span)
        frequencies += [low["frequency"], high["frequency"]]
        chords.append(run["chords"][0][1])
    if len(slopes) < 2:
        raise ValueError("a rising and a falling run are needed")
    values = np.array(frequencies + slopes + chords, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an oscillator figure is not finite")
    kvco, capacitance = float(np.mean(slopes)), float(np.mean(chords))
    if not kvco > 0:
        raise ValueError("the oscillator frequency does not rise with vctrl")
    if not capacitance > 0:
        raise ValueError("the varactor charge does not rise with vctrl")
    return float(np.mean(frequencies)), kvco, capacitance


def pump_at(sweep: dict, vctrl: float, temp: float) -> tuple:
    """Up and down current in A at vctrl and temp, from the pump's temperature sweep."""
    volts, temps = np.asarray(sweep["volts"], float), np.asarray(sweep["temps"], float)
    currents = []
    for key in ("up", "down"):
        table = np.asarray(sweep[key], float)
        if table.shape != (temps.size, volts.size) or not np.all(np.isfinite(table)):
            raise ValueError(f"the pump sweep's {key} table does not match its axes")
        if not volts[0] <= vctrl <= volts[-1]:
            raise ValueError(f"vctrl {vctrl:.3f} V lies outside the pump sweep")
        column = [np.interp(vctrl, volts, row) for row in table]
        currents.append(float(np.interp(temp, temps, column)))
    if min(currents) <= 0:
        raise ValueError("a pump current is zero or reversed at the lock voltage")
    return tuple(currents)


def node_at(rows, vctrl: float) -> tuple:
    """C beside the pump branch, and the branch's R and C, at vctrl from pump_node rows."""
    rows = np.asarray([row[:4] for row in rows], dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 2 or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError("pump node rows must come at two or more rising control voltages")
    parallel, resistance, series = (float(np.interp(vctrl, rows[:, 0], rows[:, k]))
                                    for k in (1, 2, 3))
    return parallel, resistance, series


def lock_figures(vctrl, temp, gain, pump, node_rows, filter_rc, wire, delays) -> dict:
    """The edge model's open loop at the lock point and the block figures it took."""
    frequency, kvco, varactor = gain
    up, down = pump
    parallel, branch_r, branch_c = node_at(node_rows, vctrl)
    node = varactor + parallel + wire
    loop = model.open_loop(up, down, filter_rc, node, kvco, sum(delays), (branch_r, branch_c))
    bandwidth, margin = model.bandwidth_and_margin(loop)
    r1, c1, c2 = filter_rc
    return {
        "vctrl_lock_v":     vctrl,
        "temp_c":           temp,
        "f16_lock_ghz":     frequency / 1e9,
        "kvco_mhz_per_v":   kvco / 1e6,
        "cvar_ff":          varactor * 1e15,
        "iup_ua":           up * 1e6,
        "idn_ua":           down * 1e6,
        "icp_ua":           (up + down) / 2e-6,
        "pump_node_ff":     parallel * 1e15,
        "pump_branch_kohm": branch_r / 1e3,
        "pump_branch_ff":   branch_c * 1e15,
        "cnode_ff":         (c2 + node) * 1e15,
        "r1_kohm":          r1 / 1e3,
        "c1_pf":            c1 * 1e12,
        "c2_ff":            c2 * 1e15,
        "chain_delay_ps":   delays[0] * 1e12,
        "pump_delay_ps":    delays[1] * 1e12,
        "bw_mhz":           bandwidth / 1e6,
        "pm_deg":           margin,
    }


# ============================================================================
# Bench
# ============================================================================

def task(function, args, corner_=None):
    return function(*args, corner_=corner_)


def main() -> int:
    corner = spice.corner()
    temp = float(corner.temp)
    try:
        vctrl = blocks.held_vctrl()
        held = blocks.charge_nodes(corner)
        points = (vctrl - STEP_V, vctrl + STEP_V)

        # longest first, as the pool hands out jobs in order
        jobs = [(blocks.curve_run, (BAND, temp, points, TRIM, held, True, "gain_b16_up")),
                (blocks.curve_run, (BAND, temp, points[::-1], TRIM, held, False, "gain_b16_down")),
                (blocks.detector_run, ()),
                (blocks.pump_sweep, ()),
                (blocks.pump_node, ()),
                (blocks.filter_ac, (temp,))]
        rising, falling, detector, sweep, node_rows, filter_rc = spice.pool(
            task, [((function, args), {}) for function, args in jobs], corner_=corner,
            workers=WORKERS)

        figures = lock_figures(vctrl, temp, oscillator_gain([rising, falling]),
                               pump_at(sweep, vctrl, temp), node_rows, filter_rc,
                               blocks.top_wire(), (rising["chain_delay"], detector["delay"]))
    except (spice.SpiceError, ValueError) as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 1
    spice.report(figures)
    spice.report_runs()
    return 0


if __name__ == "__main__":
    sys.exit(main())
