# ----------------------------------------------------------------------------
# test_aac.py  run counts of the amplitude loop's trim search
# ----------------------------------------------------------------------------

import math

import pytest

from benchload import load_bench

aac = load_bench("aac")


def state(code, amplitude=0.32, low=0, high=0, moved=0.0, end=0.78):
    return {"code": code, "amplitude": amplitude, "amp_lo": low, "amp_hi": high,
            "vtail_moved": moved, "vtail_end": end}


class FakeLoop:
    """Answers operate() from a table of codes, and logs every code it is asked for."""

    def __init__(self, table):
        self.table, self.log = table, []

    def operate(self, code, temp, preset, retune=True, corner_=None):
        self.log.append((code, preset))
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

def test_regulating_tank_keeps_the_first_code(loop):
    fake = loop({8: state(8)})
    visited = aac.search(27, 0.83)
    assert [s["code"] for s in visited] == [8]
    assert fake.log == [(8, 0.83)]


def test_amp_hi_steps_up_and_amp_lo_steps_down(loop):
    fake = loop({8: state(8, high=1, end=0.95),
                 12: state(12, low=1, end=0.61),
                 10: state(10, end=0.77)})
    visited = aac.search(27, 0.83)
    assert [s["code"] for s in visited] == [8, 12, 10]
    assert [preset for _, preset in fake.log] == [0.83, 0.95, 0.61]


def test_stopped_tank_ends_the_search_where_it_stopped(loop):
    fake = loop({8: state(8, amplitude=0.0008, low=1, end=0.18)})
    visited = aac.search(27, 0.83)
    assert [s["code"] for s in visited] == [8]
    assert len(fake.log) == 1


def test_tank_that_stops_on_the_way_ends_there(loop):
    loop({8: state(8, low=1, end=0.70),
          4: state(4, amplitude=0.01, low=1, end=0.20)})
    visited = aac.search(125, 0.90)
    assert [s["code"] for s in visited] == [8, 4]


def test_live_tank_that_never_clears_walks_every_step(loop):
    fake = loop({code: state(code, low=1) for code in (8, 4, 2, 1)})
    visited = aac.search(-40, 0.83)
    assert [s["code"] for s in visited] == [8, 4, 2, 1]
    assert len(fake.log) == 4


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
