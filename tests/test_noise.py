# ----------------------------------------------------------------------------
# test_noise.py  known-answer tests of the phase-noise arithmetic
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from dolac import measure, noise

F_VCO   = 16e9
F_OUT   = 8e9
Q_MAX   = 300e-15
ICP     = 100e-6
R1      = 16e3
C1      = 7.5e-12
C2      = 0.48e-12
KVCO    = 700e6
DIVIDE  = 32


def cycle(points=64):
    return 2 * np.pi * np.arange(points) / points


def uneven_phases(count=32, seed=3):
    rng = np.random.default_rng(seed)
    base = 2 * np.pi * np.arange(count) / count
    return base + rng.uniform(-0.3, 0.3, count) * 2 * np.pi / count


# ============================================================================
# Impulse sensitivity
# ============================================================================

def test_isf_scales_step_by_charge():
    gamma = noise.isf_from_kicks([0.0, 1.0], [0.01, -0.02], charge=3e-15, q_max=300e-15)
    assert gamma == pytest.approx([1.0, -2.0])


def test_sinusoidal_isf_rms_and_mean():
    phases = uneven_phases()
    truth = 0.12 + 0.9 * np.cos(phases + 0.4) + 0.2 * np.sin(3 * phases)
    isf = noise.fit_isf(phases, truth, harmonics=5)
    assert isf.mean == pytest.approx(0.12, abs=1e-9)
    assert isf.rms == pytest.approx(np.sqrt(0.12 ** 2 + 0.9 ** 2 / 2 + 0.2 ** 2 / 2), rel=1e-9)
    assert isf(np.array([-0.4]))[0] == pytest.approx(1.02 + 0.2 * np.sin(-1.2), rel=1e-9)
    assert isf.residual_rms < 1e-12


def test_isf_fit_from_kick_steps():
    phases = uneven_phases()
    steps = -np.sin(phases) * 3e-15 / Q_MAX
    gamma = noise.isf_from_kicks(phases, steps, charge=3e-15, q_max=Q_MAX)
    isf = noise.fit_isf(phases, gamma, harmonics=3)
    assert isf.rms == pytest.approx(np.sqrt(0.5), rel=1e-6)
    assert isf.sine[0] == pytest.approx(-1.0, rel=1e-6)


def test_isf_fit_refuses_too_few_kicks():
    with pytest.raises(ValueError):
        noise.fit_isf(uneven_phases(8), np.zeros(8), harmonics=5)


def test_isf_fit_refuses_a_gap_in_phase():
    phases = np.linspace(0, np.pi, 32)
    with pytest.raises(ValueError):
        noise.fit_isf(phases, np.cos(phases), harmonics=5)


def test_isf_refuses_garbled_input():
    with pytest.raises(ValueError):
        noise.isf_from_kicks([0.0, np.nan], [0.01, 0.01], charge=1e-15, q_max=1e-13)
    with pytest.raises(ValueError):
        noise.isf_from_kicks([0.0, 1.0], [0.01], charge=1e-15, q_max=1e-13)
    with pytest.raises(ValueError):
        noise.isf_from_kicks([0.0], [0.01], charge=0.0, q_max=1e-13)


def test_periodic_interp_wraps_the_cycle():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 5.0])
    gap = 2 * np.pi - 6.0 + 0.5
    expected = 5.0 + (1.0 - 5.0) * (2 * np.pi - 6.0) / gap
    assert noise.periodic_interp(phases, values, [2 * np.pi])[0] == pytest.approx(expected)


# ============================================================================
# Oscillator phase noise
# ============================================================================

def test_white_plateau_of_a_cosine_isf():
    x = cycle()
    white = np.full(x.size, 1e-22)
    level = noise.oscillator_phase_noise([1e6], np.cos(x), white, np.zeros(x.size), Q_MAX)[0]
    expected = 0.5 * 1e-22 / (2 * Q_MAX ** 2 * (2 * np.pi * 1e6) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)


def test_white_part_falls_20_db_a_decade():
    x = cycle()
    levels = noise.oscillator_phase_noise([1e6, 1e7], np.cos(x), np.full(x.size, 1e-22),
                                          np.zeros(x.size), Q_MAX)
    assert noise.to_dbc(levels[0]) - noise.to_dbc(levels[1]) == pytest.approx(20.0, abs=1e-9)


