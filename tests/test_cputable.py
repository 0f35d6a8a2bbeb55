# ----------------------------------------------------------------------------
# test_cputable.py  known answers of the CPU table
# ----------------------------------------------------------------------------

import pytest

from dolac import cputable


def write(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_sums_runs_of_a_corner(tmp_path):
    write(tmp_path, "tuning", "tt", "f_low_ghz = 14.6\ncpu_s = 120.0\n")
    write(tmp_path, "tuning", "slow", "cpu_s = 60\n")
    write(tmp_path, "spur", "slow_temp_-40", "cpu_s = 30\n")
    write(tmp_path, "spur", "slow_temp_125", "cpu_s = 90\n")
    table = cputable.collect(tmp_path)
    assert table["tuning"]["tt"] == 120.0
    assert table["tuning"]["slow"] == 60.0
    assert table["spur"]["slow"] == 120.0
    lines = cputable.render("dolac", table).splitlines()
    spur = next(line for line in lines if line.startswith("spur"))
    assert spur.split() == ["spur", "-", "2.0", "2.0"]
    assert lines[-1].split() == ["all", "5.0"]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cputable.collect(tmp_path / "nothing")
