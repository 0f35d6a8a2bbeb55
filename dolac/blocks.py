# ----------------------------------------------------------------------------
# blocks.py  block measurements shared by the loop benches
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

from dolac import measure, model, noise, oscillator, spice

ROOT             = spice.ROOT
TOP              = ROOT / "top" / "dolac.spice"

F_REF            = 500e6
TRAN_OPTIONS     = "minbreak=1e-14"

# oscillator runs
MODEL_SETTLE     = 3.0e-9
MODEL_DWELL      = 2.0e-9
MODEL_WINDOW     = 0.4e-9     # three of them end each dwell
TAIL_WINDOWS     = 4          # windows at the end of a dwell that time the capacitance tail
HELD_NODES       = ("vbvar", "xvco.vtc")
SETTLE_RATIO     = 0.5        # largest step ratio that a dwell's three windows extrapolate
COMPARATOR       = ("v(xaac.sd)", "v(xaac.td)")     # amp_set inputs, detector and reference
CHAIN_LOAD       = "12f"      # Cw_fb and the pfd's fb gates
LOGIC_INPUT      = "4f"       # phase_wide at the logic, synchroniser gate and route

# block sweeps
PUMP_SWEEP       = (0.05, 1.15, 0.025)
PUMP_HEADROOM    = 0.05       # the sweep stops this far below vdd
PUMP_SWEEP_TEMPS = (125, -40, -33)
SWEEP_TEMPS      = (125, -40, -11)
FALLBACK_TEMPS   = (-40, 0, 27, 40, 85, 125)
POWER_RAMP       = 100e-9     # supplies' rise in a power-up transient
POWER_STOP       = 4e-6
POWER_SETTLED    = 2e-3       # V, most a settled node moves over the last eighth
POWER_STEP       = 2e-9
NODE_POINTS      = (0.35, 0.6, 0.85)
NODE_BAND        = (0.3e6, 20e6, 10)       # loop band, points a decade
NODE_TOLERANCE   = 0.25
FILTER_SWEEP     = (1e4, 1e10, 10)
SKEWS            = (-5e-12, 5e-12)
WIDE_SKEW        = 500e-12
DETECTOR_CYCLES  = 5
DETECTOR_AVERAGE = 2
DETECTOR_STEP    = 5e-12
CLOCK_EDGE       = 50e-12     # 10 to 90 % of the bench clocks
R_SOURCE         = 50


# ============================================================================
# Names
# ============================================================================

def tag(temp: float) -> str:
    """Name part of a temperature: -40 C gives m040, 85 C gives p085."""
    return f"{'m' if temp < 0 else 'p'}{abs(round(temp)):03d}"


def volts_tag(volts: float) -> str:
    """Name part of a voltage: 0.6 V gives 060."""
    return f"{round(volts * 100):03d}"


# ============================================================================
# Held control voltage
# ============================================================================

HOLD = """
Vvdd   vdd 0 {vdd}
Vvcc   vcc 0 {vcc}
xbias  vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
xcp    0 vdd 0 vdd vdd vctrl vpreset ib_cp vdd 0 cp
xlpf   vctrl 0 lpf
xaacin ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u
"""


def held_vctrl(temp=None) -> float:
    """vctrl with the transistor bias and pump in hold, at the corner or at temp."""
    body = HOLD + ("" if temp is None else f".temp {temp}") + "\n.op\n"
    name = "held_vctrl" if temp is None else f"held_vctrl_{temp}"
    result = spice.run(name, body, save=["v(vctrl)", "v(vpreset)"])
    return float(result["v(vctrl)"][0])


def held_sweep(corner_=None) -> dict:
    """vctrl with bias and pump in hold, over temperature."""
    temps, rows = temperature_sweep("model_held", HOLD, "", SWEEP_TEMPS, ["v(vctrl)"], corner_)
    return {"temps": temps, "vctrl": rows["v(vctrl)"][:, 0]}


# ============================================================================
# Bench pieces
# ============================================================================

SUPPLIES = """
Vvdd   vdd  0 {vdd}
Vvcc   vcc  0 {vcc}
Vpump  vddp 0 {vdd}
"""


