# ----------------------------------------------------------------------------
# test_divchain_search.py  run counts and answers of the fmax searches
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from dolac import spice

from benchload import load_bench

divchain = load_bench("divchain")


class FakeSearch:
    """Passes at and below a known fmax, and logs every run as the bench does."""

    def __init__(self, fmax, label="row"):
        self.fmax, self.label, self.log = fmax, label, []

    def passes(self, frequency):
        ok = frequency <= self.fmax
        self.log.append((frequency, ok))
        return ok


# ============================================================================
# Halving from the top
# ============================================================================

def test_halving_lands_within_its_resolution_below_the_answer():
    search = FakeSearch(28.9e9)
    found = divchain.fmax_halving(search)
    assert found == pytest.approx(28.75e9)
    assert len(search.log) == 1 + divchain.ROW_HALVINGS
    assert all(ok == (f <= 28.9e9) for f, ok in search.log)


def test_halving_near_the_bottom():
    search = FakeSearch(18.6e9)
    found = divchain.fmax_halving(search)
    assert 18.6e9 - 0.375e9 < found <= 18.6e9


def test_halving_stops_at_a_passing_top():
    search = FakeSearch(45e9)
    assert divchain.fmax_halving(search) == divchain.TOP
    assert search.log == [(divchain.TOP, True)]


def test_halving_fails_when_the_bottom_fails():
    search = FakeSearch(10e9)
    with pytest.raises(spice.SpiceError, match="nowhere"):
        divchain.fmax_halving(search)
    assert search.log[-1] == (divchain.BOTTOM, False)


# ============================================================================
# Search from a corner's start
# ============================================================================

GRID = (divchain.TOP - divchain.BOTTOM) / 2 ** divchain.ROW_HALVINGS


def test_start_at_the_answer_takes_two_runs():
    search = FakeSearch(31.4e9)
    assert divchain.fmax_from(search, 31.375e9) == 31.375e9
    assert search.log == [(31.375e9, True), (31.75e9, False)]


def test_start_one_step_high_takes_two_runs():
    search = FakeSearch(31.0e9)
    assert divchain.fmax_from(search, 31.375e9) == 31.0e9
    assert search.log == [(31.375e9, False), (31.0e9, True)]


def test_start_below_the_answer_steps_up_by_doubling_and_halves_back():
    search = FakeSearch(33.0e9)
    assert divchain.fmax_from(search, 31.375e9) == 32.875e9
    assert [f for f, _ in search.log] == [31.375e9, 31.75e9, 32.125e9, 32.875e9, 34.375e9,
                                          33.625e9, 33.25e9]


def test_start_above_the_answer_steps_down_by_doubling_and_halves_back():
    search = FakeSearch(29.0e9)
    assert divchain.fmax_from(search, 31.375e9) == 28.75e9
    assert [f for f, _ in search.log] == [31.375e9, 31.0e9, 30.625e9, 29.875e9, 28.375e9,
                                          29.125e9, 28.75e9]


@pytest.mark.parametrize("start", [10e9, 16e9, 20.875e9, 27.1e9, 31.375e9, 40e9, 45e9])
def test_any_start_gives_the_answer_of_the_halving(start):
    for fmax in np.arange(16.05e9, 41e9, 0.1e9):
        halved, started = FakeSearch(fmax), FakeSearch(fmax)
        answer = divchain.fmax_from(started, start)
        assert answer == divchain.fmax_halving(halved)

        # a pass one grid step below a fail, or the top
        runs = dict(started.log)
        assert runs[answer]
        assert answer == divchain.TOP or not runs[answer + GRID]


def test_start_at_a_passing_top_takes_one_run(capsys):
    search = FakeSearch(45e9)
    assert divchain.fmax_from(search, 40e9) == divchain.TOP
    assert search.log == [(divchain.TOP, True)]
    assert "its top" in capsys.readouterr().out


def test_start_below_a_passing_top_climbs_to_it():
    search = FakeSearch(45e9)
    assert divchain.fmax_from(search, 38.5e9) == divchain.TOP
    assert search.log[-1] == (divchain.TOP, True)
    assert len(search.log) == 4


def test_start_fails_when_the_bottom_fails():
    search = FakeSearch(10e9)
    with pytest.raises(spice.SpiceError, match="nowhere"):
        divchain.fmax_from(search, 20.875e9)
    assert search.log[-1] == (divchain.BOTTOM, False)
    assert all(not ok for _, ok in search.log)


def test_corner_starts_lie_on_the_grid():
    for start in divchain.ROW_START.values():
        index = (start - divchain.BOTTOM) / GRID
        assert index == int(index)
        assert divchain.BOTTOM <= start <= divchain.TOP


