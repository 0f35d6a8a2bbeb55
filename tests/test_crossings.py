# ----------------------------------------------------------------------------
# test_crossings.py  known answers of the crossing configuration
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from dolac import crossings

ROOT = Path(__file__).resolve().parent.parent

LOCKED = """kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vcc = 1.5}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

# --- Rows ---

[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 50
max = 60.5

[[spec]]
name = "quadrature"
figure = "quad.err_deg"
max = 2
corners = ["slow"]
samples = 20
"""

CONFIG = """include = "signoff/dolac.limits.toml"

[[bench]]
name = "bench"
command = "true"

# ============================================================================
# Faults
# ============================================================================

[[fault]]
name = "broken"
patch = "tests/faults/broken.patch"
fails = "spec:gain"
"""


def corner(name, process, vdd, temp, res, cap, hbt, vcc):
    table = {"name": name, "process": process, "vdd": vdd, "temp": temp, "params": {"vcc": vcc}}
    table.update({key: value for key, value in (("res", res), ("cap", cap), ("hbt", hbt)) if value})
    return table


def specs_without_corners(data):
    return [{key: value for key, value in row.items() if key != "corners"} for row in data["spec"]]


# ============================================================================
# Limits
# ============================================================================

def test_corners_are_the_five_crossings():
    data = tomllib.loads(crossings.limits_text(LOCKED))
    assert data["corner"] == [corner(*crossing) for crossing in crossings.CROSSINGS]
    names = [table["name"] for table in data["corner"]]
    assert names == ["tt", "slow_cold", "fast_hot_low", "ss_bcs_passives", "ff_wcs_passives"]
    slow_cold = data["corner"][1]
    assert (slow_cold["process"], slow_cold["temp"], slow_cold["res"], slow_cold["hbt"]) == \
        ("ss", -40, "wcs", "wcs")
    ss_bcs = data["corner"][3]
    assert (ss_bcs["res"], ss_bcs["cap"], ss_bcs["hbt"], ss_bcs["temp"]) == ("bcs", "bcs", "wcs", 125)


def test_limits_of_every_row_unchanged():
    locked = tomllib.loads(LOCKED)
    data = tomllib.loads(crossings.limits_text(LOCKED))
    assert specs_without_corners(data) == specs_without_corners(locked)
    assert data["spec"][0]["min"] == 50 and data["spec"][0]["max"] == 60.5
    assert "corners" not in data["spec"][0]
    assert data["spec"][1]["corners"] == ["tt"]
    assert data["kind"] == "models"


def test_project_limits_unchanged():
    locked_text = (ROOT / "signoff" / "dolac.limits.toml").read_text()
    locked = tomllib.loads(locked_text)
    data = tomllib.loads(crossings.limits_text(locked_text))
    assert len(data["corner"]) == 5
    assert specs_without_corners(data) == specs_without_corners(locked)
    for old, new in zip(locked["spec"], data["spec"]):
        expected = ["tt"] if "corners" in old else None
        assert new.get("corners") == expected, old["name"]
    assert {key: value for key, value in data.items() if key not in ("corner", "spec")} == \
        {key: value for key, value in locked.items() if key not in ("corner", "spec")}


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="nowhere"):
        crossings.limits_text(LOCKED.replace('["slow"]', '["nowhere"]'))


def test_limits_without_corners_fail():
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        crossings.limits_text('kind = "models"\n')


# ============================================================================
# Configuration
# ============================================================================

def test_config_points_at_crossings_and_drops_faults():
    text = crossings.config_text(CONFIG, "build/crossings/dolac.limits.toml")
    data = tomllib.loads(text)
    assert data["include"] == "build/crossings/dolac.limits.toml"
    assert "fault" not in data
    assert data["bench"] == [{"name": "bench", "command": "true"}]
    assert "Faults" not in text


def test_config_without_include_fails():
    with pytest.raises(ValueError, match="include"):
        crossings.config_text('[[bench]]\nname = "x"\n', "out.toml")


def test_write(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dolac.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "dolac.limits.toml").write_text(LOCKED)
    config, limits = crossings.write(tmp_path, tmp_path / "build" / "crossings")
    assert tomllib.loads(config.read_text())["include"] == "build/crossings/dolac.limits.toml"
    assert len(tomllib.loads(limits.read_text())["corner"]) == 5
