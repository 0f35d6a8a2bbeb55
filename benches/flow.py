#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  routed control logic: timing, power, DRC and LVS
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
DESIGN   = "dolac_logic"
PLATFORM = "ihp-sg13g2"
PERIOD_NS = 8.0

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIBERTY   = FLOW_HOME / "platforms" / PLATFORM / "lib"
LIBERTY_FILES = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ":  LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CELL_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
RUN_DRC  = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
RUN_LVS  = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"

# Switching activity of every input other than the clocks, in transitions a
# clk period, carried through the logic by OpenSTA.
INPUT_ACTIVITY = 0.1

MINUTES = {"flow": 25, "sta": 3, "drc": 15, "lvs": 10}


class FlowError(Exception):
    pass


# ============================================================================
# Report parsing
# ============================================================================

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", re.M)
WARNING_LINE = re.compile(r"^.*\b(?:WARNING|Warning)\b.*$", re.M)
DESIGN_LINE = re.compile(r"^(cells|cell_area_um2|area_um2) (\S+)\s*$", re.M)


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what}: '{text}' is not a number") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {text}, so no path is constrained")
    return value


def parse_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    found = {}
    for side, value in SLACK_LINE.findall(text):
        if side in found:
            raise FlowError(f"two worst {side} slacks in one report")
        found[side] = number(value, f"worst {side} slack")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in the report")
    return found["max"], found["min"]


def parse_power(text):
    """Total power in W from the Total row of report_power."""
    rows = POWER_LINE.findall(text)
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} Total rows in the power report, one expected")
    internal, switching, leakage, total = (number(v, "power") for v in rows[0])
    if min(internal, switching, leakage, total) < 0 or total <= 0:
        raise FlowError(f"power report reads {rows[0]}")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power parts {rows[0][:3]} do not add up to {rows[0][3]}")
    return total


def parse_design(text):
    """Cells other than fillers, their area and the die area in um2."""
    found = {}
    for name, value in DESIGN_LINE.findall(text):
        if name in found:
            raise FlowError(f"two {name} lines in the design report")
        found[name] = number(value, name)
    missing = {"cells", "cell_area_um2", "area_um2"} - set(found)
    if missing:
        raise FlowError(f"no {', '.join(sorted(missing))} in the design report")
    if found["cells"] < 1 or not 0 < found["cell_area_um2"] <= found["area_um2"]:
        raise FlowError(f"design report reads {found}")
    return int(found["cells"]), found["cell_area_um2"], found["area_um2"]


def count_markers(path):
    """DRC markers in a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no DRC report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"garbled DRC report {path}: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{path} is not a KLayout report database")
    return len(root.find("items").findall("item"))


def count_mismatches(path):
    """Circuits, nets, devices and pins that LVS left unmatched, from its database."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no LVS database {path}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise FlowError(f"garbled LVS database {path}: {error}") from error
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise FlowError(f"{path} holds no comparison")
    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    circuits = list(xref.each_circuit_pair())
    if not circuits:
        raise FlowError(f"{path} compares no circuits")
    mismatches = 0
    for pair in circuits:
        mismatches += pair.status() not in matched
        for items in (xref.each_net_pair(pair), xref.each_device_pair(pair), xref.each_pin_pair(pair),
                      xref.each_subcircuit_pair(pair)):
            mismatches += sum(item.status() not in matched for item in items)
    return mismatches


# ============================================================================
# Steps
# ============================================================================

