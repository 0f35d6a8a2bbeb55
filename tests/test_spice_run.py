# ----------------------------------------------------------------------------
# test_spice_run.py  solver choice, saved vectors and retry of spice.run
# ----------------------------------------------------------------------------
import os
import shutil
import stat
import sys
from pathlib import Path

import pytest

from dolac import spice

RC = """v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 100f
"""

# Stands in for ngspice: fails as the deck's marker asks, else runs the real one.
FAKE = """#!{python}
import os, sys
deck = open(sys.argv[-1]).read()
options = [line for line in deck.splitlines() if line.startswith(".options")][0]
if "klu" in options and "* fail op" in deck:
    print("Error: The operating point could not be simulated successfully.")
    sys.exit(1)
if "klu" in options and "* fail late" in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    sys.exit(1)
os.execv({real!r}, [{real!r}] + sys.argv[1:])
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    real = shutil.which("ngspice")
    if real is None:
        pytest.fail("ngspice is not on PATH")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable, real=real))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner(name="tt", process="tt", vdd=1.2, vcc=1.5, temp=27, seed="",
                        header=header, netlist=netlist, folder=tmp_path / "run")


def deck(corner, name):
    return (corner.folder / f"{name}.cir").read_text()


def test_transient_runs_with_klu_and_keeps_only_its_vectors(corner):
    result = spice.run("plain", RC + ".tran 10p 1n\n", save=["v(out)"], corner_=corner, klu=True)
    text = deck(corner, "plain")
    assert "klu" in text.split(".options", 1)[1].splitlines()[0]
    assert ".save v(out)" in text
    assert set(result.vectors) == {"time", "v(out)"}
    assert result["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** -10, abs=0.01)


def test_operating_point_failure_with_klu_runs_again_without(corner, capsys):
    result = spice.run("retry", "* fail op\n" + RC + ".tran 10p 1n\n", save=["v(out)"],
                       corner_=corner, klu=True)
    assert "klu" not in deck(corner, "retry").split(".options", 1)[1].splitlines()[0]
    assert "no operating point with KLU" in capsys.readouterr().err
    assert result["v(out)"].size > 10
    assert "retry" in spice.CPU.runs


def test_late_failure_with_klu_is_not_retried(corner):
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run("late", "* fail late\n" + RC + ".tran 10p 1n\n", save=["v(out)"],
                  corner_=corner, klu=True)
    assert "klu" in deck(corner, "late")


def test_transient_keeps_the_default_solver_unless_asked(corner):
    spice.run("default", RC + ".tran 10p 1n\n", save=["v(out)"], corner_=corner)
    assert "klu" not in deck(corner, "default")


def test_dc_analysis_keeps_the_default_solver_and_saves_all(corner):
    result = spice.run("dc", RC + ".op\n", corner_=corner, klu=True)
    text = deck(corner, "dc")
    assert "klu" not in text
    assert ".save" not in text
    assert result["v(out)"][0] == pytest.approx(0.0, abs=1e-6)


def test_own_save_lines_are_left_alone(corner):
    spice.run("own", RC + ".save v(in)\n.tran 10p 1n\n", save=["v(in)"], corner_=corner)
    assert deck(corner, "own").count(".save") == 1


# ============================================================================
# Start-up file
# ============================================================================

def test_spiceinit_is_written_whole_and_left_alone_when_right(tmp_path):
    spice._spiceinit(tmp_path)
    target = tmp_path / ".spiceinit"
    text = target.read_text()
    assert text.startswith("set num_threads=1\n") and "osdi " in text
    before = target.stat().st_ino
    spice._spiceinit(tmp_path)
    assert target.stat().st_ino == before
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_replaces_a_truncated_file(tmp_path):
    target = tmp_path / ".spiceinit"
    target.write_text("set num_threads=1\n")
    spice._spiceinit(tmp_path)
    assert "osdi " in target.read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
