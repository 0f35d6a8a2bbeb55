# ----------------------------------------------------------------------------
# tuning.py  band coverage, Kvco and stress of the oscillator
# ----------------------------------------------------------------------------

import sys
from itertools import combinations
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import oscillator, spice  # noqa: E402

BANDS          = range(32)
FULL_BANDS     = (0, 8, 16, 24, 31)      # all five control voltages, stress and Kvco
EDGES          = (0.2, 1.0)
KVCO_AT        = (0.35, 0.6, 0.85)
KVCO_BAND      = 16
STRESS_BLOCKS  = ("vco", "aac", "bias")
LV_MODELS      = ("sg13_lv_nmos", "sg13_lv_pmos")


# ============================================================================
# Netlist walk for the stress figures
# ============================================================================

def subcircuits(text: str) -> dict:
    """Ports and MOS instances (name, d, g, s, b, model) of each subcircuit."""
    found, current = {}, None
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "mos": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None and len(words) >= 6 and words[5] in LV_MODELS:
            current["mos"].append((words[0], *words[1:5], words[5]))
    return found


def lv_terminals(netlist: str, deck: str) -> list:
    """Every LV MOS of the stress blocks as (label, model, [four vector names])."""
    cells = subcircuits(netlist)
    devices = []
    for raw in deck.lower().splitlines():
        words = raw.split(";")[0].split()
        if not words or not words[0].startswith("x") or words[-1] not in STRESS_BLOCKS:
            continue
        instance, nodes, cell = words[0], words[1:-1], cells.get(words[-1])
        if cell is None:
            raise spice.SpiceError(f"{words[-1]} is not in the netlist")
        outside = dict(zip(cell["ports"], nodes))
        for name, *terminals, model in cell["mos"]:
            names = []
            for node in terminals:
                top = outside.get(node, f"{instance}.{node}")
                names.append(None if top in ("0", "gnd") else f"v({top})")
            devices.append((f"{instance}.{name}", model, names))
    if not devices:
        raise spice.SpiceError("no LV MOS found in the oscillator blocks")
    return devices


def peak_pair(result, names, chosen) -> float:
    zero = np.zeros(np.count_nonzero(chosen))
    waves = [zero if name is None else result[name][chosen] for name in names]
    return max(float(np.max(np.abs(a - b))) for a, b in combinations(waves, 2))


# ============================================================================
# Runs
# ============================================================================

def main():
    corner = spice.corner()
    netlist = corner.netlist.read_text()

    devices = lv_terminals(netlist, oscillator.deck(KVCO_BAND, corner_=corner))
    terminals = sorted({name for _, _, names in devices for name in names if name})

    try:
        trim, _, _ = oscillator.trim_search(KVCO_BAND, corner_=corner)
        clear = 1
    except oscillator.TrimError as error:
        trim, clear = error.code, 0

    curves, full = {}, {}
    for band in BANDS:
        if band in FULL_BANDS:
            points, result = oscillator.run(band, oscillator.VCTRL_POINTS, trim=trim,
                                            save=terminals + ["v(xvco.e)"], corner_=corner)
            full[band] = (points, result)
        else:
            points, _ = oscillator.run(band, EDGES, trim=trim, corner_=corner)
        curves[band] = {p.vctrl: p for p in points}

    # curves for the datasheet
    with open(corner.folder / "tuning_curves.csv", "w") as table:
        table.write("band,vctrl_v,f_ghz\n")
        for band in BANDS:
            for vctrl, point in sorted(curves[band].items()):
                table.write(f"{band},{vctrl:.3f},{point.frequency / 1e9:.5f}\n")

    # coverage and overlap
    bottom = np.array([curves[b][EDGES[0]].frequency for b in BANDS])
    top = np.array([curves[b][EDGES[1]].frequency for b in BANDS])
    span = top - bottom
    if np.any(span <= 0):
        raise spice.SpiceError("a band falls in frequency as vctrl rises")
    pairs = range(len(bottom) - 1)
    overlap = [(top[k] - bottom[k + 1]) / min(span[k], span[k + 1]) * 100 for k in pairs]
    steps = [((bottom[k + 1] - bottom[k]) + (top[k + 1] - top[k])) / 2 for k in pairs]

    # gain
    gains = {band: oscillator.slopes(points, KVCO_AT) for band, (points, _) in full.items()}
    every_gain = [g for values in gains.values() for g in values]

    # stress
    varactor, switch, lv_peak, worst = 0.0, 0.0, 0.0, ""
    vce = 0.0
    for _, result in full.values():
        t = result["time"]
        chosen = np.zeros(t.size, dtype=bool)
        for k in range(len(oscillator.VCTRL_POINTS)):
            start, end = oscillator.window(k)
            chosen |= (t >= start) & (t <= end)
        for label, _, names in devices:
            peak = peak_pair(result, names, chosen)
            if label.startswith(("xvco.xmv", "xvco.xmc")):
                varactor = max(varactor, peak)
            if label.startswith("xvco.xms"):
                switch = max(switch, peak)
            if peak > lv_peak:
                lv_peak, worst = peak, label
        emitter = result["v(xvco.e)"][chosen]
        vce = max(vce, float(np.max(result["v(tp)"][chosen] - emitter)),
                  float(np.max(result["v(tn)"][chosen] - emitter)))
    print(f"worst LV device: {worst}", file=sys.stderr)

    capacitance = oscillator.vctrl_capacitance(full[KVCO_BAND][1], oscillator.VCTRL_POINTS, KVCO_AT)
    middle = full[KVCO_BAND][0][oscillator.VCTRL_POINTS.index(0.6)]
    pump = full[KVCO_BAND][1]["i(vcp_sense)"]

    figures = {
        "f_low_ghz":                 bottom.min() / 1e9,
        "f_high_ghz":                top.max() / 1e9,
        "overlap_min_pct":           min(overlap),
        "step_mhz_min":              min(steps) / 1e6,
        "step_mhz_max":              max(steps) / 1e6,
        "kvco_035":                  gains[KVCO_BAND][0] / 1e6,
        "kvco_060":                  gains[KVCO_BAND][1] / 1e6,
        "kvco_085":                  gains[KVCO_BAND][2] / 1e6,
        "kvco_min":                  min(every_gain) / 1e6,
        "kvco_max":                  max(every_gain) / 1e6,
        "trim":                      trim,
        "trim_clear":                clear,
        "amplitude_v":               middle.amplitude,
        "vtail_v":                   middle.vtail,
        "varactor_peak_v":           varactor,
        "switch_peak_v":             switch,
        "lv_peak_v":                 lv_peak,
        "core_vce_peak_v":           vce,
        "ib_cp_ua":                  float(np.mean(pump[-pump.size // 4:])) * 1e6,
        "cvctrl_035_ff":             capacitance[0] * 1e15,
        "cvctrl_060_ff":             capacitance[1] * 1e15,
        "cvctrl_085_ff":             capacitance[2] * 1e15,
    }
    for band in FULL_BANDS:
        for x, gain in zip(KVCO_AT, gains[band]):
            figures[f"kvco_b{band:02d}_{round(x * 100):03d}"] = gain / 1e6
    spice.report(figures)


if __name__ == "__main__":
    main()
