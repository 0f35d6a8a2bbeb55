# ----------------------------------------------------------------------------
# oscillator.py  shared oscillator deck and its measurements
# ----------------------------------------------------------------------------
"""The 16 GHz oscillator as the benches run it: coil, vco, aac and bias, with
the quadrature divider as the tank's load. The tank starts from a short current
kick with vtail and vctrl preset, so the amplitude loop settles in about 4 ns.
A run given a preset state from settled() starts near its settled frequency
and can be timed after about 1 ns.

Every run names its corner through dolac.spice. A run that fails, or a tank that
does not oscillate, raises spice.SpiceError.
"""

import sys
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from dolac import measure, netlist, spice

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
KICK_PER_VOLT  = 45e-3        # kick that starts the tank near a given peak, A per V

# vtail that the trim search starts from at each corner, near its settled value,
# and the movement over the timed window after which its kept code is run again
SEARCH_PRESET  = {"tt": 0.83, "slow": 0.90, "fast": 0.77}
RETUNE         = 0.003

# Preset start. Loop and bias nodes are carried at their settled mean. The
# varactors pump charge onto the charge nodes as the tank starts, and those nodes
# take 5 to 40 ns to bleed it off through their bias resistors, so they are
# preset short of their DC value by the jump that a settled run shows. The
# varactor gates bleed theirs in about 1.5 ns, so their jump is read early.
LOOP_NODES     = ("vtail", "xaac.de", "xaac.vota")
BIAS_NODES     = ("xvco.vbc",)
CHARGE_NODES   = ("vbvar", "xvco.vtc")
GATE_NODES     = ("xvco.gp", "xvco.gn", "xvco.hp", "xvco.hn")

# The tail device's gate takes a step of about 10 mV through its overlap
# capacitance as the emitters rise with the swing, so vtail is preset short of its
# settled value by the step that a run shows over START_STEP.
STEP_NODES     = ("vtail", "xaac.vota")
START_STEP     = (0.1e-9, 0.4e-9)

# The amplitude loop stays fast for about 15 us after en, through the trim
# search, and then filters vtail. Every preset start holds the mode timer low,
# as in the trim search, unless its preset names it, and a run of the filtered
# loop (after_start) sets the timer high and the filter cap at vtail.
MODE_NODE      = "xaac.timer"
FILTER_NODE    = "xaac.vfil"

SAVE = ["v(tp)", "v(tn)", "v(vtail)", "v(vctrl)", "v(vctrl_set)", "v(amp_lo)", "v(amp_hi)",
        "i(vvcc)", "i(vvdd)", "i(vdivider)", "i(vcp_sense)"]


class TrimError(spice.SpiceError):
    """No trim code brings the tank to amp_set's target; code is where the search ended."""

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


def _band_sources(band: int, band_steps, high: float) -> list:
    if not band_steps:
        return [_logic(f"b{k}", f"b{k}", bool(band >> k & 1)) for k in range(5)]
    edge = 20e-12
    lines = []
    for k in range(5):
        level = [0.0, high]
        pairs, previous = [(0.0, level[band >> k & 1])], band
        for time, code in band_steps:
            if (code >> k & 1) != (previous >> k & 1):
                pairs += [(time, level[previous >> k & 1]), (time + edge, level[code >> k & 1])]
            previous = code
        text = " ".join(f"{t:.4e} {v:.4f}" for t, v in pairs)
        lines.append(f"Vb{k} b{k} 0 pwl({text})")
    return lines


def _has_divider(corner_: spice.Corner) -> bool:
    return ".subckt divq" in corner_.netlist.read_text().lower()