def bias(suffix: str) -> str:
    """Bias block of its own for each pump, ib_aac into a diode like the amplitude loop's."""
    return (f"xbias{suffix} vdd ib_cp{suffix} ib_aac{suffix} vb_cml{suffix} vbvar{suffix} "
            f"vbdet{suffix} vpreset{suffix} vcc vdd 0 bias\n"
            f"xaacin{suffix} ib_aac{suffix} ib_aac{suffix} 0 0 sg13_lv_nmos w=2u l=1u\n")


def clocks(suffix: str, fb_delay: float) -> str:
    """ref through the source impedance, fb through two inverters like the divider's output."""
    period = 1 / F_REF
    rise = CLOCK_EDGE / 0.8
    high = period / 2 - CLOCK_EDGE
    return f"""
Vref{suffix}  refs{suffix} 0 pulse(0 {{vdd}} {period / 2:.6g} {rise:.6g} {rise:.6g} {high:.6g} {period:.6g})
Rref{suffix}  refs{suffix} ref{suffix} {R_SOURCE}
Vfb{suffix}   fbs{suffix} 0 pulse(0 {{vdd}} {period / 2 + fb_delay:.6g} {rise:.6g} {rise:.6g} {high:.6g} {period:.6g})
xfp1{suffix}  fbm{suffix} fbs{suffix} vdd vdd sg13_lv_pmos w=2u l=0.13u
xfn1{suffix}  fbm{suffix} fbs{suffix} 0 0 sg13_lv_nmos w=1u l=0.13u
xfp2{suffix}  fb{suffix} fbm{suffix} vdd vdd sg13_lv_pmos w=4u l=0.13u
xfn2{suffix}  fb{suffix} fbm{suffix} 0 0 sg13_lv_nmos w=2u l=0.13u
"""


def sweep_values(low: float, high: float, step: float) -> np.ndarray:
    return low + step * np.arange(round((high - low) / step) + 1)


def temperature_sweep(name, body, inner, temps, save, corner_=None):
    """A .dc sweep with temperature outermost, hot end first, then the cold end first,
    then one run a temperature of FALLBACK_TEMPS.

    The kit's HBTs can lose the operating point while a sweep walks down from a
    cold start. A lone operating point that still fails is found by powering the
    deck up in a transient. Returns the increasing temperatures and each vector as
    rows, one a temperature, in that order.
    """
    for order in (temps, (temps[1], temps[0], -temps[2])):
        line = f".dc {inner} temp {order[0]} {order[1]} {order[2]}\n"
        try:
            result = spice.run(name, body + line, save=save, corner_=corner_)
        except spice.SpiceError as error:
            print(f"model: {error}", file=sys.stderr)
            continue
        values = sweep_values(*order)
        rows = {}
        for vector in save:
            data = result[vector]
            if data.size % values.size:
                raise spice.SpiceError(f"{name}: {data.size} points for {values.size} temperatures")
            rows[vector] = data.reshape(values.size, -1)
        keep = np.argsort(values)
        return values[keep], {vector: table[keep] for vector, table in rows.items()}

    rows = {vector: [] for vector in save}
    for temp in FALLBACK_TEMPS:
        label = f"{name}_{tag(temp)}"
        if inner:
            result = spice.run(label, f"{body}.temp {temp}\n.dc {inner}\n", save=save,
                               corner_=corner_)
            values = {vector: result[vector] for vector in save}
        else:
            values = lone_point(label, body, temp, save, corner_)
        for vector in save:
            rows[vector].append(values[vector])
    return np.array(FALLBACK_TEMPS, dtype=float), {v: np.array(r) for v, r in rows.items()}


