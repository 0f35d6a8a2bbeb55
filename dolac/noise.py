# ----------------------------------------------------------------------------
# noise.py  phase-noise arithmetic of the jitter estimate
# ----------------------------------------------------------------------------
"""Impulse sensitivity, oscillator phase noise after Hajimiri and Lee, the
loop's noise transfers and edge-jitter floors. Every function raises
ValueError when its input can't give an answer."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


# ============================================================================
# Input checks
# ============================================================================

def _array(values, name, minimum=1) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _same_length(*arrays):
    sizes = {array.size for array in arrays}
    if len(sizes) != 1:
        raise ValueError(f"arrays of unequal length {sorted(sizes)}")


def _offsets(offsets_hz) -> np.ndarray:
    offsets = _array(offsets_hz, "offsets_hz")
    if np.any(offsets <= 0):
        raise ValueError("offsets_hz must be positive")
    return offsets


def to_dbc(density) -> np.ndarray:
    """10 log10 of a single-sideband density in 1/Hz."""
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise ValueError("a phase-noise density must be positive to be given in dBc/Hz")
    return 10 * np.log10(density)


# ============================================================================
# Impulse sensitivity function
# ============================================================================

@dataclass
class Isf:
    """Impulse sensitivity as a Fourier series in the oscillator's phase."""
    dc: float
    cosine: np.ndarray
    sine: np.ndarray
    residual_rms: float

    def __call__(self, phase) -> np.ndarray:
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.dc)
        for k, (a, b) in enumerate(zip(self.cosine, self.sine), start=1):
            value = value + a * np.cos(k * phase) + b * np.sin(k * phase)
        return value

    @property
    def mean(self) -> float:
        return self.dc

    @property
    def rms(self) -> float:
        return float(np.sqrt(self.dc ** 2 + 0.5 * np.sum(self.cosine ** 2 + self.sine ** 2)))


def isf_from_kicks(kick_phases, phase_steps, charge, q_max) -> np.ndarray:
    """Gamma at each kick, from its phase step in radians and its charge against q_max."""
    phases = _array(kick_phases, "kick_phases")
    steps = _array(phase_steps, "phase_steps")
    _same_length(phases, steps)
    return steps * _positive(q_max, "q_max") / _positive(charge, "charge")


def fit_isf(kick_phases, gamma, harmonics=5) -> Isf:
    """Least-squares Fourier fit of Gamma sampled at scattered phases."""
    phases = _array(kick_phases, "kick_phases")
    gamma = _array(gamma, "gamma")
    _same_length(phases, gamma)
    if harmonics < 1:
        raise ValueError("at least one harmonic is needed")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} kicks can't fix {harmonics} harmonics")
    wrapped = np.mod(phases, 2 * np.pi)
    if np.max(np.diff(np.sort(np.concatenate((wrapped, [wrapped.min() + 2 * np.pi]))))) > np.pi / harmonics:
        raise ValueError("the kicks leave a gap in phase wider than the highest harmonic allows")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, gamma, rcond=None)
    residual = gamma - basis @ coefficients
    return Isf(dc=float(coefficients[0]),
               cosine=np.array(coefficients[1::2]),
               sine=np.array(coefficients[2::2]),
               residual_rms=float(np.sqrt(np.mean(residual ** 2))))


def periodic_interp(phases, values, grid) -> np.ndarray:
    """Linear interpolation of a quantity sampled at phases over one cycle."""
    phases = np.mod(_array(phases, "phases", minimum=2), 2 * np.pi)
    values = _array(values, "values", minimum=2)
    _same_length(phases, values)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two samples share one phase")
    return np.interp(np.mod(grid, 2 * np.pi), phases, values, period=2 * np.pi)


# ============================================================================
# Oscillator phase noise
# ============================================================================

def oscillator_phase_noise(offsets_hz, gamma, white, flicker, q_max) -> np.ndarray:
    """Single-sideband phase noise in 1/Hz of an oscillator with cyclostationary sources.

    gamma, white (A^2/Hz) and flicker (A^2, the density being flicker / f) are taken
    at equally spaced phases of one cycle. The white part is the mean of
    Gamma^2 white over the cycle, the 1/f^3 part the square of the mean of Gamma
    times the flicker amplitude, so Gamma_eff = Gamma alpha and its mean set the
    flicker corner.
    """
    offsets = _offsets(offsets_hz)
    gamma = _array(gamma, "gamma", minimum=4)
    white = _array(white, "white", minimum=4)
    flicker = _array(flicker, "flicker", minimum=4)
    _same_length(gamma, white, flicker)
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    q_max = _positive(q_max, "q_max")
    omega = 2 * np.pi * offsets
    white_part = np.mean(gamma ** 2 * white) / (2 * q_max ** 2 * omega ** 2)
    flicker_part = np.mean(gamma * np.sqrt(flicker)) ** 2 / (2 * q_max ** 2 * omega ** 2 * offsets)
    return white_part + flicker_part


