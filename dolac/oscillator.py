# ----------------------------------------------------------------------------
# oscillator.py  shared oscillator deck and its measurements
# ----------------------------------------------------------------------------
"""The 16 GHz oscillator as the benches run it: coil, vco, aac and bias, with
the quadrature divider as the tank's load. The tank starts from a short current
kick with vtail and vctrl preset, so the amplitude loop settles in about 4 ns.

Every run names its corner through dolac.spice. A run that fails, or a tank that
does not oscillate, raises spice.SpiceError.
"""

from dataclasses import dataclass

import numpy as np

from dolac import measure, spice

# ============================================================================
# Operating point
# ============================================================================

STEP           = 1.25e-12     # 50 points a cycle at 16 GHz
SETTLE         = 4.5e-9       # kick to settled amplitude loop
DWELL          = 3.0e-9       # each control voltage
MEASURE        = 1.8e-9       # end of each dwell that is timed
VCTRL_SOURCE   = 1e3          # pump and filter seen from the varactors
VCTRL_POINTS   = (0.2, 0.35, 0.6, 0.85, 1.0)
TRIM_DEFAULT   = 8
KICK           = 2e-3         # start-up current pulse into the tank, A
VTAIL_PRESET   = 0.8
DIVIDER_LOAD   = 20e-15       # next stage on each divq output

SAVE = ["v(tp)", "v(tn)", "v(vtail)", "v(vctrl)", "v(vctrl_set)", "v(amp_lo)", "v(amp_hi)",
        "i(vvcc)", "i(vvdd)", "i(vdivider)", "i(vcp_sense)"]


