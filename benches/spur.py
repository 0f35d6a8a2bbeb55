# ----------------------------------------------------------------------------
# spur.py  reference spur, offset, hold and range of the pump
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dolac import measure, oscillator, spice  # noqa: E402

F_REF          = 500e6
PERIOD         = 1 / F_REF
EDGE           = 50e-12          # 10 to 90 % of the bench clocks
R_SOURCE       = 50              # reference source impedance
STEP           = 2e-12           # print step
FINE_STEP      = 5e-12           # largest time step where charge and edges are read
HOLD_STEP      = 10e-12
WORKERS        = 2
RANGE_POINTS   = (0.2, 0.35, 0.6, 0.85, 1.0)
OFFSET_POINTS  = (0.35, 0.6, 0.85)
# The rows read the offset and overlap at the lock point alone. --offsets adds the other
# two control voltages, which triples the cost of the offset runs.
LOCK_POINTS    = (0.6,)
SKEWS          = (-5e-12, 5e-12) # fb late by this much in the two offset runs
OFFSET_CYCLES  = 10
OFFSET_AVERAGE = 5               # last cycles averaged for the pump charge
LOCK_CYCLES    = 12
LOCK_MEASURE   = 6               # last cycles for the ripple tone
LOCK_SPREAD    = 0.05            # ripple of either half of those cycles
HOLD_TIME      = 40e-9
HOLD_SETTLE    = 10e-9
HOLD_FB        = F_REF * 0.98
# The replica loop shapes the pump's input admittance above about 50 MHz, so the
# capacitance is read well inside the loop filter's range.
AC_FREQUENCY   = 20e6
KVCO_BAND      = 16
KVCO_VCTRL     = 0.6
VCTRL_START    = 0.6
RANGE_TEMPERATURES = (-40, 125)
LOGIC_INPUT    = "4f"            # phase_wide at the logic, synchroniser gate and route
# The window runs ramp fb away from ref by RAMP_STEP a cycle, each way in a run of its own.
RAMP_START     = 200e-12
RAMP_STEP      = 40e-12
RAMP_CYCLES    = 24
WIDE_READ      = 1.5e-9          # after the earlier edge, past the window's clock and before the next
LATE_SKEW      = 1e-9

# The overlap is read from interpolated crossings, so the time step is free of it. Against
# a 2 ps step, a 5 ps step read the pump charge of a cycle 0.01 fC high and the lock ripple
# 0.2 to 0.3 % low at tt and fast. A 10 ps step read the charge up to 0.08 fC high at fast,
# unequally at the two skews, which moved the offset by 4 ps, so only hold takes it.
# Skewed clock edges put two source breakpoints a few ps apart, where ngspice can stall
# with a zero time step. minbreak merges such breakpoints.
# The operating point of three pumps with their bias blocks and detectors at ff and -40 C failed
# gmin and source stepping with res/cap wcs. A 1 Tohm shunt on every node (1 pA at 1 V)
# lets it converge, so every run of this bench carries it.
TRAN_OPTIONS   = "minbreak=1e-14 rshunt=1e12"
DC_OPTIONS     = "rshunt=1e12"


def tran(stop: float, step: float = FINE_STEP) -> str:
    return f".tran {STEP:g} {stop:g} 0 {step:g}\n"


def tag(volts: float) -> str:
    return f"{round(volts * 100):03d}"


# ============================================================================
# Stimulus and cells
# ============================================================================

def bias(suffix: str) -> str:
    """Bias block of its own for each pump; ib_aac is loaded by a resistor."""
    return (f"xbias{suffix} vdd ib_cp{suffix} ib_aac{suffix} vb_cml{suffix} vbvar{suffix} "
            f"vbdet{suffix} vpreset{suffix} vcc vdd 0 bias\n"
            f"Rl_aac{suffix} ib_aac{suffix} 0 10k\n")


def clocks(suffix: str, fb_delay: float, fb_frequency: float = F_REF) -> str:
    """ref through the source impedance, fb through two inverters like the divider's output stage."""
    high = PERIOD / 2 - EDGE
    fb_period = 1 / fb_frequency
    rise = EDGE / 0.8
    return f"""
Vref{suffix}  refs{suffix} 0 pulse(0 {{vdd}} {PERIOD / 2:.6g} {rise:.6g} {rise:.6g} {high:.6g} {PERIOD:.6g})
Rref{suffix}  refs{suffix} ref{suffix} {R_SOURCE}
Vfb{suffix}   fbs{suffix} 0 pulse(0 {{vdd}} {PERIOD / 2 + fb_delay:.6g} {rise:.6g} {rise:.6g} {fb_period / 2 - EDGE:.6g} {fb_period:.6g})
xfp1{suffix}  fbm{suffix} fbs{suffix} vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn1{suffix}  fbm{suffix} fbs{suffix} 0 0 sg13_lv_nmos w=1u l=0.13u
xfp2{suffix}  fb{suffix} fbm{suffix} vdd vdd sg13_lv_pmos w=4u l=0.13u
xfn2{suffix}  fb{suffix} fbm{suffix} 0 0 sg13_lv_nmos w=2u l=0.13u
"""


