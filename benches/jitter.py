#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py  estimated rms jitter at the 8 GHz outputs
# ----------------------------------------------------------------------------
"""ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure printed here is an estimate built from simulated
impulse sensitivity and .noise at held operating points."""

import csv
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, netlist, noise, oscillator, spice  # noqa: E402

F_VCO        = 16e9
F_OUT        = 8e9
F_REF        = 500e6
DIVIDE       = 32
BAND         = 16
VCTRL        = 0.6

INBAND       = 100e3
F_LOW        = 1e4
F_HIGH       = 1e8
OFFSETS      = np.logspace(3, 9, 121)
FOM_OFFSET   = 1e6

L_TANK        = 0.35e-9
KVCO_DELTA    = 0.05
ANCHOR_SETTLE = 1.0e-9
ANCHOR_WINDOW = 0.3e-9           # three of them end the anchor run
ANCHOR_SPAN   = 0.15
VCTRL_STRAY   = 20e-3
SETTLE        = 1e-9             # preset start to the first kick
DRIFT_LIMIT   = 0.05             # amplitude change across the unkicked run
KICKS         = 16
HALF_KICKS    = 4
KICK_CYCLES   = 5 + 1 / 16
PERIOD_SPAN   = 0.1
KICK_WIDTH    = 2e-12
KICK_SHARE    = 0.01
LINEARITY     = 0.10
HARMONICS     = 6
INSTANTS      = 16
STEPS         = 100
TAIL_STEP     = 0.02

TRAN_OPTIONS = "reltol=1e-5"
HOLD_HENRY   = 1e6
UNHELD       = ("xcoil.",)
TANK_BLOCKS  = ("xbias", "xcoil", "xvco", "xaac", "xdivq")
TAIL_BLOCKS  = ("xbias", "xaac")

REF_EDGE     = 30e-12
CLOCK_SOURCE = 200
LOGIC_INPUT  = "4f"              # phase_wide at the logic, synchroniser gate and route
PFD_STOP     = 12e-9

Q_TANK       = 10
SERIALIZER   = 60e-15
OUTPUT_WIRE  = 6e-15        # wire estimate, 40 um of Metal5 from obuf to the serializer
PFD_INPUT    = 3e-15
FEEDBACK     = ("div8", "div4", "c2c", "fbdiv")
CHAIN_STOP   = 6e-9
CHAIN_START  = 2.5e-9
PROBE_STOP   = 1.25e-9           # the tank-like source settles within 1 ns
PROBE_START  = 0.75e-9

# From zero, the chain's operating point sends an HBT self-heating node to NaN
# at the fast corner. A 1 Gohm shunt on every node lets it converge. At tt it
# moved vb_cml by 29 uV and the chain delay by 0.1 %.
CHAIN_OPTIONS = TRAN_OPTIONS + " rshunt=1e9"

# The transient operating point of the detector, pump and bias block stopped in
# the bandgap (xbias.xq1, time step too small) at tt with the 5.5 um pump. A
# 1 Tohm shunt on every node, as in the spur bench, lets it converge.
PFD_OPTIONS  = TRAN_OPTIONS + " rshunt=1e12"
PFD_STEP     = 10e-12            # widths and delay come from interpolated crossings
DRIVE_ERROR  = 0.05
CHAIN_STAGES = {"divq":   ("ip",  "in",  None, 8e9),
                "obufi":  ("oip", "oin", None, 8e9),
                "div8":   ("d4p", "d4n", None, 4e9),
                "div4":   ("d2p", "d2n", None, 2e9),
                "c2c":    ("f2g", None,  0.5,  2e9),
                "fbdiv":  ("fb",  None,  0.5,  F_REF)}
FLICKER_TAGS = ("1overf", "_flicker")
ADD_UP       = 0.10
FILTER_FIT   = 0.10
FILTER_TOP   = 20e6
BRANCH_BAND  = (0.3e6, 20e6)     # loop band of the pump branch fit
BRANCH_FIT   = 0.2              # the amplifier and follower lift C and drop G near 20 MHz


# ============================================================================
# Held operating points
# ============================================================================

def driven_nodes(body) -> set:
    """Nodes on a voltage source or an inductor, which a hold would join in a loop."""
    nodes = set()
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "vVeEhHlL":
            nodes.update(field.lower() for field in fields[1:3])
    return nodes


def node_values(vectors, time) -> dict:
    """Every circuit node of a transient, interpolated at one instant."""
    values = {}
    for name, vector in vectors.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            values[match.group(1)] = float(np.interp(time, vectors["time"], vector))
    return values


def holds(values, skip) -> str:
    """Ties each node to its value through an inductor, open at every noise frequency.

    The operating point is then exactly the transient's state at that instant,
    coupling capacitors included, while the small-signal circuit stays free.
    """
    lines = []
    for k, (node, value) in enumerate(sorted(values.items())):
        if node in skip or node == "0" or any(part in node for part in UNHELD):
            continue
        lines.append(f"Lhold{k} {node} hold{k} {HOLD_HENRY:g}")
        lines.append(f"Vhold{k} hold{k} 0 {value:.9g}")
    return "\n".join(lines)


def strip_analysis(body) -> str:
    """The circuit of a deck without its analysis, initial conditions or control lines."""
    kept = []
    for line in body.splitlines():
        word = line.strip().lower()
        if word.startswith((".tran", ".ic", ".op", ".ac", ".noise", ".save", ".meas")):
            continue
        kept.append(line)
    return "\n".join(kept)


def noise_leaves(result) -> dict:
    """Output noise power density of each generator, device totals left out."""
    spectra = {name[len("onoise_"):]: np.asarray(vector, dtype=float) ** 2
               for name, vector in result.vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    parents = {name[:k] for name in spectra for k, letter in enumerate(name) if letter == "_"}
    leaves = {name: power for name, power in spectra.items() if name not in parents}
    if not leaves:
        raise spice.SpiceError(f"{result.name}: no noise generators in the noise plot")
    total = np.asarray(result["onoise_spectrum"], dtype=float) ** 2
    summed = sum(leaves.values())
    if np.max(np.abs(summed - total) / total) > ADD_UP:
        raise spice.SpiceError(f"{result.name}: generators do not add up to the output noise")
    return leaves


def split_noise(leaves, instances) -> tuple:
    """White and flicker power of the generators inside the named instances."""
    white, flicker = 0.0, 0.0
    for name, power in leaves.items():
        if not inside(name, instances):
            continue
        if any(tag in name for tag in FLICKER_TAGS):
            flicker = flicker + power
        else:
            white = white + power
    return np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)