def named(name):
    return spice.Corner(name=name, process="", vdd=1.2, vcc=1.5, temp=27, seed="",
                        header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))


@pytest.mark.parametrize("name, fmax, first, stale", [("tt", 24.9e9, 25.0e9, True),
                                                      ("tt", 25.1e9, 25.0e9, False),
                                                      ("slow", 25.1e9, 18.625e9, True),
                                                      ("nokit", 25.1e9, 40e9, False)])
def test_row_search_starts_at_its_corner_or_the_top(monkeypatch, capsys, name, fmax, first, stale):
    monkeypatch.setattr(divchain, "start_values", lambda corner_: {})
    monkeypatch.setattr(divchain, "Search",
                        lambda label, peak_of, corner_, start: FakeSearch(fmax, label))
    (row_fmax, row_log), (low_fmax, _) = divchain.searches(named(name))
    assert row_log[0][0] == first
    assert row_fmax == divchain.fmax_halving(FakeSearch(fmax))
    assert low_fmax == row_fmax
    assert ("ROW_START" in capsys.readouterr().out) == stale


@pytest.mark.parametrize("name", ["tt", "fast", "slow", "nokit"])
def test_window_search_stops_at_the_top(monkeypatch, name):
    monkeypatch.setattr(divchain, "start_values", lambda corner_: {})
    monkeypatch.setattr(divchain, "ROW_START", {})
    monkeypatch.setattr(divchain, "Search",
                        lambda label, peak_of, corner_, start: FakeSearch(45e9, label))
    (row_fmax, _), (low_fmax, low_log) = divchain.searches(named(name))
    assert row_fmax == low_fmax == divchain.TOP
    assert low_log == [(divchain.TOP, True)]


@pytest.mark.parametrize("name, runs, stale", [("tt", 2, False), ("slow", 3, True),
                                               ("fast", 2, True)])
def test_window_start_saves_the_walk_up(monkeypatch, capsys, name, runs, stale):
    # row passes to 25.0 GHz, window to 25.6 GHz
    monkeypatch.setattr(divchain, "start_values", lambda corner_: {})
    monkeypatch.setattr(divchain, "ROW_START", {name: 25.0e9})
    monkeypatch.setattr(divchain, "Search",
                        lambda label, peak_of, corner_, start:
                        FakeSearch(25.1e9 if label == "row" else 25.6e9, label))
    (row_fmax, _), (low_fmax, low_log) = divchain.searches(named(name))
    assert row_fmax == 25.0e9
    assert low_fmax == 25.5e9
    assert len(low_log) == runs
    assert ("WINDOW_ABOVE" in capsys.readouterr().out) == stale


# ============================================================================
# Search near a guess
# ============================================================================

def test_near_walks_up_from_a_passing_guess():
    search = FakeSearch(29.3e9, "low")
    assert divchain.fmax_near(search, 28.75e9) == pytest.approx(29.25e9)
    assert [f for f, _ in search.log] == pytest.approx([28.75e9, 29.25e9, 29.75e9])


def test_near_steps_down_from_a_failing_guess():
    search = FakeSearch(39.7e9, "low")
    assert divchain.fmax_near(search, 40e9) == pytest.approx(39.5e9)
    assert [f for f, _ in search.log] == pytest.approx([40e9, 39.5e9])


def test_near_halves_back_after_doubling_steps():
    search = FakeSearch(16.6e9, "low")
    found = divchain.fmax_near(search, 18.6e9)
    assert [f for f, _ in search.log][:4] == pytest.approx([18.6e9, 18.1e9, 17.1e9, 16e9])
    assert 16.6e9 - divchain.LOW_STEP < found <= 16.6e9
    assert len(search.log) <= divchain.LOW_RUNS


def test_near_reports_a_lower_bound_after_its_runs(capsys):
    search = FakeSearch(39e9, "low")
    found = divchain.fmax_near(search, 30e9)
    assert found == pytest.approx(30e9 + (divchain.LOW_RUNS - 1) * divchain.LOW_STEP)
    assert "lower bound" in capsys.readouterr().out


def test_near_fails_when_nothing_passes():
    with pytest.raises(spice.SpiceError, match="nowhere"):
        divchain.fmax_near(FakeSearch(1e9, "low"), 20e9)


# ============================================================================
# Drives
# ============================================================================

def test_window_drive_meets_the_row_drive_near_18_ghz():
    ratio = divchain.window_peak(18e9) / divchain.row_peak(18e9)
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert divchain.window_peak(28e9) > divchain.row_peak(28e9)


