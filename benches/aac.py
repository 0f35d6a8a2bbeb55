# ----------------------------------------------------------------------------
# aac.py  amplitude loop: window, trim, flags, headroom and settling
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import measure, oscillator, spice  # noqa: E402

BAND        = 16
VCTRL       = 0.6
COLD, HOT   = -40, 125
SETTLE_RUN  = 50e-9
ENABLE_AT   = 2e-9
TOLERANCE   = 0.05
RETUNE      = 0.003
DEAD        = 0.05
WORKERS     = 5
DETECTOR    = ["v(xaac.de)", "v(xaac.re)", "v(amp_set)"]
SENSES      = ["i(vaac_vcc)", "i(vaac_vdd)", "i(vaac_ib)"]


# ============================================================================
# One operating point
# ============================================================================

def sensed(body: str) -> str:
    """The deck with the aac block fed through its own current senses."""
    pattern = re.compile(r"^(xaac .*) ib_aac vcc vdd 0 aac$", re.MULTILINE)
    if len(pattern.findall(body)) != 1:
        raise spice.SpiceError("the oscillator deck has no single aac instance to sense")
    body = pattern.sub(r"\1 ib_aac_sense vcc_aac vdd_aac 0 aac", body)
    return body + ("Vaac_vcc vcc vcc_aac 0\n"
                   "Vaac_vdd vdd vdd_aac 0\n"
                   "Vaac_ib ib_aac ib_aac_sense 0\n")


def run_point(corner, code, temp, preset, name) -> dict:
    body = sensed(oscillator.deck(BAND, VCTRL, code, temp, vtail_preset=preset, corner_=corner))
    stop = oscillator.SETTLE + oscillator.DWELL
    body += f".tran {oscillator.STEP:.4e} {stop:.4e} 0 {oscillator.STEP:.4e}\n"
    result = oscillator.simulate(name, body, save=oscillator.SAVE + DETECTOR + SENSES,
                                 corner_=corner)
    t = result["time"]
    chosen = t >= stop - oscillator.MEASURE
    if np.count_nonzero(chosen) < 20:
        raise spice.SpiceError(f"{name}: too few samples in the measured window")
    tank = result["v(tp)"][chosen] - result["v(tn)"][chosen]
    vtail = result["v(vtail)"][chosen]
    low, high = oscillator.flags(result, corner)
    vcc_current = -np.mean(result["i(vvcc)"][chosen] + result["i(vdivider)"][chosen])
    oscillator_power = corner.vcc * vcc_current + corner.vdd * -np.mean(result["i(vvdd)"][chosen])
    aac_power = (corner.vcc * np.mean(result["i(vaac_vcc)"][chosen])
                 + corner.vdd * (np.mean(result["i(vaac_vdd)"][chosen])
                                 + np.mean(result["i(vaac_ib)"][chosen])))
    return {
        "code":          code,
        "temp":          temp,
        "amplitude":     float((tank.max() - tank.min()) / 4),
        "vtail":         float(np.mean(vtail)),
        "vtail_end":     float(vtail[-1]),
        "vtail_moved":   float(vtail[-1] - vtail[0]),
        "amp_lo":        low,
        "amp_hi":        high,
        "amp_set":       int(result["v(amp_set)"][-1] > corner.vdd / 2),
        "detector":      float(np.min(result["v(xaac.de)"][chosen])),
        "replica":       float(np.min(result["v(xaac.re)"][chosen])),
        "power":         oscillator_power,
        "aac_power":     aac_power,
        "vcc_current":   vcc_current,
        "pump_current":  float(np.mean(result["i(vcp_sense)"][chosen])),
    }


def operate(code, temp, preset, retune=True, corner_=None, suffix="") -> dict:
    """The loop at one code and temperature, run again from its own end when the preset was far off.

    The amplitude loop takes longer than one run to pull vtail in from a distant
    preset at the slow corner, so a run whose vtail still moves by more than
    RETUNE over the measured window is repeated from where it ended. A tank
    that has stopped is not run again.
    """
    corner_ = corner_ or spice.corner()
    label = f"aac_t{code:02d}_{temp:+.0f}C{suffix}"
    found = run_point(corner_, code, temp, preset, label)
    if retune and not stopped(found) and abs(found["vtail_moved"]) > RETUNE:
        found = run_point(corner_, code, temp, found["vtail_end"], label + "_again")
    return found


def regulates(state) -> bool:
    return state["amp_lo"] == 0 and state["amp_hi"] == 0


def stopped(state) -> bool:
    return not state["amplitude"] > DEAD


