# ----------------------------------------------------------------------------
# stress.py  LV terminal voltages of the oscillator at the band ends
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import oscillator, spice  # noqa: E402

CASES          = [(band, vctrl) for band in (0, 31) for vctrl in (0.2, 1.0)]
TRIM_BAND      = 16
TRIM_VCTRL     = 0.6

SETTLE         = 4.0e-9                  # preset start to the timed window
WINDOW         = 0.5e-9                  # eight cycles
VCTRL_STRAY    = 20e-3                   # a run off its control voltage is run again


# ============================================================================
# Jobs run in the worker processes
# ============================================================================

def case(band, vctrl, trim, preset, kick, devices, corner_=None):
    """Peak terminal-pair voltage of every LV device, and the amplitude, at one band and vctrl."""
    save = oscillator.stress_vectors(devices)
    start, end = oscillator.window(0, SETTLE, WINDOW, WINDOW)
    name = f"stress_b{band:02d}_{round(vctrl * 100):03d}"
    loop = {n: x for n, x in preset.items() if n in oscillator.LOOP_NODES + oscillator.BIAS_NODES}
    for attempt, state in enumerate((preset, loop)):
        points, result = oscillator.run(band, [vctrl], trim=trim, save=save, settle=SETTLE,
                                        dwell=WINDOW, measure_time=WINDOW,
                                        preset=dict(state, vctrl=vctrl), kick=kick,
                                        name=name + ("_loop" if attempt else ""), corner_=corner_)
        if not oscillator.strays(result, vctrl, start, end, VCTRL_STRAY):
            return oscillator.stress_peaks(result, devices, start, end), points[0].amplitude
        print(f"{name}: vctrl strayed, run again from the loop nodes alone", file=sys.stderr)
    raise spice.SpiceError(f"{name}: vctrl strays from its source in both runs")


# ============================================================================
# Runs
# ============================================================================

def main():
    corner = spice.corner()
    devices = oscillator.stress_devices(corner)
    nodes = list(oscillator.preset_nodes(corner))

    # trim, as the start-up sequence searches it at this temperature
    # The trials run as long as the amplitude testbench's, because the 4.5 ns
    # trials of this bench kept codes 10 and 12 at slow and -40 and 125 C, where
    # that testbench keeps 5 and 7.
    try:
        trim, middle, result = oscillator.trim_search(TRIM_BAND, TRIM_VCTRL, save=nodes,
                                                      corner_=corner)
        clear = 1
    except oscillator.TrimError as error:
        trim, clear = error.code, 0
        points, result = oscillator.run(TRIM_BAND, [TRIM_VCTRL], trim=trim, save=nodes,
                                        corner_=corner)
        middle = points[0]
    seed = oscillator.settled(result, *oscillator.window(0), nodes, step=False)
    kick = middle.amplitude * oscillator.KICK_PER_VOLT

    # band ends
    jobs = [((band, vctrl, trim, seed, kick, devices), {}) for band, vctrl in CASES]
    done = spice.pool(case, jobs, corner_=corner)
    peaks = {}
    for device_peaks, _ in done:
        for label, value in device_peaks.items():
            peaks[label] = max(peaks.get(label, 0.0), value)
    stress = oscillator.stress_summary(peaks)
    amplitudes = [amplitude for _, amplitude in done]
    print(f"worst LV device: {stress['worst']}", file=sys.stderr)

    spice.report({
        "varactor_peak_v":           stress["varactor"],
        "switch_peak_v":             stress["switch"],
        "lv_peak_v":                 stress["lv"],
        "amplitude_max_v":           float(np.max(amplitudes)),
        "amplitude_min_v":           float(np.min(amplitudes)),
        "trim":                      trim,
        "trim_reached":              clear,
    })


if __name__ == "__main__":
    main()