def inside(name, instances) -> bool:
    """Whether a noise generator belongs to one of the named top-level instances."""
    path = name.split(".", 1)[1] if "." in name else ""
    return any(path.startswith(instance + ".") for instance in instances)


def noise_sweep(start, stop, points=2) -> str:
    return f"dec {points} {start:.6g} {stop:.6g} 1"


# ============================================================================
# Impulse sensitivity of the oscillator
# ============================================================================

def oscillator_circuit(preset, kick, trim) -> str:
    """coil, vco, aac, bias and the divq load at band 16 and vctrl 0.6 V, from the preset state."""
    return oscillator.deck(band=BAND, vctrl=VCTRL, trim=trim, preset=preset, kick=kick)


def kick_times(rises, count):
    """Kick starts that put each kick's centre KICK_CYCLES after the last, on the unkicked tank.

    The instants are read off the unkicked run's own crossings, so the kicks
    stay spread evenly over the cycle while the frequency still drifts.
    """
    cycles = 0.5 + KICK_CYCLES * np.arange(count)
    whole = np.floor(cycles).astype(int)
    index = np.searchsorted(rises, SETTLE) + whole
    if index[-1] + 1 >= rises.size:
        raise spice.SpiceError("jitter_kick_none: the run ends before the last kick")
    centres = rises[index] + (cycles - whole) * (rises[index + 1] - rises[index])
    return centres - KICK_WIDTH / 2