def flicker_corner(gamma, white, flicker) -> float:
    """Offset in Hz at which the 1/f^3 part equals the 1/f^2 part."""
    gamma = _array(gamma, "gamma", minimum=4)
    white = _array(white, "white", minimum=4)
    flicker = _array(flicker, "flicker", minimum=4)
    _same_length(gamma, white, flicker)
    white_weight = np.mean(gamma ** 2 * white)
    if white_weight <= 0:
        raise ValueError("no white noise reaches the tank")
    return float(np.mean(gamma * np.sqrt(flicker)) ** 2 / white_weight)


# ============================================================================
# Loop transfers
# ============================================================================

@dataclass
class Loop:
    """Charge-pump loop with a second-order filter and a pure delay, phases at the oscillator.

    branch_r and branch_c are a second series R-C on the control node (the pump's
    amplifier input low-pass), left out when both are zero.
    """
    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    divide: int
    delay: float = 0.0
    branch_r: float = 0.0
    branch_c: float = 0.0

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "kvco"):
            _positive(getattr(self, name), name)
        if int(self.divide) != self.divide or self.divide < 1:
            raise ValueError(f"divide must be a positive integer, got {self.divide}")
        if self.delay < 0:
            raise ValueError("delay must not be negative")
        if (self.branch_r, self.branch_c) != (0.0, 0.0):
            _positive(self.branch_r, "branch_r")
            _positive(self.branch_c, "branch_c")

    def impedance(self, f) -> np.ndarray:
        s = 2j * np.pi * _offsets(f)
        admittance = s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1))
        if self.branch_c:
            admittance = admittance + s * self.branch_c / (1 + s * self.branch_r * self.branch_c)
        return 1 / admittance

    def open_loop(self, f) -> np.ndarray:
        """Icp/(2 pi) Z 2 pi Kvco / (s N), with the loop delay."""
        s = 2j * np.pi * _offsets(f)
        return self.icp * self.impedance(f) * self.kvco / (s * self.divide) * np.exp(-s * self.delay)

    def oscillator_transfer(self, f) -> np.ndarray:
        """Output phase per oscillator phase: high-pass 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(f))

    def feedback_transfer(self, f) -> np.ndarray:
        """Output phase per phase at the divider output: low-pass N G / (1 + G)."""
        gain = self.open_loop(f)
        return self.divide * gain / (1 + gain)

    def control_transfer(self, f) -> np.ndarray:
        """Output phase in rad per volt of open-circuit noise on the control node."""
        s = 2j * np.pi * _offsets(f)
        return 2 * np.pi * self.kvco / s / (1 + self.open_loop(f))

    def current_transfer(self, f) -> np.ndarray:
        """Output phase in rad per ampere of noise current into the control node."""
        return self.impedance(f) * self.control_transfer(f)

    def bandwidth(self) -> float:
        """Unity-gain frequency of the open loop in Hz."""
        grid = np.logspace(3, 10, 7001)
        magnitude = np.abs(self.open_loop(grid))
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("the open loop never crosses unity gain in 1 kHz to 10 GHz")
        i = below[0]
        x = np.log([grid[i - 1], grid[i]])
        y = np.log([magnitude[i - 1], magnitude[i]])
        return float(np.exp(x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))

    def phase_margin(self) -> float:
        """Phase margin in degrees at the unity-gain frequency."""
        return float(180 + np.degrees(np.angle(self.open_loop([self.bandwidth()])[0])))


def fit_filter(frequencies, admittance, passes=6) -> tuple:
    """R1, C1 and C2 of a series R1 C1 branch beside C2, from the admittance at the control node.

    Y (1 + s R1 C1) = s (C1 + C2) + s^2 R1 C1 C2 is linear in R1 C1, C1 + C2 and
    R1 C1 C2. Each pass solves it by least squares with every row divided by
    Y (1 + s R1 C1) of the pass before, so the error that is minimised is the
    relative error of Y at every frequency alike.
    """
    f = _offsets(frequencies)
    try:
        y = np.asarray(admittance, dtype=complex).ravel()
    except (TypeError, ValueError):
        raise ValueError("admittance is not numeric") from None
    if y.size != f.size:
        raise ValueError(f"{f.size} frequencies against {y.size} admittances")
    if f.size < 3 or not np.all(np.isfinite(y)):
        raise ValueError("three finite admittances at least are needed")
    if np.any(np.abs(y) <= 0):
        raise ValueError("an admittance is zero")
    s = 2j * np.pi * f
    basis = np.column_stack((-s * y, s, s ** 2))
    tau = 0.0
    for _ in range(passes):
        weight = 1 / np.abs(y * (1 + s * tau))
        rows = basis * weight[:, None]
        rows = np.concatenate([rows.real, rows.imag])
        target = np.concatenate([(y * weight).real, (y * weight).imag])
        norms = np.linalg.norm(rows, axis=0)
        solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
        tau, total, product = solution / norms
        if tau <= 0 or total <= 0 or product <= 0:
            raise ValueError("the admittance is not that of a series RC beside a capacitor")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise ValueError("the fit gives no integrating capacitor")
    return float(tau / c1), float(c1), float(c2)


def fit_node(frequencies, admittance, tolerance=0.05) -> tuple:
    """C, R and C' of a capacitor C beside a series R C', from the admittance of a node.

    It is the form of fit_filter, with the fit checked against every point, so a
    node that the form can't describe fails rather than giving a loose triple.
    """
    r, series, parallel = fit_filter(frequencies, admittance)
    s = 2j * np.pi * _offsets(frequencies)
    y = np.asarray(admittance, dtype=complex).ravel()
    fitted = s * parallel + s * series / (1 + s * r * series)
    error = float(np.max(np.abs(fitted / y - 1)))
    if error > tolerance:
        raise ValueError(f"the fit misses the admittance by {error * 100:.1f} %")
    return parallel, r, series


def pump_current(up, down) -> float:
    """Pump gain current in A, the mean of the up and down source currents."""
    up = _positive(up, "up current")
    down = _positive(down, "down current")
    return (up + down) / 2


def phase_noise_of(transfer, density) -> np.ndarray:
    """Single-sideband phase noise in 1/Hz from a one-sided source density and its transfer."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return np.abs(transfer) ** 2 * density / 2


