# ----------------------------------------------------------------------------
# drift.py  frequency drift over temperature, loop active and frozen
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import measure, oscillator, spice  # noqa: E402

BAND         = 16
VCTRL        = 0.6
TEMPERATURES = (-40, 0, 27, 50, 85, 105, 125)
NOMINAL      = 27


def sweep(corner, trim, vtail=None) -> list:
    points = []
    for temp in TEMPERATURES:
        label = "active" if vtail is None else "frozen"
        measured, _ = oscillator.run(BAND, [VCTRL], trim=trim, temp=temp, vtail=vtail,
                                     name=f"drift_{label}_{temp:+d}C", corner_=corner)
        points.append(measured[0])
    return points


def main():
    corner = spice.corner()

    try:
        trim, _, _ = oscillator.trim_search(BAND, VCTRL, corner_=corner)
        clear = 1
    except oscillator.TrimError as error:
        trim, clear = error.code, 0
    active = sweep(corner, trim)
    nominal = active[TEMPERATURES.index(NOMINAL)]
    frozen = sweep(corner, trim, vtail=nominal.vtail)

    loop_drift = measure.drift_ppm_per_c(TEMPERATURES, [p.frequency for p in active])
    frozen_drift = measure.drift_ppm_per_c(TEMPERATURES, [p.frequency for p in frozen])

    figures = {
        "ppm_per_c":                 loop_drift,
        "frozen_ppm_per_c":          frozen_drift,
        "trim":                      trim,
        "trim_clear":                clear,
        "f_27c_ghz":                 nominal.frequency / 1e9,
        "vtail_27c_v":               nominal.vtail,
    }
    for temp, loop, held in zip(TEMPERATURES, active, frozen):
        tag = f"{'m' if temp < 0 else 'p'}{abs(temp):03d}c"
        figures[f"f_{tag}_ghz"] = loop.frequency / 1e9
        figures[f"amplitude_{tag}_v"] = loop.amplitude
        figures[f"vtail_{tag}_v"] = loop.vtail
        figures[f"frozen_f_{tag}_ghz"] = held.frequency / 1e9
        figures[f"frozen_amplitude_{tag}_v"] = held.amplitude
    spice.report(figures)


if __name__ == "__main__":
    main()
