# ----------------------------------------------------------------------------
# test_bench_results.py  result reading of the logic bench
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="start_tt_cold" classname="bench" file="bench.py" lineno="1" time="1.0"/>
    <testcase name="stuck_hold" classname="bench" file="bench.py" lineno="2" time="1.0">
      <failure message="lol not set with the hold stuck"/>
    </testcase>
    <testcase name="registers" classname="bench" file="bench.py" lineno="3" time="1.0">
      <error message="Simulator shut down"/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_passes_and_failures_are_told_apart(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    results = logic_bench.read_results(path)
    assert results == {"start_tt_cold": None,
                       "stuck_hold": "lol not set with the hold stuck",
                       "registers": "Simulator shut down"}


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(path)


def test_every_case_of_the_bench_is_declared():
    names = logic_bench.declared_cases()
    assert len(names) == len(set(names)) >= 10
    assert {"unreachable_below_band_0", "stuck_hold", "oscillator_after_timeout"} <= set(names)


def test_listed_misses_come_from_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\n"
                    "dolac:spec:quadrature   2.9 deg against 2.0\n"
                    "logic_case_stuck_hold   the held band sits 50 ppm from the target\n"
                    "logic_case_registers    a second miss\n")
    assert logic_bench.listed_misses(path) == {
        "stuck_hold": "the held band sits 50 ppm from the target",
        "registers": "a second miss"}


def test_a_listed_miss_needs_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("logic_case_stuck_hold\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.listed_misses(path)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.listed_misses(tmp_path / "pending")
