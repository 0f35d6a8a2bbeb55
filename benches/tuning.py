# ----------------------------------------------------------------------------
# tuning.py  band coverage, Kvco and stress of the oscillator
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import oscillator, spice  # noqa: E402

BANDS          = range(32)
FULL_BANDS     = (0, 8, 16, 24, 31)      # Kvco bands
EDGES          = (0.2, 1.0)
KVCO_AT        = (0.35, 0.6, 0.85)
KVCO_BAND      = 16
CURVE          = (0.2, 0.35, 0.6, 0.85, 1.0)

# Anchors settle from the trim run's state, and every other run takes its preset
# from them: band 16 at each control voltage, and the band ends at the edges.
ANCHORS        = [(KVCO_BAND, v) for v in CURVE] + [(b, v) for b in (0, 31) for v in EDGES]
ANCHOR_SETTLE  = 1.0e-9
ANCHOR_WINDOW  = 0.3e-9                  # three of them end each anchor run

FIRST_SETTLE   = 1.0e-9                  # preset start to the first timed window
PAIR_SETTLE    = 0.2e-9                  # bit 0 flipped to the second timed window
MEASURE        = 0.3e-9                  # about five cycles
CAP_DWELL      = 1.2e-9                  # four time constants of vctrl through 1 kohm

# A run whose vctrl strays from its source over a timed window is run again
# from the loop nodes alone, then stepped from the lowest control voltage. An
# anchor that strays or moves a node further than ANCHOR_SPAN from the trim
# run's state is replaced by that state.
VCTRL_STRAY    = 20e-3
ANCHOR_SPAN    = 0.15
STEPPED_SETTLE = 1.0e-9                  # last resort, lowest vctrl before the step
STEPPED_DWELL  = 2.0e-9


# ============================================================================
# Jobs run in the worker processes
# ============================================================================

def anchor(band, vctrl, trim, preset, kick, nodes, operating, corner_=None):
    """Settled preset of one anchor, extrapolated from three windows at the end of its run,
    and whether it was kept."""
    dwell = 3 * ANCHOR_WINDOW
    points, result = oscillator.run(band, [vctrl], trim=trim, save=nodes, settle=ANCHOR_SETTLE,
                                    dwell=dwell, measure_time=ANCHOR_WINDOW,
                                    preset=dict(preset, vctrl=vctrl), kick=kick,
                                    name=f"anchor_b{band:02d}_{round(vctrl * 100):03d}",
                                    corner_=corner_)
    ends = [ANCHOR_SETTLE + k * ANCHOR_WINDOW for k in range(4)]
    windows = [oscillator.settled(result, a, b, nodes, operating)
               for a, b in zip(ends, ends[1:])]
    final = {node: oscillator.extrapolated([w[node] for w in windows]) for node in windows[0]}
    far = [node for node, value in final.items() if abs(value - preset[node]) > ANCHOR_SPAN]
    if oscillator.strays(result, vctrl, ends[-2], ends[-1], VCTRL_STRAY):
        far.append("vctrl")
    if far:
        print(f"anchor b{band:02d} {vctrl:.2f} V discarded ({', '.join(far)}), "
              "trim run state used", file=sys.stderr)
        return dict(preset), False
    return final, True


def band_run(codes, vctrl, trim, preset, kick, devices, stepped_only=False, corner_=None):
    """Frequency, amplitude, vtail and stress of consecutive band codes at one control voltage.

    Codes that differ in bit 0 only share a run, because that switch settles
    within PAIR_SETTLE and the others take nanoseconds. stepped_only goes straight
    to the stepped run.
    """
    save = oscillator.stress_vectors(devices) + ["v(xvco.e)"]
    dwells = [FIRST_SETTLE + MEASURE] + [PAIR_SETTLE + MEASURE] * (len(codes) - 1)
    ends = np.cumsum(dwells)
    name = f"bands_b{codes[0]:02d}_{round(vctrl * 100):03d}"
    loop = {n: x for n, x in preset.items() if n in oscillator.LOOP_NODES + oscillator.BIAS_NODES}
    for attempt, state in enumerate(() if stepped_only else (preset, loop)):
        points, result = oscillator.sweep(codes, vctrl, dwells, trim=trim, measure_time=MEASURE,
                                          preset=dict(state, vctrl=vctrl), kick=kick, save=save,
                                          name=name + ("_loop" if attempt else ""),
                                          corner_=corner_)
        timed = [(result, end - MEASURE, end) for end in ends]
        if not any(oscillator.strays(result, vctrl, start, end, VCTRL_STRAY)
                   for _, start, end in timed):
            break
        print(f"{name}: vctrl strayed from the preset start", file=sys.stderr)
    else:
        points, timed = [], []
        for code in codes:
            found, window = stepped(code, vctrl, trim, preset, kick, save, corner_)
            points.append(found)
            timed.append(window)

    peaks, vce = {}, 0.0
    for result, start, end in timed:
        for label, value in oscillator.stress_peaks(result, devices, start, end).items():
            peaks[label] = max(peaks.get(label, 0.0), value)
        t = result["time"]
        chosen = (t >= start) & (t <= end)
        emitter = result["v(xvco.e)"][chosen]
        vce = max(vce, float(np.max(result["v(tp)"][chosen] - emitter)),
                  float(np.max(result["v(tn)"][chosen] - emitter)))
    return points, peaks, vce


