#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divchain.py  maximum frequency, delay and headroom of the feedback divider
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dolac import measure, spice  # noqa: E402

F_NOMINAL    = 16e9
SINE_PEAK    = 0.3          # V peak per side, open circuit
L_SIDE       = 0.175e-9     # half of the 0.35 nH differential coil
Q_TANK       = 10
SERIALIZER   = 60e-15       # serializer clock input, per side
PFD_INPUT    = 4e-15        # fb gates of the pfd
RATIO        = 32

POINTS       = 50           # time steps a period of the input
SETTLE       = 1.5e-9
OUTPUT_EDGES = 3

COARSE_STEP  = 2e9
COARSE_LIMIT = 40e9
FLOOR        = 8e9
RESOLUTION   = 0.1e9
MAX_RUNS     = 40

NODESET = """
.nodeset v(ip)={vcc-0.1} v(in)={vcc-0.1} v(qp)={vcc-0.1} v(qn)={vcc-0.1}
.nodeset v(ap)={vcc-0.1} v(an)={vcc-0.1} v(bp)={vcc-0.1} v(bn)={vcc-0.1}
"""

CML = {"xdivq": "divq", "xdiv2a": "div2", "xdiv2b": "div2",
       "xobuf_i": "obuf", "xobuf_q": "obuf"}
CMOS = {"xconv": "cml2cmos", "xfbdiv": "tspc4"}
TRACE = ["cp", "cn", "ip", "in", "ap", "an", "bp", "bn", "ck", "xfbdiv.c2", "fb"]


# ============================================================================
# Netlist devices
# ============================================================================

def subcircuits(text):
    """Ports and four-terminal kit devices of each subcircuit in a netlist."""
    cells, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.split(r"[;$]", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                           "devices": []}
        elif head == ".ends":
            name = None
        elif name and head.startswith("x") and len(words) > 5:
            model = words[5].lower()
            if model in ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos"):
                cells[name]["devices"].append((model, [w.lower() for w in words[1:5]]))
    return cells


def bench_net(instance, ports, cell, node):
    if node in cell["ports"]:
        return ports[cell["ports"].index(node)]
    return f"{instance}.{node}"


# ============================================================================
# Deck
# ============================================================================

def deck(frequency, stop, nodeset):
    r_source = Q_TANK * 2 * np.pi * F_NOMINAL * L_SIDE
    step = 1 / (POINTS * frequency)
    return f"""
* Supplies and vb_cml reference
vcc_cml   vcc_cml   0  {{vcc}}
vdd_conv  vdd_conv  0  {{vdd}}
vdd_div   vdd_div   0  {{vdd}}
vdd_load  vdd_load  0  {{vdd}}
iref      vcc_cml   vb_cml  100u
xref      vb_cml vb_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* Tank drive, its loss resistance as the source impedance
vsp       sp  0  dc {{vcc}} sin({{vcc}} {SINE_PEAK} {frequency} 0 0 0)
vsn       sn  0  dc {{vcc}} sin({{vcc}} {SINE_PEAK} {frequency} 0 0 180)
rsp       sp  cp  {r_source:.1f}
rsn       sn  cn  {r_source:.1f}

* Divider chain
xdivq     cp cn ip in qp qn vb_cml vcc_cml 0 divq
xobuf_i   ip in oip oin vb_cml vcc_cml 0 obuf
xobuf_q   qp qn oqp oqn vb_cml vcc_cml 0 obuf
xdiv2a    ip in ap an vb_cml vcc_cml 0 div2
xdiv2b    ap an bp bn vb_cml vcc_cml 0 div2
xconv     bp bn ck vb_cml vcc_cml vdd_conv 0 cml2cmos
xfbdiv    ck fb vdd_div 0 tspc4

* Loads: serializer inputs, pfd and the logic clock divider
coip      oip 0 {SERIALIZER}
coin      oin 0 {SERIALIZER}
coqp      oqp 0 {SERIALIZER}
coqn      oqn 0 {SERIALIZER}
cpfd      fb  0 {PFD_INPUT}
xcountdiv fb fbclk vdd_load 0 tspc4
{NODESET if nodeset else ""}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
"""


def ports_of(body):
    ports = {}
    for line in body.splitlines():
        words = line.split()
        if words and (words[0] in CML or words[0] in CMOS):
            ports[words[0]] = [w.lower() for w in words[1:-1]]
    return ports


def stop_time(frequency):
    return SETTLE + (OUTPUT_EDGES + 0.5) * RATIO / frequency


# ============================================================================
# Division check
# ============================================================================