def kick_source(times, charge) -> str:
    """Triangular current pulses from tn into tp, one at each time."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.9e} 0", f"{start + KICK_WIDTH / 2:.9e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.9e} 0"]
    return f"Iisf tn tp PWL({' '.join(points)})"


def kicked_run(name, circuit, times, charge, stop, save=("v(tp)", "v(tn)")):
    """Tank crossings of one run from the preset state, kicked at times with charge."""
    step = 1 / (F_VCO * STEPS)
    start = SETTLE - 2 / F_VCO
    body = (f"{circuit}\n{kick_source(times, charge)}\n"
            f".tran {step:.4e} {stop:.4e} {start:.4e} {step:.4e}\n")
    result = spice.run(name, body, save=list(save), options=TRAN_OPTIONS)
    t = result["time"]
    tank = result["v(tp)"] - result["v(tn)"]
    crossings = (measure.crossings(t, tank, 0.0, rising=True),
                 measure.crossings(t, tank, 0.0, rising=False))
    return crossings, result


def phase_steps(reference, kicked, times, period):
    """Phase step of each kick in radians, from crossing shifts just before the next kick."""
    shifts, when = [], []
    for edges_ref, edges_kick in zip(reference, kicked):
        count = edges_kick.size
        if count > edges_ref.size or np.any(np.abs(edges_kick - edges_ref[:count]) > period / 4):
            raise spice.SpiceError("a kick added or removed a tank crossing")
        shifts.append(edges_kick - edges_ref[:count])
        when.append(edges_ref[:count])
    shift, when = np.concatenate(shifts), np.concatenate(when)
    settled = []
    for start, end in zip(times, list(times[1:]) + [when.max() + 0.2 * period]):
        chosen = (when > max(start, end - 2.2 * period)) & (when < end - 0.1 * period)
        if np.count_nonzero(chosen) < 3:
            raise spice.SpiceError("too few tank crossings between kicks")
        settled.append(np.mean(shift[chosen]))
    before = np.concatenate(([0.0], settled[:-1]))
    return -2 * np.pi * (np.array(settled) - before) / period


def kick_phases(rises, times):
    """Phase of each kick's centre against the unkicked tank's rising zero crossing."""
    centres = np.asarray(times) + KICK_WIDTH / 2
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise spice.SpiceError("a kick falls outside the measured cycles")
    return 2 * np.pi * (centres - rises[index]) / (rises[index + 1] - rises[index])


def impulse_sensitivity(circuit):
    """Gamma of the tank from kicked runs against an unkicked run with every node saved."""
    # The unkicked run lasts long enough for every kick at the longest period allowed
    longest = (1 + PERIOD_SPAN) / F_VCO
    span = SETTLE + (KICKS * KICK_CYCLES + 2) * longest
    reference, state = kicked_run("jitter_kick_none", circuit, [], 0.0, span, save=())
    rises = reference[0]
    period = float(np.mean(np.diff(rises))) if rises.size > 2 else np.inf
    if abs(period * F_VCO - 1) > PERIOD_SPAN:
        raise spice.SpiceError(f"jitter_kick_none: the tank does not oscillate within "
                               f"{100 * PERIOD_SPAN:.0f} % of {F_VCO / 1e9:g} GHz")
    times = kick_times(rises, KICKS)
    stop = times[-1] + KICK_CYCLES * period
    t = state["time"]
    tank = state["v(tp)"] - state["v(tn)"]
    first = rises[0]
    early = (t >= first) & (t < first + 4 * period)
    late = t > t[-1] - 4 * period
    amplitude = (np.max(tank[early]) - np.min(tank[early])) / 2
    drift = (np.max(tank[late]) - np.min(tank[late])) / 2 / amplitude - 1
    if abs(drift) > DRIFT_LIMIT:
        raise spice.SpiceError(f"jitter_kick_none: the tank amplitude moves {100 * drift:+.1f} % "
                               f"across the run, so the preset start has not settled")
    q_max = amplitude / ((2 * np.pi / period) ** 2 * L_TANK)
    charge = KICK_SHARE * q_max

    full = kicked_run("jitter_kick_full", circuit, times, charge, stop)[0]
    half = kicked_run("jitter_kick_half", circuit, times[:HALF_KICKS], charge / 2,
                      times[HALF_KICKS - 1] + KICK_CYCLES * period)[0]

    phases = kick_phases(rises, times)
    gamma = noise.isf_from_kicks(phases, phase_steps(reference, full, times, period), charge, q_max)
    gamma_half = noise.isf_from_kicks(phases[:HALF_KICKS],
                                      phase_steps(reference, half, times[:HALF_KICKS], period),
                                      charge / 2, q_max)
    linearity = float(np.sqrt(np.mean((gamma_half - gamma[:HALF_KICKS]) ** 2)
                              / np.mean(gamma[:HALF_KICKS] ** 2)))
    if linearity > LINEARITY:
        raise spice.SpiceError(f"phase steps are not linear in the kick charge ({100 * linearity:.0f} %)")
    return dict(isf=noise.fit_isf(phases, gamma, HARMONICS), q_max=q_max, charge=charge,
                period=period, amplitude=amplitude, drift=drift, linearity=linearity,
                vectors=state.vectors, first=first, power=oscillator_power(state),
                vtail=float(np.mean(state["v(vtail)"])))


def oscillator_power(result) -> float:
    """Supply power of coil, vco, aac and bias in the unkicked run, the divq load left out."""
    corner = spice.corner()
    t = result["time"]
    vcc = -result["i(vvcc)"] - result["i(vdivider)"]
    vdd = -result["i(vvdd)"]
    span = t[-1] - t[0]
    power = (corner.vcc * np.trapezoid(vcc, t) + corner.vdd * np.trapezoid(vdd, t)) / span
    if not power > 0:
        raise spice.SpiceError("jitter_kick_none: the oscillator draws no supply power")
    return float(power)


# ============================================================================
# Noise current into the tank
# ============================================================================

def held_tank(plain, values, analysis) -> str:
    """The oscillator at one instant, tank held by sources that sense its current."""
    skip = driven_nodes(plain) | {"tp", "tn"}
    return "\n".join([
        plain,
        f"Vsense_p tp 0 {values['tp']:.9g} ac 1",
        f"Vsense_n tn 0 {values['tn']:.9g}",
        "Hsense_p sense_p 0 Vsense_p 0.5",
        "Hsense_n sense_n 0 Vsense_n 0.5",
        holds(values, skip),
        analysis,
    ])


def tank_noise(circuit, state):
    """White density and flicker coefficient of each generator into the tank, at instants of one cycle.

    Half the difference of the two sense currents is the differential current
    that the kicks stand for. The white part is read at the carrier, the
    flicker part as density times frequency below a thousandth of it.
    """
    plain = strip_analysis(circuit)
    f0 = 1 / state["period"]
    phases = 2 * np.pi * np.arange(INSTANTS) / INSTANTS
    white = np.zeros(INSTANTS)
    flicker = {}
    for k, phase in enumerate(phases):
        values = node_values(state["vectors"], state["first"] + phase / (2 * np.pi) * state["period"])
        body = held_tank(plain, values, ".noise v(sense_p,sense_n) Vsense_p "
                         + noise_sweep(f0 * 1e-6, f0 * 1.01))
        result = spice.run(f"jitter_tank_{k:02d}", body, save=["noise1.all"])
        f = result["frequency"]
        low = f < f0 * 1e-3
        for name, power in noise_leaves(result).items():
            if not inside(name, TANK_BLOCKS):
                continue
            if any(tag in name for tag in FLICKER_TAGS):
                if not inside(name, TAIL_BLOCKS):
                    flicker.setdefault(name, np.zeros(INSTANTS))[k] = np.median(power[low] * f[low])
            else:
                white[k] += np.interp(np.log(f0), np.log(f), power)
    return phases, white, flicker


def tail_noise(circuit, state, nodes):
    """Noise voltage density at the tail gate from the amplitude loop and bias, with that loop open.

    When the tail gate lies inside the vco, the white noise of the vco's own
    parts between the vtail port and the gate is counted as well.
    """
    plain = strip_analysis(circuit)
    values = node_values(state["vectors"], state["first"])
    analysis = f".noise v({nodes['gate']}) Vsense_p {noise_sweep(F_LOW / 10, F_HIGH * 10, 10)}"
    result = spice.run("jitter_vtail", held_tank(plain, values, analysis), save=["noise1.all"])
    leaves = noise_leaves(result)
    white, flicker = split_noise(leaves, TAIL_BLOCKS)
    if nodes["gate"] != "vtail":
        white = white + split_noise(leaves, ["xvco"])[0]
    return np.interp(np.log(OFFSETS), np.log(result["frequency"]), white + flicker)


def tail_pushing(vtail, detector, trim):
    """Frequency and detector output against vtail frozen either side of its settled value."""
    readings = []
    for side, sign in (("low", -1), ("high", 1)):
        points, result = oscillator.run(BAND, [VCTRL], trim, vtail=vtail + sign * TAIL_STEP,
                                        save=[f"v({detector})"], name=f"jitter_tail_{side}")
        start, end = oscillator.window(0)
        t = result["time"]
        chosen = (t >= start) & (t <= end)
        readings.append((points[0].frequency, float(np.mean(result[f"v({detector})"][chosen]))))
    (f_low, d_low), (f_high, d_high) = readings
    return (f_high - f_low) / (2 * TAIL_STEP), (d_high - d_low) / (2 * TAIL_STEP)


def amplitude_loop(circuit, state, nodes, detector_gain):
    """Loop gain of the amplitude loop at each offset.

    The gain from the detector node to the tail gate comes from an AC run at
    the held state, and the tank and detector close the loop with the measured
    quasi-static detector gain, which holds well below the tank's 800 MHz
    envelope bandwidth.
    """
    plain = strip_analysis(circuit)
    values = node_values(state["vectors"], state["first"])
    detector, gate = nodes["detector"], nodes["gate"]
    body = held_tank(plain, values, f"Iprobe 0 {detector} dc 0 ac 1\n"
                                    f".ac dec 10 {F_LOW / 10:.4g} {F_HIGH * 10:.4g}")
    result = spice.run("jitter_aac_loop", body, save=[f"v({gate})", f"v({detector})"])
    gain = result[f"v({gate})"] / result[f"v({detector})"]
    f = result["frequency"]
    real = np.interp(np.log(OFFSETS), np.log(f), gain.real)
    imaginary = np.interp(np.log(OFFSETS), np.log(f), gain.imag)
    return (real + 1j * imaginary) * detector_gain


def oscillator_noise(circuit, trim):
    """Phase noise of the oscillator alone at 16 GHz, by mechanism, with the figures behind it."""
    nodes = tail_nodes(circuit)
    state = impulse_sensitivity(circuit)
    phases, white, flicker = tank_noise(circuit, state)
    gamma = state["isf"](phases)
    zero = np.zeros(INSTANTS)
    tank = noise.oscillator_phase_noise(OFFSETS, gamma, white, zero, state["q_max"])
    upconverted = sum(noise.oscillator_phase_noise(OFFSETS, gamma, zero, coefficient, state["q_max"])
                      for coefficient in flicker.values())
    pushing, detector_gain = tail_pushing(state["vtail"], nodes["detector"], trim)
    loop_gain = amplitude_loop(circuit, state, nodes, detector_gain)
    if loop_gain[0].real > 0:
        raise spice.SpiceError("the amplitude loop reads as positive feedback at the held state")
    closed = tail_noise(circuit, state, nodes) / np.abs(1 - loop_gain) ** 2
    tail = noise.phase_noise_of(pushing / OFFSETS, closed)
    state.update(pushing=pushing, detector_gain=detector_gain, nodes=nodes,
                 aac_gain_db=float(20 * np.log10(np.abs(loop_gain[0]))),
                 aac_bandwidth=unity_crossing(loop_gain), aac_margin=phase_margin(loop_gain),
                 corner=float(OFFSETS[0] * upconverted[0] / tank[0]))
    return dict(tank=tank + upconverted, tail=tail), state


def phase_margin(gain) -> float:
    """Phase margin in degrees of the amplitude loop, from its loop gain at OFFSETS.

    The loop gain carries the loop's sign, so the return ratio is -gain. Its
    phase is unwrapped from the lowest offset and read at the first unity
    crossing, interpolated in log |gain|. A gain that never falls below one
    or starts as positive feedback has no margin to give.
    """
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != OFFSETS.shape or not np.all(np.isfinite(gain)):
        raise ValueError("one finite loop gain an offset is needed")
    if gain[0].real >= 0:
        raise ValueError("the loop gain starts as positive feedback")
    below = np.nonzero(np.abs(gain) < 1)[0]
    if not below.size or below[0] == 0:
        raise ValueError("the loop gain does not cross unity within the offsets")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(-gain)))
    level = np.log(np.abs(gain[k - 1: k + 1]))
    share = level[0] / (level[0] - level[1])
    return float(180 + phase[k - 1] + share * (phase[k] - phase[k - 1]))


def unity_crossing(gain) -> float:
    """First offset at which a loop gain falls below one, or the last offset when it never does."""
    below = np.nonzero(np.abs(gain) < 1)[0]
    return float(OFFSETS[below[0]] if below.size else OFFSETS[-1])


# ============================================================================
# Tail path in the netlist
# ============================================================================

def tail_nodes(circuit) -> dict:
    """Detector node in aac and the tail device's gate in vco, as nodes of the oscillator deck.

    The detector node is the emitter shared by two or more npn13G2 in aac whose
    bases are inner nodes, which passes over the comparator's detector on tp
    and tn, and the tail gate the gate of the MOS below the emitters of the
    cross-coupled pair. Both are found again on every run, so a filter placed in either
    block is followed. A structure that gives no single answer stops the bench.
    """
    cells = netlist.subcircuits(spice.corner().netlist.read_text())
    placed = {instance: (connections, name)
              for instance, connections, name in netlist.instances(circuit, cells)}
    for instance in ("xvco", "xaac"):
        if instance not in placed:
            raise spice.SpiceError(f"the oscillator deck has no {instance}")

    vco_connections, vco_name = placed["xvco"]
    vco = cells[vco_name]
    tank = {vco.ports[0], vco.ports[1]}
    emitters = {device.nodes[2] for device in vco.devices
                if device.model == "npn13g2" and device.nodes[0] in tank}
    gates = {device.nodes[1] for device in vco.devices
             if device.model in netlist.LV_MOS and device.nodes[0] in emitters}
    if len(gates) != 1:
        raise spice.SpiceError(f"vco: {len(gates)} tail gates below the pair's emitters")

    aac_connections, aac_name = placed["xaac"]
    aac = cells[aac_name]
    shared = {}
    for device in aac.devices:
        if device.model == "npn13g2" and device.nodes[1] not in aac.ports:
            shared[device.nodes[2]] = shared.get(device.nodes[2], 0) + 1
    detectors = [node for node, count in shared.items() if count >= 2]
    if len(detectors) != 1:
        raise spice.SpiceError(f"aac: {len(detectors)} emitter nodes shared by the detectors")
    return {"gate": vco.net("xvco", vco_connections, gates.pop()),
            "detector": aac.net("xaac", aac_connections, detectors[0])}


# ============================================================================
# Pump and filter
# ============================================================================

def pump_currents():
    """Up and down source currents of the pump at the control voltage, bias from the bias block."""
    body = f"""
