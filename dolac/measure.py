# ----------------------------------------------------------------------------
# measure.py  figures taken from simulated waveforms
# ----------------------------------------------------------------------------
"""Waveform measurements shared by the benches. Every one raises ValueError
when its input can't give an answer."""

from typing import NamedTuple

import numpy as np

T_NOMINAL = 27.0
T_LOW     = -40.0
T_HIGH    = 125.0
DRIFT_MIN_TEMPERATURES = 7


class EdgeErrors(NamedTuple):
    times: np.ndarray
    errors: np.ndarray


# ============================================================================
# Input checks
# ============================================================================

def _vector(values, name, minimum=1) -> np.ndarray:
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _sorted(array, name) -> None:
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} is not in increasing order")


def _trace(t, x, name="x"):
    t = _vector(t, "t", minimum=2)
    x = _vector(x, name, minimum=2)
    if t.size != x.size:
        raise ValueError(f"t holds {t.size} points, {name} holds {x.size}")
    _sorted(t, "t")
    return t, x


def _start(t, start) -> None:
    if not np.isfinite(start):
        raise ValueError(f"start {start} is not finite")
    if start >= t[-1]:
        raise ValueError(f"start {start:g} s is at or past the end of the trace ({t[-1]:g} s)")


def _positive(value, name) -> float:
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


# ============================================================================
# Crossings and edges
# ============================================================================

def crossings(t, x, level=0.0, rising=True, start=0.0) -> np.ndarray:
    """Interpolated times at which x passes level, at or after start.

    The result can be empty. Every figure built on it raises when it is too short.
    """
    t, x = _trace(t, x)
    _start(t, start)
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")

    before, after = x[:-1] - level, x[1:] - level
    if rising:
        found = (before < 0) & (after >= 0)
    else:
        found = (before > 0) & (after <= 0)
    k = np.nonzero(found)[0]

    fraction = before[k] / (before[k] - after[k])
    times = t[k] + fraction * (t[k + 1] - t[k])
    return times[times >= start]


def edge_times(t, x, level, rising=True, start=0.0) -> np.ndarray:
    """Edge times of a logic or clock signal at the given threshold."""
    return crossings(t, x, level=level, rising=rising, start=start)


def cycles_per_period(edges, carrier) -> np.ndarray:
    """Carrier cycles in each interval between consecutive edges, as a real number.

    Each interval's length is divided by the mean carrier period inside it. A
    count of carrier crossings between the edges reads one short or one over
    whenever an edge lands within its jitter of a crossing, as a divider's output
    does when its delay is close to a whole number of input periods.
    """
    edges = _vector(edges, "edges", minimum=2)
    carrier = _vector(carrier, "carrier", minimum=2)
    _sorted(edges, "edges")
    _sorted(carrier, "carrier")
    cycles = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = carrier[(carrier >= start) & (carrier <= stop)]
        if inside.size < 2:
            raise ValueError(f"fewer than two carrier crossings from {start:g} to {stop:g} s")
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        cycles.append((stop - start) / period)
    return np.array(cycles)


def divides(periods, ratio) -> bool:
    """Every period, in input periods, lies within half an input period of ratio."""
    periods = np.asarray(periods, dtype=float)
    return periods.size > 0 and bool(np.all(np.abs(periods - ratio) < 0.5))


def latency(t, source, target, source_rising=None, target_rising=(True, False), start=0.0) -> float:
    """Median time from each target crossing back to the latest source crossing.

    source and target are (vector, level) pairs. With source_rising None, crossings
    of the source in both directions count.
    """
    directions = (True, False) if source_rising is None else (source_rising,)
    before = np.sort(np.concatenate([crossings(t, source[0], source[1], d, start)
                                     for d in directions]))
    after = np.concatenate([crossings(t, target[0], target[1], d, start)
                            for d in target_rising])
    after = after[after > before[0]] if before.size else after
    if before.size < 2 or after.size < 1:
        raise ValueError("too few crossings to time a stage")
    k = np.searchsorted(before, after) - 1
    return float(np.median(after - before[k]))


# ============================================================================
# Frequency and phase
# ============================================================================

def frequency(t, x, level=0.0, start=0.0) -> float:
    """Mean frequency over the whole cycles between the first and last rising crossing."""
    edges = crossings(t, x, level=level, rising=True, start=start)
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings of {level:g} after {start:g} s, "
                         "at least 2 needed for one cycle")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("crossings coincide, no cycle to time")
    return (edges.size - 1) / span


