# ----------------------------------------------------------------------------
# test_jitter_loop.py  known answers of the amplitude loop's margin
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benchload import load_bench

jitter = load_bench("jitter")
F = jitter.OFFSETS


def two_poles(dc, first, second):
    """Loop gain with its negative sign, dc in V/V and two real poles in Hz."""
    return -dc / ((1 + 1j * F / first) * (1 + 1j * F / second))


def test_margin_of_one_pole_with_a_finite_gain():
    # |T| = 1 where f / fp = sqrt(dc^2 - 1), so the phase there is -86.3 deg
    margin = jitter.phase_margin(two_poles(15.5, 10e3, 1e12))
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(15.5**2 - 1))), abs=0.5)
    assert jitter.unity_crossing(two_poles(15.5, 10e3, 1e12)) == pytest.approx(155e3, rel=0.06)


def test_margin_of_two_poles_is_their_phase_at_unity():
    # dc 100, poles at 10 kHz and 1 MHz: unity near 0.79 MHz, margin near 52 deg
    gain = two_poles(100, 10e3, 1e6)
    unity = np.sqrt((np.sqrt(1 + 4 * 100**2 * (10e3 / 1e6) ** 2) - 1) / 2) * 1e6
    expected = 180 - np.degrees(np.arctan(unity / 10e3) + np.arctan(unity / 1e6))
    assert jitter.phase_margin(gain) == pytest.approx(expected, abs=1.0)
    assert 45 < jitter.phase_margin(gain) < 60


def test_margin_falls_as_the_second_pole_comes_in():
    wide = jitter.phase_margin(two_poles(15.5, 10e3, 10e6))
    narrow = jitter.phase_margin(two_poles(15.5, 10e3, 0.2e6))
    assert wide > 85 and narrow < 65
    assert jitter.phase_margin(two_poles(15.5, 0.2e6, 10e3)) == pytest.approx(narrow, abs=1e-6)


@pytest.mark.parametrize("gain", [
    -two_poles(15.5, 10e3, 1e6),                     # positive feedback
    np.full(F.size, -0.5 + 0j),                      # never above one
    np.full(F.size, -3.0 + 0j),                      # never below one
    two_poles(15.5, 10e3, 1e6)[:-1],                 # one offset short
    np.where(F > 1e6, np.nan, -2.0).astype(complex), # garbled
])
def test_margin_refuses_what_has_none(gain):
    with pytest.raises(ValueError):
        jitter.phase_margin(gain)