def deck(band: int, vctrl=0.6, trim: int = TRIM_DEFAULT, temp: float | None = None,
         vtail: float | None = None, vtail_preset: float = VTAIL_PRESET,
         settle: float = SETTLE, dwell: float = DWELL, enable_at: float | None = None,
         preset: dict | None = None, kick: float = KICK, band_steps=(),
         held: dict | None = None, corner_: spice.Corner | None = None) -> str:
    """Circuit text of the oscillator with its load and presets, without an analysis line.

    vctrl is one voltage, or a sequence stepped every dwell after settle. With vtail
    given, the tail is driven by a bench source at that voltage (the frozen tail) and
    the amplitude loop's output drives only its own node. With enable_at given, en
    rises at that time, with the bias already on, instead of the preset start.
    preset adds initial voltages (node name to V) to the preset start, and kick is
    the peak of the start-up current pulse in A. band_steps holds (time, band)
    pairs at which the band code changes after the start. held drives nodes (node
    name to V, such as xvco.vtc) from bench sources for the whole run.
    """
    for code in [band] + [code for _, code in band_steps]:
        if not 0 <= code <= 31:
            raise ValueError(f"band {code} outside 0 to 31")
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
        *_band_sources(band, band_steps, corner_.vdd),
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
        f"xaac tp tn trim0 trim1 trim2 trim3 en {tail_node} amp_lo amp_hi amp_set ib_aac vcc vdd 0 aac",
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
    if held:
        lines += ["", "* held nodes"]
        lines += [f"Vheld_{node.replace('.', '_')} {node} 0 {value:.6f}" for node, value in held.items()]
    start = 0.0 if enable_at is None else enable_at
    before = "" if enable_at is None else f"{start:.4e} 0 "
    lines += ["", "* start-up kick and presets",
              f"Ikick tn tp pwl(0 0 {before}{start + 10e-12:.4e} {kick:g} {start + 30e-12:.4e} 0)"]
    if enable_at is None:
        held = {tail_node: vtail_preset if vtail is None else vtail, "vctrl": points[0]}
        if has_node(MODE_NODE, corner_):
            held[MODE_NODE] = 0.0
        for node, value in (preset or {}).items():
            node = node.lower()
            if node in ("tp", "tn"):
                raise ValueError("the tank can't be preset through .ic, because the coil shorts it")
            if node == "vtail" and vtail is not None:
                continue
            held[node] = value
        lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in held.items()))
    return "\n".join(lines) + "\n"


# ============================================================================
# Preset start
# ============================================================================

def has_node(node: str, corner_: spice.Corner | None = None) -> bool:
    """Whether a node inside xvco or xaac (xaac.timer) is in the corner's netlist."""
    corner_ = corner_ or spice.corner()
    cells = netlist.subcircuits(corner_.netlist.read_text())
    instance, _, inner = node.rpartition(".")
    cell = cells.get({"xvco": "vco", "xaac": "aac"}.get(instance, ""))
    return bool(cell) and inner in {n for d in cell.devices for n in d.nodes}


def after_start(preset: dict, means: dict, corner_: spice.Corner | None = None) -> dict:
    """preset changed to start the amplitude loop in its filtered mode.

    The filter holds vtail, so vtail, the OTA output and the filter cap start at
    their settled means (means, from the same windows with step=False) instead
    of short of them by the start-up step. Unchanged when the aac has no timer.
    """
    corner_ = corner_ or spice.corner()
    if not has_node(MODE_NODE, corner_):
        return dict(preset)
    changed = dict(preset)
    for node in STEP_NODES:
        if node in means:
            changed[node] = means[node]
    changed[FILTER_NODE] = means["vtail"]
    changed[MODE_NODE] = corner_.vdd
    return changed


def preset_nodes(corner_: spice.Corner | None = None) -> tuple:
    """The preset nodes that the corner's netlist holds, as vector names v(...).

    A node inside a block (xvco.vtc) is kept only while that block still has it,
    because saving a missing vector stops ngspice.
    """
    corner_ = corner_ or spice.corner()
    cells = netlist.subcircuits(corner_.netlist.read_text())
    placed = {"xvco": "vco", "xaac": "aac"}
    found = []
    for node in LOOP_NODES + BIAS_NODES + CHARGE_NODES + GATE_NODES:
        instance, _, inner = node.rpartition(".")
        cell = cells.get(placed.get(instance, ""))
        if not instance or cell and inner in {n for d in cell.devices for n in d.nodes}:
            found.append(f"v({node})")
    return tuple(found)