Vvdd      vdd   0  {{vdd}}
Vvcc      vcc   0  {{vcc}}
xbiasu    vdd ib_cpu ib_aacu vb_cmlu vbvaru vbdetu vpresetu vcc vdd 0 bias
xbiasd    vdd ib_cpd ib_aacd vb_cmld vbvard vbdetd vpresetd vcc vdd 0 bias
Rl_aacu   ib_aacu 0 10k
Rl_aacd   ib_aacd 0 10k
Vset      vset  0  {VCTRL}
Vup       vset  vctrl_u 0
Vdn       vset  vctrl_d 0
xcpu      vdd 0 0 vdd 0 vctrl_u vpresetu ib_cpu vdd 0 cp
xcpd      0 vdd vdd 0 0 vctrl_d vpresetd ib_cpd vdd 0 cp
.op
"""
    result = spice.run("jitter_pump", body, save=["i(vup)", "i(vdn)"])
    up, down = float(-result["i(vup)"][0]), float(result["i(vdn)"][0])
    try:
        icp = noise.pump_current(up, down)
    except ValueError as error:
        raise spice.SpiceError(f"jitter_pump: {error} (up {up:.3g} A, down {down:.3g} A)") from None
    return icp, up, down


def pump_timing():
    """Share of each reference period in which both pump sources conduct, and the detector's delay.

    The delay runs from a reference edge to the up switch's gate in the pump,
    so the phase detector and the switch drivers both count.
    """
    corner = spice.corner()
    period = 1 / F_REF
    edge = REF_EDGE
    clock = (f"PULSE(0 {corner.vdd:.4f} {period / 4:.4e} {edge:.3e} {edge:.3e} "
             f"{period / 2 - edge:.4e} {period:.4e})")
    body = f"""