def stepped(code, vctrl, trim, preset, kick, save, corner_):
    """One band started at the lowest control voltage and stepped to vctrl, as the last resort.

    At slow and 125 C a start at 0.35 V sends vctrl to -1.5 V and back over
    nanoseconds, while a start at 0.2 V recovers within 1 ns.
    """
    name = f"stepped_b{code:02d}_{round(vctrl * 100):03d}"
    print(f"{name}: band {code} stepped from {EDGES[0]} V", file=sys.stderr)
    points, result = oscillator.run(code, [EDGES[0], vctrl], trim=trim, save=save,
                                    settle=STEPPED_SETTLE, dwell=STEPPED_DWELL,
                                    measure_time=MEASURE, preset=preset, kick=kick, name=name,
                                    corner_=corner_)
    start, end = oscillator.window(1, STEPPED_SETTLE, STEPPED_DWELL, MEASURE)
    if oscillator.strays(result, vctrl, start, end, VCTRL_STRAY):
        raise spice.SpiceError(f"{name}: vctrl strays from its source after the step")
    return points[1], (result, start, end)


def capacitance(trim, preset, kick, corner_=None):
    """vctrl capacitance at KVCO_AT and the pump reference current, from a stepped run of band 16."""
    stop = len(CURVE) * CAP_DWELL
    loop = {n: x for n, x in preset.items() if n in oscillator.LOOP_NODES + oscillator.BIAS_NODES}
    for attempt, state in enumerate((preset, loop)):
        _, result = oscillator.run(KVCO_BAND, CURVE, trim=trim, settle=0.0, dwell=CAP_DWELL,
                                   measure_time=MEASURE, preset=dict(state, vctrl=CURVE[0]),
                                   kick=kick, name="capacitance" + ("_loop" if attempt else ""),
                                   corner_=corner_)
        if not oscillator.strays(result, CURVE[-1], stop - MEASURE, stop, VCTRL_STRAY):
            break
        print("capacitance: vctrl strayed, run again from the loop nodes alone", file=sys.stderr)
    else:
        raise spice.SpiceError("capacitance: vctrl strays from its source in both runs")
    farads = oscillator.vctrl_capacitance(result, CURVE, KVCO_AT, settle=0.0, dwell=CAP_DWELL)
    pump = result["i(vcp_sense)"]
    return farads, float(np.mean(pump[-pump.size // 4:]))


def _dispatch(function, args, corner_=None):
    return function(*args, corner_=corner_)


# ============================================================================
# Presets
# ============================================================================

def interpolate(anchors: dict, band: int, vctrl: float) -> dict:
    """Preset at (band, vctrl): band 16's at vctrl, moved by the band ends' offsets from it.

    The offsets are linear in band on each side of band 16 and linear in vctrl
    between the edges.
    """
    middle = {v: anchors[(KVCO_BAND, v)] for v in CURVE}
    base = {node: float(np.interp(vctrl, CURVE, [middle[v][node] for v in CURVE]))
            for node in middle[CURVE[0]]}
    end = 0 if band < KVCO_BAND else 31
    share = (band - KVCO_BAND) / (end - KVCO_BAND)
    preset = {}
    for node, value in base.items():
        offsets = [anchors[(end, v)][node] - middle[v][node] for v in EDGES]
        preset[node] = value + share * float(np.interp(vctrl, EDGES, offsets))
    return preset


# ============================================================================
# Runs
# ============================================================================

def main():
    corner = spice.corner()
    devices = oscillator.stress_devices(corner)
    nodes = list(oscillator.preset_nodes(corner))

    # trim, and the state that seeds the anchors
    try:
        trim, middle, result = oscillator.trim_search(KVCO_BAND, save=nodes, corner_=corner)
        clear = 1
    except oscillator.TrimError as error:
        trim, clear = error.code, 0
        points, result = oscillator.run(KVCO_BAND, [0.6], trim=trim, save=nodes, corner_=corner)
        middle = points[0]
    operating = {node: float(result[f"v({node})"][0])
                 for node in oscillator.CHARGE_NODES + oscillator.GATE_NODES
                 if f"v({node})" in nodes}
    seed = oscillator.settled(result, *oscillator.window(0), nodes, step=False)
    kick = middle.amplitude * oscillator.KICK_PER_VOLT

    # anchors
    jobs = [((b, v, trim, seed, kick, nodes, operating), {}) for b, v in ANCHORS]
    done = spice.pool(anchor, jobs, corner_=corner)
    anchors = {key: state for key, (state, _) in zip(ANCHORS, done)}
    # A band 16 anchor that strays at a control voltage predicts the same for every
    # band there: at slow and 0.35 V all five band runs and their reruns strayed.
    straying = {v for (band, v), (_, kept) in zip(ANCHORS, done) if band == KVCO_BAND and not kept}
    for (band, vctrl), preset in anchors.items():
        print(f"preset b{band:02d} {vctrl:.2f} V: "
              + " ".join(f"{n}={x:.4f}" for n, x in preset.items()), file=sys.stderr)

    # every band at the edges, in pairs, and the Kvco bands in between
    runs = [((b, b + 1), v) for v in EDGES for b in range(0, 32, 2)]
    runs += [((b,), v) for b in FULL_BANDS for v in KVCO_AT]
    jobs = [((capacitance, (trim, interpolate(anchors, KVCO_BAND, CURVE[0]), kick)), {})]
    jobs += [((band_run, (codes, v, trim, interpolate(anchors, codes[0], v), kick, devices,
                           v in straying)), {})
             for codes, v in runs]
    done = spice.pool(_dispatch, jobs, corner_=corner)
    farads, pump = done.pop(0)

    curves, peaks, vce = {b: {} for b in BANDS}, {}, 0.0
    for (codes, vctrl), (measured, run_peaks, run_vce) in zip(runs, done):
        for band, found in zip(codes, measured):
            curves[band][vctrl] = found
        for label, value in run_peaks.items():
            peaks[label] = max(peaks.get(label, 0.0), value)
        vce = max(vce, run_vce)

    # curves for the datasheet
    with open(corner.folder / "tuning_curves.csv", "w") as table:
        table.write("band,vctrl_v,f_ghz\n")
        for band in BANDS:
            for vctrl, measured in sorted(curves[band].items()):
                table.write(f"{band},{vctrl:.3f},{measured.frequency / 1e9:.5f}\n")

    # coverage and overlap
    try:
        cover = oscillator.coverage([curves[b][EDGES[0]].frequency for b in BANDS],
                                    [curves[b][EDGES[1]].frequency for b in BANDS])
    except ValueError as error:
        raise spice.SpiceError(str(error)) from None

    # gain
    gains = {b: oscillator.slopes([curves[b][v] for v in CURVE], KVCO_AT) for b in FULL_BANDS}
    every_gain = [g for values in gains.values() for g in values]

    stress = oscillator.stress_summary(peaks)
    print(f"worst LV device: {stress['worst']}", file=sys.stderr)
    middle = curves[KVCO_BAND][0.6]

    figures = {
        "f_low_ghz":                 cover["f_low"] / 1e9,
        "f_high_ghz":                cover["f_high"] / 1e9,
        "overlap_min_pct":           min(cover["overlap_pct"]),
        "step_mhz_min":              min(cover["step"]) / 1e6,
        "step_mhz_max":              max(cover["step"]) / 1e6,
        "kvco_035":                  gains[KVCO_BAND][0] / 1e6,
        "kvco_060":                  gains[KVCO_BAND][1] / 1e6,
        "kvco_085":                  gains[KVCO_BAND][2] / 1e6,
        "kvco_min":                  min(every_gain) / 1e6,
        "kvco_max":                  max(every_gain) / 1e6,
        "trim":                      trim,
        "trim_clear":                clear,
        "amplitude_v":               middle.amplitude,
        "vtail_v":                   middle.vtail,
        "varactor_peak_v":           stress["varactor"],
        "switch_peak_v":             stress["switch"],
        "lv_peak_v":                 stress["lv"],
        "core_vce_peak_v":           vce,
        "ib_cp_ua":                  pump * 1e6,
        "cvctrl_035_ff":             farads[0] * 1e15,
        "cvctrl_060_ff":             farads[1] * 1e15,
        "cvctrl_085_ff":             farads[2] * 1e15,
    }
    for band in FULL_BANDS:
        for x, gain in zip(KVCO_AT, gains[band]):
            figures[f"kvco_b{band:02d}_{round(x * 100):03d}"] = gain / 1e6
    spice.report(figures)


if __name__ == "__main__":
    main()