def settled(result, start: float, stop: float, nodes, operating: dict | None = None,
            step: bool = True) -> dict:
    """Initial voltages that start a run near the state that result reached over start..stop.

    Loop and bias nodes take their mean there, less the step over START_STEP for
    a step node. A charge node x takes x(0) + operating[x] - mean and a gate node
    operating[x] less its jump over START_STEP, where operating holds the DC value
    with the tank at rest (x(0) of result when operating is None), so that the
    jump at start-up lands each there. step=False leaves out the step, for a run
    that did not start from a preset state.
    """
    chosen = _cycles(result, start, stop)
    early = _window(result, *START_STEP)
    preset = {}
    for vector in nodes:
        node = vector[2:-1] if vector.startswith("v(") else vector
        wave = result[f"v({node})"]
        mean = float(np.mean(wave[chosen]))
        if node in CHARGE_NODES:
            rest = float(wave[0]) if operating is None else operating[node]
            preset[node] = float(wave[0]) + rest - mean
        elif node in GATE_NODES:
            rest = float(wave[0]) if operating is None else operating[node]
            preset[node] = rest - (float(np.mean(wave[early])) - float(wave[0]))
        elif node in STEP_NODES and step:
            preset[node] = mean - (float(np.mean(wave[early])) - float(wave[0]))
        else:
            preset[node] = mean
    return preset


def strays(result, vctrl: float, start: float, stop: float, limit: float) -> bool:
    """True when vctrl's mean over start..stop is further than limit from vctrl.

    A preset state can start a transient off a cliff (one anchor at slow took
    vctrl to -1.5 V on its first step), and such a run must not be timed.
    """
    return abs(float(np.mean(result["v(vctrl)"][_window(result, start, stop)])) - vctrl) > limit


def _cycles(result, start, stop):
    """Samples over the whole tank cycles between start and stop, so that means carry no ripple."""
    t = result["time"]
    chosen = _window(result, start, stop)
    try:
        edges = measure.crossings(t[chosen], (result["v(tp)"] - result["v(tn)"])[chosen])
    except ValueError:
        edges = []
    if len(edges) < 2:
        raise spice.SpiceError(f"{result.name}: no whole tank cycle between {start:g} and {stop:g} s")
    return _window(result, edges[0], edges[-1])


def extrapolated(means, ratio_max: float = 0.85) -> float:
    """Final value of an exponential settling from three means over equal, consecutive windows.

    Falls back to the last mean when the three do not settle monotonically, or
    settle so slowly (ratio of steps above ratio_max) that the estimate would
    mostly carry their noise.
    """
    first, second, third = (float(m) for m in means)
    if not all(np.isfinite([first, second, third])):
        raise ValueError("means must be finite")
    steps = (second - first, third - second)
    if steps[0] == 0 or steps[1] * steps[0] <= 0:
        return third
    ratio = steps[1] / steps[0]
    if ratio > ratio_max:
        return third
    return third + steps[1] * ratio / (1 - ratio)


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
    return spice.run(name, body, save=save, corner_=corner_, includes=extra, klu=True)


