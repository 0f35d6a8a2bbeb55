# ----------------------------------------------------------------------------
# test_gain.py  known-answer tests of the gain bench's figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benchload import load_bench

gain = load_bench("gain")


def run(first, second, f_first, f_second, chord):
    return {"rows": [{"vctrl": first, "frequency": f_first},
                     {"vctrl": second, "frequency": f_second}],
            "chords": [((first + second) / 2, chord)]}


# ============================================================================
# Oscillator pair
# ============================================================================

def test_pair_gives_mean_slope_and_chord_in_either_order():
    rising = run(0.55, 0.65, 15.96e9, 16.04e9, 190e-15)
    falling = run(0.65, 0.55, 16.04e9, 15.96e9, 210e-15)
    for runs in ([rising, falling], [falling, rising]):
        frequency, kvco, capacitance = gain.oscillator_gain(runs)
        assert kvco == pytest.approx(800e6, rel=1e-9)
        assert capacitance == pytest.approx(200e-15, rel=1e-9)
        assert frequency == pytest.approx(16e9, rel=1e-9)


def test_pair_falling_in_frequency_fails():
    with pytest.raises(ValueError, match="does not rise"):
        gain.oscillator_gain([run(0.55, 0.65, 16.04e9, 15.96e9, 2e-13)] * 2)


def test_pair_with_a_missing_point_fails():
    broken = {"rows": [{"vctrl": 0.55, "frequency": 16e9}], "chords": []}
    with pytest.raises(ValueError, match="two points"):
        gain.oscillator_gain([broken, run(0.55, 0.65, 15.96e9, 16.04e9, 2e-13)])


def test_lone_run_fails():
    with pytest.raises(ValueError, match="rising and a falling"):
        gain.oscillator_gain([run(0.55, 0.65, 15.96e9, 16.04e9, 2e-13)])


# ============================================================================
# Pump and node tables
# ============================================================================

SWEEP = {"volts": [0.4, 0.6, 0.8], "temps": [-40.0, 125.0],
         "up": [[100e-6, 110e-6, 120e-6], [80e-6, 90e-6, 100e-6]],
         "down": [[60e-6, 70e-6, 80e-6], [40e-6, 50e-6, 60e-6]]}


def test_pump_interpolates_voltage_and_temperature():
    up, down = gain.pump_at(SWEEP, 0.7, 42.5)
    assert up == pytest.approx(105e-6, rel=1e-9)
    assert down == pytest.approx(65e-6, rel=1e-9)


def test_pump_outside_its_sweep_fails():
    with pytest.raises(ValueError, match="outside"):
        gain.pump_at(SWEEP, 1.0, 27)


def test_pump_table_of_the_wrong_shape_fails():
    with pytest.raises(ValueError, match="does not match"):
        gain.pump_at({**SWEEP, "up": [[1e-4, 1e-4]]}, 0.6, 27)


def test_node_rows_interpolate():
    rows = [(0.35, 100e-15, 400e3, 200e-15, 0.01), (0.85, 200e-15, 600e3, 300e-15, 0.02)]
    assert gain.node_at(rows, 0.6) == pytest.approx((150e-15, 500e3, 250e-15), rel=1e-9)


def test_node_rows_out_of_order_fail():
    rows = [(0.85, 1e-13, 4e5, 2e-13), (0.35, 1e-13, 4e5, 2e-13)]
    with pytest.raises(ValueError, match="rising"):
        gain.node_at(rows, 0.6)


# ============================================================================
# Loop at lock
# ============================================================================

def test_bandwidth_follows_icp_r1_kvco_over_n_and_halves_with_the_pump():
    # C1 large and C2, node and branch small: the loop crosses unity at
    # Icp R1 Kvco / (2 pi N) with a margin near 90 deg.
    node_rows = [(0.3, 1e-18, 1e6, 1e-18), (0.9, 1e-18, 1e6, 1e-18)]
    args = (0.6, 27.0, (16e9, 800e6, 1e-18), (100e-6, 100e-6), node_rows, (16e3, 1e-9, 1e-18), 0.0,
            (0.0, 0.0))
    figures = gain.lock_figures(*args)
    expected = 100e-6 * 16e3 * 800e6 / (2 * math.pi * 32)
    assert figures["bw_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90, abs=1)
    halved = gain.lock_figures(*args[:3], (50e-6, 50e-6), *args[4:])
    assert halved["bw_mhz"] == pytest.approx(expected / 2e6, rel=0.01)


def test_delay_takes_its_phase_from_the_margin():
    node_rows = [(0.3, 1e-18, 1e6, 1e-18), (0.9, 1e-18, 1e6, 1e-18)]
    base = (0.6, 27.0, (16e9, 800e6, 1e-18), (100e-6, 100e-6), node_rows, (16e3, 1e-9, 1e-18), 0.0)
    plain = gain.lock_figures(*base, (0.0, 0.0))
    late = gain.lock_figures(*base, (1e-9, 1e-9))
    lost = 360 * plain["bw_mhz"] * 1e6 * 2e-9
    assert plain["pm_deg"] - late["pm_deg"] == pytest.approx(lost, rel=0.02)
    assert np.isfinite(late["bw_mhz"])
