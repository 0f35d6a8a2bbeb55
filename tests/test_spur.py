# ----------------------------------------------------------------------------
# test_spur.py  known-answer tests of the spur bench's measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from dolac import measure, spice

from benchload import load_bench

spur = load_bench("spur")

PERIOD = 2e-9
VDD    = 1.2


# ============================================================================
# Synthetic pulses
# ============================================================================

def pulse(t, rise, fall, edge=40e-12):
    """Trapezoid pulses of one reference period, 0 to VDD, crossing VDD/2 at rise and fall."""
    phase = np.mod(t, PERIOD)
    up = np.clip((phase - rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((fall - phase) / edge + 0.5, 0.0, 1.0)
    return VDD * np.minimum(up, down)


def grid(step, stop=10 * PERIOD, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# ============================================================================
# Overlap of up and dn
# ============================================================================

@pytest.mark.parametrize("step", [1e-12, 10e-12])
def test_overlap_of_known_pulses(step):
    t = grid(step)
    up = pulse(t, 0.50e-9, 0.75e-9)
    dn = pulse(t, 0.55e-9, 0.80e-9)
    start = 5 * PERIOD
    both = measure.time_both_above(t, up, dn, VDD / 2, start=start)
    assert both / 5 == pytest.approx(200e-12, abs=0.3e-12)


def test_overlap_is_symmetric_and_picks_the_later_rise():
    t = grid(5e-12)
    early, late = pulse(t, 0.40e-9, 0.90e-9), pulse(t, 0.60e-9, 0.70e-9)
    forward = measure.time_both_above(t, early, late, VDD / 2)
    backward = measure.time_both_above(t, late, early, VDD / 2)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward / 10 == pytest.approx(100e-12, abs=0.5e-12)


def test_pulses_apart_have_no_overlap():
    t = grid(5e-12)
    assert measure.time_both_above(t, pulse(t, 0.2e-9, 0.4e-9), pulse(t, 0.6e-9, 0.8e-9),
                                   VDD / 2) == 0.0


def test_start_inside_a_pulse_counts_from_start():
    t = np.array([0.0, 1e-9, 2e-9])
    high = np.full(3, VDD)
    assert measure.time_both_above(t, high, high, VDD / 2, start=0.25e-9) == pytest.approx(1.75e-9)


def test_overlap_refuses_bad_input():
    t = grid(5e-12)
    up = pulse(t, 0.5e-9, 0.7e-9)
    with pytest.raises(ValueError):
        measure.time_both_above(t, up, up[:-1], VDD / 2)
    with pytest.raises(ValueError):
        measure.time_both_above(t, up, np.where(t > 1e-9, np.nan, up), VDD / 2)
    with pytest.raises(ValueError):
        measure.time_both_above(t[::-1], up, up, VDD / 2)
    with pytest.raises(ValueError):
        measure.time_both_above(t, up, up, VDD / 2, start=t[-1])
    with pytest.raises(ValueError):
        measure.time_both_above(t, up, up, float("nan"))


# ============================================================================
# Lock run and the bench's report
# ============================================================================


def test_lock_run_starts_with_the_pfd_reset(monkeypatch):
    bodies = []

    def run(name, body, **kwargs):
        bodies.append(body)
        raise spice.SpiceError("stop after the deck")

    monkeypatch.setattr(spur.spice, "run", run)
    with pytest.raises(spice.SpiceError, match="stop after"):
        spur.lock_ripple(40e-12, 30e-12)
    ic = [line for line in bodies[0].splitlines() if line.startswith(".ic")]
    assert ic == [".ic v(vctrl)=0.6 v(xlpf.mid)=0.6 v(up)=0 v(dn)=0"]


def test_failed_lock_run_still_prints_the_other_figures(monkeypatch, capsys):
    offset = {0.6: (30e-12, -1e-15, 200e-12)}
    later = {0.6: (40e-12, 1e-15, 210e-12)}
    results = [2e9, offset, later, ramp(490e-12), ramp(630e-12), {"hold_error_mv": 1.5}, 30e-12,
               {"mismatch_pct_020": 1.0}, {"cvctrl_ff_060": 50.0}]
    monkeypatch.setattr(spur.spice, "pool", lambda *args, **kwargs: results)

    def unsettled(skew, insertion):
        raise spice.SpiceError("lock: the run has not settled")

    monkeypatch.setattr(spur, "lock_ripple", unsettled)
    monkeypatch.setattr(spur.sys, "argv", ["spur.py"])
    with pytest.raises(spice.SpiceError, match="not settled"):
        spur.main()
    out = capsys.readouterr().out
    assert "overlap_ps = 205\n" in out
    assert "offset_ps_060 = 35\n" in out
    assert "hold_error_mv = 1.5\n" in out
    assert "window_ps = 500\n" in out
    assert "ref_dbc" not in out


# ============================================================================
# Phase window figures
# ============================================================================

def ramp(window, stop=1.2e-9):
    skews = np.arange(0.24e-9, stop, 40e-12)
    return skews, (skews > window).astype(int)


def test_window_figures_read_each_side():
    from benchload import load_bench
    spur = load_bench("spur")
    figures = spur.window_figures(ramp(490e-12), ramp(630e-12))
    assert figures["window_ps"] == pytest.approx(500, abs=1e-6)
    assert figures["window_early_ps"] == pytest.approx(620, abs=1e-6)
    assert figures["wide_late"] == 1
    figures = spur.window_figures(ramp(630e-12), ramp(490e-12))
    assert figures["window_ps"] == pytest.approx(620, abs=1e-6)
    assert figures["window_early_ps"] == pytest.approx(500, abs=1e-6)


@pytest.mark.parametrize("side", [0, 1])
def test_window_figures_low_at_1_ns_on_either_side(side):
    from benchload import load_bench
    spur = load_bench("spur")
    sides = [ramp(490e-12, stop=1.3e-9), ramp(490e-12, stop=1.3e-9)]
    sides[side] = ramp(1.05e-9, stop=1.3e-9)
    figures = spur.window_figures(*sides)
    assert figures["wide_late"] == 0


@pytest.mark.parametrize("side", [0, 1])
def test_window_figures_refuse_a_flickering_flag(side):
    from benchload import load_bench
    spur = load_bench("spur")
    sides = [ramp(490e-12), ramp(490e-12)]
    skews, wide = sides[side]
    wide = wide.copy()
    wide[np.argmax(skews >= 1e-9)] = 0
    sides[side] = (skews, wide)
    with pytest.raises(ValueError):
        spur.window_figures(*sides)


def test_window_figures_need_readings_past_1_ns():
    from benchload import load_bench
    spur = load_bench("spur")
    with pytest.raises(spur.spice.SpiceError):
        spur.window_figures(ramp(490e-12, stop=1.03e-9), ramp(490e-12))