def resistor_noise(resistance, temperature_c) -> float:
    """One-sided thermal noise voltage density 4 k T R in V^2/Hz."""
    return 4 * BOLTZMANN * (float(temperature_c) + KELVIN) * _positive(resistance, "resistance")


# ============================================================================
# Edge jitter
# ============================================================================

def edge_jitter(power_density, frequencies, slope) -> float:
    """RMS timing jitter of one edge in s, from a noise density in V^2/Hz and the slope in V/s."""
    density = _array(power_density, "power_density", minimum=2)
    f = _array(frequencies, "frequencies", minimum=2)
    _same_length(density, f)
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies are not strictly increasing")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    variance = np.trapezoid(density, f)
    return float(np.sqrt(variance) / _positive(abs(slope), "slope"))


def jitter_floor(sigma_s, carrier_hz) -> float:
    """White phase-noise floor in 1/Hz of a clock with one independent edge error a cycle."""
    carrier = _positive(carrier_hz, "carrier_hz")
    if sigma_s < 0:
        raise ValueError("sigma_s must not be negative")
    return (2 * np.pi * carrier * sigma_s) ** 2 / carrier


# ============================================================================
# Figures of the free-running oscillator
# ============================================================================

def level_at(offsets_hz, density, offset_hz) -> float:
    """Phase-noise density in 1/Hz at one offset, interpolated in log-log."""
    offsets = _offsets(offsets_hz)
    density = _array(density, "density", minimum=2)
    _same_length(offsets, density)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets_hz is not strictly increasing")
    if np.any(density <= 0):
        raise ValueError("a phase-noise density must be positive")
    offset = _positive(offset_hz, "offset_hz")
    if not offsets[0] <= offset <= offsets[-1]:
        raise ValueError(f"{offset:g} Hz lies outside {offsets[0]:g} to {offsets[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(offset), np.log(offsets), np.log(density))))


def figure_of_merit(l_dbc, carrier_hz, offset_hz, power_w) -> float:
    """L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), in dBc/Hz."""
    try:
        level = float(l_dbc)
    except (TypeError, ValueError):
        raise ValueError("l_dbc is not a number") from None
    if not np.isfinite(level):
        raise ValueError("l_dbc is not finite")
    carrier = _positive(carrier_hz, "carrier_hz")
    offset = _positive(offset_hz, "offset_hz")
    if offset >= carrier:
        raise ValueError("the offset must lie below the carrier")
    power = _positive(power_w, "power_w")
    return level - 20 * np.log10(carrier / offset) + 10 * np.log10(power / 1e-3)
