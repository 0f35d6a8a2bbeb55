# ----------------------------------------------------------------------------
# test_reset.py  Icarus reset test of the control logic
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[2]
RTL   = ROOT / "rtl"
BENCH = Path(__file__).resolve().parent / "reset_tb.sv"


def run_reset_bench(folder, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed, so the reset test cannot run")
    image = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(BENCH),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert {"checks", "unknown", "wrong"} <= figures.keys(), result.stdout
    return {name: int(value) for name, value in figures.items()}, result.stdout


def test_no_unknown_output_through_reset(tmp_path):
    sources = sorted(RTL.glob("*.sv"))
    assert sources, f"no SystemVerilog in {RTL}"
    figures, log = run_reset_bench(tmp_path, sources)
    assert figures["checks"] > 100000, log
    assert figures["unknown"] == 0, log
    assert figures["wrong"] == 0, log


# each flop with its file and its reset line, which is removed or made a hold
UNRESET = {
    "lock_held": ("dolac_logic.sv", "            lock_held      <= 1'b0;\n", ""),
    "stopped":   ("dolac_watchdog.sv", "            stopped   <= 1'b0;\n", ""),
    "ref_lost":  ("dolac_regs.sv", "            ref_lost <= 1'b0;\n",
                  "            ref_lost <= ref_lost;\n"),
}


@pytest.mark.parametrize("flop", UNRESET)
def test_reset_bench_sees_an_unreset_flop(tmp_path, flop):
    """A flop left out of its reset branch must show as unknown."""
    name, line, replacement = UNRESET[flop]
    sources = []
    for source in sorted(RTL.glob("*.sv")):
        text = source.read_text()
        if source.name == name:
            assert line in text
            text = text.replace(line, replacement, 1)
        copy = tmp_path / source.name
        copy.write_text(text)
        sources.append(copy)
    figures, _ = run_reset_bench(tmp_path, sources)
    assert figures["unknown"] > 0
