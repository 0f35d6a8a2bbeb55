# ----------------------------------------------------------------------------
# aac.py  amplitude loop: detectors, trim, flags and settling
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import measure, oscillator, spice  # noqa: E402

BAND        = 16
VCTRL       = 0.6
TRIMS       = (0, 4, 8, 12, 15)
COLD, HOT   = -40, 125
SETTLE_RUN  = 60e-9
ENABLE_AT   = 2e-9
TOLERANCE   = 0.05
DETECTOR    = ["v(xaac.de)", "v(xaac.re)"]


# ============================================================================
# One operating point
# ============================================================================

def operate(corner, trim, temp=None, name=None) -> dict:
    points, result = oscillator.run(BAND, [VCTRL], trim=trim, temp=temp, save=DETECTOR,
                                    name=name, corner_=corner)
    return state(corner, points[0], result)


def state(corner, point, result) -> dict:
    t = result["time"]
    chosen = t >= t[-1] - oscillator.MEASURE
    low, high = oscillator.flags(result, corner)
    vcc_current = -np.mean(result["i(vvcc)"][chosen] + result["i(vdivider)"][chosen])
    supply = corner.vcc * vcc_current + corner.vdd * -np.mean(result["i(vvdd)"][chosen])
    return {
        "amplitude":                 point.amplitude,
        "vtail":                     point.vtail,
        "amp_lo":                    low,
        "amp_hi":                    high,
        "detector":                  float(np.min(result["v(xaac.de)"][chosen])),
        "replica":                   float(np.min(result["v(xaac.re)"][chosen])),
        "power":                     supply,
        "vcc_current":               vcc_current,
        "pump_current":              float(np.mean(result["i(vcp_sense)"][chosen])),
    }


def regulates(state) -> bool:
    return state["amp_lo"] == 0 and state["amp_hi"] == 0


def searched(corner, temp):
    """The TRIM state's code at temp and its state; the flags stay set when none clears them."""
    try:
        code, point, result = oscillator.trim_search(BAND, VCTRL, temp, save=DETECTOR,
                                                     corner_=corner)
    except oscillator.TrimError as error:
        return error.code, operate(corner, error.code, temp, name=f"aac_unclear_{temp:+d}C")
    return code, state(corner, point, result)


# ============================================================================
# Settling from enable
# ============================================================================

def settling_time(corner) -> float:
    stop = SETTLE_RUN + ENABLE_AT
    body = oscillator.deck(BAND, VCTRL, enable_at=ENABLE_AT, corner_=corner)
    body += f".tran {oscillator.STEP:.4e} {stop:.4e} 0 {oscillator.STEP:.4e}\n"
    result = oscillator.simulate("aac_settle", body, save=["v(tp)", "v(tn)", "v(vtail)"],
                                 corner_=corner)
    t = result["time"]
    tank = result["v(tp)"] - result["v(tn)"]
    rises = measure.crossings(t, tank, 0.0, rising=True, start=ENABLE_AT)
    if rises.size < 100:
        raise spice.SpiceError("aac_settle: the oscillator did not start")
    peaks = np.array([np.max(tank[(t >= a) & (t < b)]) for a, b in zip(rises[:-1], rises[1:])])
    final = np.mean(peaks[rises[1:] > stop - 5e-9])
    outside = np.nonzero(np.abs(peaks / final - 1) > TOLERANCE)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1] + 1
    if last >= peaks.size:
        raise spice.SpiceError("aac_settle: the amplitude never settles within 5 %")
    return float(rises[last] - ENABLE_AT)


# ============================================================================
# Bench
# ============================================================================

def main():
    corner = spice.corner()
    figures = {}

    by_trim = {code: operate(corner, code, name=f"aac_trim_{code:02d}") for code in TRIMS}
    for code, found in by_trim.items():
        figures[f"amplitude_t{code:02d}_v"] = found["amplitude"]
        figures[f"vtail_t{code:02d}_v"] = found["vtail"]
        figures[f"amp_lo_t{code:02d}"] = found["amp_lo"]
        figures[f"amp_hi_t{code:02d}"] = found["amp_hi"]
    nominal = by_trim[oscillator.TRIM_DEFAULT]
    figures["power_mw"] = nominal["power"] * 1e3
    figures["vcc_current_ma"] = nominal["vcc_current"] * 1e3
    figures["ib_cp_ua"] = nominal["pump_current"] * 1e6

    cold_code, cold = searched(corner, COLD)
    hot_code, hot = searched(corner, HOT)
    cold_at_hot = operate(corner, cold_code, HOT, name="aac_case1_cold_to_hot")
    hot_at_cold = operate(corner, hot_code, COLD, name="aac_case1_hot_to_cold")

    emitters = list(by_trim.values()) + [cold, hot, cold_at_hot, hot_at_cold]
    figures.update({
        "det_emitter_min_v":         min(s["detector"] for s in emitters),
        "rep_emitter_min_v":         min(s["replica"] for s in emitters),
        "det_emitter_cold_v":        cold["detector"],
        "rep_emitter_cold_v":        cold["replica"],
        "det_emitter_hot_v":         hot["detector"],
        "rep_emitter_hot_v":         hot["replica"],
        "trim_cold":                 cold_code,
        "trim_cold_clear":           int(regulates(cold)),
        "trim_hot":                  hot_code,
        "trim_hot_clear":            int(regulates(hot)),
        "vtail_cold_v":              cold["vtail"],
        "vtail_hot_v":               hot["vtail"],
        "case1_cold_to_hot_vtail_v": cold_at_hot["vtail"],
        "case1_cold_to_hot_ok":      int(regulates(cold) and regulates(cold_at_hot)),
        "case1_hot_to_cold_vtail_v": hot_at_cold["vtail"],
        "case1_hot_to_cold_ok":      int(regulates(hot) and regulates(hot_at_cold)),
        "settle_ns":                 settling_time(corner) * 1e9,
    })
    spice.report(figures)


if __name__ == "__main__":
    main()