def test_noise_at_the_isf_null_is_not_converted():
    x = cycle(256)
    gamma = np.sin(x)
    at_null = np.where(np.abs(gamma) < 0.2, 1e-22, 0.0)
    at_peak = np.where(np.abs(gamma) > 0.98, 1e-22, 0.0)
    quiet = noise.oscillator_phase_noise([1e6], gamma, at_null, np.zeros(x.size), Q_MAX)[0]
    loud = noise.oscillator_phase_noise([1e6], gamma, at_peak, np.zeros(x.size), Q_MAX)[0]
    assert loud / np.count_nonzero(at_peak) > 20 * quiet / np.count_nonzero(at_null)


def test_flicker_follows_the_isf_mean():
    x = cycle()
    flicker = np.full(x.size, 1e-16)
    zero = np.zeros(x.size)
    level = noise.oscillator_phase_noise([1e5], 0.1 + np.cos(x), zero, flicker, Q_MAX)[0]
    expected = 0.1 ** 2 * 1e-16 / (2 * Q_MAX ** 2 * (2 * np.pi * 1e5) ** 2 * 1e5)
    assert level == pytest.approx(expected, rel=1e-9)
    symmetric = noise.oscillator_phase_noise([1e5], np.cos(x), zero, flicker, Q_MAX)[0]
    assert symmetric < 1e-6 * level


def test_flicker_corner():
    x = cycle()
    gamma = 0.2 + np.cos(x)
    white = np.full(x.size, 1e-22)
    flicker = np.full(x.size, 1e-16)
    corner = noise.flicker_corner(gamma, white, flicker)
    assert corner == pytest.approx(0.04 * 1e-16 / (0.54 * 1e-22), rel=1e-9)
    both = noise.oscillator_phase_noise([corner], gamma, white, flicker, Q_MAX)[0]
    white_only = noise.oscillator_phase_noise([corner], gamma, white, np.zeros(x.size), Q_MAX)[0]
    assert both == pytest.approx(2 * white_only, rel=1e-9)


def test_phase_noise_refuses_bad_input():
    x = cycle()
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise([1e6], np.cos(x), -np.ones(x.size), np.zeros(x.size), Q_MAX)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise([0.0], np.cos(x), np.ones(x.size), np.zeros(x.size), Q_MAX)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise([1e6], np.cos(x), np.ones(x.size - 1), np.zeros(x.size), Q_MAX)
    with pytest.raises(ValueError):
        noise.to_dbc([0.0])


# ============================================================================
# Loop shaping
# ============================================================================

def design_loop(delay=1.3e-9):
    return noise.Loop(icp=ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, divide=DIVIDE, delay=delay)


def test_resistive_loop_bandwidth_and_margin():
    loop = noise.Loop(icp=ICP, r1=R1, c1=1.0, c2=1e-20, kvco=KVCO, divide=DIVIDE)
    bandwidth = ICP * R1 * KVCO / (2 * np.pi * DIVIDE)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-3)
    assert loop.phase_margin() == pytest.approx(90.0, abs=0.1)
    delayed = noise.Loop(icp=ICP, r1=R1, c1=1.0, c2=1e-20, kvco=KVCO, divide=DIVIDE, delay=1.3e-9)
    assert delayed.phase_margin() == pytest.approx(90.0 - 360 * bandwidth * 1.3e-9, abs=0.1)


def test_branch_at_its_corner_adds_half_its_conductance_to_each_part():
    # C1 of 1 F shorts the filter to R1, and at omega Rb Cb = 1 the branch is
    # (1 + j) / (2 Rb), so Y = 62.5 uS + 5 uS + j 5 uS and |Z| = 14.774 kohm at -4.236 deg.
    corner = 1.5e6
    loop = noise.Loop(icp=ICP, r1=R1, c1=1.0, c2=1e-20, kvco=KVCO, divide=DIVIDE,
                      branch_r=100e3, branch_c=1 / (2 * np.pi * corner * 100e3))
    z = loop.impedance([corner])[0]
    assert abs(z) == pytest.approx(14774.3, rel=1e-4)
    assert np.degrees(np.angle(z)) == pytest.approx(-4.236, abs=1e-3)


def test_resistive_branch_halves_the_bandwidth():
    # A branch of R1 and 1 F is R1 itself in the loop band, so Z = R1 / 2.
    loop = noise.Loop(icp=ICP, r1=R1, c1=1.0, c2=1e-20, kvco=KVCO, divide=DIVIDE,
                      branch_r=R1, branch_c=1.0)
    bandwidth = ICP * R1 / 2 * KVCO / (2 * np.pi * DIVIDE)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=1e-3)
    assert loop.phase_margin() == pytest.approx(90.0, abs=0.1)
    bare = noise.Loop(icp=ICP, r1=R1, c1=1.0, c2=1e-20, kvco=KVCO, divide=DIVIDE)
    assert bare.bandwidth() == pytest.approx(2 * bandwidth, rel=1e-3)