Vvdd      vdd   0  {{vdd}}
Vvcc      vcc   0  {{vcc}}
xbias     vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
Rl_aac    ib_aac 0 10k
Vref      ref_src 0 {clock}
Vfb       fb_src  0 {clock}
Rref      ref_src ref {CLOCK_SOURCE:g}
Rfb       fb_src  fb  {CLOCK_SOURCE:g}
xpfd      ref fb up upb dn dnb vdd 0 pfd
xpwin     up dn wide vdd 0 pwin
Cwide     wide 0 {LOGIC_INPUT}
xcp       up upb dn dnb 0 vctrl vpreset ib_cp vdd 0 cp
xlpf      vctrl 0 lpf
.ic v(vctrl)={VCTRL}
.tran 1p {PFD_STOP:.4e} 0 {PFD_STEP:g}
"""
    result = spice.run("jitter_pfd", body, save=["v(ref)", "v(up)", "v(dn)", "v(xcp.gpo)"],
                       options=PFD_OPTIONS)
    t = result["time"]
    start = PFD_STOP / 2
    half = corner.vdd / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.edge_times(t, result[name], half, rising=True, start=start)
        falls = measure.edge_times(t, result[name], half, rising=False, start=start)
        if rises.size < 2 or falls.size < 2:
            raise spice.SpiceError(f"jitter_pfd: no {name} pulses in lock")
        falls = falls[falls > rises[0]]
        count = min(rises.size, falls.size)
        widths.append(np.mean(falls[:count] - rises[:count]))
    try:
        delay = measure.latency(t, (result["v(ref)"], half), (result["v(xcp.gpo)"], half),
                                source_rising=True, target_rising=(False,), start=start)
    except ValueError as error:
        raise spice.SpiceError(f"jitter_pfd: no up switch edge to time ({error})") from None
    return float(np.mean(widths)) * F_REF, delay


def control_node(pump):
    """Pump, filter and varactors at vctrl 0.6 V, with the pump sources on or idle.

    The tail is held off so that the tank rests at vcc, which leaves the varactor
    at its static bias while its gates and the control node stay free.
    """
    steer = "vdd 0 vdd 0" if pump == "on" else "0 vdd 0 vdd"
    bits = " ".join("vdd" if (BAND >> k) & 1 else "0" for k in range(5))
    return f"""
Vvdd      vdd   0  {{vdd}}
Vvcc      vcc   0  {{vcc}}
xbias     vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
Rl_aac    ib_aac 0 10k
xcp       {steer} 0 vctrl vpreset ib_cp vdd 0 cp
xlpf      vctrl 0 lpf
xcoil     tp tn vcc coil
xvco      tp tn vctrl {bits} 0 vbvar vcc 0 vco
Cw_vctrl  vctrl 0 6f
Lhold     vctrl vctrl_hold {HOLD_HENRY:g}
Vhold     vctrl_hold 0 {VCTRL}
"""


def varactor_gates() -> list:
    """AC-coupled terminals of the rfmode=1 devices in the vco, as nodes of the xvco instance.

    That is the gate of an NMOS varactor, whose channel sits at vctrl or vtc, and
    the joined source, drain and well of a PMOS varactor, whose gate sits at vctrl.
    """
    text = (spice.ROOT / "blocks" / "vco.spice").read_text()
    gates = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and any(w.lower() == "rfmode=1" for w in words):
            coupled = {w.lower() for w in words[1:4]} - {"vctrl", "vtc"}
            if len(coupled) != 1:
                raise spice.SpiceError(f"vco: varactor {words[0]} has no single coupled terminal")
            gates.append(f"xvco.{coupled.pop()}")
    if not gates:
        raise spice.SpiceError("no varactor (rfmode=1) found in blocks/vco.spice")
    return sorted(set(gates))


def pump_branch():
    """Series R and C of the idle pump's amplifier input low-pass, as vctrl sees it."""
    body = f"""
Vvdd      vdd   0  {{vdd}}
Vvcc      vcc   0  {{vcc}}
xbias     vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
Rl_aac    ib_aac 0 10k
Vc        vctrl 0  dc {VCTRL} ac 1
xcp       0 vdd 0 vdd 0 vctrl vpreset ib_cp vdd 0 cp
.ac dec 10 {BRANCH_BAND[0]:.4g} {BRANCH_BAND[1]:.4g}
"""
    result = spice.run("jitter_pump_branch", body, save=["i(vc)"])
    try:
        _, r, c = noise.fit_node(result["frequency"], -np.asarray(result["i(vc)"], dtype=complex),
                                 BRANCH_FIT)
    except ValueError as error:
        raise spice.SpiceError(f"jitter_pump_branch: {error}") from None
    return r, c


def filter_values(branch_r, branch_c):
    """R1, C1 and C2 of the filter as the control node presents it, pump idle and varactors on.

    C2 takes in the pump, varactors and wire, and the pump branch is taken out
    before the fit. The fit must match the admittance within 10 % up to 20 MHz,
    about three times the loop bandwidth. Above that the varactors' gate
    resistors show, while the loop gain is below 0.1.
    """
    body = control_node("idle") + "Iprobe 0 vctrl dc 0 ac 1\n" \
        f".ac dec 10 {OFFSETS[0]:.4g} {FILTER_TOP:.4g}\n"
    result = spice.run("jitter_filter", body, save=["v(vctrl)"])
    f = result["frequency"]
    s = 2j * np.pi * f
    admittance = 1 / result["v(vctrl)"] - s * branch_c / (1 + s * branch_r * branch_c)
    try:
        r1, c1, c2 = noise.fit_filter(f, admittance)
    except ValueError as error:
        raise spice.SpiceError(f"jitter_filter: {error}") from None
    s = 2j * np.pi * f
    fitted = s * c2 + s * c1 / (1 + s * r1 * c1)
    error = float(np.max(np.abs(fitted - admittance) / np.abs(admittance)))
    if error > FILTER_FIT:
        raise spice.SpiceError(f"jitter_filter: the R1 C1 C2 fit is {100 * error:.1f} % off "
                               f"below {FILTER_TOP / 1e6:g} MHz")
    return r1, c1, c2, error


