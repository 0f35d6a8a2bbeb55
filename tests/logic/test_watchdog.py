# ----------------------------------------------------------------------------
# test_watchdog.py  lost reference timing of the fbclk watchdog
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[2]
WATCHDOG = ROOT / "rtl" / "dolac_watchdog.sv"
BENCH    = Path(__file__).resolve().parent / "watchdog_tb.sv"
FIGURES  = ("trials", "false_trips", "missed", "stuck", "seen", "worst_lock_periods",
            "worst_periods", "earliest_ns", "earliest_lock_ns")

# Icarus has no metastable sample, so the worst case is one fbclk period under
# the design bound of 10.
WORST_PERIODS = 9.0
CLK_PERIOD_NS = 8.0


def run_watchdog_bench(folder, text=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed, so the watchdog test cannot run")
    source = WATCHDOG
    if text is not None:
        source = folder / WATCHDOG.name
        source.write_text(text)
    image = folder / "watchdog_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "watchdog_tb", "-o", str(image), str(BENCH),
                    str(source)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = ([\d.]+)$", result.stdout, re.M))
    assert set(FIGURES) <= figures.keys(), result.stdout
    return {name: float(figures[name]) for name in FIGURES}, result.stdout


def with_limit(name, value):
    text = WATCHDOG.read_text()
    line = re.search(rf"localparam logic \[2:0\] {name} += 3'd(\d);", text)
    assert line, f"{name} not found in {WATCHDOG.name}"
    return text.replace(line.group(0), line.group(0).replace(f"3'd{line.group(1)}", f"3'd{value}"))


def test_stop_seen_in_time_at_every_frequency_and_phase(tmp_path):
    figures, log = run_watchdog_bench(tmp_path)
    assert figures["trials"] == 88, log
    assert figures["false_trips"] == 0, log
    assert figures["missed"] == 0, log
    assert figures["stuck"] == 0, log
    assert figures["seen"] == figures["trials"], log
    assert figures["worst_periods"] <= WORST_PERIODS, log
    assert figures["worst_lock_periods"] <= WORST_PERIODS, log
    assert figures["earliest_ns"] > CLK_PERIOD_NS, log


def test_short_limit_trips_with_clk_running(tmp_path):
    figures, _ = run_watchdog_bench(tmp_path, with_limit("QUIET_LIMIT", 4))
    assert figures["false_trips"] > 0


def test_long_limit_misses_the_bound(tmp_path):
    figures, _ = run_watchdog_bench(tmp_path, with_limit("QUIET_LIMIT", 7))
    assert figures["false_trips"] == 0
    assert figures["worst_periods"] > WORST_PERIODS