def lone_point(name, body, temp, save, corner_=None) -> dict:
    """Operating point at temp, or the end of a power-up transient where it fails."""
    try:
        result = spice.run(name, f"{body}.temp {temp}\n.op\n", save=save, corner_=corner_)
        return {vector: result[vector][:1] for vector in save}
    except spice.SpiceError as error:
        print(f"model: {error}; powering up instead", file=sys.stderr)
    ramped = re.sub(r"^(V\w+\s+\w+\s+0\s+)\{(vdd|vcc)\}\s*$",
                    lambda m: f"{m.group(1)}pwl(0 0 {POWER_RAMP:g} {{{m.group(2)}}})",
                    body, flags=re.MULTILINE)
    if ramped == body:
        raise spice.SpiceError(f"{name}: no supply to ramp")
    result = spice.run(f"{name}_ramp", f"{ramped}.temp {temp}\n"
                       f".tran {POWER_STEP:g} {POWER_STOP:g} 0 {POWER_STEP:g} uic\n",
                       save=save, corner_=corner_)
    time = result["time"]
    late = time >= time[-1] - POWER_STOP / 8
    for vector in save:
        if np.ptp(result[vector][late]) > POWER_SETTLED:
            raise spice.SpiceError(f"{name}: {vector} still moves by {np.ptp(result[vector][late]):.3g} "
                                   f"over the last {POWER_STOP / 8 * 1e9:.0f} ns of a "
                                   f"{POWER_STOP * 1e6:g} us power-up at {temp:g} C")
    return {vector: result[vector][-1:] for vector in save}


# ============================================================================
# Oscillator runs
# ============================================================================

CHAIN = """
* feedback chain as the top level places it
xdiv8     ip in d4p d4n vb_cml vcc 0 div2
xdiv4     d4p d4n d2p d2n vb_cml vcc 0 div2
xc2c      d2p d2n f2g vb_cml vcc vdd 0 cml2cmos
xfbdiv    f2g fb vdd 0 tspc4
xcountdiv fb fbclk vdd 0 tspc4
Cfb_load  fb 0 {load}
.ic v(f2g)=0 v(fb)=0
"""
CHAIN_SAVE = ["v(ip)", "v(in)", "v(d4p)", "v(d4n)", "v(d2p)", "v(d2n)", "v(f2g)",
              "v(xfbdiv.c2)", "v(fb)"]


def chain_delay(result, start: float, prefix: str = "xdolac.") -> float:
    """Tank-to-fb delay of the feedback chain, stage by stage as the divchain bench times it."""
    latency = measure.latency
    time = result["time"]
    half = spice.corner().vdd / 2

    def pair(node):
        return result[f"v({prefix}{node}p)"] - result[f"v({prefix}{node}n)"]

    tank = result[f"v({prefix}tp)"] - result[f"v({prefix}tn)"]
    f2g, c2, fb = (result[f"v({prefix}{node})"] for node in ("f2g", "xfbdiv.c2", "fb"))
    stages = [latency(time, (tank, 0.0), (pair("i"), 0.0), start=start),
              latency(time, (pair("i"), 0.0), (pair("d4"), 0.0), start=start),
              latency(time, (pair("d4"), 0.0), (pair("d2"), 0.0), start=start),
              latency(time, (pair("d2"), 0.0), (f2g, half), source_rising=False,
                      target_rising=(True,), start=start),
              latency(time, (f2g, half), (c2, half), source_rising=True, start=start),
              latency(time, (c2, half), (fb, half), source_rising=True, target_rising=(True,),
                      start=start)]
    return float(sum(stages))


def mean_over(time, values, start, stop) -> float:
    chosen = (time >= start) & (time <= stop)
    return time_average(time[chosen], values[chosen])


def step_charge(time, current, start, stop) -> float:
    """Charge through the source over a dwell, with the tail past it extrapolated.

    The varactor gates settle through their bias resistors for some ns after a
    step, so the current is still flowing at the end of a short dwell. The means
    over the last windows are taken as a geometric series and summed to the end.
    """
    chosen = (time >= start) & (time <= stop)
    charge = float(np.trapezoid(current[chosen], time[chosen]))
    width = 3 * MODEL_WINDOW / TAIL_WINDOWS
    means = [mean_over(time, current, stop - (k + 1) * width, stop - k * width)
             for k in reversed(range(TAIL_WINDOWS))]
    ratios = [b / a for a, b in zip(means, means[1:]) if a != 0]
    if len(ratios) == TAIL_WINDOWS - 1 and all(0 < r < 0.95 for r in ratios):
        ratio = float(np.mean(ratios))
        charge += means[-1] * width * ratio / (1 - ratio)
    return charge