def search(temp, preset, corner_=None) -> list:
    """The TRIM state's successive approximation at temp; every visited state in order, the kept one last.

    Each trial sets the next bit below the kept ones, from code 8 down to
    code 1, and keeps it while amp_set reads the tank above its target. When
    no trial keeps a bit, code 0 is run as the logic runs its last window. A
    stopped tank ends the search at that code, because the logic enters TRIM
    only after it has counted fbclk in range. Trials are single runs, and only
    the kept code is run again under the retune rule.
    """
    base, bit, visited, kept = 0, oscillator.TRIM_DEFAULT, [], None
    while bit:
        state = operate(base | bit, temp, preset, retune=False, corner_=corner_)
        visited.append(state)
        if stopped(state):
            return visited
        preset = state["vtail_end"]
        if state["amp_set"]:
            base, kept = base | bit, state
        bit >>= 1
    if kept is None:
        kept = operate(0, temp, preset, retune=False, corner_=corner_)
        visited.append(kept)
        if stopped(kept):
            return visited
    if abs(kept["vtail_moved"]) > RETUNE:
        kept = operate(kept["code"], temp, kept["vtail_end"], retune=False, corner_=corner_,
                       suffix="_again")
    visited.append(kept)
    return visited


def missed(state) -> int:
    """1 when the kept code is an end code whose amp_set says no code reaches the target."""
    return int(state["code"] == 15 and state["amp_set"] == 1
               or state["code"] == 0 and state["amp_set"] == 0)


# ============================================================================
# Ceiling and flag thresholds, tank at rest
# ============================================================================

def rest_deck(temp, tail) -> str:
    bits = "\n".join(f"Vtrim{k} trim{k} 0 {'{vdd}' if oscillator.TRIM_DEFAULT >> k & 1 else 0}"
                     for k in range(4))
    return (f".temp {temp:g}\n"
            "Vvcc vcc 0 {vcc}\nVvdd vdd 0 {vdd}\nVen en 0 {vdd}\nVbias_en bias_en 0 {vdd}\n"
            f"{bits}\n"
            "xbias bias_en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias\n"
            f"xaac vcc vcc trim0 trim1 trim2 trim3 en {tail} amp_lo amp_hi amp_set ib_aac vcc vdd 0 aac\n")


def ceiling(corner, temp) -> float:
    """vtail that the OTA drives with the tank at rest, the most it can give the tail."""
    result = spice.run(f"aac_ceiling_{temp:+.0f}C", rest_deck(temp, "vtail") + ".op\n",
                       save=["v(vtail)"], corner_=corner)
    return float(result["v(vtail)"][0])


def thresholds(corner, temp) -> tuple:
    """vtail at which amp_lo falls and amp_hi rises, from a slow sweep of a forced vtail."""
    body = rest_deck(temp, "vforced") + "Vforce vforced 0 0.5\n.dc Vforce 0.3 1.3 0.002\n"
    result = spice.run(f"aac_flags_{temp:+.0f}C", body,
                       save=["v(vforced)", "v(amp_lo)", "v(amp_hi)"], corner_=corner)
    v = result["v(vforced)"]
    half = corner.vdd / 2
    low = np.nonzero(result["v(amp_lo)"] < half)[0]
    high = np.nonzero(result["v(amp_hi)"] > half)[0]
    if low.size == 0 or high.size == 0 or result["v(amp_lo)"][0] < half:
        raise spice.SpiceError(f"aac_flags_{temp:+.0f}C: a flag never switches over 0.3 to 1.3 V")
    return float(v[low[0]]), float(v[high[0]])


# ============================================================================
# Settling from enable
# ============================================================================

def settling_time(corner_=None) -> float:
    """Time from en to the last tank peak outside 5 % of the final peak.

    A tank that never starts, stops again or never settles gives the length of the run.
    """
    corner_ = corner_ or spice.corner()
    stop = SETTLE_RUN + ENABLE_AT
    body = oscillator.deck(BAND, VCTRL, enable_at=ENABLE_AT, corner_=corner_)
    body += f".tran {oscillator.STEP:.4e} {stop:.4e} 0 {oscillator.STEP:.4e}\n"
    result = oscillator.simulate("aac_settle", body, save=["v(tp)", "v(tn)", "v(vtail)"],
                                 corner_=corner_)
    t = result["time"]
    tank = result["v(tp)"] - result["v(tn)"]
    rises = measure.crossings(t, tank, 0.0, rising=True, start=ENABLE_AT)
    if rises.size < 100:
        return SETTLE_RUN
    peaks = np.array([np.max(tank[(t >= a) & (t < b)]) for a, b in zip(rises[:-1], rises[1:])])
    final = np.mean(peaks[rises[1:] > stop - 5e-9])
    if final / 2 < DEAD:
        return SETTLE_RUN
    outside = np.nonzero(np.abs(peaks / final - 1) > TOLERANCE)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1] + 1
    if last >= peaks.size:
        return SETTLE_RUN
    return float(rises[last] - ENABLE_AT)


# ============================================================================
# Bench
# ============================================================================

def task(kind, *args, corner_=None):
    """One job of the bench's worker pool."""
    return {"search": search, "operate": operate, "settle": settling_time}[kind](*args, corner_=corner_)


