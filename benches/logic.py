#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  cocotb bench of the control logic on Icarus
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
RTL      = ROOT / "rtl"
BENCH    = ROOT / "tests" / "logic"
CASES    = ROOT / "tests" / "cases"
PENDING  = ROOT / "signoff" / "pending"
MODULE   = "bench"
TOPLEVEL = "dolac_logic"
CORNERS  = ("tt", "slow", "fast")
WORKERS  = 4

# The root goes last so that PYTHONPATH, when set, comes first.
sys.path.append(str(ROOT))
sys.path.append(str(BENCH))


class BenchError(Exception):
    pass


# ============================================================================
# Cases
# ============================================================================

def declared_cases():
    """Names of the cocotb tests in the bench module, in file order."""
    text = (BENCH / f"{MODULE}.py").read_text()
    names = re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)", text, re.M)
    if not names:
        raise BenchError(f"no cocotb cases in {BENCH / MODULE}.py")
    return names


def read_results(path):
    """Each test case of a cocotb results file with its failure message, or None."""
    if not path.is_file():
        raise BenchError(f"no results file {path}: the simulation did not run")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {path}: {error}") from error
    results = {}
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None
        if failure is not None:
            message = (failure.get("message") or failure.text or "failed").strip()
        results[case.get("name")] = message
    return results


def listed_misses(path=PENDING):
    """Cases that signoff/pending lists as known misses, each with its reason.

    A row keyed logic_case_NAME lists case NAME. Such a case still runs and is
    printed, but does not count in failures.
    """
    if not path.is_file():
        raise BenchError(f"no pending list {path}")
    misses = {}
    for line in path.read_text().splitlines():
        if not line.startswith("logic_case_"):
            continue
        match = re.match(r"^logic_case_(\w+)\s+(\S.*\S)\s*$", line)
        if not match:
            raise BenchError(f"pending row without a case or a reason: {line!r}")
        misses[match.group(1)] = match.group(2)
    return misses


def check_fits():
    """Every corner's model fit must load before any case runs."""
    try:
        from dolac.model import Fit
    except ImportError as error:
        raise BenchError(f"the edge model cannot be imported: {error}") from error
    for corner in CORNERS:
        try:
            fit = Fit.load(CASES / f"model_{corner}.txt")
        except ValueError as error:
            raise BenchError(f"model fit of {corner}: {error}") from error
        if fit.corner != corner:
            raise BenchError(f"model_{corner}.txt holds the fit of corner {fit.corner}")


# ============================================================================
# Simulation
# ============================================================================

def build(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    try:
        get_runner("icarus").build(sources=sources, hdl_toplevel=TOPLEVEL,
                                   build_dir=folder / "sim_build", always=True,
                                   timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"the logic does not build, see {folder}/build.log: {error}") from error


def run_case(folder, name):
    """One case in its own simulator, so that the cases run in parallel workers."""
    from cocotb_tools.runner import get_runner

    cases = folder / "cases"
    cases.mkdir(exist_ok=True)
    results = cases / f"{name}.xml"
    runner = get_runner("icarus")
    try:
        # the runner keeps its sources from build(), which finds the image current and skips it
        runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel=TOPLEVEL,
                     build_dir=folder / "sim_build", always=False, timescale=("1ps", "1ps"),
                     log_file=cases / f"{name}.build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=BENCH, results_xml=str(results), timescale=("1ps", "1ps"),
                    log_file=cases / f"{name}.log", seed=1, test_filter=rf"\.{name}$")
    except SystemExit:
        pass
    except Exception as error:
        return name, f"simulation failed: {error}"
    return name, str(results)


def simulate(folder, names):
    """Results of every case, by name; a case whose simulation left no results fails the bench."""
    build(folder)
    results = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as executor:
        for name, outcome in executor.map(run_case, [folder] * len(names), names):
            path = Path(outcome)
            if not outcome.endswith(".xml"):
                raise BenchError(f"case {name}: {outcome}")
            found = read_results(path)
            if name not in found:
                raise BenchError(f"case {name} is not in its results file {path}")
            results[name] = found[name]
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        names = declared_cases()
        misses = listed_misses()
        unknown = sorted(set(misses) - set(names))
        if unknown:
            raise BenchError(f"pending lists cases the bench does not hold: {', '.join(unknown)}")
        check_fits()
        results = simulate(folder, names)
        missing = [name for name in names if name not in results]
        if missing:
            raise BenchError(f"cases that did not run: {', '.join(missing)}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    failures = 0
    for name in names:
        message = results[name]
        if name in misses and message is None:
            failures += 1
            print(f"case {name}: FAIL listed as a miss in signoff/pending but passes", file=sys.stderr)
        elif name in misses:
            print(f"case {name}: FAIL, listed miss ({misses[name]}): "
                  f"{message.splitlines()[0][:300]}", file=sys.stderr)
        elif message is None:
            print(f"case {name}: pass", file=sys.stderr)
        else:
            failures += 1
            print(f"case {name}: FAIL {message.splitlines()[0][:300]}", file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    print(f"listed_misses = {sum(results[name] is not None for name in misses)}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
