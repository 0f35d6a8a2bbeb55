# ----------------------------------------------------------------------------
# test_aac.py  run counts of the amplitude loop's trim search
# ----------------------------------------------------------------------------

import math

import pytest

from benchload import load_bench

aac = load_bench("aac")


def state(code, amplitude=0.32, low=0, high=0, moved=0.0, end=0.78, above=0):
    return {"code": code, "amplitude": amplitude, "amp_lo": low, "amp_hi": high,
            "amp_set": above, "vtail_moved": moved, "vtail_end": end}


class FakeLoop:
    """Answers operate() from a table of codes, and logs every code it is asked for."""

    def __init__(self, table):
        self.table, self.log = table, []

    def operate(self, code, temp, preset, retune=True, corner_=None, suffix=""):
        self.log.append((code, preset, suffix))
        return self.table[code]


@pytest.fixture
def loop(monkeypatch):
    def make(table):
        fake = FakeLoop(table)
        monkeypatch.setattr(aac, "operate", fake.operate)
        return fake
    return make


# ============================================================================
# Search path
# ============================================================================

def table(target, moved=0.0):
    """States of every code for a tank whose amplitude falls 15 mV a code, amp_set above target."""
    return {code: state(code, amplitude=0.44 - 0.015 * code, end=0.70 + code / 100,
                        above=int(0.44 - 0.015 * code > target), moved=moved)
            for code in range(16)}


def codes(visited):
    return [s["code"] for s in visited]


def test_target_above_the_start_steps_down_to_its_code(loop):
    fake = loop(table(0.36))
    visited = aac.search(27, 0.83)
    assert codes(visited) == [8, 4, 6, 5, 5]
    assert [preset for _, preset, _ in fake.log] == pytest.approx([0.83, 0.78, 0.74, 0.76])
    assert aac.missed(visited[-1]) == 0


def test_target_below_the_start_steps_up_to_its_code(loop):
    loop(table(0.26))
    visited = aac.search(27, 0.83)
    assert codes(visited) == [8, 12, 10, 11, 11]
    assert visited[-1]["amp_set"] == 1 and visited[-1]["amplitude"] > 0.26


def test_every_code_is_reached(loop):
    for kept in range(16):
        loop(table(0.44 - 0.015 * kept - 0.005))
        assert codes(aac.search(27, 0.83))[-1] == kept


def test_code_zero_gets_its_own_window_and_misses_a_high_target(loop):
    fake = loop(table(0.50))
    visited = aac.search(27, 0.83)
    assert codes(visited) == [8, 4, 2, 1, 0, 0]
    assert [code for code, _, _ in fake.log] == [8, 4, 2, 1, 0]
    assert aac.missed(visited[-1]) == 1


def test_target_below_code_15_misses(loop):
    loop(table(0.10))
    visited = aac.search(27, 0.83)
    assert codes(visited) == [8, 12, 14, 15, 15]
    assert aac.missed(visited[-1]) == 1


def test_moving_kept_code_is_run_again_from_its_end(loop):
    fake = loop(table(0.36, moved=0.01))
    visited = aac.search(27, 0.83)
    assert fake.log[-1] == (5, pytest.approx(0.75), "_again")
    assert len(fake.log) == 5 and codes(visited)[-1] == 5


def test_stopped_tank_ends_the_search_where_it_stopped(loop):
    fake = loop({8: state(8, amplitude=0.0008, low=1, end=0.18)})
    visited = aac.search(27, 0.83)
    assert codes(visited) == [8]
    assert len(fake.log) == 1


def test_tank_that_stops_on_the_way_ends_there(loop):
    loop({8: state(8, low=1, end=0.70),
          4: state(4, amplitude=0.01, low=1, end=0.20)})
    visited = aac.search(125, 0.90)
    assert codes(visited) == [8, 4]


def test_amplitude_at_dead_or_garbled_counts_as_stopped():
    assert aac.stopped(state(8, amplitude=aac.DEAD))
    assert aac.stopped(state(8, amplitude=math.nan))
    assert not aac.stopped(state(8, amplitude=aac.DEAD * 1.01))
    with pytest.raises(KeyError):
        aac.stopped({"code": 8})


# ============================================================================
# Retune rule
# ============================================================================

@pytest.fixture
def points(monkeypatch):
    def make(first, again=None):
        log = []

        def run_point(corner, code, temp, preset, name):
            log.append((name, preset))
            return first if len(log) == 1 else again
        monkeypatch.setattr(aac, "run_point", run_point)
        return log
    return make


def test_moving_tank_is_run_again_from_its_end(points):
    log = points(state(8, moved=0.0035, end=0.7817), state(8, moved=0.0386))
    aac.operate(8, 27, 0.83, corner_=object())
    assert log == [("aac_t08_+27C", 0.83), ("aac_t08_+27C_again", 0.7817)]


def test_still_or_stopped_tank_is_not_run_again(points):
    log = points(state(8, moved=-aac.RETUNE))
    aac.operate(8, 27, 0.83, corner_=object())
    log_stopped = points(state(8, amplitude=0.02, moved=-0.13))
    aac.operate(8, -40, 0.83, corner_=object())
    assert len(log) == 1 and len(log_stopped) == 1
