# ----------------------------------------------------------------------------
# test_cputable.py  known answers of the CPU table
# ----------------------------------------------------------------------------

import json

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


def test_fault_reruns_count_apart(tmp_path):
    write(tmp_path, "model", "tt", "cpu_s = 600\n")
    rerun = tmp_path / "faults" / "halved_pump_mirror" / "run"
    write(rerun, "gain", "tt", "cpu_s = 30\n")
    write(rerun, "gain", "fast", "cpu_s = 90\n")
    table = cputable.collect(tmp_path)
    assert table["model"]["tt"] == 600.0
    assert table["fault:halved_pump_mirror/gain"]["fast"] == 90.0
    assert table["fault:halved_pump_mirror/gain"]["tt"] == 30.0
    assert cputable.render("dolac", table).splitlines()[-1].split() == ["all", "12.0"]


def test_log_without_cpu_line_fails(tmp_path):
    write(tmp_path, "tuning", "tt", "f_low_ghz = 14.6\n")
    with pytest.raises(ValueError):
        cputable.collect(tmp_path)


def test_stage_times_from_report(tmp_path):
    report = {"checks": {"spec": {"status": "open", "seconds": 1800.0},
                         "faults": {"status": "pass", "seconds": 240.0}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    rows = cputable.stages(tmp_path)
    assert rows == [("spec", "open", 1800.0), ("faults", "pass", 240.0)]
    text = cputable.render_stages("dolac", rows)
    assert "30.0 min" in text and "4.0 min" in text


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        cputable.stages(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(ValueError):
        cputable.stages(tmp_path)