def _edge_phases(a_edges, b_edges, period) -> np.ndarray:
    k = np.searchsorted(b_edges, a_edges, side="left")
    usable = k < b_edges.size
    delay = b_edges[k[usable]] - a_edges[usable]
    return -2 * np.pi * delay / period


def phase_deg(t, a, b, start=0.0) -> float:
    """Phase of b relative to a in degrees, in (-180, 180]. A lagging b is negative.

    Rising and falling zero crossings both count, so a duty-cycle error
    of either signal moves its edges in opposite directions and cancels.
    """
    t, a = _trace(t, a, "a")
    t, b = _trace(t, b, "b")

    f_a = frequency(t, a, start=start)
    f_b = frequency(t, b, start=start)
    if abs(f_b - f_a) > 0.01 * f_a:
        raise ValueError(f"a runs at {f_a:.6g} Hz and b at {f_b:.6g} Hz, no common phase")
    period = 1.0 / f_a

    # Rising and falling edges are averaged apart and then weighted equally,
    # because one edge more of either kind would otherwise leave part of the
    # duty-cycle error in the result. Circular means keep 180 degrees intact.
    vectors = []
    for rising in (True, False):
        a_edges = crossings(t, a, rising=rising, start=start)
        b_edges = crossings(t, b, rising=rising, start=start)
        phases = _edge_phases(a_edges, b_edges, period)
        if phases.size == 0:
            raise ValueError("no edge of b follows an edge of a")
        resultant = np.mean(np.exp(1j * phases))
        if abs(resultant) < 0.5:
            raise ValueError("edge phases scatter over the whole cycle, no stable phase")
        vectors.append(resultant / abs(resultant))
    if abs(vectors[0] + vectors[1]) < 0.5:
        raise ValueError("rising and falling edges disagree by more than 150 degrees")
    degrees = float(np.degrees(np.angle(vectors[0] + vectors[1])))
    return 180.0 if degrees <= -180.0 else degrees


def _wrap_deg(degrees) -> float:
    wrapped = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def quadrature_error_deg(t, i, q, start=0.0) -> float:
    """Distance of Q from exactly 90 degrees behind I."""
    return abs(_wrap_deg(phase_deg(t, i, q, start=start) + 90.0))


# ============================================================================
# Temperature drift
# ============================================================================

def drift_ppm_per_c(temps, freqs) -> float:
    """(fmax - fmin) / (f(27 C) * 165 C) * 1e6 over a sweep from -40 to 125 C."""
    temps = _vector(temps, "temps")
    freqs = _vector(freqs, "freqs")
    if temps.size != freqs.size:
        raise ValueError(f"{temps.size} temperatures against {freqs.size} frequencies")
    if np.any(freqs <= 0):
        raise ValueError("a frequency is zero or negative")
    if np.unique(np.round(temps, 6)).size != temps.size:
        raise ValueError("a temperature appears twice")
    if temps.size < DRIFT_MIN_TEMPERATURES:
        raise ValueError(f"{temps.size} temperatures, at least {DRIFT_MIN_TEMPERATURES} needed")

    def at(temperature):
        match = np.isclose(temps, temperature, rtol=0, atol=1e-6)
        if not match.any():
            raise ValueError(f"the sweep has no point at {temperature:g} C")
        return freqs[match][0]

    f_nominal = at(T_NOMINAL)
    at(T_LOW)
    at(T_HIGH)
    if temps.min() < T_LOW - 1e-6 or temps.max() > T_HIGH + 1e-6:
        raise ValueError(f"the sweep leaves {T_LOW:g} to {T_HIGH:g} C")

    span = T_HIGH - T_LOW
    return float((freqs.max() - freqs.min()) / (f_nominal * span) * 1e6)


# ============================================================================
# Tones and spurs
# ============================================================================

