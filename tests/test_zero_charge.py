# ----------------------------------------------------------------------------
# test_zero_charge.py  zero-charge skew of the detector runs
# ----------------------------------------------------------------------------
import pytest

from benchload import load_bench
from dolac import spice

pll = load_bench("pll")


@pytest.mark.parametrize("points", [[(-5e-12, -0.2e-15), (5e-12, 0.8e-15)],
                                    [(5e-12, 0.8e-15), (-5e-12, -0.2e-15)]])
def test_line_through_two_runs_in_either_order(points):
    skew, gain = pll.zero_charge(points, "run")
    assert skew == pytest.approx(-3e-12, rel=1e-9)
    assert gain == pytest.approx(100e-6, rel=1e-9)


def test_charge_falling_with_lag_fails():
    with pytest.raises(spice.SpiceError, match="does not rise"):
        pll.zero_charge([(-5e-12, 0.2e-15), (5e-12, -0.8e-15)], "run")