def run(band: int, vctrl_points=VCTRL_POINTS, trim: int = TRIM_DEFAULT,
        temp: float | None = None, vtail: float | None = None,
        vtail_preset: float = VTAIL_PRESET, name: str | None = None, save=(),
        settle: float = SETTLE, corner_: spice.Corner | None = None,
        dwell: float = DWELL, measure_time: float = MEASURE,
        preset: dict | None = None, kick: float = KICK, step: float = STEP,
        held: dict | None = None):
    """One transient stepping vctrl through vctrl_points; returns (points, result).

    Each point is timed over the last measure_time of its dwell, and save adds
    vectors to the default set. preset, kick and held go to deck(). step is the
    largest time step.
    """
    corner_ = corner_ or spice.corner()
    points = [float(v) for v in vctrl_points]
    stop = settle + len(points) * dwell
    name = name or f"osc_b{band:02d}_t{trim:02d}" + ("" if temp is None else f"_{temp:+.0f}C")
    save = list(dict.fromkeys(SAVE + list(save)))

    def simulated(preset):
        body = deck(band, points, trim, temp, vtail, vtail_preset, settle=settle, dwell=dwell,
                    preset=preset, kick=kick, held=held, corner_=corner_)
        body += f".tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
        return simulate(name, body, save=save, corner_=corner_)

    # The varactor gate presets once left an operating point from which the
    # transient could not take its first step (anchor_b16_035 of the tuning bench
    # at slow, with the drawn bias). Those gates bleed to their own level in about
    # 1.5 ns, so such a run is made again without them.
    try:
        result = simulated(preset)
    except spice.SpiceError as error:
        gates = {node for node in (preset or {}) if node.lower() in GATE_NODES}
        if "Timestep too small" not in str(error) or not gates:
            raise
        print(f"note: {name}: no first time step from the varactor gate presets, "
              "so the run is made again without them", file=sys.stderr)
        result = simulated({node: value for node, value in preset.items() if node not in gates})
    measured = [_point(result, v, *window(k, settle, dwell, measure_time))
                for k, v in enumerate(points)]
    return measured, result


def sweep(bands, vctrl: float, dwells, trim: int = TRIM_DEFAULT, measure_time: float = MEASURE,
          preset: dict | None = None, kick: float = KICK, save=(), name: str | None = None,
          corner_: spice.Corner | None = None):
    """One transient stepping the band code through bands at one vctrl; returns (points, result).

    Band k holds for dwells[k] and is timed over the last measure_time of it. The
    run starts from the preset state at bands[0].
    """
    corner_ = corner_ or spice.corner()
    bands, dwells = [int(b) for b in bands], [float(d) for d in dwells]
    if not bands or len(dwells) != len(bands) or min(dwells) < measure_time:
        raise ValueError("one dwell a band, each at least measure_time")
    ends = np.cumsum(dwells)
    steps = [(float(t), b) for t, b in zip(ends[:-1], bands[1:])]
    body = deck(bands[0], [vctrl], trim, preset=preset, kick=kick, band_steps=steps,
                corner_=corner_)
    body += f".tran {STEP:.4e} {ends[-1]:.4e} 0 {STEP:.4e}\n"
    name = name or f"sweep_b{bands[0]:02d}_{round(vctrl * 100):03d}"
    result = simulate(name, body, save=list(dict.fromkeys(SAVE + list(save))), corner_=corner_)
    return [_point(result, vctrl, end - measure_time, end) for end in ends], result


def vctrl_capacitance(result, points, at, settle: float = SETTLE, dwell: float = DWELL) -> list:
    """Capacitance at vctrl in F from the charge through the source resistor at each step."""
    t = result["time"]
    current = (result["v(vctrl_set)"] - result["v(vctrl)"]) / VCTRL_SOURCE
    chords, middles = [], []
    for k in range(1, len(points)):
        start = settle + k * dwell
        chosen = (t >= start) & (t <= start + dwell)
        charge = np.trapezoid(current[chosen], t[chosen])
        chords.append(charge / (points[k] - points[k - 1]))
        middles.append((points[k] + points[k - 1]) / 2)
    return [float(np.interp(x, middles, chords)) for x in at]