def tone_amplitude(t, x, freq, start=0.0) -> float:
    """Peak amplitude of the component of x at freq, over the last whole periods after start."""
    t, x = _trace(t, x)
    _start(t, start)
    freq = _positive(freq, "freq")

    periods = int(np.floor((t[-1] - max(start, t[0])) * freq * (1 + 1e-12)))
    if periods < 2:
        raise ValueError(f"less than two periods of {freq:.6g} Hz after {start:g} s")
    end = t[-1]
    begin = end - periods / freq

    # the uniform grid is at least as dense as the simulator's own steps
    inside = np.count_nonzero((t >= begin) & (t <= end))
    points = max(64 * periods, 2 * inside)
    grid = begin + (end - begin) * np.arange(points) / points
    samples = np.interp(grid, t, x)

    # A Hann window keeps tones that are not periodic in the window out of the
    # bin. With two or more whole periods it still rejects DC and the harmonics
    # of freq completely.
    window = 0.5 * (1 - np.cos(2 * np.pi * np.arange(points) / points))
    bin_ = np.sum(window * samples * np.exp(-2j * np.pi * freq * (grid - begin)))
    return float(2 * abs(bin_) / np.sum(window))


def spur_dbc(ripple_v, kvco_hz_per_v, offset_hz) -> float:
    """Narrow-band FM sideband of a control ripple, 20 log10(beta / 2) with beta = Kvco Vm / fm."""
    ripple_v = _positive(ripple_v, "ripple_v")
    kvco_hz_per_v = _positive(kvco_hz_per_v, "kvco_hz_per_v")
    offset_hz = _positive(offset_hz, "offset_hz")

    beta = kvco_hz_per_v * ripple_v / offset_hz
    return float(20 * np.log10(beta / 2))


# ============================================================================
# Loop phase error and settling
# ============================================================================

def phase_error(ref_edges, fb_edges) -> EdgeErrors:
    """Each reference edge paired with its nearest feedback edge, error = t_fb - t_ref.

    A positive error means the feedback is late. Reference edges more than half
    a reference period before the first or after the last feedback edge have no
    partner in the run and are left out, so the result holds the times of the
    paired reference edges beside their errors.
    """
    ref = _vector(ref_edges, "ref_edges", minimum=2)
    fb = _vector(fb_edges, "fb_edges", minimum=1)
    _sorted(ref, "ref_edges")
    _sorted(fb, "fb_edges")

    half_period = 0.5 * np.median(np.diff(ref))
    if half_period <= 0:
        raise ValueError("reference edges coincide")

    keep = (ref >= fb[0] - half_period) & (ref <= fb[-1] + half_period)
    ref = ref[keep]
    if ref.size == 0:
        raise ValueError("no reference edge lies within the feedback edges")

    k = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    before = fb[k - 1]
    after = fb[np.minimum(k, fb.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(ref - before), after, before)
    return EdgeErrors(times=ref, errors=nearest - ref)


def settle_time(edge_times, errors, tolerance=5e-12, window=100e-9):
    """Time from the first edge until every error stays within tolerance of the final mean.

    The final mean is the mean error over the last window of edges. Returns
    (settle_s, final_mean_s). The crossing of the tolerance band is
    interpolated between the last edge outside it and the next one.
    """
    times = _vector(edge_times, "edge_times", minimum=2)
    errors = _vector(errors, "errors", minimum=2)
    if times.size != errors.size:
        raise ValueError(f"{times.size} edge times against {errors.size} errors")
    _sorted(times, "edge_times")
    tolerance = _positive(tolerance, "tolerance")
    window = _positive(window, "window")
    if times[-1] - times[0] <= window:
        raise ValueError(f"the run spans {times[-1] - times[0]:g} s, "
                         f"not more than the {window:g} s window")

    final = times >= times[-1] - window
    if np.count_nonzero(final) < 2:
        raise ValueError("fewer than two edges in the final window")
    final_mean = float(np.mean(errors[final]))

    distance = np.abs(errors - final_mean)
    if np.any(distance[final] > tolerance):
        raise ValueError(f"the error strays {distance[final].max():.3g} s from its final mean "
                         f"inside the last {window:g} s, the run has not settled")

    outside = np.nonzero(distance > tolerance)[0]
    if outside.size == 0:
        return 0.0, final_mean
    k = outside[-1]
    fraction = (distance[k] - tolerance) / (distance[k] - distance[k + 1])
    settled = times[k] + fraction * (times[k + 1] - times[k])
    return float(settled - times[0]), final_mean


def window_mean(t, x, start, stop) -> float:
    """Time-weighted mean of x from start to stop, a window that must lie inside the trace."""
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the trace "
                         f"({t[0]:g} to {t[-1]:g} s)")
    chosen = (t >= start) & (t <= stop)
    if np.count_nonzero(chosen) < 2:
        raise ValueError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(x[chosen], t[chosen]) / (t[chosen][-1] - t[chosen][0]))