def control_noise(state, output, instances):
    """Open-loop noise voltage density at a node of the control path, per group of instances."""
    sweep = noise_sweep(F_LOW / 10, F_HIGH * 10, 10)
    body = control_node(state) + f"Vnoise_in nin 0 dc 0 ac 1\nRnoise_in nin 0 1 noisy=0\n.noise v({output}) Vnoise_in {sweep}\n"
    result = spice.run(f"jitter_{state}_{output.replace('.', '_')}", body, save=["noise1.all"])
    leaves = noise_leaves(result)
    f = result["frequency"]
    parts = {}
    for group, members in instances.items():
        white, flicker = split_noise(leaves, members)
        parts[group] = np.interp(np.log(OFFSETS), np.log(f), white + flicker)
    return parts


def loop_sources():
    on_time, pfd_delay = pump_timing()
    icp, up, down = pump_currents()
    branch_r, branch_c = pump_branch()
    r1, c1, c2, fit_error = filter_values(branch_r, branch_c)
    idle = control_noise("idle", "vctrl", {"pump": ["xcp", "xbias"], "filter": ["xlpf"]})
    both = control_noise("on", "vctrl", {"pump": ["xcp", "xbias"]})
    gates = varactor_gates()
    gate = control_noise("idle", gates[0], {"bias": ["xbias"], "own": ["xvco"]})

    # The bias noise is common to every varactor gate, while each gate's own
    # resistor noise moves only its share of the tuning capacitance.
    return dict(on_time=on_time, pfd_delay=pfd_delay, icp=icp, up=up, down=down,
                r1=r1, c1=c1, c2=c2, fit_error=fit_error, branch_r=branch_r, branch_c=branch_c,
                pump=on_time * both["pump"] + (1 - on_time) * idle["pump"],
                filter=idle["filter"],
                varactor=gate["bias"] + gate["own"] / len(gates))


# ============================================================================
# Divider chain edges
# ============================================================================

def chain_circuit(tank_peak) -> str:
    """divq and the feedback chain driven by a tank-like source, outputs loaded, bias block on.

    The TSPC stages keep their state on floating nodes, and the chain's operating
    point fails unless their clock and output are pinned low while it is solved.
    """
    l_side = L_TANK / 2
    c_tank = 1 / ((2 * np.pi * F_VCO) ** 2 * l_side)
    r_tank = Q_TANK * 2 * np.pi * F_VCO * l_side
    drive = tank_peak / r_tank
    return f"""
Vvcc      vcc   0  {{vcc}}
Vvdd      vdd   0  {{vdd}}
xbias     vdd ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd 0 bias
xl_cp     ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xl_aac    ib_aac ib_aac 0 0 sg13_lv_nmos w=2u l=1u

Ltp       vcc  tp  {l_side:.4e}
Ltn       vcc  tn  {l_side:.4e}
Rtp       vcc  tp  {r_tank:.4f}
Rtn       vcc  tn  {r_tank:.4f}
Ctp       tp   0   {c_tank:.4e}
Ctn       tn   0   {c_tank:.4e}
Itp       tp   0   dc 0 sin(0 {drive:.4e} {F_VCO:.6e} 0 0 0)
Itn       tn   0   dc 0 sin(0 {drive:.4e} {F_VCO:.6e} 0 0 180)

xdivq     tp tn ip in qp qn vb_cml vcc 0 divq
xobufi    ip in oip oin vb_cml vcc 0 obuf
xobufq    qp qn oqp oqn vb_cml vcc 0 obuf
Coip      oip 0 {SERIALIZER:.3e}
Coin      oin 0 {SERIALIZER:.3e}
Coqp      oqp 0 {SERIALIZER:.3e}
Coqn      oqn 0 {SERIALIZER:.3e}
Cwoip     oip 0 {OUTPUT_WIRE:.3e}
Cwoin     oin 0 {OUTPUT_WIRE:.3e}
Cwoqp     oqp 0 {OUTPUT_WIRE:.3e}
Cwoqn     oqn 0 {OUTPUT_WIRE:.3e}
xdiv8     ip in d4p d4n vb_cml vcc 0 div2
xdiv4     d4p d4n d2p d2n vb_cml vcc 0 div2
xc2c      d2p d2n f2g vb_cml vcc vdd 0 cml2cmos
xfbdiv    f2g fb vdd 0 tspc4
xcountdiv fb fbclk vdd 0 tspc4
Cfb       fb 0 {PFD_INPUT:.3e}
.ic v(f2g)=0 v(fb)=0
"""


def chain_run(tank_peak):
    """Transient of the chain at the drive that a short probe run shows to give the tank's peak.

    The swing into the divider's load falls short of the unloaded estimate by
    about 7 %, so a probe of 1.25 ns sets the drive, and the full run must then
    meet the peak within 5 %.
    """
    step = 1 / (F_VCO * STEPS / 2)

    def swing(result, start):
        t = result["time"]
        settled = t >= start
        wave = result["v(tp)"][settled] - result["v(tn)"][settled]
        return (np.max(wave) - np.min(wave)) / 4

    probe = spice.run("jitter_chain_probe", chain_circuit(tank_peak)
                      + f".tran {step:.4e} {PROBE_STOP:.4e} 0 {step:.4e}\n",
                      save=["v(tp)", "v(tn)"], options=CHAIN_OPTIONS)
    drive = tank_peak * tank_peak / swing(probe, PROBE_START)
    circuit = chain_circuit(drive)
    result = spice.run("jitter_chain", f"{circuit}\n.tran {step:.4e} {CHAIN_STOP:.4e} 0 {step:.4e}\n",
                       options=CHAIN_OPTIONS)
    peak = swing(result, CHAIN_START)
    if abs(peak / tank_peak - 1) > DRIVE_ERROR:
        raise spice.SpiceError(f"jitter_chain: the tank swings {peak:.3f} V a side against "
                               f"the oscillator's {tank_peak:.3f} V")
    return circuit, result, peak