def window(k: int, settle: float = SETTLE, dwell: float = DWELL,
           measure_time: float = MEASURE) -> tuple:
    """Start and end in s of the timed part of the k-th control voltage."""
    end = settle + (k + 1) * dwell
    return end - measure_time, end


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
    """The TRIM state's successive approximation on amp_set; returns the kept code, its Point and its run.

    Each trial sets the next bit below the kept ones, from code 8 down to code
    1, and keeps it while amp_set reads the tank above its target. Code 0 is run
    when no trial keeps a bit. A higher code lowers the amplitude set point. The
    first trial starts from the corner's SEARCH_PRESET and each later one from
    the vtail where the one before ended. Every trial runs as long as the
    amplitude testbench's, and the kept code is run again from its own end when
    vtail still moved by more than RETUNE over its timed window, as there.
    Raises TrimError with the end code when amp_set says that no code reaches
    the target (code 15 still above it, or code 0 still below), as the logic
    then sets trim_miss.
    """
    corner_ = corner_ or spice.corner()
    label = "" if temp is None else f"_{temp:+.0f}C"
    save = list(dict.fromkeys(list(save) + ["v(amp_set)"]))

    def trial(code, preset, suffix=""):
        points, result = run(band, [vctrl], trim=code, temp=temp, vtail_preset=preset, save=save,
                             name=f"trim_search{label}_t{code:02d}{suffix}", corner_=corner_)
        return points[0], result, result["v(amp_set)"][-1] > corner_.vdd / 2

    preset = SEARCH_PRESET.get(corner_.name, VTAIL_PRESET)
    base, bit, kept, visited = 0, TRIM_DEFAULT, None, []
    while bit:
        point, result, above = trial(base | bit, preset)
        visited.append(base | bit)
        preset = float(result["v(vtail)"][-1])
        if above:
            base |= bit
            kept = (point, result, above)
        bit >>= 1
    if kept is None:
        kept = trial(0, preset)
        visited.append(0)
    point, result, above = kept
    if base == 15 and above or base == 0 and not above:
        raise TrimError(f"amp_set reads no code at the target (tried {visited})", base)

    start, end = window(0)
    t = result["time"]
    timed = result["v(vtail)"][(t >= start) & (t <= end)]
    if timed.size and abs(timed[-1] - timed[0]) > RETUNE:
        point, result, _ = trial(base, float(timed[-1]), "_again")
    return base, point, result


def startup(band: int = 16, vctrl: float = 0.6, temp: float | None = None,
            corner_: spice.Corner | None = None) -> tuple:
    """Trim code that the start-up sequence keeps at the corner and the Point of its run.

    Where the search misses, the end code is kept, as the logic keeps it, and run once more.
    """
    try:
        code, point, _ = trim_search(band, vctrl, temp, corner_=corner_)
    except TrimError as error:
        code = error.code
        (point,), _ = run(band, [vctrl], trim=code, temp=temp, corner_=corner_)
    return code, point


# ============================================================================
# Coverage and stress
# ============================================================================

VARACTORS      = ("xvco.xmv", "xvco.xmc")     # tuning and compensation varactors
SWITCHES       = ("xvco.xms",)                # bank switches
STRESS_BLOCKS  = ("vco", "aac", "bias")


def coverage(bottom, top) -> dict:
    """Band edges in code order: lowest and highest frequency, overlap of each pair and band steps.

    bottom and top hold each band's frequency at the lowest and highest control
    voltage. The overlap of bands k and k+1 is (top[k] - bottom[k+1]) over the
    narrower span, in %, negative for a gap. A band that starts or ends below the
    one before it is out of order, and its overlap is given as negative.
    """
    bottom = np.asarray(bottom, dtype=float)
    top = np.asarray(top, dtype=float)
    if bottom.ndim != 1 or bottom.shape != top.shape or bottom.size < 2:
        raise ValueError("bottom and top must hold one frequency a band, two bands at least")
    if not np.all(np.isfinite(bottom)) or not np.all(np.isfinite(top)):
        raise ValueError("band edges must be finite")
    span = top - bottom
    if np.any(span <= 0):
        raise ValueError(f"band {int(np.argmin(span))} falls in frequency as vctrl rises")
    narrower = np.minimum(span[:-1], span[1:])
    overlap = (top[:-1] - bottom[1:]) / narrower * 100
    backwards = (bottom[1:] < bottom[:-1]) | (top[1:] < top[:-1])
    overlap = np.where(backwards, -np.abs(overlap), overlap)
    return {"f_low": float(bottom.min()),
            "f_high": float(top.max()),
            "overlap_pct": [float(x) for x in overlap],
            "step": [float(x) for x in ((bottom[1:] - bottom[:-1]) + (top[1:] - top[:-1])) / 2]}