# ============================================================================
# Count over the last output periods
# ============================================================================

def test_a_late_start_still_divides():
    assert divchain.divides([89.0, 32.25, 32.1])
    assert divchain.divides([32.0, 32.0, 32.4])


def test_a_wrong_last_period_fails_in_either_place():
    assert not divchain.divides([32.0, 32.0, 33.0])
    assert not divchain.divides([32.0, 33.0, 32.0])
    assert not divchain.divides([32.0, 16.0, 32.0])


def test_too_few_periods_fail():
    assert not divchain.divides([32.0])
    assert not divchain.divides([])


# ============================================================================
# Start values
# ============================================================================

VDD = 1.2
END = 3.9e-9


def preset_run(fb_low_late=True):
    """Clock at 2 GHz, low in the second half of each period, and fb at 0.5 GHz."""
    t = np.linspace(0, END, 7801)
    ck = np.where((t % 0.5e-9) < 0.25e-9, VDD, 0.0)
    fb = np.where((t % 2e-9) < 1e-9, VDD, 0.0)
    if not fb_low_late:
        fb = np.where(t > 2.5e-9, VDD, fb)
    vectors = {"time": t, "v(ck)": ck, "v(fb)": fb}
    for node in divchain.LEVELS:
        vectors[f"v({node})"] = np.where(t < 2.5e-9, 1.0, 0.5)
    for node in divchain.STATES:
        vectors[f"v({node})"] = t * 1e9
    return spice.Result(name="divchain_preset", vectors=vectors)


@pytest.fixture
def corner():
    return spice.Corner(name="tt", process="", vdd=VDD, vcc=1.5, temp=27, seed="",
                        header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path("."))


def test_start_values_average_the_levels_and_take_a_clock_low_state(monkeypatch, corner):
    monkeypatch.setattr(divchain, "simulate", lambda *args, **kwargs: preset_run())
    values = divchain.start_values(corner)
    assert values["xconv.h"] == pytest.approx(0.5, abs=1e-3)
    assert not any(node.endswith(".rail") for node in values)

    # the last low clock with fb low that rises again runs from 3.25 to 3.5 ns
    assert values["xfbdiv.c2"] == pytest.approx(3.375, abs=0.01)


def test_start_values_fail_without_a_state_to_copy(monkeypatch, corner):
    monkeypatch.setattr(divchain, "simulate", lambda *args, **kwargs: preset_run(False))
    with pytest.raises(spice.SpiceError, match="clock-low"):
        divchain.start_values(corner)


@pytest.mark.parametrize("period", [1e-9, 0.25e-9])
def test_start_values_fail_when_the_clock_runs_off_its_share(monkeypatch, corner, period):
    result = preset_run()
    t = result["time"]
    result.vectors["v(ck)"] = np.where((t % period) < period / 2, VDD, 0.0)
    monkeypatch.setattr(divchain, "simulate", lambda *args, **kwargs: result)
    with pytest.raises(divchain.Undivided, match="does not divide by 8"):
        divchain.start_values(corner)


def test_start_values_fail_on_a_stopped_clock(monkeypatch, corner):
    result = preset_run()
    result.vectors["v(ck)"] = np.zeros_like(result["time"])
    monkeypatch.setattr(divchain, "simulate", lambda *args, **kwargs: result)
    with pytest.raises(divchain.Undivided, match="0 rising edges"):
        divchain.start_values(corner)


def test_searches_start_from_the_operating_point_when_the_preset_does_not_divide(monkeypatch, capsys):
    def undivided(corner_):
        raise divchain.Undivided("the converter clock makes 1 rising edges")

    starts = []

    def search(label, peak_of, corner_, start):
        starts.append(start)
        return FakeSearch(25.1e9, label)

    monkeypatch.setattr(divchain, "start_values", undivided)
    monkeypatch.setattr(divchain, "Search", search)
    (row_fmax, _), _ = divchain.searches(named("tt"))
    assert starts == [None, None]
    assert row_fmax == divchain.fmax_halving(FakeSearch(25.1e9))
    assert "operating point" in capsys.readouterr().out


def test_other_preset_failures_still_stop_the_searches(monkeypatch):
    def stuck(corner_):
        raise spice.SpiceError("no clock-low phase with fb low in the preset run")

    monkeypatch.setattr(divchain, "start_values", stuck)
    with pytest.raises(spice.SpiceError, match="clock-low"):
        divchain.searches(named("tt"))
    assert divchain.searches_or_error(named("tt")).startswith("fmax searches: no clock-low")