class TrimError(spice.SpiceError):
    """No trim code clears both range flags; code is where the search ended."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


@dataclass
class Point:
    vctrl: float
    frequency: float          # Hz
    amplitude: float          # V, peak per side
    vtail: float              # V, mean


# ============================================================================
# Deck
# ============================================================================

def _logic(name: str, node: str, high: bool) -> str:
    return f"V{name} {node} 0 {'{vdd}' if high else '0'}"


def _vctrl_source(points, settle, dwell) -> str:
    if len(points) == 1:
        return f"Vctrl_set vctrl_set 0 {points[0]}"
    edge = 50e-12
    pairs = [(0.0, points[0])]
    for k, value in enumerate(points):
        start = settle + k * dwell
        if k:
            pairs.append((start, points[k - 1]))
            pairs.append((start + edge, value))
    pairs.append((settle + len(points) * dwell, points[-1]))
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in pairs)
    return f"Vctrl_set vctrl_set 0 pwl({text})"


def _has_divider(corner_: spice.Corner) -> bool:
    return ".subckt divq" in corner_.netlist.read_text().lower()


def deck(band: int, vctrl=0.6, trim: int = TRIM_DEFAULT, temp: float | None = None,
         vtail: float | None = None, vtail_preset: float = VTAIL_PRESET,
         settle: float = SETTLE, dwell: float = DWELL, enable_at: float | None = None,
         corner_: spice.Corner | None = None) -> str:
    """Circuit text of the oscillator with its load and presets, without an analysis line.

    vctrl is one voltage, or a sequence stepped every dwell after settle. With vtail
    given, the tail is driven by a bench source at that voltage (the frozen tail) and
    the amplitude loop's output drives only its own node. With enable_at given, en
    rises at that time, with the bias already on, instead of the preset start.
    """
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0 to 31")
    if not 0 <= trim <= 15:
        raise ValueError(f"trim {trim} outside 0 to 15")
    corner_ = corner_ or spice.corner()
    points = [float(vctrl)] if np.isscalar(vctrl) else [float(v) for v in vctrl]
    tail_node = "vtail" if vtail is None else "vtail_loop"
    lines = []
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        "* supplies and logic",
        "Vvcc vcc 0 {vcc}",
        "Vvdd vdd 0 {vdd}",
        _logic("bias_en", "bias_en", True),
        _logic("en", "en", True) if enable_at is None else
        f"Ven en 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + 50e-12:.4e} {corner_.vdd})",
        *[_logic(f"b{k}", f"b{k}", bool(band >> k & 1)) for k in range(5)],
        *[_logic(f"trim{k}", f"trim{k}", bool(trim >> k & 1)) for k in range(4)],
        "",
        "* control voltage through the filter's impedance",
        _vctrl_source(points, settle, dwell),
        f"Rctrl vctrl_set vctrl {VCTRL_SOURCE:g}",
        "",
        "* oscillator",
        "xbias bias_en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias",
        "xcoil tp tn vcc coil",
        "xvco tp tn vctrl b0 b1 b2 b3 b4 vtail vbvar vcc 0 vco",
        f"xaac tp tn trim0 trim1 trim2 trim3 en {tail_node} amp_lo amp_hi ib_aac vcc vdd 0 aac",
        "",
        "* loads",
        "Vcp_sense ib_cp cp_load 0",
        "xcp_load cp_load cp_load 0 0 sg13_lv_nmos w=2u l=1u",
        "Vdivider vcc vcc_divider 0",
        "xdivq tp tn ip in qp qn vb_cml vcc_divider 0 divq",
        *[f"Cdiv_{node} {node} 0 {DIVIDER_LOAD:.3g}" for node in ("ip", "in", "qp", "qn")],
    ]
    if vtail is not None:
        lines += ["", "* frozen tail", f"Vtail_frozen vtail 0 {vtail:.6f}"]
    kick = 0.0 if enable_at is None else enable_at
    before = "" if enable_at is None else f"{kick:.4e} 0 "
    lines += ["", "* start-up kick and presets",
              f"Ikick tn tp pwl(0 0 {before}{kick + 10e-12:.4e} {KICK:g} {kick + 30e-12:.4e} 0)"]
    if enable_at is None:
        lines.append(f".ic v({tail_node})={vtail_preset if vtail is None else vtail:.4f} "
                     f"v(vctrl)={points[0]}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Runs
# ============================================================================

def _window(result, start, stop):
    t = result["time"]
    chosen = (t >= start) & (t <= stop)
    if np.count_nonzero(chosen) < 20:
        raise spice.SpiceError(f"{result.name}: no samples between {start:g} and {stop:g} s")
    return chosen


def _point(result, vctrl, start, stop) -> Point:
    t = result["time"]
    chosen = _window(result, start, stop)
    tank = result["v(tp)"] - result["v(tn)"]
    try:
        f = measure.frequency(t[chosen], tank[chosen], start=start)
    except ValueError as error:
        raise spice.SpiceError(f"{result.name}: the tank does not oscillate at vctrl {vctrl} V "
                               f"({error})") from None
    swing = tank[chosen]
    amplitude = (swing.max() - swing.min()) / 4
    if amplitude < 0.05:
        raise spice.SpiceError(f"{result.name}: tank amplitude {amplitude:.3f} V "
                               f"at vctrl {vctrl} V")
    return Point(vctrl=vctrl, frequency=f, amplitude=amplitude,
                 vtail=float(np.mean(result["v(vtail)"][chosen])))


def simulate(name: str, body: str, save=(), corner_: spice.Corner | None = None):
    """spice.run with the divider block added when the corner's netlist lacks it."""
    corner_ = corner_ or spice.corner()
    extra = [] if _has_divider(corner_) else [spice.ROOT / "blocks" / "divq.spice"]
    return spice.run(name, body, save=save, corner_=corner_, includes=extra)


def run(band: int, vctrl_points=VCTRL_POINTS, trim: int = TRIM_DEFAULT,
        temp: float | None = None, vtail: float | None = None,
        vtail_preset: float = VTAIL_PRESET, name: str | None = None, save=(),
        settle: float = SETTLE, corner_: spice.Corner | None = None):
    """One transient stepping vctrl through vctrl_points; returns (points, result).

    Each point is timed over the last MEASURE of its dwell, and save adds vectors
    to the default set.
    """
    corner_ = corner_ or spice.corner()
    points = [float(v) for v in vctrl_points]
    stop = settle + len(points) * DWELL
    body = deck(band, points, trim, temp, vtail, vtail_preset, settle=settle, corner_=corner_)
    body += f".tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}\n"
    name = name or f"osc_b{band:02d}_t{trim:02d}" + ("" if temp is None else f"_{temp:+.0f}C")
    result = simulate(name, body, save=list(SAVE) + list(save), corner_=corner_)
    measured = [_point(result, v, *window(k, settle)) for k, v in enumerate(points)]
    return measured, result