def division(result, frequency, vdd):
    """Input cycles counted between successive output edges after the settling time."""
    t = result["time"]
    clock = measure.crossings(t, result["v(cp)"] - result["v(cn)"], 0.0, True, SETTLE)
    edges = measure.crossings(t, result["v(fb)"], vdd / 2, True, SETTLE)
    if clock.size < RATIO:
        raise spice.SpiceError(f"{clock.size} input cycles at {frequency / 1e9:.2f} GHz, "
                               "the source did not reach the divider")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(edges, edges[1:])]


def divides(result, frequency, vdd):
    """Every output period lasts 32 input periods, within half an input period."""
    division(result, frequency, vdd)
    t = result["time"]
    edges = measure.crossings(t, result["v(fb)"], vdd / 2, True, SETTLE)
    cycles = np.diff(edges) * frequency

    # The chain delay still drifts by a few picoseconds a period while its biases
    # settle, so cycle counts between edges can read 31 and 33 on a correct chain.
    return cycles.size >= OUTPUT_EDGES - 1 and bool(np.all(np.abs(cycles - RATIO) < 0.5))


# ============================================================================
# Figures at 16 GHz
# ============================================================================

def duty_pct(t, x, level, start):
    rising = measure.crossings(t, x, level, True, start)
    falling = measure.crossings(t, x, level, False, start)
    if rising.size < 3:
        raise spice.SpiceError("too few converter edges for a duty cycle")
    falling = falling[falling > rising[0]]
    cycles = min(rising.size - 1, falling.size)
    high = falling[:cycles] - rising[:cycles]
    period = np.diff(rising[:cycles + 1])
    if np.any(high <= 0) or np.any(high >= period):
        raise spice.SpiceError("converter edges out of order")
    return float(100 * np.mean(high / period))


def stress(result, cells, ports):
    """R6 headroom of the CML stages and the largest LV MOS terminal pair of each block group."""
    t = result["time"]
    keep = t >= SETTLE
    v = lambda node: np.zeros(np.count_nonzero(keep)) if node == "0" else result[f"v({node})"][keep]
    vce, vbc, clock_vds, tail_vds = [], [], [], []
    terminal = {"cml": [0.0], "cml2cmos": [0.0], "tspc4": [0.0]}
    for instance, cell_name in {**CML, **CMOS}.items():
        cell = cells[cell_name]
        group = "cml" if instance in CML else cell_name
        for model, nodes in cell["devices"]:
            nets = [bench_net(instance, ports[instance], cell, n) for n in nodes]
            volts = [v(n) for n in nets]
            if model == "npn13g2":
                vce.append(np.min(volts[0] - volts[2]))
                vbc.append(np.max(volts[1] - volts[0]))
                continue
            terminal[group] += [np.max(np.abs(volts[i] - volts[j]))
                                for i in range(4) for j in range(i + 1, 4)]
            if group == "cml" and model == "sg13_lv_nmos":
                if nets[1] == "vb_cml":
                    tail_vds.append(np.min(volts[0] - volts[2]))
                elif nets[0] != nets[1]:
                    clock_vds.append(np.min(volts[0] - volts[2]))
    if not (vce and clock_vds and tail_vds) or min(len(x) for x in terminal.values()) < 2:
        raise spice.SpiceError("devices missing from the netlist of the chain")
    return {"hbt_vce_min_v":           min(vce),
            "hbt_vbc_max_v":           max(vbc),
            "clock_vds_min_v":         min(clock_vds),
            "tail_vds_min_v":          min(tail_vds),
            "cml_mos_max_v":           max(terminal["cml"]),
            "cml2cmos_mos_max_v":      max(terminal["cml2cmos"]),
            "tspc4_mos_max_v":         max(terminal["tspc4"])}


def nominal_figures(result, corner):
    t = result["time"]
    half = corner.vdd / 2
    diff = lambda p, n: result[f"v({p})"] - result[f"v({n})"]
    tank, i_out, a_out, b_out = diff("cp", "cn"), diff("ip", "in"), diff("ap", "an"), diff("bp", "bn")
    ck, c2, fb = result["v(ck)"], result["v(xfbdiv.c2)"], result["v(fb)"]

    # Stage delays
    # A static CML latch that still divides has a clock-to-output delay under half a
    # clock period, so each CML stage is timed from the latest crossing of either sign.
    stages = [measure.latency(t, (tank, 0.0), (i_out, 0.0), start=SETTLE),
              measure.latency(t, (i_out, 0.0), (a_out, 0.0), start=SETTLE),
              measure.latency(t, (a_out, 0.0), (b_out, 0.0), start=SETTLE),
              measure.latency(t, (b_out, 0.0), (ck, half), source_rising=False,
                              target_rising=(True,), start=SETTLE),
              measure.latency(t, (ck, half), (c2, half), source_rising=True, start=SETTLE),
              measure.latency(t, (c2, half), (fb, half), source_rising=True,
                              target_rising=(True,), start=SETTLE)]

    keep = t >= SETTLE
    span = t[keep][-1] - t[keep][0]
    current = lambda source: -np.trapezoid(result[f"i({source})"][keep], t[keep]) / span
    peak = result["v(cp)"][keep]
    return {"delay_ps":          sum(stages) * 1e12,
            "cml_delay_ps":      sum(stages[:3]) * 1e12,
            "conv_delay_ps":     stages[3] * 1e12,
            "tspc4_delay_ps":    sum(stages[4:]) * 1e12,
            "duty_pct":          duty_pct(t, ck, half, SETTLE),
            "cml2cmos_ua":       current("vdd_conv") * 1e6,
            "cml2cmos_mw":       current("vdd_conv") * corner.vdd * 1e3,
            "tspc4_ua":          current("vdd_div") * 1e6,
            "tspc4_mw":          current("vdd_div") * corner.vdd * 1e3,
            "clock_peak_v":      float(np.max(peak) - np.mean(peak))}