def start_up(corner):
    """Time from en to a settled tank, a datasheet figure that no row reads.

    It runs apart from the loop's rows, because the run alone is 52 ns, longer than
    the rest of the bench, and the loop's rows are also the fault run of the OTA
    polarity at every corner.
    """
    spice.report({"settle_ns": settling_time(corner) * 1e9})


def loop(corner):
    nominal = corner.temp
    preset = oscillator.SEARCH_PRESET.get(corner.name, oscillator.VTAIL_PRESET)

    # one search a temperature, because slow and fast sit at an end of the range
    temps = list(dict.fromkeys([nominal, COLD, HOT]))
    jobs = [(("search", temp, preset), {}) for temp in temps]
    done = spice.pool(task, jobs, corner_=corner, workers=WORKERS)
    paths = dict(zip(temps, done))
    at_nominal, cold_path, hot_path = paths[nominal], paths[COLD], paths[HOT]

    middle, cold, hot = at_nominal[0], cold_path[-1], hot_path[-1]
    found = at_nominal[-1]
    crossed = []
    if cold["code"] != hot["code"]:
        crossed = spice.pool(task, [(("operate", cold["code"], HOT, hot["vtail"]), {}),
                                    (("operate", hot["code"], COLD, cold["vtail"]), {})],
                             corner_=corner, workers=WORKERS)
        cold_at_hot, hot_at_cold = crossed
    else:
        cold_at_hot, hot_at_cold = hot, cold

    figures = {}
    for state in sorted({s["code"]: s for s in at_nominal[:-1]}.values(), key=lambda s: s["code"]):
        tag = f"t{state['code']:02d}"
        figures[f"amplitude_{tag}_v"] = state["amplitude"]
        figures[f"vtail_{tag}_v"] = state["vtail"]
        figures[f"amp_lo_{tag}"] = state["amp_lo"]
        figures[f"amp_hi_{tag}"] = state["amp_hi"]
        figures[f"amp_set_{tag}"] = state["amp_set"]
    figures["power_mw"] = middle["power"] * 1e3
    figures["aac_power_mw"] = middle["aac_power"] * 1e3
    figures["vcc_current_ma"] = middle["vcc_current"] * 1e3
    figures["ib_cp_ua"] = middle["pump_current"] * 1e6

    ends = {"cold": (COLD, cold), "nominal": (nominal, found), "hot": (HOT, hot)}
    headroom, margin = [], []
    for label, (temp, state) in ends.items():
        top = ceiling(corner, temp)
        low, high = thresholds(corner, temp)
        figures[f"amplitude_{label}_v"] = state["amplitude"]
        figures[f"ceiling_{label}_v"] = top
        figures[f"amp_lo_threshold_{label}_v"] = low
        figures[f"amp_hi_threshold_{label}_v"] = high
        headroom.append(top - state["vtail"])
        margin.append(top - high)

    window = [state["amplitude"] for _, state in ends.values()]
    states = at_nominal + cold_path + hot_path + crossed
    figures.update({
        "amplitude_min_v":           min(window),
        "amplitude_max_v":           max(window),
        "flags_clear":               int(all(regulates(s) for _, s in ends.values())),
        "trim_nominal":              found["code"],
        "vtail_nominal_v":           found["vtail"],
        "headroom_min_v":            min(headroom),
        "amp_hi_margin_min_v":       min(margin),
        "det_emitter_min_v":         min(s["detector"] for s in states),
        "rep_emitter_min_v":         min(s["replica"] for s in states),
        "det_emitter_cold_v":        cold["detector"],
        "rep_emitter_cold_v":        cold["replica"],
        "det_emitter_hot_v":         hot["detector"],
        "rep_emitter_hot_v":         hot["replica"],
        "trim_miss_nominal":         missed(found),
        "trim_miss_cold":            missed(cold),
        "trim_miss_hot":             missed(hot),
        "trim_cold":                 cold["code"],
        "trim_cold_clear":           int(regulates(cold)),
        "trim_hot":                  hot["code"],
        "trim_hot_clear":            int(regulates(hot)),
        "vtail_cold_v":              cold["vtail"],
        "vtail_hot_v":               hot["vtail"],
        "case1_cold_to_hot_vtail_v": cold_at_hot["vtail"],
        "case1_cold_to_hot_ok":      int(regulates(cold) and regulates(cold_at_hot)),
        "case1_hot_to_cold_vtail_v": hot_at_cold["vtail"],
        "case1_hot_to_cold_ok":      int(regulates(hot) and regulates(hot_at_cold)),
    })
    spice.report(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="amplitude loop bench")
    parser.add_argument("--start", action="store_true", help="settling from enable alone")
    options = parser.parse_args(argv)
    corner = spice.corner()
    if options.start:
        start_up(corner)
    else:
        loop(corner)


if __name__ == "__main__":
    main()