def stress_devices(corner_: spice.Corner | None = None, blocks=STRESS_BLOCKS) -> list:
    """(label, model, four nets) of every LV MOS in blocks, as placed in the oscillator deck."""
    corner_ = corner_ or spice.corner()
    cells = netlist.subcircuits(corner_.netlist.read_text())
    placed = [entry for entry in netlist.instances(deck(16, corner_=corner_), cells)
              if entry[2] in blocks]
    devices = netlist.terminals(cells, placed, models=netlist.LV_MOS)
    if not devices:
        raise spice.SpiceError(f"no LV MOS found in {', '.join(blocks)}")
    return devices


def stress_vectors(devices) -> list:
    """Vector names that stress_peaks needs."""
    return sorted({f"v({net})" for _, _, nets in devices for net in nets if net != "0"})


def terminal_peak(waves) -> float:
    """Largest absolute difference between any two of waves over time; None stands for ground."""
    length = {np.size(w) for w in waves if w is not None}
    if len(length) != 1 or 0 in length:
        raise ValueError("terminal waves must be non-empty and of one length")
    zero = np.zeros(length.pop())
    arrays = [zero if w is None else np.asarray(w, dtype=float) for w in waves]
    if len(arrays) < 2 or not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("two finite terminal waves at least are needed")
    return max(float(np.max(np.abs(a - b))) for a, b in combinations(arrays, 2))


def stress_peaks(result, devices, start: float, stop: float) -> dict:
    """Peak terminal-pair voltage of each device over start..stop, by label."""
    chosen = _window(result, start, stop)
    peaks = {}
    for label, _, nets in devices:
        waves = [None if net == "0" else result[f"v({net})"][chosen] for net in nets]
        peaks[label] = terminal_peak(waves)
    return peaks


def stress_summary(peaks: dict) -> dict:
    """varactor, switch and lv peaks in V, and the label of the worst LV device."""
    if not peaks:
        raise ValueError("no device peaks")
    varactor = [v for k, v in peaks.items() if k.startswith(VARACTORS)]
    switch = [v for k, v in peaks.items() if k.startswith(SWITCHES)]
    if not varactor or not switch:
        raise ValueError("no varactor or no bank switch among the devices")
    worst = max(peaks, key=peaks.get)
    return {"varactor": max(varactor), "switch": max(switch), "lv": peaks[worst], "worst": worst}


# ============================================================================
# Short amplitude run
# ============================================================================

def settled_point(band: int, vctrl: float, settle: float, dwell: float, measure_time: float,
                  tolerance: float, corner_: spice.Corner | None = None,
                  trim: int = TRIM_DEFAULT) -> Point:
    """Point of a run of settle + dwell, or of measure_band when its amplitude still moves.

    The amplitude over the two halves of the timed window must agree within
    tolerance (a fraction), or the full run is made and its point returned.
    """
    corner_ = corner_ or spice.corner()
    (point,), result = run(band, [vctrl], trim=trim, settle=settle, dwell=dwell,
                           measure_time=measure_time, name=f"osc_b{band:02d}_short", corner_=corner_)
    end = settle + dwell
    middle = end - measure_time / 2
    tank = result["v(tp)"] - result["v(tn)"]
    halves = [float(np.ptp(tank[_window(result, start, stop)])) / 4
              for start, stop in ((end - measure_time, middle), (middle, end))]
    if abs(halves[1] - halves[0]) <= tolerance * halves[1]:
        return point
    print(f"note: tank amplitude still moves from {halves[0]:.4f} to {halves[1]:.4f} V "
          f"in the short run, so the full run is made")
    return measure_band(band, [vctrl], trim=trim, corner_=corner_)[0]