def test_design_loop_with_the_pump_branch():
    # 100 kohm and 1 pF take about 9 uS and 0.1 pF from the node at 5 MHz, so
    # the crossover falls and the margin with it.
    bare = design_loop()
    loaded = noise.Loop(icp=ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, divide=DIVIDE, delay=1.3e-9,
                        branch_r=100e3, branch_c=1e-12)
    assert loaded.bandwidth() < 0.95 * bare.bandwidth()
    assert abs(loaded.impedance([1e3])[0]) == pytest.approx(
        abs(1 / (2j * np.pi * 1e3 * (C1 + C2 + 1e-12))), rel=1e-3)


def test_loop_refuses_half_a_branch():
    with pytest.raises(ValueError):
        noise.Loop(icp=ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, divide=DIVIDE, branch_r=100e3)
    with pytest.raises(ValueError):
        noise.Loop(icp=ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, divide=DIVIDE,
                   branch_r=-100e3, branch_c=1e-12)


def test_design_loop_lands_in_the_planned_window():
    loop = design_loop()
    assert 3e6 < loop.bandwidth() < 8e6
    assert 50 < loop.phase_margin() < 65


def test_shaping_at_low_offset():
    loop = design_loop()
    assert abs(loop.feedback_transfer([1e3])[0]) == pytest.approx(DIVIDE, rel=1e-3)
    assert abs(loop.oscillator_transfer([1e3])[0]) < 1e-4
    assert abs(loop.current_transfer([1e3])[0]) == pytest.approx(2 * np.pi * DIVIDE / ICP, rel=1e-3)


def test_shaping_at_high_offset():
    loop = design_loop()
    assert abs(loop.oscillator_transfer([1e9])[0]) == pytest.approx(1.0, abs=0.01)
    assert abs(loop.feedback_transfer([1e9])[0]) < 0.05 * DIVIDE
    assert abs(loop.control_transfer([1e9])[0]) == pytest.approx(KVCO / 1e9, rel=0.02)


def test_loop_refuses_bad_values():
    with pytest.raises(ValueError):
        noise.Loop(icp=ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, divide=0)
    with pytest.raises(ValueError):
        noise.Loop(icp=-ICP, r1=R1, c1=C1, c2=C2, kvco=KVCO, divide=DIVIDE)


