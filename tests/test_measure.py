# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dolac import measure
from dolac.spice import SpiceError, read_raw

CASES = Path(__file__).resolve().parent / "cases"

F_VCO  = 16e9
F_OUT  = 8e9
F_REF  = 500e6
KVCO   = 550e6
SWEEP  = [-40.0, -20.0, 0.0, 27.0, 60.0, 100.0, 125.0]


# ============================================================================
# Synthetic waveforms
# ============================================================================

def awkward_grid(stop, mean_step, seed=7):
    """Time points with uneven steps between half and one and a half times the mean."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * stop / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def oscillator(freq, cycles=200, points_per_cycle=50, seed=7):
    t = awkward_grid(cycles / freq, 1 / (freq * points_per_cycle), seed)
    return t, np.sin(2 * np.pi * freq * t)


# ============================================================================
# Frequency
# ============================================================================

def test_frequency_on_an_uneven_grid():
    f = 16.037e9
    t = awkward_grid(6e-9, 1.3e-12)
    x = 0.9 + 0.3 * np.sin(2 * np.pi * f * t + 0.4)

    assert measure.frequency(t, x, level=0.9) == pytest.approx(f, rel=1e-6)


def test_frequency_after_start():
    t = awkward_grid(20e-9, 2e-12)
    early, late = 15.8e9, 16.2e9
    phase = np.where(t < 10e-9, early * t, early * 10e-9 + late * (t - 10e-9))
    x = np.sin(2 * np.pi * phase)

    assert measure.frequency(t, x, start=10e-9) == pytest.approx(late, rel=1e-5)
    assert measure.frequency(t, x) < late * (1 - 1e-3)


def test_falling_crossings_of_a_known_sine():
    f = 1e9
    t = awkward_grid(10e-9, 5e-12)
    edges = measure.crossings(t, np.sin(2 * np.pi * f * t), rising=False)

    assert edges.size == 10
    assert edges == pytest.approx(0.5e-9 + np.arange(10) * 1e-9, abs=1e-15)


# ============================================================================
# Drift over temperature
# ============================================================================

def measured_sweep(ppm_of):
    freqs = []
    for index, temp in enumerate(SWEEP):
        f = F_VCO * (1 + 1e-6 * ppm_of(temp))
        t, x = oscillator(f, seed=index)
        freqs.append(measure.frequency(t, x))
    return freqs


def test_drift_of_a_linear_oscillator():
    freqs = measured_sweep(lambda temp: 30.0 * (temp - 27.0))

    assert measure.drift_ppm_per_c(SWEEP, freqs) == pytest.approx(30.0, rel=0.01)


def test_drift_with_the_peak_inside_the_range():
    # the parabola peaks at 27 C, so the span is set by 27 C and 125 C, not by the two ends
    freqs = measured_sweep(lambda temp: -0.2 * (temp - 27.0) ** 2)
    expected = 0.2 * 98.0 ** 2 / 165.0

    assert measure.drift_ppm_per_c(SWEEP, freqs) == pytest.approx(expected, rel=0.01)


def test_drift_ignores_sweep_order():
    freqs = measured_sweep(lambda temp: 30.0 * (temp - 27.0))
    order = [3, 6, 0, 5, 1, 4, 2]

    shuffled = measure.drift_ppm_per_c([SWEEP[k] for k in order], [freqs[k] for k in order])
    assert shuffled == pytest.approx(30.0, rel=0.01)


@pytest.mark.parametrize("missing", [27.0, -40.0, 125.0])
def test_drift_needs_27_c_and_both_ends(missing):
    temps = [temp for temp in SWEEP if temp != missing] + [80.0]
    freqs = [F_VCO * (1 + 1e-6 * temp) for temp in temps]

    with pytest.raises(ValueError):
        measure.drift_ppm_per_c(temps, freqs)


def test_drift_needs_seven_temperatures():
    temps = [-40.0, 27.0, 125.0]

    with pytest.raises(ValueError):
        measure.drift_ppm_per_c(temps, [F_VCO] * 3)


# ============================================================================
# Phase and quadrature
# ============================================================================

def quadrature_pair(lag_deg, seed=11):
    t = awkward_grid(50 / F_OUT, 1 / (F_OUT * 60), seed)
    i = np.sin(2 * np.pi * F_OUT * t)
    q = np.sin(2 * np.pi * F_OUT * t - np.radians(lag_deg))
    return t, i, q


def test_q_lagging_i():
    t, i, q = quadrature_pair(90.0 - 1.3)

    assert measure.phase_deg(t, i, q) == pytest.approx(-88.7, abs=0.02)
    assert measure.quadrature_error_deg(t, i, q) == pytest.approx(1.3, abs=0.02)


def test_q_lagging_too_far():
    t, i, q = quadrature_pair(90.0 + 1.3)

    assert measure.quadrature_error_deg(t, i, q) == pytest.approx(1.3, abs=0.02)


def test_swapped_i_and_q_flip_the_sign():
    t, i, q = quadrature_pair(90.0 - 1.3)

    assert measure.phase_deg(t, q, i) == pytest.approx(+88.7, abs=0.02)
    assert measure.quadrature_error_deg(t, q, i) == pytest.approx(178.7, abs=0.02)


def test_phase_survives_duty_cycle_error():
    # offsets move the rising and falling edges of each clipped clock in opposite directions
    t, i, q = quadrature_pair(90.0 - 1.3)
    i = np.tanh(3 * i) + 0.15
    q = np.tanh(3 * q) - 0.25

    assert measure.phase_deg(t, i, q) == pytest.approx(-88.7, abs=0.05)


def test_phase_at_half_a_cycle():
    t, i, _ = quadrature_pair(0.0)

    assert abs(measure.phase_deg(t, i, -i)) == pytest.approx(180.0, abs=0.02)


def test_phase_needs_a_common_frequency():
    t, i, _ = quadrature_pair(0.0)
    other = np.sin(2 * np.pi * 1.1 * F_OUT * t)

    with pytest.raises(ValueError):
        measure.phase_deg(t, i, other)


# ============================================================================
# Tone and reference spur
# ============================================================================

def vctrl_with_ripple(ripple_v, stop=21.3e-9):
    t = awkward_grid(stop, 3e-12)
    x = (0.6 + ripple_v * np.sin(2 * np.pi * F_REF * t + 0.7)
         + 5e-3 * np.sin(2 * np.pi * F_VCO * t)
         + 1e-3 * np.sin(2 * np.pi * 2 * F_REF * t))
    return t, x


def test_tone_amplitude_of_a_ripple():
    t, x = vctrl_with_ripple(2e-3)

    assert measure.tone_amplitude(t, x, F_REF) == pytest.approx(2e-3, rel=0.005)
    assert measure.tone_amplitude(t, x, 2 * F_REF) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_after_start():
    t = awkward_grid(30e-9, 3e-12)
    x = np.where(t < 10e-9, 50e-3, 2e-3) * np.sin(2 * np.pi * F_REF * t)

    assert measure.tone_amplitude(t, x, F_REF, start=10e-9) == pytest.approx(2e-3, rel=0.005)


def test_spur_of_a_known_ripple():
    beta = KVCO * 1e-3 / F_REF

    assert measure.spur_dbc(1e-3, KVCO, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=1e-9)
    assert measure.spur_dbc(1e-3, KVCO, F_REF) == pytest.approx(-65.19, abs=0.01)


def test_spur_from_a_simulated_ripple():
    t, x = vctrl_with_ripple(2e-3)
    spur = measure.spur_dbc(measure.tone_amplitude(t, x, F_REF), KVCO, F_REF)

    assert spur == pytest.approx(-65.19 + 20 * np.log10(2), abs=0.05)


# ============================================================================
# Loop phase error and settling
# ============================================================================

START     = 50e-9
TAU       = 100e-9
KICK      = 200e-12
OFFSET    = 12e-12
TOLERANCE = 5e-12


def decaying_error(sign=+1):
    times = START + np.arange(600) / F_REF
    errors = OFFSET + sign * KICK * np.exp(-(times - START) / TAU)
    return times, errors


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_of_an_exponential(sign):
    times, errors = decaying_error(sign)
    settle, mean = measure.settle_time(times, errors, tolerance=TOLERANCE, window=100e-9)

    assert settle == pytest.approx(TAU * np.log(KICK / TOLERANCE), abs=1 / F_REF)
    assert mean == pytest.approx(OFFSET, abs=0.05e-12)


def test_settle_through_edge_pairing():
    times, errors = decaying_error()

    # feedback starts one edge late and the reference runs one edge past it
    fb = (times + errors)[1:]
    ref = np.append(times, times[-1] + 1 / F_REF)

    paired = measure.phase_error(ref, fb)
    assert np.all(paired.errors[:100] > 0)

    settle, mean = measure.settle_time(*paired, tolerance=TOLERANCE, window=100e-9)
    assert settle == pytest.approx(TAU * np.log(KICK / TOLERANCE) - 1 / F_REF, abs=1 / F_REF)
    assert mean == pytest.approx(OFFSET, abs=0.05e-12)


def test_phase_error_sign_and_unpaired_edges():
    ref = np.arange(10) * 2e-9
    fb = ref[2:8] + 30e-12

    paired = measure.phase_error(ref, fb)
    assert paired.times == pytest.approx(ref[2:8], abs=1e-15)
    assert paired.errors == pytest.approx(np.full(6, 30e-12), abs=1e-15)


def test_settle_raises_when_the_end_strays():
    times, errors = decaying_error()
    errors = errors + 20e-12 * np.sin(2 * np.pi * 10e6 * times) * (times > times[-1] - 80e-9)

    with pytest.raises(ValueError):
        measure.settle_time(times, errors, tolerance=TOLERANCE, window=100e-9)


def test_settle_needs_a_run_longer_than_the_window():
    times, errors = decaying_error()

    with pytest.raises(ValueError):
        measure.settle_time(times[:40], errors[:40], tolerance=TOLERANCE, window=100e-9)


# ============================================================================
# Integrated jitter
# ============================================================================

def test_jitter_of_a_flat_plateau():
    offsets = [1e3, 1e9]
    level = [-110.0, -110.0]
    expected = np.sqrt(2 * 1e-11 * (1e8 - 1e4)) / (2 * np.pi * F_OUT)

    jitter_ps = 1e12 * measure.integrated_jitter(offsets, level, 1e4, 1e8, F_OUT)
    assert jitter_ps == pytest.approx(1e12 * expected, rel=1e-9)
    assert jitter_ps == pytest.approx(0.8897, rel=1e-3)


def test_jitter_of_a_20_db_per_decade_slope():
    # L falls 20 dB a decade from -80 dBc/Hz at 10 kHz, given only at the decades
    offsets = 10.0 ** np.arange(3, 10)
    level = -80.0 - 20 * (np.log10(offsets) - 4)
    area = 1e-8 * 1e4 ** 2 * (1 / 1e4 - 1 / 1e8)
    expected = np.sqrt(2 * area) / (2 * np.pi * F_OUT)

    jitter_ps = 1e12 * measure.integrated_jitter(offsets, level, 1e4, 1e8, F_OUT)
    assert jitter_ps == pytest.approx(1e12 * expected, rel=1e-9)


def test_jitter_needs_data_over_the_whole_band():
    with pytest.raises(ValueError):
        measure.integrated_jitter([1e5, 1e9], [-110.0, -110.0], 1e4, 1e8, F_OUT)


# ============================================================================
# Worst case over corners
# ============================================================================

@pytest.mark.parametrize("values", [[1.2, 3.4, 2.2], [3.4, 2.2, 1.2], [2.2, 1.2, 3.4]])
def test_worst_in_any_order(values):
    assert measure.worst(values) == 3.4
    assert measure.worst(values, key=max) == 3.4
    assert measure.worst(values, key=min) == 1.2


# ============================================================================
# Missing or garbled input
# ============================================================================

def flat_line():
    t = np.linspace(0, 10e-9, 1001)
    return t, np.full_like(t, 0.6)


def test_flat_line_has_no_frequency():
    t, x = flat_line()

    assert measure.crossings(t, x, level=0.5).size == 0
    with pytest.raises(ValueError):
        measure.frequency(t, x, level=0.5)
    with pytest.raises(ValueError):
        measure.phase_deg(t, x - 0.6, x - 0.6)


def test_start_past_the_end():
    t, x = oscillator(F_VCO)

    with pytest.raises(ValueError):
        measure.frequency(t, x, start=2 * t[-1])


@pytest.mark.parametrize("call", [
    lambda: measure.crossings([], []),
    lambda: measure.frequency([], []),
    lambda: measure.tone_amplitude([], [], F_REF),
    lambda: measure.drift_ppm_per_c([], []),
    lambda: measure.phase_error([], []),
    lambda: measure.settle_time([], []),
    lambda: measure.integrated_jitter([], [], 1e4, 1e8, F_OUT),
    lambda: measure.worst([]),
], ids=["crossings", "frequency", "tone", "drift", "phase_error", "settle", "jitter", "worst"])
def test_empty_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_nan_raises():
    t, x = oscillator(F_VCO)
    x[len(x) // 2] = np.nan
    freqs = [F_VCO] * 7
    freqs[3] = np.nan

    with pytest.raises(ValueError):
        measure.frequency(t, x)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, x, F_VCO)
    with pytest.raises(ValueError):
        measure.drift_ppm_per_c(SWEEP, freqs)
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan])


def test_unsorted_time_raises():
    t, x = oscillator(F_VCO)
    t[10], t[11] = t[11], t[10]

    with pytest.raises(ValueError):
        measure.frequency(t, x)


def test_mismatched_lengths_raise():
    t, x = oscillator(F_VCO)
    times, errors = decaying_error()

    with pytest.raises(ValueError):
        measure.frequency(t, x[:-1])
    with pytest.raises(ValueError):
        measure.settle_time(times, errors[:-1])
    with pytest.raises(ValueError):
        measure.drift_ppm_per_c(SWEEP, [F_VCO] * 6)


def test_window_shorter_than_a_period_raises():
    t = np.linspace(0, 1e-9, 200)

    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * F_REF * t), F_REF)


def test_zero_ripple_has_no_spur():
    with pytest.raises(ValueError):
        measure.spur_dbc(0.0, KVCO, F_REF)


# ============================================================================
# Raw files
# ============================================================================

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    # The raw file is simulated here rather than kept, because git ignores *.raw.
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.cir", folder)
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, check=True, capture_output=True)
    return folder / "rc.raw"


def test_raw_file_of_an_rc_step(rc_raw):
    vectors = read_raw(rc_raw)
    t, out = vectors["time"], vectors["v(out)"]

    assert t[-1] == pytest.approx(1e-9, rel=1e-9)
    assert np.interp(100e-12, t, out) == pytest.approx(1 - np.exp(-95e-12 / 100e-12), abs=0.01)
    assert out[-1] == pytest.approx(1.0, abs=1e-3)
    assert vectors["v(in)"][-1] == pytest.approx(1.0, abs=1e-9)


def test_raw_file_cut_in_its_header(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:150])

    with pytest.raises(SpiceError):
        read_raw(cut)


def test_raw_file_cut_in_its_data(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])

    with pytest.raises(SpiceError):
        read_raw(cut)


def test_missing_raw_file(tmp_path):
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "absent.raw")


# ============================================================================
# Window mean
# ============================================================================

def test_window_mean_of_a_ramp_is_its_middle():
    t = np.linspace(0.0, 1e-9, 1001)
    assert measure.window_mean(t, t, 0.2e-9, 0.6e-9) == pytest.approx(0.4e-9, rel=1e-6)
    assert measure.window_mean(t, 2 * t, 0.2e-9, 0.6e-9) == pytest.approx(0.8e-9, rel=1e-6)


@pytest.mark.parametrize("window", [(0.6e-9, 0.2e-9), (0.5e-9, 0.5e-9), (-0.1e-9, 0.5e-9),
                                    (0.5e-9, 1.1e-9), (0.5e-9, np.nan)])
def test_window_mean_refuses_an_empty_or_outside_window(window):
    t = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(ValueError):
        measure.window_mean(t, t, *window)


# ============================================================================
# Cycles per output period
# ============================================================================

def test_cycles_per_period_reads_32_with_edges_beside_crossings():
    period = 62.5e-12
    carrier = np.arange(400) * period
    # edges 1.8 ps after one crossing and 1.5 ps before the next, where a count reads 31
    edges = np.array([10 * period + 1.8e-12, 42 * period - 1.5e-12, 74 * period + 0.5e-12])
    counted = [np.count_nonzero((carrier >= a) & (carrier < b)) for a, b in zip(edges, edges[1:])]
    assert counted[0] == 31
    assert measure.cycles_per_period(edges, carrier) == pytest.approx([32 - 3.3 / 62.5, 32 + 2 / 62.5])


def test_cycles_per_period_sees_a_slip():
    period = 50e-12
    carrier = np.arange(300) * period + 7e-12
    edges = np.array([5, 37, 68, 100]) * period + 20e-12
    assert measure.cycles_per_period(edges, carrier) == pytest.approx([32, 31, 32])


def test_cycles_per_period_refuses_bad_input():
    carrier = np.arange(100) * 62.5e-12
    with pytest.raises(ValueError):
        measure.cycles_per_period([1e-9], carrier)
    with pytest.raises(ValueError):
        measure.cycles_per_period([2e-9, 1e-9], carrier)
    with pytest.raises(ValueError):
        measure.cycles_per_period([1e-9, 2e-9], [1.5e-9])
    with pytest.raises(ValueError):
        measure.cycles_per_period([1e-9, 1.05e-9], carrier)


def test_divides_within_half_a_period_in_either_direction():
    assert measure.divides([31.6, 32.0, 32.4], 32)
    assert not measure.divides([32.0, 31.4], 32)
    assert not measure.divides([32.6, 32.0], 32)
    assert not measure.divides([16.0, 16.0], 32)
    assert not measure.divides([], 32)


# ============================================================================
# Device headroom
# ============================================================================

def test_vds_min_reads_the_channel_in_either_order():
    drain = np.array([0.50, 0.42, 0.61])
    source = np.array([0.10, 0.12, 0.09])
    assert measure.vds_min(drain, source) == pytest.approx(0.30)
    assert measure.vds_min(source, drain) == pytest.approx(0.30)


def test_vds_min_takes_the_lowest_instant():
    drain = np.array([0.40, 0.20, 0.40])
    assert measure.vds_min(drain, np.zeros(3)) == pytest.approx(0.20)


@pytest.mark.parametrize("source", [np.zeros(2), np.array([0.0, np.nan, 0.0])])
def test_vds_min_refuses_unequal_or_garbled_traces(source):
    with pytest.raises(ValueError):
        measure.vds_min(np.ones(3), source)


# ============================================================================
# Phase window
# ============================================================================

def test_window_edge_midway_between_readings():
    skews = np.arange(200e-12, 1100e-12, 40e-12)
    flags = (skews > 500e-12).astype(int)
    assert measure.window_edge(skews, flags) == pytest.approx(500e-12, abs=1e-15)


def test_window_edge_follows_the_flags_not_the_index():
    skews = np.array([100, 300, 400, 900, 1000]) * 1e-12
    assert measure.window_edge(skews, [0, 0, 0, 1, 1]) == pytest.approx(650e-12)
    assert measure.window_edge(skews, [0, 1, 1, 1, 1]) == pytest.approx(200e-12)


@pytest.mark.parametrize("flags", [[1, 1, 1, 1], [0, 0, 0, 0], [0, 1, 0, 1], [1, 0, 0, 0],
                                   [0, 0.5, 1, 1], [0, 0, 2, 1]])
def test_window_edge_refuses_flags_without_one_edge(flags):
    with pytest.raises(ValueError):
        measure.window_edge([1e-10, 2e-10, 3e-10, 4e-10], flags)


@pytest.mark.parametrize("skews", [[4e-10, 3e-10, 2e-10, 1e-10], [1e-10, 1e-10, 2e-10, 3e-10],
                                   [1e-10, 2e-10, 3e-10], [1e-10, np.nan, 3e-10, 4e-10]])
def test_window_edge_refuses_garbled_skews(skews):
    with pytest.raises(ValueError):
        measure.window_edge(skews, [0, 0, 1, 1])


def test_flags_at_reads_a_step_on_either_side():
    t = np.linspace(0, 10e-9, 1001)
    x = np.where(t > 4e-9, 1.2, 0.0)
    flags = measure.flags_at(t, x, [1e-9, 3.9e-9, 4.1e-9, 9e-9], 0.6)
    assert list(flags) == [0, 0, 1, 1]
    flags = measure.flags_at(t, 1.2 - x, [1e-9, 3.9e-9, 4.1e-9, 9e-9], 0.6)
    assert list(flags) == [1, 1, 0, 0]


def test_flags_at_refuses_times_outside_the_trace():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.flags_at(t, np.zeros_like(t), [5e-9, 11e-9], 0.6)
    with pytest.raises(ValueError):
        measure.flags_at(t, np.zeros_like(t), [], 0.6)