# ============================================================================
# Search
# ============================================================================

class Search:
    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.log = []

    def passes(self, frequency, save):
        if self.runs >= MAX_RUNS:
            raise spice.SpiceError(f"fmax search took over {MAX_RUNS} runs")
        self.runs += 1
        name = f"divchain_{frequency / 1e6:.0f}mhz"

        # From zero, the first Newton step of the operating point can send an HBT
        # self-heating node to NaN, and which start avoids it changes with corner. A
        # failed plain start is retried with every CML output near its level.
        try:
            result = spice.run(name, deck(frequency, stop_time(frequency), False), save=save)
        except spice.SpiceError as error:
            if "operating point" not in str(error):
                raise
            result = spice.run(name, deck(frequency, stop_time(frequency), True), save=save)
        ok = divides(result, frequency, self.corner.vdd)
        self.log.append((frequency, ok))
        return ok, result

    def fmax(self, nominal_passes):
        """Coarse steps away from 16 GHz to the first change, then halving between pass and fail."""
        quick = ["v(cp)", "v(cn)", "v(fb)"]
        low, high = (F_NOMINAL, None) if nominal_passes else (None, F_NOMINAL)
        if nominal_passes:
            frequency = F_NOMINAL + COARSE_STEP
            while high is None and frequency <= COARSE_LIMIT:
                if self.passes(frequency, quick)[0]:
                    low = frequency
                else:
                    high = frequency
                frequency += COARSE_STEP
            if high is None:
                raise spice.SpiceError(f"chain still divides at {COARSE_LIMIT / 1e9:.0f} GHz, "
                                       "fmax lies above the search")
        else:
            frequency = F_NOMINAL - COARSE_STEP
            while low is None and frequency >= FLOOR:
                if self.passes(frequency, quick)[0]:
                    low = frequency
                else:
                    high = frequency
                frequency -= COARSE_STEP
            if low is None:
                raise spice.SpiceError(f"the chain divides by {RATIO} nowhere from "
                                       f"{FLOOR / 1e9:.0f} to 16 GHz")

        while high - low > RESOLUTION:
            middle = 0.5 * (low + high)
            if self.passes(middle, quick)[0]:
                low = middle
            else:
                high = middle
        return low


def main():
    corner = spice.corner()
    cells = subcircuits(corner.netlist.read_text())
    missing = set(CML.values()) | set(CMOS.values())
    missing -= set(cells)
    if missing:
        raise spice.SpiceError("netlist lacks " + ", ".join(sorted(missing)))

    ports = ports_of(deck(F_NOMINAL, stop_time(F_NOMINAL), False))
    nodes = set(TRACE)
    for instance, cell_name in {**CML, **CMOS}.items():
        cell = cells[cell_name]
        for _, device_nodes in cell["devices"]:
            nodes.update(bench_net(instance, ports[instance], cell, n) for n in device_nodes)
    nodes.discard("0")
    save = sorted(f"v({n})" for n in nodes) + ["i(vdd_conv)", "i(vdd_div)"]

    # Nominal frequency
    search = Search(corner)
    ok, result = search.passes(F_NOMINAL, save)
    figures = {}
    figures.update(stress(result, cells, ports))
    if ok:
        figures.update(nominal_figures(result, corner))
    else:
        counts = division(result, F_NOMINAL, corner.vdd)
        print(f"note: no division by {RATIO} at 16 GHz, input cycles between output edges {counts}")

    # Maximum frequency
    figures["fmax_ghz"] = search.fmax(ok) / 1e9
    figures["search_runs"] = search.runs
    print("fmax search: " + ", ".join(f"{f / 1e9:.2f} GHz {'pass' if passed else 'fail'}"
                                      for f, passed in search.log))
    spice.report(figures)
    if not ok:
        raise spice.SpiceError("no division by 32 at 16 GHz, so its figures are missing")


if __name__ == "__main__":
    main()