def test_filter_fit_recovers_its_parts():
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    admittance = s * C2 + s * C1 / (1 + s * R1 * C1)
    r1, c1, c2 = noise.fit_filter(f, admittance)
    assert r1 == pytest.approx(R1, rel=1e-6)
    assert c1 == pytest.approx(C1, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


def test_filter_fit_keeps_unequal_capacitors_apart():
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    r1, c1, c2 = noise.fit_filter(f, s * C1 + s * C2 / (1 + s * R1 * C2))
    assert c1 == pytest.approx(C2, rel=1e-6)
    assert c2 == pytest.approx(C1, rel=1e-6)
    assert r1 == pytest.approx(R1, rel=1e-6)


def test_filter_fit_refuses_what_is_no_filter():
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    with pytest.raises(ValueError):
        noise.fit_filter(f, np.full(f.size, 1 / R1))
    with pytest.raises(ValueError):
        noise.fit_filter(f, -s * C1)
    with pytest.raises(ValueError):
        noise.fit_filter(f[:2], s[:2] * C1)
    with pytest.raises(ValueError):
        noise.fit_filter(f, np.full(f.size, np.nan))
    with pytest.raises(ValueError):
        noise.fit_filter(f, s[:-1] * C1)


NODE_BAND = np.logspace(np.log10(0.3e6), np.log10(20e6), 19)


def node_admittance(parallel, r, series, f=NODE_BAND):
    s = 2j * np.pi * f
    return s * parallel + s * series / (1 + s * r * series)


def test_node_fit_recovers_its_parts_in_the_loop_band():
    parallel, r, series = noise.fit_node(NODE_BAND, node_admittance(0.15e-12, 100e3, 1e-12))
    assert parallel == pytest.approx(0.15e-12, rel=1e-6)
    assert r == pytest.approx(100e3, rel=1e-6)
    assert series == pytest.approx(1e-12, rel=1e-6)
    parallel, r, series = noise.fit_node(NODE_BAND, node_admittance(1e-12, 100e3, 0.15e-12))
    assert (parallel, series) == (pytest.approx(1e-12, rel=1e-6), pytest.approx(0.15e-12, rel=1e-6))


def test_node_fit_refuses_what_the_form_can_not_describe():
    good = node_admittance(0.15e-12, 100e3, 1e-12)
    with pytest.raises(ValueError):
        noise.fit_node(NODE_BAND, good + 5e-6)
    second = good + node_admittance(0.0, 30e3, 0.5e-12)
    with pytest.raises(ValueError):
        noise.fit_node(NODE_BAND, second)
    with pytest.raises(ValueError):
        noise.fit_node(NODE_BAND[:-1], good)
    with pytest.raises(ValueError):
        noise.fit_node(NODE_BAND, np.full(NODE_BAND.size, np.nan))


def test_pump_current_is_the_mean_of_both_sources():
    assert noise.pump_current(104e-6, 96e-6) == pytest.approx(100e-6)
    assert noise.pump_current(96e-6, 104e-6) == pytest.approx(100e-6)
    with pytest.raises(ValueError):
        noise.pump_current(100e-6, -100e-6)
    with pytest.raises(ValueError):
        noise.pump_current(None, 100e-6)


def test_phase_noise_of_a_source():
    assert noise.phase_noise_of(np.array([2.0]), np.array([1e-12]))[0] == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        noise.phase_noise_of(np.array([1.0]), np.array([-1e-12]))


def test_resistor_noise():
    assert noise.resistor_noise(16e3, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 16e3)


# ============================================================================
# Edge jitter and integration
# ============================================================================

def test_edge_jitter_of_a_flat_density():
    f = np.linspace(0, 10e9, 101)
    sigma = noise.edge_jitter(np.full(f.size, 1e-16), f, slope=-1e9)
    assert sigma == pytest.approx(1e-12, rel=1e-9)


def test_jitter_floor_integrates_back_to_the_edge_jitter():
    sigma = 100e-15
    floor = noise.jitter_floor(sigma, F_OUT)
    offsets = np.array([1e3, F_OUT / 2])
    total = measure.integrated_jitter(offsets, noise.to_dbc([floor, floor]), 1e3, F_OUT / 2, F_OUT)
    assert total == pytest.approx(sigma, rel=1e-6)


def test_flat_plateau_jitter():
    offsets = np.array([1e4, 1e8])
    jitter = measure.integrated_jitter(offsets, [-100.0, -100.0], 1e4, 1e8, F_OUT)
    assert jitter == pytest.approx(np.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * np.pi * F_OUT), rel=1e-9)
    assert jitter == pytest.approx(2.813e-12, rel=1e-3)


def test_halving_the_carrier_takes_6_db():
    level = noise.oscillator_phase_noise([1e6], np.cos(cycle()), np.full(64, 1e-22),
                                         np.zeros(64), Q_MAX)[0]
    at_vco = measure.integrated_jitter([1e4, 1e8], noise.to_dbc([level * 1e-2, level]), 1e4, 1e8, F_VCO)
    at_out = measure.integrated_jitter([1e4, 1e8], noise.to_dbc([level * 1e-2, level]) - 20 * np.log10(2),
                                       1e4, 1e8, F_OUT)
    assert at_out == pytest.approx(at_vco, rel=1e-9)


# ============================================================================
# Free-running oscillator figures
# ============================================================================

def test_level_at_follows_a_power_law():
    offsets = np.array([1e4, 1e5, 1e7])
    density = 1e-10 * (1e4 / offsets) ** 2
    assert noise.level_at(offsets, density, 1e6) == pytest.approx(1e-14, rel=1e-9)
    with pytest.raises(ValueError):
        noise.level_at(offsets, density, 1e8)
    with pytest.raises(ValueError):
        noise.level_at(offsets, -density, 1e6)
    with pytest.raises(ValueError):
        noise.level_at(offsets[::-1], density, 1e6)


def test_figure_of_merit():
    fom = noise.figure_of_merit(-100.0, 16e9, 1e6, 10e-3)
    assert fom == pytest.approx(-100.0 - 20 * np.log10(16e3) + 10.0, abs=1e-9)
    assert fom == pytest.approx(-174.08, abs=0.01)
    assert noise.figure_of_merit(-100.0, 16e9, 1e6, 1e-3) == pytest.approx(fom - 10.0, abs=1e-9)
    with pytest.raises(ValueError):
        noise.figure_of_merit(-100.0, 1e6, 16e9, 10e-3)
    with pytest.raises(ValueError):
        noise.figure_of_merit(-100.0, 16e9, 1e6, 0.0)
    with pytest.raises(ValueError):
        noise.figure_of_merit(float("nan"), 16e9, 1e6, 10e-3)
