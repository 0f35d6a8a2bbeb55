# ----------------------------------------------------------------------------
# test_quad_start.py  known answers of the preset start and settling checks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dolac import measure, oscillator, spice

from benchload import load_bench

quad = load_bench("quad")


# ============================================================================
# Start value from the rise
# ============================================================================

def test_start_preset_takes_the_rise_off_the_rest_value():
    t = np.linspace(0, 1e-9, 1001)
    x = 1.0 + 0.02 * (t > 0.1e-9)
    assert measure.start_preset(t, x, (0.6e-9, 1.0e-9)) == pytest.approx(0.98)


def test_start_preset_follows_the_sign_of_the_rise():
    t = np.linspace(0, 1e-9, 1001)
    x = 1.0 - 0.05 * (t > 0.1e-9)
    assert measure.start_preset(t, x, (0.6e-9, 1.0e-9)) == pytest.approx(1.05)


@pytest.mark.parametrize("early", [(0.6e-9, 0.6e-9), (0.8e-9, 0.6e-9), (0.6e-9, 2e-9)])
def test_start_preset_refuses_an_empty_or_late_window(early):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.start_preset(t, np.ones_like(t), early)


def test_start_preset_refuses_a_garbled_trace():
    t = np.linspace(0, 1e-9, 101)
    x = np.ones_like(t)
    x[50] = np.nan
    with pytest.raises(ValueError):
        measure.start_preset(t, x, (0.2e-9, 0.8e-9))


# ============================================================================
# Secant step
# ============================================================================

def test_preset_step_solves_a_linear_node():
    # The mean reached is 0.75 of the start offset plus a 20 mV rise.
    reach = lambda p: 1.0 + 0.75 * (p - 1.0) + 0.02
    first = (1.0, reach(1.0))
    second = (0.98, reach(0.98))
    p = measure.preset_step(1.0, first, second)
    assert reach(p) == pytest.approx(1.0)
    assert p == pytest.approx(1.0 - 0.02 / 0.75)


def test_preset_step_does_not_depend_on_the_order_of_the_runs():
    reach = lambda p: 0.5 + 0.5 * p
    a, b = (0.9, reach(0.9)), (1.1, reach(1.1))
    assert measure.preset_step(1.2, a, b) == pytest.approx(measure.preset_step(1.2, b, a))
    assert measure.preset_step(1.2, a, b) == pytest.approx(1.4)


@pytest.mark.parametrize("second", [(1.0, 1.01), (0.98, 1.03), (0.98, 1.0201)])
def test_preset_step_refuses_a_node_that_does_not_follow(second):
    with pytest.raises(ValueError):
        measure.preset_step(1.0, (1.0, 1.02), second)


# ============================================================================
# Settled quadrature
# ============================================================================

def quadrature(lag_deg, drift_deg=0.0):
    t = np.arange(0, quad.STOP, 0.25e-12)
    f = quad.F_VCO / 2
    lag = np.deg2rad(lag_deg + drift_deg * (t >= 0.5 * (quad.START + quad.STOP)))
    return t, np.sin(2 * np.pi * f * t), np.sin(2 * np.pi * f * t - lag)


def test_phase_settled_reads_a_known_lag():
    t, i, q = quadrature(92.0)
    assert quad.phase_settled(t, i, q) == pytest.approx(-92.0, abs=0.01)


def test_phase_settled_sign_follows_the_order_of_i_and_q():
    t, i, q = quadrature(87.0)
    assert quad.phase_settled(t, i, q) == pytest.approx(-87.0, abs=0.01)
    assert quad.phase_settled(t, q, i) == pytest.approx(87.0, abs=0.01)


def test_phase_settled_fails_on_a_moving_phase():
    t, i, q = quadrature(90.0, drift_deg=0.5)
    with pytest.raises(spice.SpiceError, match="still moves"):
        quad.phase_settled(t, i, q)


# ============================================================================
# Short amplitude run
# ============================================================================

def fake_oscillator(monkeypatch, first_peak, second_peak):
    """A tank whose peak per side steps between the halves of the timed window."""
    settle, dwell, timed = 2.0e-9, 1.3e-9, 0.6e-9
    t = np.arange(0, settle + dwell, 1e-12)
    middle = settle + dwell - timed / 2
    peak = np.where(t < middle, first_peak, second_peak)
    tank = 2 * peak * np.sin(2 * np.pi * 16e9 * t)
    result = spice.Result("fake", vectors={"time": t, "v(tp)": tank / 2, "v(tn)": -tank / 2})
    calls = []

    def run(band, points, **kwargs):
        calls.append("short")
        return [oscillator.Point(points[0], 16e9, second_peak, 0.8)], result

    def measure_band(band, points, **kwargs):
        calls.append("full")
        return [oscillator.Point(points[0], 16e9, 0.3333, 0.8)]

    monkeypatch.setattr(oscillator, "run", run)
    monkeypatch.setattr(oscillator, "measure_band", measure_band)
    return (16, 0.6, settle, dwell, timed), calls


def test_settled_point_keeps_a_steady_short_run(monkeypatch, tmp_path):
    args, calls = fake_oscillator(monkeypatch, 0.300, 0.301)
    point = oscillator.settled_point(*args, 0.005, corner_=object())
    assert calls == ["short"]
    assert point.amplitude == pytest.approx(0.301)


@pytest.mark.parametrize("peaks", [(0.300, 0.310), (0.310, 0.300)])
def test_settled_point_makes_the_full_run_when_the_amplitude_moves(monkeypatch, peaks):
    args, calls = fake_oscillator(monkeypatch, *peaks)
    point = oscillator.settled_point(*args, 0.005, corner_=object())
    assert calls == ["short", "full"]
    assert point.amplitude == pytest.approx(0.3333)


# ============================================================================
# Divider counts
# ============================================================================

def divider_result(dummy_hz, with_dummy=True):
    t = np.arange(0, quad.STOP, 1e-12)
    wave = lambda f: np.sin(2 * np.pi * f * t + 0.3)
    vectors = {"time": t, "v(ap)": wave(4e9), "v(an)": -wave(4e9),
               "v(bp)": wave(2e9), "v(bn)": -wave(2e9)}
    if with_dummy:
        vectors.update({"v(xdivq.dop)": wave(dummy_hz), "v(xdivq.don)": -wave(dummy_hz)})
    return spice.Result("fake", vectors=vectors)


def test_divider_check_passes_dividing_stages():
    quad.divider_check(divider_result(4e9), 16e9, quad.START)


def test_divider_check_stops_a_free_running_dummy():
    with pytest.raises(quad.Unsettled, match="Q dummy"):
        quad.divider_check(divider_result(5.33e9), 16e9, quad.START)


def test_divider_check_notes_a_netlist_without_the_dummy(capsys):
    quad.divider_check(divider_result(4e9, with_dummy=False), 16e9, quad.START)
    assert "not checked" in capsys.readouterr().out


def test_preset_step_keeps_a_start_within_its_resolution():
    # A 1.7 mV step with settling noise on the means would read a gain of 2.2.
    first, second = (1.0000, 1.0020), (0.9983, 1.0057)
    with pytest.raises(ValueError):
        measure.preset_step(1.0, first, second)
    assert measure.preset_step(1.0, first, second, resolution=2e-3) == 0.9983
    assert measure.preset_step(1.0, first, (0.9970, 0.9995), resolution=2e-3) == pytest.approx(
        measure.preset_step(1.0, first, (0.9970, 0.9995)))