def window(suffix: str) -> str:
    """The phase window flag on up and dn, loaded as the logic input."""
    return (f"xpwin{suffix} up{suffix} dn{suffix} wide{suffix} vddp 0 pwin\n"
            f"Cwide{suffix} wide{suffix} 0 {LOGIC_INPUT}\n")


SUPPLIES = """
Vvdd   vdd  0 {vdd}
Vvcc   vcc  0 {vcc}
Vpump  vddp 0 {vdd}
"""


# ============================================================================
# Pump currents over the output range
# ============================================================================

def range_currents(temp: float | None = None, corner_: spice.Corner | None = None) -> dict:
    """Static up and down currents over vctrl, from one DC sweep of two pumps."""
    body = "" if temp is None else f".temp {temp:g}\n"
    body += SUPPLIES + bias("u") + bias("d") + """
Vset   vset 0 0.6
Vup    vset vctrl_u 0
Vdn    vset vctrl_d 0
xcpu   vdd 0 0 vdd 0 vctrl_u vpresetu ib_cpu vddp 0 cp
xcpd   0 vdd vdd 0 0 vctrl_d vpresetd ib_cpd vddp 0 cp
.dc Vset 0.15 1.05 0.05
"""
    name = "range" if temp is None else f"range_{temp:+.0f}C"
    result = spice.run(name, body, save=["v(vset)", "i(vup)", "i(vdn)"], options=DC_OPTIONS,
                       corner_=corner_)
    vset = result["v(vset)"]
    up = -result["i(vup)"]
    down = result["i(vdn)"]
    figures = {}
    for volts in RANGE_POINTS:
        iup = float(np.interp(volts, vset, up)) * 1e6
        idn = float(np.interp(volts, vset, down)) * 1e6
        if iup <= 0 or idn <= 0:
            raise spice.SpiceError(f"pump current not positive at vctrl {volts} V: up {iup:.3g}, down {idn:.3g} uA")
        figures[f"iup_ua_{tag(volts)}"] = iup
        figures[f"idn_ua_{tag(volts)}"] = idn
        figures[f"mismatch_pct_{tag(volts)}"] = 200 * (iup - idn) / (iup + idn)
    return figures


# ============================================================================
# Pump capacitance at vctrl
# ============================================================================

def vctrl_capacitance(corner_: spice.Corner | None = None) -> dict:
    """Capacitance of the idle pump at vctrl, from the current of an AC source."""
    body = SUPPLIES
    for volts in OFFSET_POINTS:
        s = tag(volts)
        body += bias(s)
        body += f"Vc{s} vctrl{s} 0 dc {volts} ac 1\n"
        body += f"xcp{s} 0 vdd 0 vdd 0 vctrl{s} vpreset{s} ib_cp{s} vddp 0 cp\n"
    body += f".ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
    save = [f"i(vc{tag(volts)})" for volts in OFFSET_POINTS]
    result = spice.run("capacitance", body, save=save, options=DC_OPTIONS, corner_=corner_)
    omega = 2 * np.pi * AC_FREQUENCY
    figures = {}
    for volts in OFFSET_POINTS:
        current = complex(result[f"i(vc{tag(volts)})"][0])
        farads = -current.imag / omega
        if not farads > 0:
            raise spice.SpiceError(f"no capacitive current at vctrl {volts} V ({current})")
        figures[f"cvctrl_ff_{tag(volts)}"] = farads * 1e15
    return figures


# ============================================================================
# Static phase offset and overlap
# ============================================================================

def skew_and_charge(result, suffix: str, start: float, vdd: float) -> tuple[float, float]:
    """Mean fb-minus-ref crossing time and pump charge per cycle into vctrl."""
    t = result["time"]
    ref_edges = measure.crossings(t, result[f"v(ref{suffix})"], vdd / 2, rising=True, start=start)
    fb_edges = measure.crossings(t, result[f"v(fb{suffix})"], vdd / 2, rising=True, start=start)
    count = min(len(ref_edges), len(fb_edges))
    if count < OFFSET_AVERAGE - 1:
        raise spice.SpiceError(f"too few clock edges after {start:g} s ({count})")
    skew = float(np.mean(fb_edges[:count] - ref_edges[:count]))
    current = -result[f"i(vm{suffix})"]
    inside = t >= start
    charge = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]) * PERIOD
    return skew, float(charge)