def chain_delay(result, start) -> float:
    """Tank-to-fb delay of the feedback chain, the sum of its stage latencies."""
    half = spice.corner().vdd / 2
    t = result["time"]

    def pair(node):
        return result[f"v({node}p)"] - result[f"v({node}n)"]

    tank = result["v(tp)"] - result["v(tn)"]
    f2g, c2, fb = (result[f"v({node})"] for node in ("f2g", "xfbdiv.c2", "fb"))
    try:
        stages = [measure.latency(t, (tank, 0.0), (pair("i"), 0.0), start=start),
                  measure.latency(t, (pair("i"), 0.0), (pair("d4"), 0.0), start=start),
                  measure.latency(t, (pair("d4"), 0.0), (pair("d2"), 0.0), start=start),
                  measure.latency(t, (pair("d2"), 0.0), (f2g, half), source_rising=False,
                                  target_rising=(True,), start=start),
                  measure.latency(t, (f2g, half), (c2, half), source_rising=True, start=start),
                  measure.latency(t, (c2, half), (fb, half), source_rising=True,
                                  target_rising=(True,), start=start)]
    except ValueError as error:
        raise spice.SpiceError(f"jitter_chain: a stage can't be timed ({error})") from None
    return float(sum(stages))


def chain_edges(tank_peak):
    """Added rms jitter of each divider stage at one output edge, and the chain's delay."""
    corner = spice.corner()
    circuit, result, peak = chain_run(tank_peak)
    t = result["time"]
    plain = strip_analysis(circuit)
    skip = driven_nodes(plain)
    sigma = {}
    for stage, (plus, minus, level, rate) in CHAIN_STAGES.items():
        wave = result[f"v({plus})"] - (result[f"v({minus})"] if minus else 0.0)
        threshold = level * corner.vdd if minus is None else 0.0
        edges = measure.crossings(t, wave, threshold, rising=True, start=CHAIN_START)
        if edges.size < 2 or abs(np.mean(np.diff(edges)) * rate - 1) > 0.05:
            raise spice.SpiceError(f"jitter_chain: {stage} does not run at {rate / 1e9:g} GHz "
                                   f"after {CHAIN_START * 1e9:.1f} ns")
        edge = edges[-1]
        slope = float(np.interp(edge, t[1:], np.diff(wave) / np.diff(t)))
        values = node_values(result.vectors, edge)
        output = f"v({plus},{minus})" if minus else f"v({plus})"
        body = "\n".join([plain, "Vnoise_in nin 0 dc 0 ac 1", "Rnoise_in nin 0 1 noisy=0",
                          holds(values, skip),
                          f".noise {output} Vnoise_in {noise_sweep(1e8, 1e11, 10)}"])
        noisy = spice.run(f"jitter_edge_{stage}", body, save=["noise1.all"])
        white, flicker = split_noise(noise_leaves(noisy), [f"x{stage}"])

        # Noise slower than one output cycle is left out. The held state of a
        # switching latch has a quasi-static gain there that the edge never sees.
        f = noisy["frequency"]
        fast = f >= rate
        sigma[stage] = noise.edge_jitter((white + flicker)[fast], f[fast], slope)
    return sigma, dict(delay=chain_delay(result, CHAIN_START), peak=peak,
                       vb_cml=float(np.mean(result["v(vb_cml)"][t >= CHAIN_START])))


# ============================================================================
# Closed loop
# ============================================================================

def integrate(level, carrier):
    return measure.integrated_jitter(OFFSETS, noise.to_dbc(level), F_LOW, F_HIGH, carrier)


