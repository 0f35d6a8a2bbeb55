# ----------------------------------------------------------------------------
# drift.py  frequency drift over temperature, loop active and frozen
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import measure, oscillator, spice  # noqa: E402

BAND         = 16
VCTRL        = 0.6
TEMPERATURES = (-40, 0, 27, 50, 85, 105, 125)
NOMINAL      = 27
RETUNE       = 0.003
WORKERS      = 2

# Twice the largest step of the other runs. Trapezoidal integration then reads
# every frequency about 0.4 % low, but the drift is a ratio of frequencies
# within 0.5 % of each other, so it moves by well under 0.5 ppm/C.
STEP         = 2.5e-12
COMPENSATION = "xvco.vtc"


def settled(corner, trim, temp, preset, name, held=None, save=()):
    """The active loop at temp, run again from where vtail ended when the preset was far off.

    The loop needs more than one run to pull vtail in from a distant preset at
    the slow corner, and at -40 C a 10 mV error in vtail moves the frequency by
    up to 15 MHz. A run whose vtail still moves by more than RETUNE over the
    timed window is repeated from where it ended.
    """
    points, result = oscillator.run(BAND, [VCTRL], trim=trim, temp=temp, vtail_preset=preset,
                                    name=name, corner_=corner, step=STEP, held=held, save=save)
    t = result["time"]
    vtail = result["v(vtail)"][t >= t[-1] - oscillator.MEASURE]
    end = float(vtail[-1])
    if abs(end - vtail[0]) > RETUNE:
        points, result = oscillator.run(BAND, [VCTRL], trim=trim, temp=temp, vtail_preset=end,
                                        name=name + "_again", corner_=corner, step=STEP,
                                        held=held, save=save)
    return points[0], result


def chain(trim, temps, preset, held=None, corner_=None) -> list:
    """Active points at temps in order, each preset from the one before."""
    points = []
    label = "active" if held is None else "compensation"
    for temp in temps:
        point, _ = settled(corner_, trim, temp, preset, f"drift_{label}_{temp:+d}C", held)
        preset = point.vtail
        points.append(point)
    return points


def frozen(trim, temp, vtail, corner_=None):
    measured, _ = oscillator.run(BAND, [VCTRL], trim=trim, temp=temp, vtail=vtail,
                                 name=f"drift_frozen_{temp:+d}C", corner_=corner_, step=STEP)
    return measured[0]


def task(kind, *args, corner_=None):
    """One job of the bench's worker pool."""
    return {"chain": chain, "frozen": frozen}[kind](*args, corner_=corner_)


def compensation_frozen(corner, trim, start) -> dict:
    """The active loop with the compensation varactors' channel held at its 27 C value."""
    nominal, result = settled(corner, trim, NOMINAL, start, f"drift_active_{NOMINAL:+d}C",
                              save=[f"v({COMPENSATION})"])
    t = result["time"]
    start_time, end_time = oscillator.window(0)
    chosen = (t >= start_time) & (t <= end_time)
    held = {COMPENSATION: float(np.mean(result[f"v({COMPENSATION})"][chosen]))}
    colder = [temp for temp in reversed(TEMPERATURES) if temp < NOMINAL]
    hotter = [temp for temp in TEMPERATURES if temp > NOMINAL]
    jobs = [(("chain", trim, colder, nominal.vtail, held), {}),
            (("chain", trim, hotter, nominal.vtail, held), {})]
    cold_side, hot_side = spice.pool(task, jobs, corner_=corner, workers=WORKERS)
    by_temp = {p_temp: p for p_temp, p in zip(colder + hotter, cold_side + hot_side)}
    by_temp[NOMINAL] = nominal
    points = [by_temp[temp] for temp in TEMPERATURES]
    figures = {
        "comp_frozen_ppm_per_c":     measure.drift_ppm_per_c(TEMPERATURES,
                                                             [p.frequency for p in points]),
        "comp_frozen_vtc_v":         held[COMPENSATION],
        "trim":                      trim,
    }
    for temp, point in zip(TEMPERATURES, points):
        tag = f"{'m' if temp < 0 else 'p'}{abs(temp):03d}c"
        figures[f"comp_frozen_f_{tag}_ghz"] = point.frequency / 1e9
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--compensation-frozen", action="store_true",
                        help="hold the compensation varactors' channel at its 27 C value")
    args = parser.parse_args()
    corner = spice.corner()

    try:
        trim, middle, _ = oscillator.trim_search(BAND, VCTRL, corner_=corner)
        clear = 1
    except oscillator.TrimError as error:
        trim, clear, middle = error.code, 0, None
    start = oscillator.VTAIL_PRESET if middle is None else middle.vtail
    if args.compensation_frozen:
        spice.report(compensation_frozen(corner, trim, start))
        return
    nominal, _ = settled(corner, trim, NOMINAL, start, f"drift_active_{NOMINAL:+d}C")
    colder = [temp for temp in reversed(TEMPERATURES) if temp < NOMINAL]
    hotter = [temp for temp in TEMPERATURES if temp > NOMINAL]
    jobs = [(("chain", trim, colder, nominal.vtail), {}),
            (("chain", trim, hotter, nominal.vtail), {})]
    jobs += [(("frozen", trim, temp, nominal.vtail), {}) for temp in TEMPERATURES]
    cold_side, hot_side, *held = spice.pool(task, jobs, corner_=corner, workers=WORKERS)
    by_temp = {p_temp: p for p_temp, p in zip(colder + hotter, cold_side + hot_side)}
    by_temp[NOMINAL] = nominal
    active = [by_temp[temp] for temp in TEMPERATURES]
    frozen_points = held

    loop_drift = measure.drift_ppm_per_c(TEMPERATURES, [p.frequency for p in active])
    frozen_drift = measure.drift_ppm_per_c(TEMPERATURES, [p.frequency for p in frozen_points])

    figures = {
        "ppm_per_c":                 loop_drift,
        "frozen_ppm_per_c":          frozen_drift,
        "trim":                      trim,
        "trim_reached":              clear,
        "f_27c_ghz":                 nominal.frequency / 1e9,
        "vtail_27c_v":               nominal.vtail,
    }
    for temp, loop, held in zip(TEMPERATURES, active, frozen_points):
        tag = f"{'m' if temp < 0 else 'p'}{abs(temp):03d}c"
        figures[f"f_{tag}_ghz"] = loop.frequency / 1e9
        figures[f"amplitude_{tag}_v"] = loop.amplitude
        figures[f"vtail_{tag}_v"] = loop.vtail
        figures[f"frozen_f_{tag}_ghz"] = held.frequency / 1e9
        figures[f"frozen_amplitude_{tag}_v"] = held.amplitude
    spice.report(figures)


if __name__ == "__main__":
    main()