def overlap(result, suffix: str, start: float, vdd: float) -> float:
    """Mean time for which up and dn are both high, per reference cycle."""
    t = result["time"]
    try:
        both = measure.time_both_above(t, result[f"v(up{suffix})"], result[f"v(dn{suffix})"],
                                       vdd / 2, start=start)
    except ValueError as error:
        raise spice.SpiceError(f"{result.name}: no overlap to read ({error})") from None
    return both / (t[-1] - start) * PERIOD


def offset_run(index: int, delay: float, points, corner_: spice.Corner | None = None) -> dict:
    """Skew, pump charge and overlap of one pump at each of points, fb late by delay at the source."""
    corner_ = corner_ or spice.corner()
    stop = OFFSET_CYCLES * PERIOD
    start = stop - OFFSET_AVERAGE * PERIOD
    body = SUPPLIES
    save = []
    for volts in points:
        s = tag(volts)
        body += bias(s) + clocks(s, delay)
        body += f"Vc{s} vset{s} 0 {volts}\nVm{s} vset{s} vctrl{s} 0\n"
        body += f"xpfd{s} ref{s} fb{s} up{s} upb{s} dn{s} dnb{s} vddp 0 pfd\n" + window(s)
        body += f"xcp{s} up{s} upb{s} dn{s} dnb{s} 0 vctrl{s} vpreset{s} ib_cp{s} vddp 0 cp\n"
        save += [f"v(ref{s})", f"v(fb{s})", f"v(up{s})", f"v(dn{s})", f"i(vm{s})"]
    body += tran(stop)
    result = spice.run(f"offset{index}", body, save=save, options=TRAN_OPTIONS, corner_=corner_)
    return {volts: (*skew_and_charge(result, tag(volts), start, corner_.vdd),
                    overlap(result, tag(volts), start, corner_.vdd))
            for volts in points}


def offsets(runs: list) -> tuple[dict, float]:
    """Fb skew of zero net charge at each control voltage, from the runs at the two skews."""
    figures = {}
    points = list(runs[0])
    for volts in points:
        (skew_a, charge_a, _), (skew_b, charge_b, _) = (run[volts] for run in runs)
        slope = (charge_b - charge_a) / (skew_b - skew_a)
        if not slope > 0:
            raise spice.SpiceError(f"pump charge does not rise with fb lag at vctrl {volts} V")
        zero = skew_a - charge_a / slope
        figures[f"offset_ps_{tag(volts)}"] = zero * 1e12
        figures[f"icp_ua_{tag(volts)}"] = slope * 1e6
    overlaps = [run[volts][2] for run in runs for volts in points]
    if min(overlaps) <= 0:
        raise spice.SpiceError("up and dn never overlap")
    figures["overlap_ps"] = float(np.mean(overlaps)) * 1e12
    return figures, figures["offset_ps_060"] * 1e-12


# ============================================================================
# Lock ripple
# ============================================================================

def lock_ripple(skew: float, insertion: float) -> dict:
    """vctrl ripple at 500 MHz with fb at the skew of zero net charge."""
    # The fb chain adds its own delay, so the source is moved by the skew measured at the pins.
    stop = LOCK_CYCLES * PERIOD
    start = stop - LOCK_MEASURE * PERIOD
    # The pfd starts reset. Its reset loop has a balanced operating point, which
    # at slow and -40 C left up and dn at half vdd, so both pump halves conducted
    # until the first edges and the charge was still moving at the end of the run.
    body = SUPPLIES + bias("") + clocks("", skew - insertion) + f"""
xpfd   ref fb up upb dn dnb vddp 0 pfd
xcp    up upb dn dnb 0 vctrl vpreset ib_cp vddp 0 cp
xlpf   vctrl 0 lpf
.ic v(vctrl)={VCTRL_START} v(xlpf.mid)={VCTRL_START} v(up)=0 v(dn)=0
""" + window("") + tran(stop)
    result = spice.run("lock", body, save=["v(vctrl)", "v(ref)", "v(fb)", "i(vpump)", "v(wide)"],
                       options=TRAN_OPTIONS)
    t = result["time"]
    vctrl = result["v(vctrl)"]
    inside = t >= start
    trend = np.polyval(np.polyfit(t[inside], vctrl[inside], 1), t)
    ripple = measure.tone_amplitude(t, vctrl - trend, F_REF, start=start)

    # settling check
    middle = stop - LOCK_MEASURE // 2 * PERIOD
    first = t <= middle + FINE_STEP
    halves = (measure.tone_amplitude(t[first], (vctrl - trend)[first], F_REF, start=start),
              measure.tone_amplitude(t, vctrl - trend, F_REF, start=middle))
    if abs(halves[1] - halves[0]) > LOCK_SPREAD * ripple:
        raise spice.SpiceError(f"lock: the ripple reads {halves[0] * 1e3:.3f} and "
                               f"{halves[1] * 1e3:.3f} mV over the two halves of the window, "
                               "so the run has not settled")

    # window flag, read once a cycle
    half = spice.corner().vdd / 2
    ref_edges = measure.crossings(t, result["v(ref)"], half, rising=True, start=start - PERIOD)
    reads = ref_edges[ref_edges + WIDE_READ < t[-1]] + WIDE_READ
    if reads.size < LOCK_MEASURE - 1:
        raise spice.SpiceError(f"lock: {reads.size} window readings in the measured cycles")
    wide = measure.flags_at(t, result["v(wide)"], reads, half)

    current = -result["i(vpump)"]
    power = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]) * spice.corner().vdd
    drift = (trend[-1] - trend[np.argmax(inside)]) / (t[-1] - start) * PERIOD
    return {"ripple_mv": ripple * 1e3,
            "drift_uv_per_cycle": drift * 1e6,
            "power_uw": power * 1e6,
            "wide_locked": int(np.max(wide))}


