# ----------------------------------------------------------------------------
# model.py  edge-by-edge model of the PLL and its logic
# ----------------------------------------------------------------------------
"""The loop stepped from one event to the next: reference and feedback edges,
pump pulses, the filter solved in closed form between them, and the oscillator
phase integrated from the fitted curves. The fitted parameters of one corner
live in a Fit, which a text file carries between the bench and the tests."""

import math
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from dolac import noise

# ============================================================================
# Loop constants
# ============================================================================

F_REF          = 500e6
RATIO          = 32           # oscillator cycles an fb cycle
COUNT_DIVIDE   = 4            # fb edges an fbclk edge, ref edges a clk edge
REFERENCE_BAND = 16
MAX_BAND       = 31

# sequencer, in clk cycles, as the logic counts them
BIAS_CYCLES    = 125
WINDOW         = 128
AMP_TIMEOUT    = 6250
AMP_COUNT      = (112, 144)
SEARCH_SETTLE  = 64
SEARCH_COUNT   = 512
CLOSE_CYCLES   = 125
LOCK_WINDOWS   = 4
WIDE_LIMIT     = 16           # net clk samples of a wide phase that set lol
TRIM_START     = 8
TARGET         = 512

# frequency tables
GRID_LOW       = -0.1
GRID_HIGH      = 1.3
GRID_STEP      = 1e-3
EXTRAPOLATE    = 0.1          # V past the measured control points, then flat
TEMP_RESOLUTION = 0.02        # C between rebuilt tables
MAX_STEP_V     = 0.02         # vctrl change a step while the pump drives

# phase window of the pfd's lock detector, a design value until the pfd is measured
PHASE_WINDOW   = 500e-12

# Gauss-Legendre nodes and weights on [0, 1]
_GAUSS_NODES   = (0.0694318442, 0.3300094782, 0.6699905218, 0.9305681558)
_GAUSS_WEIGHTS = (0.1739274226, 0.3260725774, 0.3260725774, 0.1739274226)


# ============================================================================
# Fit file
# ============================================================================

SCALARS = {
    "corner":          str,
    "temp_c":          float,    # corner temperature
    "bank_temp_c":     float,    # temperature of the bank and trim runs
    "trim":            int,      # trim code of the oscillator runs
    "overlap_s":       float,    # up and dn both high, per cycle
    "charge_offset_c": float,    # detector run's charge per cycle beyond the currents' share
    "static_offset_s": float,    # detector run's zero-charge skew, vctrl held at 0.6 V
    "pulse_gain_a":    float,    # detector run's charge per skew, vctrl held at 0.6 V
    "chain_delay_s":   float,    # tank to fb
    "pump_delay_s":    float,    # ref edge to pump current
    "wire_f":          float,    # top-level wire on vctrl
    "aac_tau_s":       float,    # amplitude loop time constant
}

TABLES = {
    "oscillator": ("band", "temp_c", "vctrl_v", "f_hz", "vtail_v"),
    "varactor":   ("temp_c", "vctrl_v", "c_f"),
    "pump":       ("temp_c", "vctrl_v", "up_a", "down_a"),
    "pump_node":  ("vctrl_v", "c_f"),
    "pump_branch": ("vctrl_v", "r_ohm", "c_f"),
    "offset":     ("vctrl_v", "skew_s", "gain_a"),
    "filter":     ("temp_c", "r1_ohm", "c1_f", "c2_f"),
    "held":       ("temp_c", "vctrl_v"),
    "flags":      ("temp_c", "low_v", "high_v"),
    "trims":      ("trim", "vtail_v"),
}

# Keys that a fit of an earlier aac block lacks. A fit without them loads, and
# only the trim search, which needs amp_set, refuses it.
OPTIONAL_SCALARS = {
    "amp_target_v":    float,    # amplitude a side at which amp_set switches
}

OPTIONAL_TABLES = {
    "amplitudes": ("trim", "amplitude_v"),
}

ALL_TABLES = {**TABLES, **OPTIONAL_TABLES}

MIN_TEMPERATURES = 5