def pulse_charges(t, vctrl, vmid, edges, c_node, c_mid, before=(-0.8e-9, -0.2e-9),
                  after=(0.7e-9, 1.3e-9)) -> np.ndarray:
    """Charge that the pump leaves on the filter at each edge, in C.

    The filter holds c_node vctrl + c_mid vmid. Between pump pulses the zero
    resistor only moves charge from one capacitor to the other, so that sum
    steps by the pulse's charge alone, however far vctrl has still to relax.
    Each step is the sum's mean over the window after the edge less its mean
    over the window before, both given in s from the edge.
    """
    t, vctrl = _trace(t, vctrl, "vctrl")
    _, vmid = _trace(t, vmid, "vmid")
    edges = _vector(edges, "edges")
    c_node = _positive(c_node, "c_node")
    c_mid = _positive(c_mid, "c_mid")
    if not (before[0] < before[1] <= 0 < after[0] < after[1]):
        raise ValueError("the windows must lie before and after the edge, in order")
    charge = c_node * vctrl + c_mid * vmid
    return np.array([window_mean(t, charge, edge + after[0], edge + after[1])
                     - window_mean(t, charge, edge + before[0], edge + before[1])
                     for edge in edges])


# ============================================================================
# Jitter
# ============================================================================

def integrated_jitter(offsets_hz, l_dbc, f_low, f_high, carrier_hz) -> float:
    """RMS jitter in seconds, sqrt(2 * integral of 10^(L/10) df) / (2 pi carrier).

    L(f) is single-sideband phase noise in dBc/Hz, taken as a straight line
    in log frequency between points, and each segment's power law is
    integrated in closed form.
    """
    offsets = _vector(offsets_hz, "offsets_hz", minimum=2)
    level = _vector(l_dbc, "l_dbc", minimum=2)
    if offsets.size != level.size:
        raise ValueError(f"{offsets.size} offsets against {level.size} noise levels")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets_hz is not strictly increasing")
    f_low = _positive(f_low, "f_low")
    f_high = _positive(f_high, "f_high")
    carrier_hz = _positive(carrier_hz, "carrier_hz")
    if f_high <= f_low:
        raise ValueError(f"f_high {f_high:g} Hz is not above f_low {f_low:g} Hz")
    if offsets[0] <= 0 or f_low < offsets[0] or f_high > offsets[-1]:
        raise ValueError(f"the noise data cover {offsets[0]:g} to {offsets[-1]:g} Hz, "
                         f"not {f_low:g} to {f_high:g} Hz")

    inner = offsets[(offsets > f_low) & (offsets < f_high)]
    f = np.concatenate(([f_low], inner, [f_high]))
    level_db = np.interp(np.log10(f), np.log10(offsets), level)
    density = 10 ** (level_db / 10)

    f1, f2 = f[:-1], f[1:]
    s1, s2 = density[:-1], density[1:]
    ratio = f2 / f1
    slope = np.log(s2 / s1) / np.log(ratio)
    exponent = slope + 1
    near_inverse = np.abs(exponent) < 1e-9
    safe = np.where(near_inverse, 1.0, exponent)
    power_law = s1 * f1 * (ratio ** safe - 1) / safe
    inverse = s1 * f1 * np.log(ratio)
    area = np.sum(np.where(near_inverse, inverse, power_law))

    return float(np.sqrt(2 * area) / (2 * np.pi * carrier_hz))


# ============================================================================
# Corner summary
# ============================================================================

def worst(values, key=max) -> float:
    """The worst of several figures, key=max where high is bad and key=min where low is bad."""
    values = _vector(list(values), "values")
    return float(key(values))


# ============================================================================
# Device headroom
# ============================================================================

def vds_min(drain, source) -> float:
    """Smallest drain-source voltage of an NMOS over a window.

    An extraction may name the two channel terminals in either order, so the
    drain is whichever of them sits higher.
    """
    drain, source = _vector(drain, "drain"), _vector(source, "source")
    if drain.shape != source.shape:
        raise ValueError("drain and source traces differ in length")
    return float(np.min(np.abs(drain - source)))


# ============================================================================
# Preset start
# ============================================================================