def charge_nodes(corner_=None) -> dict:
    """DC of the varactor bias nodes with the tank at rest, at each model temperature.

    Under oscillation these nodes carry no DC current beyond their bias network's,
    so they return to these values, but only after 40 ns or more. The oscillator
    runs of the model hold them there with a source.
    """
    corner_ = corner_ or spice.corner()
    vco = re.search(r"^\.subckt\s+vco\b(.*?)^\.ends", corner_.netlist.read_text(),
                    re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if vco is None:
        raise spice.SpiceError("the netlist has no vco")
    inside = set(re.findall(r"[\w.]+", vco.group(1).lower()))
    nodes = [node for node in HELD_NODES if "." not in node or node.split(".")[1] in inside]
    body = oscillator.deck(16, 0.6, oscillator.TRIM_DEFAULT, corner_=corner_)
    body = "\n".join(line for line in body.splitlines()
                     if not line.startswith((".ic", "Ikick", ".temp"))) + "\n"
    if not oscillator._has_divider(corner_):
        body = f".include {spice.ROOT / 'blocks' / 'divq.spice'}\n" + body
    temps, rows = temperature_sweep("model_charge_nodes", body, "", SWEEP_TEMPS,
                                    [f"v({n})" for n in nodes], corner_)
    return {node: (temps, rows[f"v({node})"][:, 0]) for node in nodes}


def curve_run(band, temp, points, trim, held, chain=False, name=None, corner_=None) -> dict:
    """Frequency, vctrl, vtail and varactor charge of one band stepped through points.

    Each point is the settled value extrapolated from three windows at the end of
    its dwell, because the varactor gates and the amplitude loop are still moving.
    """
    corner_ = corner_ or spice.corner()
    body = oscillator.deck(band, list(points), trim, temp, settle=MODEL_SETTLE,
                           dwell=MODEL_DWELL, corner_=corner_)
    body += "* varactor bias nodes at their settled DC\n"
    for node, (temps, values) in held.items():
        body += f"Vheld_{node.replace('.', '_')} {node} 0 {np.interp(temp, temps, values):.5f}\n"
    save = list(dict.fromkeys(list(oscillator.SAVE) + loop_vectors(corner_) + list(COMPARATOR)))
    if chain:
        body += CHAIN.format(load=CHAIN_LOAD)
        save += CHAIN_SAVE
    stop = MODEL_SETTLE + len(points) * MODEL_DWELL
    body += f".tran {oscillator.STEP:.4e} {stop:.4e} 0 {oscillator.STEP:.4e}\n"
    name = name or f"model_b{band:02d}_{tag(temp)}" + (f"_t{trim:02d}" if len(points) == 1 else "")
    result = oscillator.simulate(name, body, save=save, corner_=corner_)
    time = result["time"]
    tank = result["v(tp)"] - result["v(tn)"]
    rows = []
    for k, _ in enumerate(points):
        end = MODEL_SETTLE + (k + 1) * MODEL_DWELL
        windows = [(end - (3 - j) * MODEL_WINDOW, end - (2 - j) * MODEL_WINDOW) for j in range(3)]
        try:
            frequency = [measure.frequency(time[time <= b], tank[time <= b], start=a)
                         for a, b in windows]
        except ValueError as error:
            raise spice.SpiceError(f"{name}: the tank does not oscillate ({error})") from None
        last = (time >= windows[-1][0]) & (time <= windows[-1][1])
        rows.append({"frequency": model.settled_value(frequency, SETTLE_RATIO),
                     "amplitude": float(np.ptp(tank[last])) / 4,
                     "loop_nodes": {vector[2:-1]: mean_over(time, result[vector], *windows[-1])
                                    for vector in loop_vectors(corner_)},
                     "vctrl": mean_over(time, result["v(vctrl)"], *windows[-1]),
                     "comparator": mean_over(time, result[COMPARATOR[0]] - result[COMPARATOR[1]],
                                             *windows[-1]),
                     "vtail": mean_over(time, result["v(vtail)"], *windows[-1])})
    current = (result["v(vctrl_set)"] - result["v(vctrl)"]) / oscillator.VCTRL_SOURCE
    chords = []
    for k in range(1, len(points)):
        start = MODEL_SETTLE + k * MODEL_DWELL
        charge = step_charge(time, current, start, start + MODEL_DWELL)
        middle = (rows[k]["vctrl"] + rows[k - 1]["vctrl"]) / 2
        chords.append((middle, charge / (rows[k]["vctrl"] - rows[k - 1]["vctrl"])))
    found = {"band": band, "temp": temp, "rows": rows, "chords": chords,
             "tail": (time, result["v(vtail)"])}
    if chain:
        edges = measure.crossings(time, result["v(fb)"], corner_.vdd / 2, rising=True,
                                  start=MODEL_SETTLE)
        rises = measure.crossings(time, tank, 0.0, rising=True)
        found["chain_cycles"] = measure.cycles_per_period(edges, rises).tolist()
        found["chain_delay"] = chain_delay(result, MODEL_SETTLE, prefix="")
    return found


def loop_vectors(corner_) -> list:
    """The amplitude loop's preset nodes that the corner's netlist holds."""
    return [vector for vector in oscillator.preset_nodes(corner_)
            if vector[2:-1] in oscillator.LOOP_NODES]


# ============================================================================
# Pump, filter and detector
# ============================================================================

def pump_sweep(corner_=None) -> dict:
    """Up and down currents over vctrl at every temperature of SWEEP_TEMPS."""
    corner_ = corner_ or spice.corner()
    low, high, step = PUMP_SWEEP
    high = min(high, round((corner_.vdd - PUMP_HEADROOM) / step) * step)
    volts = sweep_values(low, high, step)
    body = SUPPLIES + bias("u") + bias("d") + f"""
Vset   vset 0 0.6
Vup    vset vctrl_u 0
Vdn    vset vctrl_d 0
xcpu   vdd 0 0 vdd 0 vctrl_u vpresetu ib_cpu vddp 0 cp
xcpd   0 vdd vdd 0 0 vctrl_d vpresetd ib_cpd vddp 0 cp
"""
    temps, rows = temperature_sweep("model_pump", body, f"Vset {low} {high} {step}",
                                    PUMP_SWEEP_TEMPS, ["i(vup)", "i(vdn)"], corner_)
    if rows["i(vup)"].shape[1] != volts.size:
        raise spice.SpiceError("model_pump: the sweep holds the wrong number of voltages")
    return {"volts": volts, "temps": temps, "up": -rows["i(vup)"], "down": rows["i(vdn)"]}


def filter_ac(temp, corner_=None) -> tuple:
    """R1, C1 and C2 of the filter block at temp, fitted to its admittance."""
    start, stop, points = FILTER_SWEEP
    body = f"""
.temp {temp}
Vac    vc 0 dc 0.6 ac 1
xlpf   vc 0 lpf
.ac dec {points} {start:g} {stop:g}
"""
    result = spice.run(f"model_filter_{tag(temp)}", body, save=["i(vac)"], corner_=corner_)
    admittance = -np.asarray(result["i(vac)"], dtype=complex)
    try:
        return noise.fit_filter(result["frequency"], admittance)
    except ValueError as error:
        raise spice.SpiceError(f"model_filter: {error}") from None


def pump_node(corner_=None) -> list:
    """C beside a series R C of the idle pump at vctrl, fitted over the loop band.

    Above about 8 MHz the idle pump's conductance falls below the branch's, as
    f squared, to -1.3 uS at 20 MHz (fast, 0.6 V), which the form can't hold. It
    stays under a tenth of R1's conductance, so the fit is allowed 25 %.
    """
    start, stop, points = NODE_BAND
    body = SUPPLIES
    for volts in NODE_POINTS:
        s = volts_tag(volts)
        body += bias(s)
        body += f"Vc{s} vctrl{s} 0 dc {volts} ac 1\n"
        body += f"xcp{s} 0 vdd 0 vdd 0 vctrl{s} vpreset{s} ib_cp{s} vddp 0 cp\n"
    body += f".ac dec {points} {start:g} {stop:g}\n"
    save = [f"i(vc{volts_tag(volts)})" for volts in NODE_POINTS]
    result = spice.run("model_pump_node", body, save=save, corner_=corner_)
    found = []
    f = result["frequency"]
    s = 2j * np.pi * f
    for volts in NODE_POINTS:
        admittance = -np.asarray(result[f"i(vc{volts_tag(volts)})"], dtype=complex)
        try:
            parallel, r, series = noise.fit_node(f, admittance, NODE_TOLERANCE)
        except ValueError as error:
            raise spice.SpiceError(f"model_pump_node at {volts} V: {error}") from None
        fitted = s * parallel + s * series / (1 + s * r * series)
        found.append((volts, parallel, r, series, float(np.max(np.abs(fitted / admittance - 1)))))
    return found


def detector_run(corner_=None) -> dict:
    """pfd and pump into vctrl held at 0.6 V, fb late by each of SKEWS and by WIDE_SKEW."""
    corner_ = corner_ or spice.corner()
    period = 1 / F_REF
    stop = DETECTOR_CYCLES * period
    start = stop - DETECTOR_AVERAGE * period
    copies = [(f"s{k}", skew) for k, skew in enumerate(SKEWS)] + [("w", WIDE_SKEW)]
    body, save = SUPPLIES, []
    for s, delay in copies:
        body += bias(s) + clocks(s, delay)
        body += f"Vc{s} vset{s} 0 0.6\nVm{s} vset{s} vctrl{s} 0\n"
        body += f"xpfd{s} ref{s} fb{s} up{s} upb{s} dn{s} dnb{s} vddp 0 pfd\n"
        body += f"xpwin{s} up{s} dn{s} wide{s} vddp 0 pwin\nCwide{s} wide{s} 0 {LOGIC_INPUT}\n"
        body += f"xcp{s} up{s} upb{s} dn{s} dnb{s} 0 vctrl{s} vpreset{s} ib_cp{s} vddp 0 cp\n"
        save += [f"v(ref{s})", f"v(fb{s})", f"v(up{s})", f"v(dn{s})", f"i(vm{s})"]
    body += f".tran {DETECTOR_STEP:g} {stop:g} 0 {DETECTOR_STEP:g}\n"
    result = spice.run("model_detector", body, save=save, options=TRAN_OPTIONS, corner_=corner_)
    time = result["time"]
    inside = time >= start
    span = time[inside][-1] - time[inside][0]
    half = corner_.vdd / 2
    found = {}
    for s, _ in copies:
        ref_edges = measure.crossings(time, result[f"v(ref{s})"], half, True, start)
        fb_edges = measure.crossings(time, result[f"v(fb{s})"], half, True, start)
        count = min(ref_edges.size, fb_edges.size)
        if count < DETECTOR_AVERAGE - 1:
            raise spice.SpiceError("model_detector: too few clock edges")
        current = -result[f"i(vm{s})"]
        found[s] = {"skew": float(np.mean(fb_edges[:count] - ref_edges[:count])),
                    "charge": float(np.trapezoid(current[inside], time[inside]) / span * period),
                    "overlap": overlap(time, result[f"v(up{s})"], result[f"v(dn{s})"], half,
                                       start)}
    current = -result["i(vmw)"]
    ref_edges = measure.crossings(time, result["v(refw)"], half, True, start)
    rises = measure.crossings(time, current, 0.5 * np.max(current[inside]), True, start)
    delays = [r - ref_edges[np.searchsorted(ref_edges, r) - 1] for r in rises if r > ref_edges[0]]
    if not delays:
        raise spice.SpiceError("model_detector: no up pulse to time")
    found["delay"] = float(np.median(delays))
    return found


def overlap(time, up, dn, level, start) -> float:
    """Mean time a cycle for which up and dn are both high, from interpolated edges."""
    both = np.minimum(up, dn)
    rises = measure.crossings(time, both, level, True, start)
    falls = measure.crossings(time, both, level, False, start)
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count < 1:
        raise spice.SpiceError("model_detector: up and dn never overlap")
    return float(np.mean(falls[:count] - rises[:count]))


# ============================================================================
# Top level and averages
# ============================================================================

def top_wire() -> float:
    """Wire capacitance that the top level places on vctrl."""
    total = 0.0
    for line in TOP.read_text().splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("c") and "vctrl" in (w.lower() for w in words[1:3]):
            value = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", words[3])
            scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
            if not value or value.group(2).lower()[:1] not in scale:
                raise spice.SpiceError(f"top level: can't read {line.strip()!r}")
            total += float(value.group(1)) * scale[value.group(2).lower()[:1]]
    return total


def time_average(time, values) -> float:
    if time.size < 2 or time[-1] <= time[0]:
        raise ValueError("no interval to average over")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))