def vctrl_capacitance(result, points, at) -> list:
    """Capacitance at vctrl in F from the charge through the source resistor at each step."""
    t = result["time"]
    current = (result["v(vctrl_set)"] - result["v(vctrl)"]) / VCTRL_SOURCE
    chords, middles = [], []
    for k in range(1, len(points)):
        start = SETTLE + k * DWELL
        chosen = (t >= start) & (t <= start + DWELL)
        charge = np.trapezoid(current[chosen], t[chosen])
        chords.append(charge / (points[k] - points[k - 1]))
        middles.append((points[k] + points[k - 1]) / 2)
    return [float(np.interp(x, middles, chords)) for x in at]


def window(k: int, settle: float = SETTLE) -> tuple:
    """Start and end in s of the timed part of the k-th control voltage."""
    end = settle + (k + 1) * DWELL
    return end - MEASURE, end


def measure_band(band: int, vctrl_points=VCTRL_POINTS, trim: int = TRIM_DEFAULT,
                 temp: float | None = None, vtail: float | None = None,
                 corner_: spice.Corner | None = None) -> list[Point]:
    """Frequency, amplitude and vtail of one band at each control voltage."""
    return run(band, vctrl_points, trim, temp, vtail, corner_=corner_)[0]


def frequency(band: int, vctrl: float, trim: int = TRIM_DEFAULT, temp: float | None = None,
              corner_: spice.Corner | None = None) -> float:
    """Settled frequency in Hz of one band at one control voltage."""
    return measure_band(band, [vctrl], trim, temp, corner_=corner_)[0].frequency


def kvco(band: int, vctrl: float, trim: int = TRIM_DEFAULT, temp: float | None = None,
         delta: float = 0.05, corner_: spice.Corner | None = None) -> float:
    """Oscillator gain in Hz/V at vctrl, from a central difference of +-delta."""
    low, high = measure_band(band, [vctrl - delta, vctrl + delta], trim, temp,
                             corner_=corner_)
    return (high.frequency - low.frequency) / (2 * delta)


def slopes(points: list[Point], at=(0.35, 0.6, 0.85)) -> list[float]:
    """Kvco in Hz/V at each voltage of at, from a parabola through the nearest three points."""
    v = np.array([p.vctrl for p in points])
    f = np.array([p.frequency for p in points])
    if v.size < 3:
        raise ValueError("three control voltages at least are needed for a slope")
    gains = []
    for x in at:
        nearest = np.sort(np.argsort(np.abs(v - x))[:3])
        a, b, _ = np.polyfit(v[nearest], f[nearest], 2)
        gains.append(float(2 * a * x + b))
    return gains


def default_trim() -> int:
    """Middle trim code, where the TRIM state starts its search."""
    return TRIM_DEFAULT


def flags(result, corner_: spice.Corner) -> tuple:
    """amp_lo and amp_hi at the end of a run, as 0 or 1."""
    high = corner_.vdd / 2
    return int(result["v(amp_lo)"][-1] > high), int(result["v(amp_hi)"][-1] > high)


def trim_search(band: int = 16, vctrl: float = 0.6, temp: float | None = None,
                save=(), corner_: spice.Corner | None = None):
    """Binary search on trim as the TRIM state runs it, until amp_lo = amp_hi = 0.

    A higher code lowers the amplitude set point and so vtail. Returns the code,
    its Point and its run; raises when no code clears both flags.
    """
    corner_ = corner_ or spice.corner()
    code, step, visited = TRIM_DEFAULT, TRIM_DEFAULT // 2, []
    label = "" if temp is None else f"_{temp:+.0f}C"
    while True:
        points, result = run(band, [vctrl], trim=code, temp=temp, save=save,
                             name=f"trim_search{label}_t{code:02d}", corner_=corner_)
        visited.append(code)
        low, high = flags(result, corner_)
        if not low and not high:
            return code, points[0], result
        if step == 0:
            raise TrimError(f"no trim code clears both flags (tried {visited})", code)
        code = code + step if high else code - step
        step //= 2