def start_preset(t, x, early) -> float:
    """Start value that lands a slowly bleeding node on x[0] once its start-up jump is over.

    x comes from a run that started at rest, and the jump is the time-weighted
    mean of x over early (start, stop) less x[0].
    """
    t, x = _trace(t, x)
    start, stop = (float(value) for value in early)
    return float(2 * x[0] - window_mean(t, x, start, stop))


# ============================================================================
# Pulse overlap
# ============================================================================

def time_both_above(t, a, b, level, start=0.0) -> float:
    """Time from start to the end of the trace during which a and b both exceed level.

    Both traces are taken as straight between samples, so the answer does not
    move with the simulator's time step as a count of samples would.
    """
    t, a = _trace(t, a, "a")
    _, b = _trace(t, b, "b")
    _start(t, start)
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")

    def above(x):
        """Part of each sample interval, as fractions (low, high), in which x exceeds level."""
        x0, x1 = x[:-1] - level, x[1:] - level
        slope = x1 - x0
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = np.where(slope != 0, -x0 / slope, 0.0)
        low = np.where(x0 > 0, 0.0, np.where(x1 > 0, cross, 1.0))
        high = np.where(x1 > 0, 1.0, np.where(x0 > 0, cross, 0.0))
        return low, high

    a_low, a_high = above(a)
    b_low, b_high = above(b)

    # the interval holding start is counted from start
    span = np.diff(t)
    with np.errstate(divide="ignore", invalid="ignore"):
        begin = np.where(span > 0, np.clip((start - t[:-1]) / span, 0.0, 1.0),
                         (t[:-1] < start).astype(float))
    low = np.maximum(np.maximum(a_low, b_low), begin)
    high = np.minimum(a_high, b_high)
    return float(np.sum(np.clip(high - low, 0.0, None) * span))


def preset_step(target, first, second, gain=(0.2, 1.5), resolution=0.0) -> float:
    """Next start value from two (start value, mean reached) pairs, by the secant through them.

    A gain (change of the mean over change of the start value) outside gain
    means the node does not follow its start value, and raises. Starts closer
    than resolution give the second start value back, because the secant
    through two such runs reads their settling noise and not the node's gain.
    """
    (p0, m0), (p1, m1) = ((float(a), float(b)) for a, b in (first, second))
    values = (target, p0, m0, p1, m1, resolution)
    if not np.all(np.isfinite(values)):
        raise ValueError("start values and means must be finite")
    if p1 == p0:
        raise ValueError("both runs started from the same value")
    if abs(p1 - p0) < resolution:
        return p1
    slope = (m1 - m0) / (p1 - p0)
    if not gain[0] <= slope <= gain[1]:
        raise ValueError(f"the mean moves {slope:.2f} V a volt of start value, "
                         f"outside {gain[0]} to {gain[1]}")
    return float(p1 + (target - m1) / slope)


# ============================================================================
# Phase window
# ============================================================================

def flags_at(t, x, times, level) -> np.ndarray:
    """x read as 0 or 1 against level at each of times, by linear interpolation."""
    t, x = _trace(t, x)
    times = _vector(times, "times")
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("a reading time lies outside the trace")
    return (np.interp(times, t, x) > level).astype(int)


def window_edge(skews, flags) -> float:
    """Skew at which a flag first reads high, midway between its last low and first high reading.

    skews are the magnitudes of a ramp, in increasing order, and flags its 0/1
    readings. The flag must read low at the start and high at the end, and
    change once, because a reading that flickers has no single window.
    """
    skews = _vector(skews, "skews", minimum=2)
    flags = _vector(flags, "flags", minimum=2)
    if skews.size != flags.size:
        raise ValueError(f"{skews.size} skews and {flags.size} flags")
    if np.any(np.diff(skews) <= 0):
        raise ValueError("skews do not rise")
    if not np.all((flags == 0) | (flags == 1)):
        raise ValueError("flags must be 0 or 1")
    if flags[0] != 0:
        raise ValueError(f"flag already high at the first skew ({skews[0]:g})")
    if flags[-1] != 1:
        raise ValueError(f"flag never high up to the last skew ({skews[-1]:g})")
    changes = np.count_nonzero(np.diff(flags))
    if changes != 1:
        raise ValueError(f"flag changes {changes} times over the ramp")
    first = int(np.argmax(flags))
    return float((skews[first - 1] + skews[first]) / 2)