def write_sources(path, parts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc" for name in parts])
        for i, offset in enumerate(OFFSETS):
            writer.writerow([f"{offset:.6g}"] + [f"{noise.to_dbc(parts[name][i]):.3f}"
                                                  for name in parts])


def oscillator_gain(trim):
    """Kvco in Hz/V at band 16 and vctrl 0.6 V, with the preset state and kick for the other runs.

    The Kvco run starts at rest as oscillator.kvco() does, so Kvco is the spur
    bench's figure. The mean of its states at the two control voltages seeds a
    short anchor run at 0.6 V, whose last three windows are extrapolated to the
    preset, as in the tuning bench. Started from the seed alone, the tail gate
    took its start-up step of about 13 mV and the amplitude fell 6 % over 3 ns.
    The Kvco and anchor runs see the fast loop of the trim search, and the
    preset returned starts the filtered loop that runs after it.
    """
    nodes = list(oscillator.preset_nodes())
    (low, high), result = oscillator.run(BAND, [VCTRL - KVCO_DELTA, VCTRL + KVCO_DELTA], trim,
                                         save=nodes)
    kvco = (high.frequency - low.frequency) / (2 * KVCO_DELTA)
    operating = {node: float(result[f"v({node})"][0])
                 for node in oscillator.CHARGE_NODES + oscillator.GATE_NODES if f"v({node})" in nodes}
    states = [oscillator.settled(result, *oscillator.window(k), nodes, step=False) for k in range(2)]
    seed = {node: (states[0][node] + states[1][node]) / 2 for node in states[0]}
    kick = (low.amplitude + high.amplitude) / 2 * oscillator.KICK_PER_VOLT

    (point,), anchor = oscillator.run(BAND, [VCTRL], trim, save=nodes, settle=ANCHOR_SETTLE,
                                      dwell=3 * ANCHOR_WINDOW, measure_time=ANCHOR_WINDOW,
                                      preset=seed, kick=kick, name="jitter_anchor")
    ends = [ANCHOR_SETTLE + k * ANCHOR_WINDOW for k in range(4)]
    windows = [oscillator.settled(anchor, a, b, nodes, operating) for a, b in zip(ends, ends[1:])]
    preset = {node: oscillator.extrapolated([w[node] for w in windows]) for node in windows[0]}
    far = [node for node, value in preset.items() if abs(value - seed[node]) > ANCHOR_SPAN]
    if oscillator.strays(anchor, VCTRL, ends[-2], ends[-1], VCTRL_STRAY):
        far.append("vctrl")
    if far:
        raise spice.SpiceError(f"jitter_anchor: {', '.join(far)} left the seed state")

    # the kicked and held runs see the loop as it runs after start-up
    plain = [oscillator.settled(anchor, a, b, nodes, operating, step=False)
             for a, b in zip(ends, ends[1:])]
    means = {node: oscillator.extrapolated([w[node] for w in plain])
             for node in oscillator.STEP_NODES if node in plain[0]}
    return kvco, oscillator.after_start(preset, means), point.amplitude * oscillator.KICK_PER_VOLT


def bench_cpu() -> float:
    """CPU seconds of this process and every ngspice run it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    corner = spice.corner()
    trim, _ = oscillator.startup(BAND, VCTRL, corner_=corner)
    kvco, preset, kick = oscillator_gain(trim)
    circuit = oscillator_circuit(preset, kick, trim)
    mechanisms, state = oscillator_noise(circuit, trim)
    vco_level = sum(mechanisms.values())
    sources = loop_sources()
    edges, chain = chain_edges(state["amplitude"] / 2)
    delay = chain["delay"] + sources["pfd_delay"]
    loop = noise.Loop(icp=sources["icp"], r1=sources["r1"], c1=sources["c1"], c2=sources["c2"],
                      kvco=kvco, divide=DIVIDE, delay=delay, branch_r=sources["branch_r"],
                      branch_c=sources["branch_c"])

    # phase noise at the 8 GHz outputs, by source
    halve = 0.25
    to_output = loop.oscillator_transfer(OFFSETS)
    to_control = loop.control_transfer(OFFSETS)
    from_feedback = loop.feedback_transfer(OFFSETS)
    feedback = np.sqrt(sum(edges[stage] ** 2 for stage in FEEDBACK))
    divider = {
        "divq":  noise.phase_noise_of(to_output, 2 * noise.jitter_floor(edges["divq"], F_OUT)),
        "chain": halve * noise.phase_noise_of(from_feedback, 2 * noise.jitter_floor(feedback, F_REF)),
        "obuf":  np.full(OFFSETS.size, noise.jitter_floor(edges["obufi"], F_OUT)),
    }
    parts = {
        "tail":     halve * np.abs(to_output) ** 2 * mechanisms["tail"],
        "tank":     halve * np.abs(to_output) ** 2 * mechanisms["tank"],
        "pump":     halve * noise.phase_noise_of(to_control, sources["pump"]),
        "filter":   halve * noise.phase_noise_of(to_control, sources["filter"]),
        "varactor": halve * noise.phase_noise_of(to_control, sources["varactor"]),
        "divider":  sum(divider.values()),
    }
    total = sum(parts.values())
    write_sources(corner.folder / "jitter_sources.csv", dict(parts, total=total))

    f_osc = 1 / state["period"]
    at_fom = float(noise.to_dbc(noise.level_at(OFFSETS, vco_level, FOM_OFFSET)))
    figures = {
        "rms_ps":                 integrate(total, F_OUT) * 1e12,
        "trim":                   trim,
        "inband_pn_dbc":          float(noise.to_dbc(noise.level_at(OFFSETS, total, INBAND))),
        "vco_pn_1mhz_dbc":        at_fom,
        "vco_fom_dbc":            noise.figure_of_merit(at_fom, f_osc, FOM_OFFSET, state["power"]),
        "vco_power_mw":           state["power"] * 1e3,
        "vco_f_ghz":              f_osc / 1e9,
        "vco_tail_pn_1mhz_dbc":   float(noise.to_dbc(noise.level_at(OFFSETS, mechanisms["tail"], FOM_OFFSET))),
        "vco_tank_pn_1mhz_dbc":   float(noise.to_dbc(noise.level_at(OFFSETS, mechanisms["tank"], FOM_OFFSET))),
    }
    for name, level in parts.items():
        figures[f"part_{name}_ps"] = integrate(level, F_OUT) * 1e12
    for name, level in divider.items():
        figures[f"part_{name}_ps"] = integrate(level, F_OUT) * 1e12
    figures.update({
        "icp_ua":                 sources["icp"] * 1e6,
        "icp_up_ua":              sources["up"] * 1e6,
        "icp_down_ua":            sources["down"] * 1e6,
        "loop_delay_ps":          delay * 1e12,
        "chain_delay_ps":         chain["delay"] * 1e12,
        "pfd_delay_ps":           sources["pfd_delay"] * 1e12,
        "filter_r1_kohm":         sources["r1"] / 1e3,
        "filter_c1_pf":           sources["c1"] * 1e12,
        "filter_c2_pf":           sources["c2"] * 1e12,
        "filter_fit_pct":         100 * sources["fit_error"],
        "pump_branch_kohm":       sources["branch_r"] / 1e3,
        "pump_branch_ff":         sources["branch_c"] * 1e15,
        "kvco_mhz_per_v":         kvco / 1e6,
        "loop_bw_mhz":            loop.bandwidth() / 1e6,
        "loop_pm_deg":            loop.phase_margin(),
        "pump_on_pct":            100 * sources["on_time"],
        "isf_rms":                state["isf"].rms,
        "isf_mean":               state["isf"].mean,
        "isf_linearity_pct":      100 * state["linearity"],
        "amplitude_drift_pct":    100 * state["drift"],
        "flicker_corner_khz":     state["corner"] / 1e3,
        "tail_pushing_mhz_per_v": state["pushing"] / 1e6,
        "detector_gain":          state["detector_gain"],
        "aac_loop_gain_db":       state["aac_gain_db"],
        "aac_unity_mhz":          state["aac_bandwidth"] / 1e6,
        "aac_phase_margin_deg":   state["aac_margin"],
        "tank_amplitude_v":       state["amplitude"],
        "chain_peak_v":           chain["peak"],
        "chain_vb_cml_v":         chain["vb_cml"],
    })
    for stage, sigma in edges.items():
        figures[f"edge_{stage}_fs"] = sigma * 1e15
    print(f"jitter: tail gate {state['nodes']['gate']}, detector {state['nodes']['detector']}")
    print("jitter: every jitter.* figure is an estimate from impulse-sensitivity runs and "
          ".noise at held operating points, not a noisy transient")
    figures["bench_cpu_s"] = bench_cpu()
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