def _table(value, name) -> np.ndarray:
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"table {name} is not numeric") from None
    columns = len(ALL_TABLES[name])
    if array.ndim != 2 or array.shape[1] != columns or array.shape[0] < 1:
        raise ValueError(f"table {name} must have rows of {columns} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"table {name} holds a value that is not finite")
    return array


def _increasing(values, name):
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must hold two or more strictly increasing values")


@dataclass
class Fit:
    """Every fitted parameter of one corner, in SI units."""
    corner: str
    temp_c: float
    bank_temp_c: float
    trim: int
    overlap_s: float
    charge_offset_c: float
    static_offset_s: float
    pulse_gain_a: float
    chain_delay_s: float
    pump_delay_s: float
    wire_f: float
    aac_tau_s: float
    oscillator: np.ndarray
    varactor: np.ndarray
    pump: np.ndarray
    pump_node: np.ndarray
    pump_branch: np.ndarray
    offset: np.ndarray
    filter: np.ndarray
    held: np.ndarray
    flags: np.ndarray
    trims: np.ndarray
    amp_target_v: float | None = None
    amplitudes: np.ndarray | None = None
    min_temperatures: int = MIN_TEMPERATURES
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    def __post_init__(self):
        for name, kind in SCALARS.items():
            value = getattr(self, name)
            try:
                value = kind(value)
            except (TypeError, ValueError):
                raise ValueError(f"{name} is not a {kind.__name__}: {value!r}") from None
            if kind is not str and not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
            setattr(self, name, value)
        for name in TABLES:
            setattr(self, name, _table(getattr(self, name), name))
        if (self.amp_target_v is None) != (self.amplitudes is None):
            raise ValueError("amp_target_v and [amplitudes] come together or not at all")
        if self.amplitudes is not None:
            self.amp_target_v = float(self.amp_target_v)
            self.amplitudes = _table(self.amplitudes, "amplitudes")
            if not (math.isfinite(self.amp_target_v) and self.amp_target_v > 0):
                raise ValueError("amp_target_v must be positive")
            _increasing(self.amplitudes[:, 0], "amplitude trim codes")
            if np.any(self.amplitudes[:, 1] <= 0) or np.any(np.diff(self.amplitudes[:, 1]) >= 0):
                raise ValueError("the amplitude must be positive and fall as the trim code rises")
        if not self.corner:
            raise ValueError("corner is empty")
        if not 1 <= int(self.min_temperatures) <= MIN_TEMPERATURES:
            raise ValueError(f"min_temperatures must lie in 1 to {MIN_TEMPERATURES}")
        for name in ("overlap_s", "chain_delay_s", "aac_tau_s", "pulse_gain_a"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if self.pump_delay_s < 0 or self.wire_f < 0:
            raise ValueError("pump_delay_s and wire_f must not be negative")
        self._check_oscillator()
        self._check_tables()

    def _check_oscillator(self):
        rows = self.oscillator
        if np.any(rows[:, 3] <= 0):
            raise ValueError("an oscillator frequency is zero or negative")
        middle = rows[rows[:, 0] == REFERENCE_BAND]
        temps = np.unique(middle[:, 1])
        if temps.size < self.min_temperatures:
            raise ValueError(f"band {REFERENCE_BAND} is fitted at {temps.size} temperatures, "
                             f"{self.min_temperatures} needed")
        for temp in temps:
            points = middle[middle[:, 1] == temp]
            _increasing(points[:, 2], f"control voltages of band {REFERENCE_BAND} at {temp:g} C")
            if np.any(np.diff(points[:, 3]) <= 0):
                raise ValueError(f"band {REFERENCE_BAND} does not rise with vctrl at {temp:g} C")
        if not np.any(np.isclose(temps, self.bank_temp_c)):
            raise ValueError(f"band {REFERENCE_BAND} has no curve at the bank temperature "
                             f"{self.bank_temp_c:g} C")
        others = rows[rows[:, 0] != REFERENCE_BAND]
        bands = np.unique(others[:, 0])
        if bands.size < 2 or bands.min() >= REFERENCE_BAND or bands.max() <= REFERENCE_BAND:
            raise ValueError("the bank needs a band below and a band above "
                             f"band {REFERENCE_BAND}")
        for band in bands:
            points = others[others[:, 0] == band]
            if not np.allclose(points[:, 1], self.bank_temp_c):
                raise ValueError(f"band {band:g} is not at the bank temperature")
            _increasing(points[:, 2], f"control voltages of band {band:g}")

    def _check_tables(self):
        if np.any(self.pump[:, 2:] < 0) or not np.all(np.any(self.pump[:, 2:] > 0, axis=0)):
            raise ValueError("a pump current is negative, or up or down is zero everywhere")
        if np.any(self.filter[:, 1:] <= 0):
            raise ValueError("a filter element is zero or negative")
        if np.any(self.varactor[:, 2] < 0) or np.any(self.pump_node[:, 1] < 0):
            raise ValueError("a node capacitance is negative")
        if np.any(self.pump_branch[:, 1:] <= 0):
            raise ValueError("a pump branch element is zero or negative")
        if np.any(self.offset[:, 2] <= 0):
            raise ValueError("a charge per skew on the filter node is zero or negative")
        for name in ("pump", "varactor"):
            table = getattr(self, name)
            for temp in np.unique(table[:, 0]):
                _increasing(table[table[:, 0] == temp][:, 1], f"{name} voltages at {temp:g} C")
        for name in ("filter", "held", "flags"):
            _increasing(getattr(self, name)[:, 0], f"{name} temperatures")
        _increasing(self.pump_node[:, 0], "pump_node voltages")
        _increasing(self.pump_branch[:, 0], "pump_branch voltages")
        if self.offset.shape[0] > 1:
            _increasing(self.offset[:, 0], "offset voltages")
        _increasing(self.trims[:, 0], "trim codes")
        if np.any(self.flags[:, 2] <= self.flags[:, 1]):
            raise ValueError("the amp_hi threshold must lie above the amp_lo threshold")

    # ------------------------------------------------------------------------
    # Text form
    # ------------------------------------------------------------------------

    def save(self, path, generator: str) -> None:
        if not generator or "\n" in generator:
            raise ValueError("the generator must be one line of text")
        lines = [f"# model fit of corner {self.corner}", f"# generator: {generator}", ""]
        width = max(len(name) for name in SCALARS)
        for name in SCALARS:
            value = getattr(self, name)
            text = value if isinstance(value, str) else repr(value)
            lines.append(f"{name:<{width}} = {text}")
        for name in OPTIONAL_SCALARS:
            if getattr(self, name) is not None:
                lines.append(f"{name:<{width}} = {getattr(self, name)!r}")
        for name, columns in ALL_TABLES.items():
            if getattr(self, name) is None:
                continue
            lines += ["", f"[{name}]", " ".join(f"{column:>16}" for column in columns)]
            for row in getattr(self, name):
                lines.append(" ".join(f"{value:>16.10g}" for value in row))
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def load(cls, path, min_temperatures: int = MIN_TEMPERATURES) -> "Fit":
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ValueError(f"{path}: {error}") from None
        if not any(line.startswith("# generator:") for line in text.splitlines()):
            raise ValueError(f"{path}: no '# generator:' line names where the fit came from")
        values, tables, current = {}, {}, None
        for number, raw in enumerate(text.splitlines(), start=1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            where = f"{path}:{number}"
            if line.startswith("[") and line.endswith("]"):
                current = line[1:-1].strip()
                if current not in ALL_TABLES:
                    raise ValueError(f"{where}: unknown table [{current}]")
                if current in tables:
                    raise ValueError(f"{where}: table [{current}] appears twice")
                tables[current] = None
                continue
            if current is None:
                name, equals, value = line.partition("=")
                name = name.strip()
                if not equals or name not in SCALARS and name not in OPTIONAL_SCALARS:
                    raise ValueError(f"{where}: not a known 'name = value' line: {raw!r}")
                if name in values:
                    raise ValueError(f"{where}: {name} given twice")
                values[name] = value.strip()
                continue
            words = line.split()
            if tables[current] is None:
                columns = ALL_TABLES[current]
                if tuple(words) != columns:
                    raise ValueError(f"{where}: table [{current}] must name its columns "
                                     f"{' '.join(columns)}")
                tables[current] = []
                continue
            try:
                tables[current].append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{where}: not a row of numbers: {raw!r}") from None
            if len(words) != len(ALL_TABLES[current]):
                raise ValueError(f"{where}: {len(words)} values in a row of [{current}]")
        missing = [name for name in SCALARS if name not in values]
        missing += [f"[{name}]" for name in TABLES if not tables.get(name)]
        missing += [f"[{name}]" for name in OPTIONAL_TABLES if name in tables and not tables[name]]
        if missing:
            raise ValueError(f"{path}: missing {', '.join(missing)}")
        try:
            return cls(**values, **tables, min_temperatures=min_temperatures)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    # ------------------------------------------------------------------------
    # Curves
    # ------------------------------------------------------------------------

    def _inverse_square_grid(self):
        """1/f^2 of band 16 on the control grid, one row per temperature."""
        if "middle" not in self._cache:
            middle = self.oscillator[self.oscillator[:, 0] == REFERENCE_BAND]
            temps = np.unique(middle[:, 1])
            grid = np.arange(GRID_LOW, GRID_HIGH + GRID_STEP / 2, GRID_STEP)
            rows = []
            for temp in temps:
                points = middle[middle[:, 1] == temp]
                rows.append(_extend(points[:, 2], 1 / points[:, 3] ** 2, grid))
            self._cache["middle"] = (temps, grid, np.array(rows))
        return self._cache["middle"]

    def _bank(self):
        """Coefficients a(v), b(v) of 1/f^2 = 1/f16^2 + a x + b x^2, x = band - 16."""
        if "bank" not in self._cache:
            temps, grid, rows = self._inverse_square_grid()
            middle = rows[np.argmin(np.abs(temps - self.bank_temp_c))]
            others = self.oscillator[self.oscillator[:, 0] != REFERENCE_BAND]
            bands = np.unique(others[:, 0])
            shifts = []
            for band in bands:
                points = others[others[:, 0] == band]
                shifts.append(_extend(points[:, 2], 1 / points[:, 3] ** 2, grid) - middle)
            x = bands - REFERENCE_BAND
            basis = np.column_stack([x, x ** 2])
            coefficients, *_ = np.linalg.lstsq(basis, np.array(shifts), rcond=None)
            self._cache["bank"] = coefficients
        return self._cache["bank"]

    def curve(self, band: int, temp_c: float):
        """Control grid and the frequency in Hz on it, for one band at one temperature."""
        if not 0 <= band <= MAX_BAND:
            raise ValueError(f"band {band} outside 0 to {MAX_BAND}")
        temps, grid, rows = self._inverse_square_grid()
        if temps.size == 1:
            middle = rows[0]
        else:
            temp = min(max(temp_c, temps[0]), temps[-1])
            middle = PchipInterpolator(temps, rows, axis=0)(temp)
        linear, square = self._bank()
        x = band - REFERENCE_BAND
        inverse = middle + linear * x + square * x * x
        if np.any(inverse <= 0):
            raise ValueError(f"the bank model gives no frequency for band {band}")
        return grid, 1 / np.sqrt(inverse)

    def frequency(self, band: int, vctrl: float, temp_c: float) -> float:
        grid, curve = self.curve(band, temp_c)
        return float(np.interp(vctrl, grid, curve))

    def kvco(self, band: int, vctrl: float, temp_c: float, delta: float = 0.01) -> float:
        grid, curve = self.curve(band, temp_c)
        high, low = np.interp([vctrl + delta, vctrl - delta], grid, curve)
        return float((high - low) / (2 * delta))

    def pump_currents(self, vctrl: float, temp_c: float) -> tuple:
        """Up and down current in A at vctrl and temperature."""
        grid, up, down = self.pump_tables(temp_c)
        return float(np.interp(vctrl, grid, up)), float(np.interp(vctrl, grid, down))

    def pump_tables(self, temp_c: float):
        """Up and down currents over vctrl, scaled so that their mean at the corner
        temperature is the detector's charge per skew at 0.6 V, times the filter
        node's charge per skew at vctrl over its value at 0.6 V."""
        grid, up, down = self._swept_currents(temp_c)
        if "pulse_scale" not in self._cache:
            _, up_corner, down_corner = self._swept_currents(self.temp_c)
            mean = (up_corner + down_corner) / 2
            if np.any(mean <= 0):
                raise ValueError("the swept pump gives no current at the corner temperature")
            volts, gains = self.offset[:, 0], self.offset[:, 2]
            shape = np.interp(grid, volts, gains) / np.interp(0.6, volts, gains)
            self._cache["pulse_scale"] = self.pulse_gain_a * shape / mean
        scale = self._cache["pulse_scale"]
        return grid, up * scale, down * scale

    def _swept_currents(self, temp_c: float):
        temps = np.unique(self.pump[:, 0])
        grid = np.union1d(self.pump[:, 1], self.offset[:, 0])
        up, down = [], []
        for temp in temps:
            rows = self.pump[self.pump[:, 0] == temp]
            up.append(np.interp(grid, rows[:, 1], rows[:, 2]))
            down.append(np.interp(grid, rows[:, 1], rows[:, 3]))
        up, down = np.array(up), np.array(down)
        if temps.size == 1:
            return grid, up[0], down[0]
        temp = min(max(temp_c, temps[0]), temps[-1])
        return (grid, np.array([np.interp(temp, temps, column) for column in up.T]),
                np.array([np.interp(temp, temps, column) for column in down.T]))

    def filter_at(self, temp_c: float) -> tuple:
        """R1, C1 and C2 of the filter block at a temperature."""
        temps = self.filter[:, 0]
        return tuple(float(np.interp(temp_c, temps, self.filter[:, k])) for k in (1, 2, 3))

    def varactor_capacitance(self, vctrl: float, temp_c: float) -> float:
        temps = np.unique(self.varactor[:, 0])
        values = []
        for temp in temps:
            rows = self.varactor[self.varactor[:, 0] == temp]
            values.append(np.interp(vctrl, rows[:, 1], rows[:, 2]))
        return float(np.interp(temp_c, temps, values))

    def node_capacitance(self, vctrl: float, temp_c: float) -> float:
        """vctrl node besides C2 and the pump branch: pump output, varactors and wire."""
        pump = float(np.interp(vctrl, self.pump_node[:, 0], self.pump_node[:, 1]))
        return self.varactor_capacitance(vctrl, temp_c) + pump + self.wire_f

    def pump_branch_at(self, vctrl: float) -> tuple:
        """Series R and C of the pump's amplifier input low-pass, as seen at vctrl."""
        volts = self.pump_branch[:, 0]
        return (float(np.interp(vctrl, volts, self.pump_branch[:, 1])),
                float(np.interp(vctrl, volts, self.pump_branch[:, 2])))

    def zero_charge_skew(self, vctrl: float) -> float:
        """fb skew of zero pump charge on the filter node at vctrl."""
        return float(np.interp(vctrl, self.offset[:, 0], self.offset[:, 1]))

    def charge_offset(self, vctrl: float, temp_c: float) -> float:
        """Charge a cycle beyond the currents' share, so that the model's zero-charge
        skew at vctrl is the measured one."""
        up, down = self.pump_currents(vctrl, temp_c)
        return -pump_charge(self.zero_charge_skew(vctrl), up, down, self.overlap_s)

    def vpreset(self, temp_c: float) -> float:
        return float(np.interp(temp_c, self.held[:, 0], self.held[:, 1]))

    def vtail(self, trim: int, temp_c: float) -> float:
        """Settled tail voltage of band 16 at vctrl 0.6 V, shifted by the trim code."""
        middle = self.oscillator[self.oscillator[:, 0] == REFERENCE_BAND]
        temps = np.unique(middle[:, 1])
        values = [np.interp(0.6, middle[middle[:, 1] == t][:, 2], middle[middle[:, 1] == t][:, 4])
                  for t in temps]
        base = float(np.interp(temp_c, temps, values))
        codes, tails = self.trims[:, 0], self.trims[:, 1]
        return base + float(np.interp(trim, codes, tails) - np.interp(self.trim, codes, tails))

    def amplitude(self, trim: int) -> float:
        """Tank amplitude a side of band 16 at vctrl 0.6 V and the bank temperature, by trim code."""
        if self.amplitudes is None:
            raise ValueError(f"the fit of {self.corner} has no [amplitudes], so amp_set is unknown")
        return float(np.interp(trim, self.amplitudes[:, 0], self.amplitudes[:, 1]))

    def thresholds(self, temp_c: float) -> tuple:
        temps = self.flags[:, 0]
        return (float(np.interp(temp_c, temps, self.flags[:, 1])),
                float(np.interp(temp_c, temps, self.flags[:, 2])))

    @property
    def loop_delay_s(self) -> float:
        return self.chain_delay_s + self.pump_delay_s


def _extend(x, y, grid) -> np.ndarray:
    """Monotone cubic through the points, straight by the end chords for EXTRAPOLATE, then flat."""
    inside = PchipInterpolator(x, y, extrapolate=False)(np.clip(grid, x[0], x[-1]))
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    below = y[0] + low_slope * (np.maximum(grid, x[0] - EXTRAPOLATE) - x[0])
    above = y[-1] + high_slope * (np.minimum(grid, x[-1] + EXTRAPOLATE) - x[-1])
    return np.where(grid < x[0], below, np.where(grid > x[-1], above, inside))


# ============================================================================
# Open loop
# ============================================================================

def loop_at(fit: Fit, band: int, vctrl: float, temp_c: float) -> noise.Loop:
    """Icp Z(s) Kvco / (N s) exp(-s Td) at one operating point, from the fitted blocks."""
    up, down = fit.pump_currents(vctrl, temp_c)
    r1, c1, c2 = fit.filter_at(temp_c)
    branch_r, branch_c = fit.pump_branch_at(vctrl)
    kvco = fit.kvco(band, vctrl, temp_c)
    if kvco <= 0:
        raise ValueError(f"band {band} has no gain at {vctrl:.3f} V and {temp_c:g} C")
    return open_loop(up, down, (r1, c1, c2), fit.node_capacitance(vctrl, temp_c), kvco,
                     fit.loop_delay_s, (branch_r, branch_c))


def open_loop(up: float, down: float, filter_rc: tuple, node_f: float, kvco: float,
              delay_s: float, branch: tuple) -> noise.Loop:
    """The loop of loop_at from block figures: pump currents, filter R1 C1 C2, the vctrl
    node's capacitance besides C2, Kvco in Hz/V, loop delay and the pump branch R C."""
    r1, c1, c2 = filter_rc
    branch_r, branch_c = branch
    return noise.Loop(icp=(up + down) / 2, r1=r1, c1=c1, c2=c2 + node_f,
                      kvco=kvco, divide=RATIO, delay=delay_s,
                      branch_r=branch_r, branch_c=branch_c)


def bandwidth_and_margin(loop: noise.Loop) -> tuple:
    """Unity-gain frequency in Hz and phase margin in degrees."""
    return loop.bandwidth(), loop.phase_margin()


# ============================================================================
# Pump and filter arithmetic
# ============================================================================

def pump_charge(error_s: float, up_a: float, down_a: float, overlap_s: float,
                extra_c: float = 0.0) -> float:
    """Net charge into vctrl of one detector cycle; error_s > 0 is a late fb."""
    up_time = overlap_s + max(error_s, 0.0)
    down_time = overlap_s + max(-error_s, 0.0)
    return up_a * up_time - down_a * down_time + extra_c


def static_offset(up_a: float, down_a: float, overlap_s: float, extra_c: float = 0.0) -> float:
    """fb skew at which a cycle's charge is zero."""
    balance = (down_a - up_a) * overlap_s - extra_c
    return balance / up_a if balance >= 0 else balance / down_a


def filter_step(vctrl: float, vmid: float, vbranch: float, current: float, dt: float,
                r1: float, c1: float, c2: float, branch_r: float, branch_c: float) -> tuple:
    """vctrl, C1's node and the branch capacitor after dt of a constant current into vctrl."""
    segment = _Segment(vctrl, vmid, vbranch, current, r1, c1, c2, branch_r, branch_c, False, 0.0)
    return segment.at(dt)


# ============================================================================
# Plant
# ============================================================================

class _Segment:
    """vctrl over a stretch of constant pump current, or with the pump held.

    The node holds C2 beside two series branches, R1 C1 of the filter and the pump's
    amplifier input low-pass. The two branch voltages across their resistors decay
    with the eigenvalues of a 2 by 2 system toward their shares of the current,
    and the total charge grows with the current.
    """

    __slots__ = ("charge", "current", "total", "start", "tau", "c1", "c2", "cb", "held",
                 "vhold", "final", "modes", "rates", "tau_b")

    def __init__(self, vctrl, vmid, vbranch, current, r1, c1, c2, branch_r, branch_c, held,
                 vhold):
        self.held, self.vhold, self.c1, self.c2, self.cb = held, vhold, c1, c2, branch_c
        self.current = current
        if held:
            self.tau = r1 * c1
            self.tau_b = branch_r * branch_c if branch_c else 1.0
            self.start = (vmid - vhold, vbranch - vhold)
            return
        self.total = c1 + c2 + branch_c
        self.charge = c1 * vmid + c2 * vctrl + branch_c * vbranch
        x1, x2 = vctrl - vmid, vctrl - vbranch
        if not branch_c:
            self.tau = r1 * c1 * c2 / (c1 + c2)
            self.final = (current * r1 * c1 / self.total, 0.0)
            self.rates = (-1 / self.tau, 0.0)
            self.modes = ((x1 - self.final[0], 0.0), (0.0, 0.0))
            return
        g1, gb = 1 / r1, 1 / branch_r
        a11, a12 = -g1 / c2 - g1 / c1, -gb / c2
        a21, a22 = -g1 / c2, -gb / c2 - gb / branch_c
        half = (a11 + a22) / 2
        root = math.sqrt(max(half * half - (a11 * a22 - a12 * a21), 0.0))
        fast, slow = half - root, half + root
        self.final = (current * r1 * c1 / self.total, current * branch_r * branch_c / self.total)
        d1, d2 = x1 - self.final[0], x2 - self.final[1]
        # e^(At) d = e^(fast t) (A - slow) d / (fast - slow) - e^(slow t) (A - fast) d / (fast - slow)
        span = fast - slow
        if span == 0:
            raise ValueError("the filter's two modes coincide")
        first = ((a11 - slow) * d1 + a12 * d2) / span, (a21 * d1 + (a22 - slow) * d2) / span
        second = (-((a11 - fast) * d1 + a12 * d2) / span, -(a21 * d1 + (a22 - fast) * d2) / span)
        self.rates = (fast, slow)
        self.modes = (first, second)
        self.tau = -1 / fast

    def at(self, s):
        """(vctrl, vmid, vbranch) s after the start."""
        if self.held:
            v = self.vhold
            return (v, v + self.start[0] * math.exp(-s / self.tau),
                    v + self.start[1] * math.exp(-s / self.tau_b))
        (first_1, first_2), (second_1, second_2) = self.modes
        e1 = math.exp(self.rates[0] * s)
        e2 = math.exp(self.rates[1] * s) if self.cb else 0.0
        x1 = self.final[0] + first_1 * e1 + second_1 * e2
        x2 = self.final[1] + first_2 * e1 + second_2 * e2
        vctrl = (self.charge + self.current * s + self.c1 * x1 + self.cb * x2) / self.total
        return vctrl, vctrl - x1, vctrl - x2


class Plant:
    """The analog PLL as the logic sees it, stepped edge by edge."""

    def __init__(self, fit: Fit, temp_c: float) -> None:
        self.fit = fit
        self._temp = float(temp_c)

        # inputs from the logic
        self.band = REFERENCE_BAND
        self.trim = TRIM_START
        self.hold = True
        self.bias_en = False
        self.aac_en = False

        # test conditions
        self.osc_start_delay_s = 0.0
        self.vctrl_clamp = None
        self.hold_stuck = False
        self.f_offset_hz = 0.0
        self.amplitude_offset_v = 0.0
        self.f_ref_hz = F_REF
        self.ref_delay_s = 0.0
        self.phase_window_s = PHASE_WINDOW

        # state
        self.time = 0.0
        self.vctrl = 0.0
        self.vmid = 0.0
        self.vbranch = 0.0
        self.vtail = 0.0
        self.phase_error_s = 0.0
        self._phase = 0.0
        self._next_crossing = RATIO / 2
        self._running = False
        self._enabled_at = None
        self._pending = deque()
        self._fb_count = 0
        self._next_ref = None
        self._up = self._down = False
        self._reset_at = math.inf
        self._ref_time = self._fb_time = 0.0
        self._wide = False
        self._tables = {}
        self._last_state = None

    # ------------------------------------------------------------------------
    # Inputs and outputs
    # ------------------------------------------------------------------------

    @property
    def temp_c(self) -> float:
        return self._temp

    @temp_c.setter
    def temp_c(self, value: float) -> None:
        self._temp = float(value)

    @property
    def f_vco(self) -> float:
        return self._frequency(self.vctrl) if self._running else 0.0

    @property
    def amp_lo(self) -> bool:
        return self._flags()[0]

    @property
    def amp_hi(self) -> bool:
        return self._flags()[1]

    @property
    def amp_set(self) -> bool:
        """Tank above the comparator's target; its temperature drift at a fixed code is left out."""
        if not (self.bias_en and self.aac_en and self._running):
            return False
        amplitude = self.fit.amplitude(self.trim) + self.amplitude_offset_v
        return amplitude > self.fit.amp_target_v

    def _flags(self):
        if not (self.bias_en and self.aac_en):
            return False, False
        low, high = self._state()["thresholds"]
        return self.vtail < low, self.vtail > high

    @property
    def phase_wide(self) -> bool:
        """The pfd's window flag: the later of the two edges came more than the window after the earlier.

        The detector samples up xor dn one window after the earlier edge and holds the
        verdict for a cycle. Here a cycle's verdict is taken at its reset, or earlier
        while one edge still waits beyond the window, which is the same verdict at most
        one overlap later.
        """
        if self._up != self._down:
            first = self._ref_time if self._up else self._fb_time
            if self.time - first > self.phase_window_s:
                return True
        return self._wide

    def reference_edge(self, index: int) -> float:
        return self.ref_delay_s + index / self.f_ref_hz

    def preset_lock(self, vctrl: float, first_fb_s: float) -> None:
        """Start in lock at vctrl with fb edges at first_fb_s + k / f_ref, as if at N f_ref until now."""
        self.bias_en = self.aac_en = True
        self.hold = False
        self.vctrl = self.vmid = self.vbranch = float(vctrl)
        self.vtail = self.fit.vtail(self.trim, self._temp)
        self._running = True
        self._enabled_at = self.time - 1.0
        period = 1 / self.f_ref_hz
        delay = self._delay()
        self._pending.clear()
        k = math.ceil((self.time - first_fb_s) / period)
        while first_fb_s + k * period - delay < self.time:
            self._pending.append(first_fb_s + k * period)
            k += 1
        self._phase = 0.0
        self._next_crossing = (first_fb_s + k * period - delay - self.time) * RATIO * self.f_ref_hz

    def step_reference(self, delay_s: float) -> None:
        """Move every later reference edge by delay_s (a phase step)."""
        self.ref_delay_s += delay_s
        if self._next_ref is not None:
            self._next_ref += delay_s

    # ------------------------------------------------------------------------
    # Cached curves of the present band and temperature
    # ------------------------------------------------------------------------

    def _state(self):
        last = self._last_state
        if last is not None and last[0] == self.band and last[1] == self._temp:
            return last[2]
        key = (self.band, round(self._temp / TEMP_RESOLUTION))
        state = self._tables.get(key)
        if state is None:
            if len(self._tables) > 64:
                self._tables.clear()
            temp = key[1] * TEMP_RESOLUTION
            grid, curve = self.fit.curve(self.band, temp)
            pump_grid, up, down = self.fit.pump_tables(temp)
            state = {"curve": curve.tolist(), "low": float(grid[0]),
                     "pump": (pump_grid, up, down), "filter": self.fit.filter_at(temp),
                     "vpreset": self.fit.vpreset(temp), "thresholds": self.fit.thresholds(temp),
                     "node": {}, "vtail": {}}
            self._tables[key] = state
        self._last_state = (self.band, self._temp, state)
        return state

    def _frequency(self, v):
        state = self._state()
        curve = state["curve"]
        x = (v - state["low"]) / GRID_STEP
        if x <= 0:
            return curve[0] + self.f_offset_hz
        k = int(x)
        if k >= len(curve) - 1:
            return curve[-1] + self.f_offset_hz
        return curve[k] + (x - k) * (curve[k + 1] - curve[k]) + self.f_offset_hz

    def _currents(self, v):
        grid, up, down = self._state()["pump"]
        return float(np.interp(v, grid, up)), float(np.interp(v, grid, down))

    def _node(self, v):
        """C2 and the node, the pump branch, and the charge offset, 5 mV apart."""
        state = self._state()
        key = round(v * 200)
        if key not in state["node"]:
            volts = key / 200
            state["node"][key] = (state["filter"][2] + self.fit.node_capacitance(volts, self._temp),
                                  *self.fit.pump_branch_at(volts),
                                  self.fit.charge_offset(volts, self._temp))
        return state["node"][key]

    def _capacitance(self, v):
        return self._node(v)[0]

    def _tail_target(self):
        state = self._state()
        if self.trim not in state["vtail"]:
            state["vtail"][self.trim] = self.fit.vtail(self.trim, self._temp)
        return state["vtail"][self.trim]

    def _delay(self):
        return self.fit.chain_delay_s

    # ------------------------------------------------------------------------
    # Stepping
    # ------------------------------------------------------------------------

    def _held(self):
        return self.hold or self.hold_stuck

    def _segment(self):
        state = self._state()
        r1, c1, _ = state["filter"]
        c2, branch_r, branch_c, _ = self._node(self.vctrl)
        held = self._held() and self.bias_en
        current = 0.0
        if not self._held() and self.bias_en:
            if self._up or self._down:
                up, down = self._currents(self.vctrl)
                current = (up if self._up else 0.0) - (down if self._down else 0.0)
        return _Segment(self.vctrl, self.vmid, self.vbranch, current, r1, c1, c2, branch_r,
                        branch_c, held, state["vpreset"])

    def _phase_gain(self, segment, s):
        """Oscillator cycles from the segment start to s."""
        if s <= 0:
            return 0.0
        pieces = max(1, min(16, math.ceil(s / (1.5 * segment.tau))))
        width = s / pieces
        total = 0.0
        for piece in range(pieces):
            base = piece * width
            for node, weight in zip(_GAUSS_NODES, _GAUSS_WEIGHTS):
                total += weight * self._frequency(segment.at(base + node * width)[0])
        return total * width

    def _crossing(self, segment, span, needed):
        """Time into the segment at which the phase has gained needed cycles."""
        low, high = 0.0, span
        s = min(max(needed / max(self._frequency(self.vctrl), 1.0), 0.0), span)
        for _ in range(40):
            gained = self._phase_gain(segment, s)
            if abs(gained - needed) < 1e-7:
                return s
            if gained < needed:
                low = s
            else:
                high = s
            rate = self._frequency(segment.at(s)[0])
            step = s + (needed - gained) / rate
            s = step if low < step < high else 0.5 * (low + high)
        return s

    def _evolve(self, target):
        """Integrate to target, or to an earlier fb edge that a crossing on the way schedules."""
        span = target - self.time
        if span <= 0:
            return
        segment = self._segment()
        if segment.current:
            span = min(span, MAX_STEP_V * segment.c2 / abs(segment.current))
        if self._running:
            gained = self._phase_gain(segment, span)
            needed = self._next_crossing - self._phase
            if gained >= needed:
                s = self._crossing(segment, span, needed)
                edge = self.time + s + self._delay()
                self._pending.append(edge)
                if edge < self.time + span:
                    span = edge - self.time
                    gained = self._phase_gain(segment, span)
                self._next_crossing += RATIO
            self._phase += gained
        self.vctrl, self.vmid, self.vbranch = segment.at(span)
        if self.vctrl_clamp is not None:
            low, high = self.vctrl_clamp
            self.vctrl = min(max(self.vctrl, low), high)
        self.time = target if span == target - self.time else self.time + span
        self._settle_tail(span)

    def _settle_tail(self, span):
        if self._running:
            final = self._tail_target()
            self.vtail = final + (self.vtail - final) * math.exp(-span / self.fit.aac_tau_s)
        else:
            self.vtail = 0.0

    def _update_enable(self):
        enabled = self.bias_en and self.aac_en
        if not enabled:
            self._enabled_at = None
            self._running = False
            self._pending.clear()
            return
        if self._enabled_at is None:
            self._enabled_at = self.time

    def advance(self, t_s: float) -> list:
        """Step to absolute time t_s; returns the fbclk rising edges in the interval."""
        if t_s < self.time:
            raise ValueError(f"time runs forward only: {t_s:g} s is before {self.time:g} s")
        if self._next_ref is None:
            self._next_ref = self.reference_edge(0)
            while self._next_ref < self.time:
                self._next_ref += 1 / self.f_ref_hz
        self._update_enable()
        edges = []
        while True:
            start = math.inf
            if self._enabled_at is not None and not self._running:
                start = self._enabled_at + self.osc_start_delay_s
            pending = self._pending[0] if self._pending else math.inf
            target = min(t_s, self._next_ref, self._reset_at, pending, start)
            self._evolve(target)
            now = self.time + 1e-18
            if not self._running and start <= now:
                self._running = True
                self._phase = 0.0
                self._next_crossing = RATIO / 2
            while self._pending and self._pending[0] <= now:
                self._pending.popleft()
                self._fb_count += 1
                if self._fb_count % COUNT_DIVIDE == 0:
                    edges.append(self.time)
                if not self._down:
                    self._down = True
                    self._fb_time = self.time
            if self._next_ref <= now:
                self._next_ref += 1 / self.f_ref_hz
                if not self._up:
                    self._up = True
                    self._ref_time = self.time
            if self._up and self._down and self._reset_at == math.inf:
                self._reset_at = self.time + self.fit.overlap_s
            if self._reset_at <= now:
                self._reset()
            if self.time >= t_s:
                return edges

    def _reset(self):
        self._up = self._down = False
        self._reset_at = math.inf
        self.phase_error_s = self._fb_time - self._ref_time
        self._wide = abs(self.phase_error_s) > self.phase_window_s
        if self.bias_en and not self._held():
            c_node, _, _, charge = self._node(self.vctrl)
            self.vctrl += charge / c_node


# ============================================================================
# Sequencer
# ============================================================================

@dataclass
class Start:
    """Where a cold start ended."""
    state: str
    band: int
    trim: int
    trim_miss: bool
    time_s: float             # locked flag, or the end of the attempt
    close_s: float = math.nan
    counts: list = field(default_factory=list)


class Sequencer:
    """The control logic, cycle by cycle on clk = ref / 4, around a Plant."""

    def __init__(self, plant: Plant, target: int = TARGET):
        self.plant = plant
        self.target = target
        self.cycle = 0
        self.state = "BIAS"
        self.fbclk_total = 0
        self.clk_total = 0
        self.delta = 0
        self.flags = (False, False)
        self.flags_meta = (False, False)
        self.set_sync = False
        self.set_meta = False
        self.difference = 0
        self.reference = 0
        self.wide = False
        self.wide_meta = False
        self.wide_count = 0
        self.locked = False
        self.lol = False
        self.trim_miss = False

    @property
    def period(self) -> float:
        return COUNT_DIVIDE / self.plant.f_ref_hz

    def step(self) -> None:
        """One clk cycle: the plant runs to the next clk edge, then the flops update."""
        self.cycle += 1
        edges = self.plant.advance(self.plant.reference_edge(self.cycle * COUNT_DIVIDE))
        self.delta = len(edges)
        self.fbclk_total += self.delta
        self.flags = self.flags_meta
        self.flags_meta = (self.plant.amp_lo, self.plant.amp_hi)
        self.set_sync = self.set_meta
        self.set_meta = self.plant.amp_set
        self.wide = self.wide_meta
        self.wide_meta = self.plant.phase_wide
        if self.state in ("CLOSE", "LOCKED"):
            self.difference += self.delta - 1

    def judge(self) -> None:
        """One LOCKED cycle's verdict: lol when the count difference moves by 2 or the phase
        has stayed outside the pfd's window for WIDE_LIMIT samples more than inside it."""
        if self.wide:
            self.wide_count = min(self.wide_count + 1, WIDE_LIMIT)
        elif self.wide_count:
            self.wide_count -= 1
        if abs(self.difference - self.reference) >= 2 or self.wide_count >= WIDE_LIMIT:
            self.lol = True
            self.locked = False

    def wait(self, cycles: int) -> int:
        """Counts fbclk edges over cycles."""
        count = 0
        for _ in range(cycles):
            self.step()
            count += self.delta
        return count

    def cold_start(self, limit_s: float = 200e-6) -> Start:
        plant = self.plant
        plant.hold, plant.bias_en, plant.aac_en = True, False, False
        plant.band, plant.trim = REFERENCE_BAND, TRIM_START
        counts = []

        # bias
        self.step()
        plant.bias_en = True
        self.wait(BIAS_CYCLES - 1)
        self.state = "AMP"
        self.step()
        plant.aac_en = True

        # amplitude loop and a running oscillator
        while True:
            count, moved, last = 0, False, self.flags
            for _ in range(WINDOW):
                self.step()
                count += self.delta
                moved = moved or self.flags != last
                last = self.flags
            if AMP_COUNT[0] <= count <= AMP_COUNT[1] and not moved:
                break
            if self.cycle >= BIAS_CYCLES + AMP_TIMEOUT:
                self.state = "NO_CLOCK"
                return Start("NO_CLOCK", plant.band, plant.trim, False, self.cycle * self.period)

        # amplitude set point, successive approximation on amp_set
        self.state = "TRIM"
        base, bit = 0, TRIM_START
        while bit:
            plant.trim = base | bit
            self.wait(WINDOW)
            if self.set_sync:
                base |= bit
            bit >>= 1
        plant.trim = base
        if base == 0:
            self.wait(WINDOW)
            self.trim_miss = not self.set_sync
        else:
            self.trim_miss = base == 15

        # band search with the pump held
        self.state = "SEARCH"
        bit, base = REFERENCE_BAND, 0

        def count_band():
            self.wait(SEARCH_SETTLE)
            found = self.wait(SEARCH_COUNT)
            counts.append((plant.band, found))
            return found

        while True:
            found = count_band()
            keep = found < self.target
            if bit == 1:
                break
            base = plant.band if keep else base
            bit //= 2
            plant.band = base | bit
        saved = found
        if keep and plant.band == MAX_BAND:
            return Start("NO_BAND", plant.band, plant.trim, self.trim_miss,
                         self.cycle * self.period, counts=counts)
        if not keep and plant.band == 0:
            return Start("NO_BAND", 0, plant.trim, self.trim_miss,
                         self.cycle * self.period, counts=counts)
        high_side = keep
        plant.band += 1 if high_side else -1
        found = count_band()
        low_band = plant.band - 1 if high_side else plant.band
        low_count, high_count = (saved, found) if high_side else (found, saved)
        if low_band == 0 and low_count > self.target:
            return Start("NO_BAND", 0, plant.trim, self.trim_miss,
                         self.cycle * self.period, counts=counts)
        pick_high = (high_count - self.target) < (self.target - low_count)
        plant.band = low_band + 1 if pick_high else low_band

        # pump released
        self.state = "CLOSE"
        self.difference = 0
        self.step()
        plant.hold = False
        close = self.cycle * self.period
        self.wait(CLOSE_CYCLES - 1)
        self.state = "LOCKED"
        self.reference = self.difference
        self.wide_count = 0
        windows = 0
        while not self.locked:
            wide_seen = False
            for _ in range(WINDOW):
                self.step()
                wide_seen = wide_seen or self.wide
                self.judge()
                if self.cycle * self.period > limit_s:
                    return Start("LOCKED", plant.band, plant.trim, self.trim_miss,
                                 self.cycle * self.period, close, counts)
            if not self.lol and not wide_seen:
                windows += 1
                if windows >= LOCK_WINDOWS:
                    self.locked = True
        return Start("LOCKED", plant.band, plant.trim, self.trim_miss,
                     self.cycle * self.period, close, counts)

    def hold_lock(self, cycles: int) -> None:
        """LOCKED state for cycles more."""
        for _ in range(cycles):
            self.step()
            self.judge()


# ============================================================================
# Temperature ramps
# ============================================================================

@dataclass
class Ramp:
    """One search at a temperature end followed by a ramp across the range and back."""
    target_hz: float
    start_c: float
    state: str
    band: int
    trim: int
    band_changed: bool
    lost: bool
    vctrl_min: float
    vctrl_max: float
    phase_error_max_s: float
    points: list              # (temp_c, band, vctrl) operating points
    locked_s: float

    @property
    def losses(self) -> int:
        return int(self.state != "LOCKED" or self.lost or self.band_changed)


def ramp(fit: Fit, target_hz: float, start_c: float, end_c: float, leg_s: float = 40e-6,
         step_cycles: int = 16, point_every: int = 64) -> Ramp:
    """Cold start at start_c with the reference at target / 32, then start_c to end_c and back."""
    plant = Plant(fit, start_c)
    plant.f_ref_hz = target_hz / RATIO
    logic = Sequencer(plant)
    start = logic.cold_start()
    if start.state != "LOCKED" or not logic.locked:
        return Ramp(target_hz, start_c, start.state if start.state != "LOCKED" else "NO_LOCK",
                    start.band, start.trim, False, True, math.nan, math.nan, math.nan, [],
                    start.time_s)
    band = plant.band
    legs = max(1, round(leg_s / (logic.period * step_cycles)))
    temps = np.concatenate([np.linspace(start_c, end_c, legs + 1),
                            np.linspace(end_c, start_c, legs + 1)[1:]])
    low = high = plant.vctrl
    worst_error, points = 0.0, []
    lost = False
    for index, temp in enumerate(temps):
        plant.temp_c = float(temp)
        for _ in range(step_cycles):
            logic.step()
            logic.judge()
            low, high = min(low, plant.vctrl), max(high, plant.vctrl)
            worst_error = max(worst_error, abs(plant.phase_error_s))
        if index % point_every == 0 or index == temps.size - 1:
            points.append((float(temp), plant.band, plant.vctrl))
        if worst_error > 0.5 / plant.f_ref_hz:
            lost = True
    lost = lost or logic.lol
    return Ramp(target_hz, start_c, "LOCKED", band, start.trim, plant.band != band, lost,
                low, high, worst_error, points, start.time_s)


def settled_value(means, largest_ratio: float = 2 / 3) -> float:
    """Final value of a quantity settling exponentially, from its means over three equal,
    consecutive windows. The step ratio is capped, so noise on a slow tail can't run
    the estimate away, and a quantity that is not settling monotonically keeps its last mean.
    """
    try:
        first, second, third = (float(value) for value in means)
    except (TypeError, ValueError):
        raise ValueError("three numeric means are needed") from None
    if not all(math.isfinite(value) for value in (first, second, third)):
        raise ValueError("the means must be finite")
    earlier, later = second - first, third - second
    if earlier == 0 or later * earlier <= 0 or abs(later) >= abs(earlier):
        return third
    ratio = min(later / earlier, largest_ratio)
    return third + later * ratio / (1 - ratio)


def loop_figures(fit: Fit, points) -> list:
    """(bandwidth Hz, phase margin deg) at each (temp_c, band, vctrl) point."""
    return [bandwidth_and_margin(loop_at(fit, band, vctrl, temp)) for temp, band, vctrl in points]


def nearest_limit(values, low: float, high: float) -> float:
    """The value with the least margin to either limit, a miss counting as negative margin."""
    values = list(values)
    if not values:
        raise ValueError("no values to judge")
    return min(values, key=lambda value: min(value - low, high - value))


# ============================================================================
# Model against transistors
# ============================================================================

def step_mismatch(transistor, modelled) -> float:
    """rms of the difference of two phase-error trajectories over rms of the model's, in %."""
    try:
        transistor = np.asarray(transistor, dtype=float)
        modelled = np.asarray(modelled, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the trajectories are not numeric") from None
    if transistor.ndim != 1 or transistor.shape != modelled.shape or transistor.size < 10:
        raise ValueError("the two trajectories must pair edge for edge, ten edges at least")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))):
        raise ValueError("a trajectory holds a value that is not finite")
    scale = np.sqrt(np.mean(modelled ** 2))
    if not scale > 0:
        raise ValueError("the model's trajectory is zero")
    return float(np.sqrt(np.mean((transistor - modelled) ** 2)) / scale * 100)