def fb_insertion(corner_: spice.Corner | None = None) -> float:
    """Delay of the fb inverters, from a short run of the same clocks."""
    corner_ = corner_ or spice.corner()
    body = SUPPLIES + clocks("", 0.0) + """
xpfd   ref fb up upb dn dnb vddp 0 pfd
""" + window("") + tran(6 * PERIOD)
    result = spice.run("insertion", body, save=["v(ref)", "v(fb)", "v(fbs)"], options=TRAN_OPTIONS,
                       corner_=corner_)
    t = result["time"]
    half = corner_.vdd / 2
    ref_edges = measure.crossings(t, result["v(ref)"], half, rising=True, start=2 * PERIOD)
    fb_edges = measure.crossings(t, result["v(fb)"], half, rising=True, start=2 * PERIOD)
    count = min(len(ref_edges), len(fb_edges))
    if count < 2:
        raise spice.SpiceError("no clock edges in the insertion run")
    return float(np.mean(fb_edges[:count] - ref_edges[:count]))


# ============================================================================
# Phase window
# ============================================================================

def window_run(sign: int, corner_: spice.Corner | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Skew at the pins and wide, once a cycle, with fb drifting late (sign 1) or early (-1)."""
    corner_ = corner_ or spice.corner()
    fb_period = PERIOD + sign * RAMP_STEP
    stop = PERIOD / 2 + RAMP_CYCLES * PERIOD + WIDE_READ + PERIOD / 4
    body = SUPPLIES + bias("") + clocks("", sign * RAMP_START, 1 / fb_period) + """
Vc     vset 0 0.6
Vm     vset vctrl 0
xpfd   ref fb up upb dn dnb vddp 0 pfd
xcp    up upb dn dnb 0 vctrl vpreset ib_cp vddp 0 cp
""" + window("") + tran(stop, HOLD_STEP)
    name = "window_late" if sign > 0 else "window_early"
    result = spice.run(name, body, save=["v(ref)", "v(fb)", "v(wide)"], options=TRAN_OPTIONS,
                       corner_=corner_)
    t = result["time"]
    half = corner_.vdd / 2
    ref_edges = measure.crossings(t, result["v(ref)"], half, rising=True)
    fb_edges = measure.crossings(t, result["v(fb)"], half, rising=True)
    count = min(ref_edges.size, fb_edges.size)
    earlier = np.minimum(ref_edges[:count], fb_edges[:count])
    inside = earlier + WIDE_READ < t[-1]
    if np.count_nonzero(inside) < RAMP_CYCLES - 1:
        raise spice.SpiceError(f"{name}: {np.count_nonzero(inside)} cycles to read")
    skews = (fb_edges[:count] - ref_edges[:count])[inside]
    wide = measure.flags_at(t, result["v(wide)"], earlier[inside] + WIDE_READ, half)
    # the first cycle starts from the operating point
    return sign * skews[1:], wide[1:]


def window_figures(late, early) -> dict:
    """Window each way, and whether wide reads high at every skew past LATE_SKEW."""
    figures = {}
    past = []
    for key, (skews, wide) in (("window_ps", late), ("window_early_ps", early)):
        figures[key] = measure.window_edge(skews, wide) * 1e12
        beyond = wide[skews >= LATE_SKEW]
        if beyond.size < 2:
            raise spice.SpiceError(f"{key}: {beyond.size} readings past {LATE_SKEW * 1e9:g} ns")
        past.append(int(np.min(beyond)))
    figures["wide_late"] = min(past)
    return figures


# ============================================================================
# Hold
# ============================================================================

def hold(corner_: spice.Corner | None = None) -> dict:
    """vctrl held from vpreset while the detector sees fb 2 % slow."""
    corner_ = corner_ or spice.corner()
    body = SUPPLIES + bias("") + """
xcp    0 vdd 0 vdd vdd vctrl vpreset ib_cp vddp 0 cp
xlpf   vctrl 0 lpf
.op
"""
    held = spice.run("held", body, save=["v(vctrl)", "v(vpreset)"], options=DC_OPTIONS,
                     corner_=corner_)
    vhold = float(held["v(vctrl)"][0])

    body = SUPPLIES + bias("") + clocks("", 0.0, HOLD_FB) + f"""
Vhold  hold 0 {{vdd}}
xpfd   ref fb up upb dn dnb vddp 0 pfd
xcp    up upb dn dnb hold vctrl vpreset ib_cp vddp 0 cp
xlpf   vctrl 0 lpf
.ic v(vctrl)={vhold:.6f} v(xlpf.mid)={vhold:.6f}
""" + window("") + tran(HOLD_TIME, HOLD_STEP)
    result = spice.run("hold", body, save=["v(vctrl)", "v(vpreset)", "v(up)", "v(dn)"],
                       options=TRAN_OPTIONS, corner_=corner_)
    t = result["time"]
    inside = t >= HOLD_SETTLE
    error = np.max(np.abs(result["v(vctrl)"][inside] - result["v(vpreset)"][inside]))
    pulses = measure.crossings(t, result["v(up)"], corner_.vdd / 2, rising=True, start=HOLD_SETTLE)
    if len(pulses) < 5:
        raise spice.SpiceError("the detector did not run during hold")
    return {"vhold_v": vhold,
            "vpreset_v": float(held["v(vpreset)"][0]),
            "hold_error_mv": float(error) * 1e3}


# ============================================================================
# Main
# ============================================================================

def kvco(corner_: spice.Corner | None = None) -> float:
    """Kvco at the trim code that the start-up sequence keeps at the corner."""
    trim, _ = oscillator.startup(KVCO_BAND, KVCO_VCTRL, corner_=corner_)
    return abs(oscillator.kvco(KVCO_BAND, KVCO_VCTRL, trim, corner_=corner_))


def _dispatch(function, args, corner_=None):
    return function(*args, corner_=corner_)


def pump_range() -> dict:
    """Pump current at the corner and its spread over the temperature range."""
    figures = range_currents()
    currents = [figures["iup_ua_060"], figures["idn_ua_060"]]
    for temp in RANGE_TEMPERATURES:
        ends = range_currents(temp)
        currents += [ends["iup_ua_060"], ends["idn_ua_060"]]
        figures[f"idn_ua_060_{str(temp).replace('-', 'm')}"] = ends["idn_ua_060"]
    figures["icp_spread_pct"] = 100 * (max(currents) - min(currents)) / min(currents)
    return figures


def main() -> None:
    if "--range" in sys.argv[1:]:
        spice.report(pump_range())
        return

    # Every run but the lock run is independent, and the longest go first.
    points = OFFSET_POINTS if "--offsets" in sys.argv[1:] else LOCK_POINTS
    jobs = [(kvco, ()), (offset_run, (0, SKEWS[0], points)), (offset_run, (1, SKEWS[1], points)),
            (window_run, (1,)), (window_run, (-1,)),
            (hold, ()), (fb_insertion, ()), (range_currents, (None,)), (vctrl_capacitance, ())]
    gain, first, second, late, early, held, insertion, currents, capacitance = spice.pool(
        _dispatch, [((function, args), {}) for function, args in jobs], workers=WORKERS)

    figures = dict(currents)
    figures.update(capacitance)
    figures.update(window_figures(late, early))
    offset_figures, skew = offsets([first, second])
    figures.update(offset_figures)
    figures.update(held)
    figures["kvco_mhz_per_v"] = gain / 1e6

    # A lock run that fails still leaves the other figures printed before the bench stops.
    try:
        figures.update(lock_ripple(skew, insertion))
    except spice.SpiceError:
        spice.report(figures)
        raise
    figures["ref_dbc"] = measure.spur_dbc(figures["ripple_mv"] / 1e3, gain, F_REF)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