def run(command, log, minutes, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT,
                                  env=env, cwd=cwd, timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{Path(command[0]).name} timed out after {minutes} min, see {log}") from error
    if done.returncode != 0:
        raise FlowError(f"{' '.join(str(part) for part in command[:2])} exited with {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the flow left no {path}")
    return path


def timing_script(results, corner, spef):
    lines = [
        f"read_liberty {LIBERTY_FILES[corner]}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {FLOW / 'dolac_logic.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        "set_timing_derate -early 0.95 -cell_delay",
        "set_timing_derate -late  1.05 -cell_delay",
        "set_timing_derate -early 0.95 -net_delay",
        "set_timing_derate -late  1.05 -net_delay",
    ]
    if corner == "typ":
        lines += [
            f"set_power_activity -input -activity {INPUT_ACTIVITY} -duty 0.5",
            "report_power -digits 6",
            "set block [ord::get_db_block]",
            "set micron [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]",
            "set cells 0",
            "set cell_area 0",
            "foreach inst [$block getInsts] {",
            "    set master [$inst getMaster]",
            "    if {[$master getType] eq \"CORE_SPACER\"} continue",
            "    incr cells",
            "    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]",
            "}",
            "set die [$block getDieArea]",
            "puts \"cells $cells\"",
            "puts \"cell_area_um2 [format %.1f $cell_area]\"",
            "puts \"area_um2 [format %.1f [expr {[$die dx] * [$die dy] / $micron / $micron}]]\"",
        ]
    else:
        lines += [
            "report_worst_slack -max -digits 4",
            "report_worst_slack -min -digits 4",
            "report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}",
            "report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}",
            "check_setup -verbose",
        ]
    return "\n".join(lines + ["exit", ""])


def sta(folder, results, corner, spef):
    """OpenROAD's timer at one Liberty corner; a warning voids the run."""
    script = folder / f"sta_{corner}.tcl"
    script.write_text(timing_script(results, corner, spef))
    log = folder / f"sta_{corner}.log"
    text = run(["openroad", "-no_init", "-no_splash", "-exit", script], log, MINUTES["sta"])
    check_warnings(text, log)
    return text


def check_warnings(text, log):
    """An SDC pattern that matches nothing or an unconstrained pin shows only as a warning."""
    warnings = WARNING_LINE.findall(text)
    if warnings:
        raise FlowError(f"{len(warnings)} warnings from the timer, the first: {warnings[0].strip()} (see {log})")


def write_netlist(folder, results):
    """The routed Verilog as CDL on the kit's cell netlists."""
    script = folder / "cdl.tcl"
    design_cdl = folder / f"{DESIGN}.cdl"
    script.write_text(f"read_db {results / '6_final.odb'}\n"
                      f"write_cdl -masters {CELL_CDL} {design_cdl}\nexit\n")
    run(["openroad", "-no_init", "-no_splash", "-exit", script], folder / "cdl.log", MINUTES["sta"])
    need(design_cdl)
    netlist = folder / f"{DESIGN}_lvs.cdl"
    netlist.write_text(need(CELL_CDL).read_text() + "\n" + design_cdl.read_text())
    return netlist


def drc(folder, gds):
    """Markers of the kit's full deck; run_drc.py exits with 1 on violations and on errors alike."""
    run_dir = folder / "drc"
    run_dir.mkdir(exist_ok=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, RUN_DRC, f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={run_dir}",
               "--run_mode=deep", f"--mp={len(os.sched_getaffinity(0))}"]
    log = folder / "drc.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT,
                                  cwd=folder, timeout=60 * MINUTES["drc"])
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"run_drc.py timed out after {MINUTES['drc']} min") from error
    check_drc_parts(run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"{len(reports)} full DRC reports in {run_dir}, one expected; see {log}")
    markers = count_markers(reports[0])
    if (done.returncode, markers > 0) not in ((0, False), (1, True)):
        raise FlowError(f"run_drc.py exited with {done.returncode} and left {markers} markers; see {log}")
    return markers


def check_drc_parts(run_dir):
    """Each part of the deck logs its end; a part that stopped leaves its markers out of the report."""
    parts = [path for path in sorted(Path(run_dir).glob("*.log")) if not path.name.startswith("drc_run_")]
    if not parts:
        raise FlowError(f"no DRC part logs in {run_dir}")
    unfinished = [path.name for path in parts if "completed in" not in path.read_text(errors="replace")]
    if unfinished:
        raise FlowError(f"DRC parts that did not finish: {', '.join(unfinished)}")


def lvs(folder, gds, netlist):
    run_dir = folder / "lvs"
    run_dir.mkdir(exist_ok=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    # run_lvs.py exits non-zero on a mismatch, which is a figure here, so only
    # a missing database counts as a failed run.
    command = [python, RUN_LVS, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={DESIGN}",
               f"--run_dir={run_dir}", "--run_mode=deep"]
    with open(folder / "lvs.log", "w") as out:
        try:
            subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT,
                           cwd=folder, timeout=60 * MINUTES["lvs"])
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"run_lvs.py timed out after {MINUTES['lvs']} min") from error
    databases = sorted(run_dir.glob("*.lvsdb"))
    if len(databases) != 1:
        raise FlowError(f"{len(databases)} LVS databases in {run_dir}, one expected; see {folder / 'lvs.log'}")
    return count_mismatches(databases[0])


# ============================================================================
# Bench
# ============================================================================

def measure(folder):
    work = folder / "orfs"
    run(["sh", FLOW / "run.sh", work], folder / "orfs.log", MINUTES["flow"])
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        need(results / name)
    spef = results / "6_final.spef"
    gds = need(work / f"{DESIGN}_filled.gds")

    figures = {}
    for corner in ("slow", "fast"):
        setup, hold = parse_slacks(sta(folder, results, corner, spef))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"] = min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"])
    figures["hold_slack_ns"] = min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"])

    typical = sta(folder, results, "typ", spef)
    figures["power_mw"] = parse_power(typical) * 1e3
    figures["cells"], figures["cell_area_um2"], figures["area_um2"] = parse_design(typical)

    figures["drc_errors"] = drc(folder, gds)
    figures["lvs_errors"] = lvs(folder, gds, write_netlist(folder, results))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock flow on the logic and check the routed block.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow bench: no run folder (SIGNOFF_DIR or --out)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = measure(folder)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# power at the typical Liberty, {1e3 / PERIOD_NS:.0f} MHz on clk and fbclk, "
          f"input activity {INPUT_ACTIVITY} a period, OpenSTA's propagation inside")
    for name in ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"drc_errors = {figures['drc_errors']}")
    print(f"lvs_errors = {figures['lvs_errors']}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
