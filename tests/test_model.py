# ----------------------------------------------------------------------------
# test_model.py  known-answer tests of the edge model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from dolac import model

F_REF    = 500e6
RATIO    = 32
TEMPS    = (-40.0, 0.0, 27.0, 85.0, 125.0)
VOLTS    = tuple(np.round(np.linspace(0.1, 1.1, 11), 3))
KVCO     = 700e6
ICP      = 100e-6
R1       = 16e3
C1       = 7.5e-12
C2       = 0.33e-12
OVERLAP  = 200e-12


# ============================================================================
# Synthetic corner
# ============================================================================

def straight_band(volts, band, kvco=KVCO, drift=0.0, temp=27.0):
    """A band whose frequency is exactly linear in vctrl, 16 GHz at 0.6 V for band 16."""
    middle = RATIO * F_REF + kvco * (np.array(volts) - 0.6) + drift * (temp - 27.0)
    inverse = 1 / middle ** 2 * (1 - 0.003 * (band - 16))
    return 1 / np.sqrt(inverse)


def synthetic(**changes) -> model.Fit:
    kvco = changes.pop("kvco", KVCO)
    up = changes.pop("up", ICP)
    down = changes.pop("down", ICP)
    drift = changes.pop("drift", 0.0)
    gain = changes.pop("gain", (up + down) / 2)
    skew = changes.pop("skew", 0.0)
    oscillator = []
    for band, temps in ((16, TEMPS), (0, (27.0,)), (31, (27.0,))):
        for temp in temps:
            for volts, f in zip(VOLTS, straight_band(VOLTS, band, kvco, drift, temp)):
                oscillator.append([band, temp, volts, f, 0.8])
    values = dict(
        corner="tt", temp_c=27.0, bank_temp_c=27.0, trim=8, overlap_s=OVERLAP,
        charge_offset_c=0.0, static_offset_s=0.0, pulse_gain_a=gain, chain_delay_s=0.5e-9,
        pump_delay_s=0.0,
        wire_f=0.0, aac_tau_s=20e-9,
        oscillator=oscillator,
        varactor=[[temp, v, 0.0] for temp in (-40.0, 125.0) for v in (0.0, 1.2)],
        pump=[[temp, v, up, down] for temp in (-40.0, 125.0) for v in (0.0, 1.2)],
        pump_node=[[0.0, 0.0], [1.2, 0.0]],
        pump_branch=[[0.0, 100e3, 1e-18], [1.2, 100e3, 1e-18]],
        offset=[[0.6, skew, gain]],
        filter=[[-40.0, R1, C1, C2], [125.0, R1, C1, C2]],
        held=[[-40.0, 0.6], [125.0, 0.6]],
        flags=[[-40.0, 0.6, 0.9], [125.0, 0.6, 0.9]],
        trims=[[0, 0.9], [8, 0.8], [15, 0.7]],
        amplitudes=[[0, 0.42], [8, 0.32], [15, 0.20]],
        amp_target_v=0.33,
    )
    values.update(changes)
    return model.Fit(**values)


def phase_errors(plant, edges):
    """Phase error after each of the next reference edges."""
    errors, times = [], []
    for k in range(1, edges + 1):
        t = plant.reference_edge(k) + 0.5 / plant.f_ref_hz
        plant.advance(t)
        times.append(plant.reference_edge(k))
        errors.append(plant.phase_error_s)
    return np.array(times), np.array(errors)


# ============================================================================
# Open loop
# ============================================================================

def test_bandwidth_and_margin_of_a_known_loop():
    # The phase lead peaks at 1/sqrt(tz tp), and there the margin is
    # atan((b - 1) / (2 sqrt b)) with b = 1 + C1/C2, less the delay's lag.
    c1, c2, r1, delay = 7.5e-12, 0.5e-12, 16e3, 1e-9
    tz, tp = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    omega = 1 / math.sqrt(tz * tp)
    gain = omega ** 2 * (c1 + c2) * math.sqrt(1 + (omega * tp) ** 2) / math.sqrt(1 + (omega * tz) ** 2)
    icp = 100e-6
    kvco = gain * RATIO / icp
    fit = synthetic(kvco=kvco, up=icp, down=icp, chain_delay_s=delay,
                    filter=[[-40.0, r1, c1, c2], [125.0, r1, c1, c2]])
    loop = model.loop_at(fit, 16, 0.6, 27.0)
    bandwidth, margin = model.bandwidth_and_margin(loop)

    b = 1 + c1 / c2
    expected = math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))) - math.degrees(omega * delay)
    assert loop.kvco == pytest.approx(kvco, rel=1e-3)
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


def test_doubled_pump_current_moves_the_bandwidth():
    single = model.bandwidth_and_margin(model.loop_at(synthetic(), 16, 0.6, 27.0))
    double = model.bandwidth_and_margin(model.loop_at(synthetic(up=2 * ICP, down=2 * ICP),
                                                      16, 0.6, 27.0))
    assert double[0] / single[0] > 1.5
    assert double[1] != pytest.approx(single[1], abs=0.5)


def test_bandwidth_uses_the_mean_of_up_and_down():
    even = model.loop_at(synthetic(up=120e-6, down=80e-6), 16, 0.6, 27.0)
    other = model.loop_at(synthetic(up=80e-6, down=120e-6), 16, 0.6, 27.0)
    assert even.icp == pytest.approx(100e-6) and other.icp == pytest.approx(100e-6)


def test_nearest_limit_picks_the_tighter_side_in_either_order():
    assert model.nearest_limit([3.4, 7.9], 3, 8) == 7.9
    assert model.nearest_limit([7.9, 3.4], 3, 8) == 7.9
    assert model.nearest_limit([3.05, 7.0], 3, 8) == 3.05
    assert model.nearest_limit([7.0, 2.0, 8.5], 3, 8) == 2.0
    assert model.nearest_limit([7.0, 2.0, 9.5], 3, 8) == 9.5
    with pytest.raises(ValueError):
        model.nearest_limit([], 3, 8)


# ============================================================================
# Pump and filter
# ============================================================================

def test_pump_charge_and_static_offset():
    assert model.pump_charge(50e-12, 100e-6, 100e-6, OVERLAP) == pytest.approx(5e-15)
    assert model.pump_charge(-50e-12, 100e-6, 100e-6, OVERLAP) == pytest.approx(-5e-15)
    offset = model.static_offset(110e-6, 100e-6, OVERLAP)
    assert offset == pytest.approx(-OVERLAP * 0.1)
    assert model.pump_charge(offset, 110e-6, 100e-6, OVERLAP) == pytest.approx(0, abs=1e-24)
    assert model.static_offset(100e-6, 110e-6, OVERLAP) == pytest.approx(OVERLAP * 0.1)


def test_filter_step_against_its_closed_form():
    current, dt = 100e-6, 3e-9
    vctrl, vmid, _ = model.filter_step(0.5, 0.5, 0.5, current, dt, R1, C1, C2, 0.0, 0.0)
    tau = R1 * C1 * C2 / (C1 + C2)
    difference = current * R1 * C1 / (C1 + C2) * (1 - math.exp(-dt / tau))
    charge = current * dt
    assert C1 * (vmid - 0.5) + C2 * (vctrl - 0.5) == pytest.approx(charge, rel=1e-12)
    assert vctrl - vmid == pytest.approx(difference, rel=1e-12)
    late, _, _ = model.filter_step(0.5, 0.5, 0.5, current, 200e-9, R1, C1, C2, 0.0, 0.0)
    assert late == pytest.approx(0.5 + charge * 200 / 3 / (C1 + C2) + current * R1 * (C1 / (C1 + C2)) ** 2,
                                 rel=1e-9)


def test_filter_step_with_the_pump_branch_against_the_matrix_exponential():
    from scipy.linalg import expm
    rb, cb, c2, current = 100e3, 1e-12, 0.4e-12, 50e-6
    start = np.array([0.62, 0.60, 0.58])
    # states vctrl, vmid, vbranch; currents out of vctrl through R1 and Rb
    a = np.array([[-(1 / R1 + 1 / rb) / c2, 1 / (R1 * c2), 1 / (rb * c2)],
                  [1 / (R1 * C1), -1 / (R1 * C1), 0.0],
                  [1 / (rb * cb), 0.0, -1 / (rb * cb)]])
    b = np.array([current / c2, 0.0, 0.0])
    augmented = np.zeros((4, 4))
    augmented[:3, :3], augmented[:3, 3] = a, b
    for dt in (0.2e-9, 3e-9, 40e-9, 600e-9):
        expected = (expm(augmented * dt) @ np.append(start, 1.0))[:3]
        found = model.filter_step(*start, current, dt, R1, C1, c2, rb, cb)
        assert found == pytest.approx(expected, abs=1e-9)
    vctrl, vmid, vbranch = model.filter_step(*start, current, 3e-9, R1, C1, c2, rb, cb)
    assert (C1 * vmid + c2 * vctrl + cb * vbranch) - (C1 * 0.60 + c2 * 0.62 + cb * 0.58) == \
        pytest.approx(current * 3e-9, rel=1e-9)


def test_branch_lowers_the_model_bandwidth_as_the_loop_arithmetic_says():
    bare = model.loop_at(synthetic(), 16, 0.6, 27.0)
    fit = synthetic(pump_branch=[[0.0, 100e3, 1e-12], [1.2, 100e3, 1e-12]])
    loaded = model.loop_at(fit, 16, 0.6, 27.0)
    assert (loaded.branch_r, loaded.branch_c) == (pytest.approx(100e3), pytest.approx(1e-12))
    assert loaded.bandwidth() < bare.bandwidth()


def test_loop_current_is_the_pulse_gain():
    fit = synthetic(up=110e-6, down=90e-6, gain=80e-6)
    assert model.loop_at(fit, 16, 0.6, 27.0).icp == pytest.approx(80e-6)
    up, down = fit.pump_currents(0.6, 27.0)
    assert (up, down) == (pytest.approx(88e-6), pytest.approx(72e-6))


def test_loop_current_follows_the_filter_node_over_vctrl():
    # The node's charge per skew falls by a fifth from 0.6 to 0.8 V, so Icp does,
    # whatever the level of the node's own figures.
    offset = [[0.4, 0.0, 70e-6], [0.6, 0.0, 70e-6], [0.8, 0.0, 56e-6]]
    fit = synthetic(gain=90e-6, offset=offset)
    assert model.loop_at(fit, 16, 0.6, 27.0).icp == pytest.approx(90e-6)
    assert model.loop_at(fit, 16, 0.8, 27.0).icp == pytest.approx(72e-6)
    assert model.loop_at(fit, 16, 0.7, 27.0).icp == pytest.approx(81e-6)
    with pytest.raises(ValueError):
        synthetic(offset=[[0.6, 0.0, 0.0]])


# ============================================================================
# Plant
# ============================================================================

def test_phase_step_follows_the_second_order_response():
    icp, c1, c2, zeta = 20e-6, 7.5e-12, 0.05e-12, 0.5
    omega = math.sqrt(icp * KVCO / (RATIO * c1))
    r1 = 2 * zeta / (omega * c1)
    fit = synthetic(up=icp, down=icp, chain_delay_s=0.1e-9, overlap_s=100e-12,
                    filter=[[-40.0, r1, c1, c2], [125.0, r1, c1, c2]])
    plant = model.Plant(fit, 27.0)
    step, first = 100e-12, 1e-9
    plant.ref_delay_s = first + step
    plant.preset_lock(0.6, first)
    times, errors = phase_errors(plant, 1500)

    t = times - times[0]
    damped = omega * math.sqrt(1 - zeta ** 2)
    expected = -step * np.exp(-zeta * omega * t) * (np.cos(damped * t)
                                                   - zeta * omega / damped * np.sin(damped * t))
    assert errors[0] == pytest.approx(-step, rel=0.02)
    assert np.sqrt(np.mean((errors - expected) ** 2)) < 0.1 * np.sqrt(np.mean(expected ** 2))
    assert abs(errors[-50:]).max() < 2e-12


def test_lock_settles_at_the_measured_zero_charge_skew_whatever_the_currents():
    for up, down, skew in ((110e-6, 100e-6, 7e-12), (100e-6, 110e-6, -12e-12)):
        fit = synthetic(up=up, down=down, offset=[[0.3, skew - 10e-12, 1e-4],
                                                  [0.9, skew + 10e-12, 1e-4]])
        plant = model.Plant(fit, 27.0)
        plant.ref_delay_s = 1e-9
        plant.preset_lock(0.6, 1e-9)
        _, errors = phase_errors(plant, 1500)
        assert np.mean(errors[-100:]) == pytest.approx(skew, abs=0.5e-12)


def test_fbclk_runs_at_an_eighth_of_the_oscillator_over_four_fb():
    fit = synthetic()
    plant = model.Plant(fit, 27.0)
    plant.bias_en, plant.aac_en, plant.hold = True, True, True
    edges = plant.advance(2e-6)
    frequency = fit.frequency(16, fit.vpreset(27.0), 27.0)
    span = edges[-1] - edges[0]
    assert (len(edges) - 1) / span == pytest.approx(frequency / (RATIO * 4), rel=1e-4)
    assert plant.vctrl == pytest.approx(0.6)
    assert plant.f_vco == pytest.approx(frequency)


def test_oscillator_off_until_enabled_and_after_its_start_delay():
    plant = model.Plant(synthetic(), 27.0)
    plant.bias_en = True
    assert plant.advance(1e-6) == [] and plant.f_vco == 0
    plant.aac_en = True
    plant.osc_start_delay_s = 1e-6
    assert plant.advance(1.9e-6) == []
    assert plant.advance(3e-6)[0] > 2e-6


def test_held_pump_lets_a_frequency_offset_through():
    plant = model.Plant(synthetic(), 27.0)
    plant.bias_en, plant.aac_en, plant.hold = True, True, True
    plant.f_offset_hz = 125e6
    plant.advance(1e-6)
    start = plant.advance(1.001e-6)
    edges = plant.advance(5e-6)
    assert len(edges) == pytest.approx((16e9 + 125e6) / 128 * 4e-6, abs=2)
    assert plant.vctrl == pytest.approx(0.6)
    del start


def held_phase_plant(fb_late_s, window_s=model.PHASE_WINDOW):
    """Pump held at 16 GHz with fb late by fb_late_s, so the phase stays where it was set."""
    plant = model.Plant(synthetic(), 27.0)
    plant.phase_window_s = window_s
    first = 1e-9
    plant.ref_delay_s = first - fb_late_s
    plant.preset_lock(0.6, first)
    plant.hold_stuck = True
    return plant


@pytest.mark.parametrize("fb_late, window, wide", [
    (600e-12, 500e-12, True),
    (-600e-12, 500e-12, True),
    (400e-12, 500e-12, False),
    (-400e-12, 500e-12, False),
    (400e-12, 250e-12, True),
    (-400e-12, 250e-12, True),
])
def test_phase_window_flag_against_a_held_phase(fb_late, window, wide):
    plant = held_phase_plant(fb_late, window)
    seen = []
    for k in range(20, 60):
        plant.advance(plant.reference_edge(k) + 0.7 / plant.f_ref_hz)
        seen.append(plant.phase_wide)
    assert plant.phase_error_s == pytest.approx(fb_late, abs=2e-12)
    assert seen == [wide] * len(seen)


def test_phase_window_flag_rises_while_the_late_edge_is_still_missing():
    plant = held_phase_plant(0.0)
    plant.advance(plant.reference_edge(20) + 0.7 / plant.f_ref_hz)
    assert not plant.phase_wide
    plant._pending.clear()
    plant._next_crossing = math.inf
    plant.advance(plant.reference_edge(21) + 0.4e-9)
    assert not plant.phase_wide
    plant.advance(plant.reference_edge(21) + 0.6e-9)
    assert plant.phase_wide


def test_phase_window_flag_follows_a_held_frequency_offset():
    plant = held_phase_plant(0.0)
    plant.f_offset_hz = 0.8e6
    flags = []
    for k in range(20, 20000, 50):
        plant.advance(plant.reference_edge(k) + 0.7 / plant.f_ref_hz)
        flags.append(plant.phase_wide)
    first = flags.index(True)

    # 50 ppm moves fb by 100 fs a reference cycle, so 500 ps takes 5000 cycles
    assert 4800 < 20 + 50 * first < 5200
    assert all(flags[first:first + 200])


def test_amplitude_flags_follow_trim():
    fit = synthetic()
    plant = model.Plant(fit, 27.0)
    plant.bias_en = plant.aac_en = True
    plant.trim = 0
    plant.advance(1e-6)
    assert (plant.amp_lo, plant.amp_hi) == (False, False)
    fit_high = synthetic(trims=[[0, 0.95], [8, 0.8], [15, 0.55]])
    plant = model.Plant(fit_high, 27.0)
    plant.bias_en = plant.aac_en = True
    plant.trim = 0
    plant.advance(1e-6)
    assert (plant.amp_lo, plant.amp_hi) == (False, True)
    plant.trim = 15
    plant.advance(2e-6)
    assert (plant.amp_lo, plant.amp_hi) == (True, False)


# ============================================================================
# Sequencer
# ============================================================================

def test_cold_start_finds_the_band_nearest_the_target():
    fit = synthetic()
    plant = model.Plant(fit, 27.0)
    plant.f_ref_hz = 16.2e9 / RATIO
    start = model.Sequencer(plant).cold_start()
    assert start.state == "LOCKED"
    nearest = min(range(32), key=lambda band: abs(fit.frequency(band, 0.6, 27.0) - 16.2e9))
    assert start.band == nearest
    assert 30e-6 < start.time_s < 45e-6


def trim_search(offset):
    """Cold start with the amplitude table shifted by offset, and every trim code the logic set."""
    plant = model.Plant(synthetic(), 27.0)
    plant.amplitude_offset_v = offset
    sequencer = model.Sequencer(plant)
    codes, step = [], sequencer.step

    def logged():
        step()
        if sequencer.state == "TRIM" and (not codes or codes[-1] != plant.trim):
            codes.append(plant.trim)
    sequencer.step = logged
    return sequencer.cold_start(), codes


@pytest.mark.parametrize("offset, path, kept", [
    (0.0, [8, 4, 6, 7], 7),                # target above code 8
    (0.05, [8, 12, 10, 11], 10),           # below it
    (0.0925, [8, 12, 14, 13], 12),
    (-0.085, [8, 4, 2, 1, 0], 0),          # code 0 reaches it
])
def test_trim_search_steps_each_way_to_the_code_above_target(offset, path, kept):
    start, codes = trim_search(offset)
    assert codes[:len(path)] == path
    assert (start.state, start.trim, start.trim_miss) == ("LOCKED", kept, False)
    fit = synthetic()
    assert fit.amplitude(kept) + offset > fit.amp_target_v
    assert kept == 15 or fit.amplitude(kept + 1) + offset <= fit.amp_target_v


@pytest.mark.parametrize("offset, path, kept", [
    (0.2, [8, 12, 14, 15], 15),
    (-0.2, [8, 4, 2, 1, 0], 0),
])
def test_target_that_no_code_reaches_sets_trim_miss(offset, path, kept):
    start, codes = trim_search(offset)
    assert codes == path
    assert (start.trim, start.trim_miss) == (kept, True)


def test_fit_without_amplitudes_loads_but_refuses_amp_set():
    fit = synthetic(amplitudes=None, amp_target_v=None)
    with pytest.raises(ValueError, match="amplitudes"):
        fit.amplitude(8)
    with pytest.raises(ValueError):
        synthetic(amp_target_v=None)
    with pytest.raises(ValueError):
        synthetic(amplitudes=[[0, 0.3], [8, 0.32], [15, 0.2]])


def judged(pattern, repeats, moved=0):
    """The cycle at which a run of wide samples, pattern over and over, sets lol, or None."""
    logic = model.Sequencer(model.Plant(synthetic(), 27.0))
    logic.difference = moved
    for cycle in range(len(pattern) * repeats):
        logic.wide = pattern[cycle % len(pattern)]
        logic.judge()
        if logic.lol:
            return cycle + 1
    return None


def test_lol_after_a_net_count_of_wide_samples():
    assert judged([True], 100) == model.WIDE_LIMIT
    assert judged([True, True, True, False], 100) == 2 * model.WIDE_LIMIT - 2
    assert judged([True, False], 1000) is None
    assert judged([False, True], 1000) is None
    assert judged([True] * (model.WIDE_LIMIT - 1) + [False] * (model.WIDE_LIMIT - 1), 100) is None
    assert judged([False], 100) is None


@pytest.mark.parametrize("moved, lol", [(2, 1), (-2, 1), (1, None), (-1, None)])
def test_lol_when_the_count_difference_moves_by_two(moved, lol):
    assert judged([False], 10, moved) == lol


@pytest.mark.parametrize("target, band", [(17.5e9, 31), (14.5e9, 0)])
def test_target_beyond_every_band_ends_in_no_band(target, band):
    plant = model.Plant(synthetic(), 27.0)
    plant.f_ref_hz = target / RATIO
    start = model.Sequencer(plant).cold_start()
    assert (start.state, start.band) == ("NO_BAND", band)


# ============================================================================
# Fit file
# ============================================================================

def test_fit_file_round_trip(tmp_path):
    fit = synthetic()
    path = tmp_path / "model_tt.txt"
    fit.save(path, "tests/test_model.py")
    again = model.Fit.load(path)
    assert again.corner == "tt"
    assert np.allclose(again.oscillator, fit.oscillator, rtol=1e-9, atol=0)
    assert again.overlap_s == fit.overlap_s
    assert again.frequency(16, 0.6, 27.0) == pytest.approx(16e9, rel=1e-9)


@pytest.mark.parametrize("table", ["pump_branch", "offset"])
def test_fit_file_of_the_older_format_names_its_missing_table(tmp_path, table):
    path = tmp_path / "model_tt.txt"
    synthetic().save(path, "tests/test_model.py")
    text = path.read_text()
    start = text.index(f"[{table}]")
    end = text.index("\n\n", start)
    path.write_text(text[:start] + text[end + 2:])
    with pytest.raises(ValueError, match=rf"missing \[{table}\]"):
        model.Fit.load(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model.Fit.load(tmp_path / "model_nokit.txt")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("# generator:", "# written by:"),
    lambda text: text.replace("overlap_s", "overlap"),
    lambda text: text.replace("[pump]", "[pumps]"),
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("2e-10", "two"),
    lambda text: text.replace("[trims]\n", "[trims]\ntrim vtail_v code\n"),
    lambda text: text.replace("amp_target_v", "amp_target"),
    lambda text: text.replace("[amplitudes]", "[amplitude]"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("amp_target")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("chain_delay_s")),
])
def test_garbled_fit_file_fails(tmp_path, damage):
    path = tmp_path / "model_tt.txt"
    synthetic().save(path, "tests/test_model.py")
    path.write_text(damage(path.read_text()))
    with pytest.raises(ValueError):
        model.Fit.load(path)


def test_fit_needs_five_temperatures_of_the_middle_band():
    rows = [row for row in synthetic().oscillator.tolist() if not (row[0] == 16 and row[1] == 85.0)]
    with pytest.raises(ValueError):
        synthetic(oscillator=rows)


def corner_rows(temp=27.0, kvco=KVCO):
    rows = [row for row in synthetic(kvco=kvco).oscillator.tolist() if row[0] != 16]
    rows += [[16, temp, v, f, 0.8] for v, f in zip(VOLTS, straight_band(VOLTS, 16, kvco))]
    return rows


def test_corner_fit_holds_one_temperature_only_when_asked():
    with pytest.raises(ValueError):
        synthetic(oscillator=corner_rows())
    fit = synthetic(oscillator=corner_rows(), min_temperatures=1)
    assert fit.frequency(16, 0.6, 27.0) == pytest.approx(16e9, rel=1e-6)
    assert fit.kvco(16, 0.7, -40.0) == pytest.approx(KVCO, rel=0.01)
    assert fit.kvco(16, 0.7, 125.0) == pytest.approx(KVCO, rel=0.01)


@pytest.mark.parametrize("count", [0, 6, 2.5, "five"])
def test_corner_fit_refuses_a_bad_temperature_count(count):
    with pytest.raises((ValueError, TypeError)):
        synthetic(oscillator=corner_rows(), min_temperatures=count)


# ============================================================================
# Model against transistors
# ============================================================================

def test_step_mismatch_of_a_scaled_trajectory():
    modelled = -200e-12 * np.exp(-np.arange(100) / 20.0)
    assert model.step_mismatch(1.1 * modelled, modelled) == pytest.approx(10.0)
    assert model.step_mismatch(modelled, 1.1 * modelled) == pytest.approx(100 / 11)
    assert model.step_mismatch(-modelled, modelled) == pytest.approx(200.0)


@pytest.mark.parametrize("transistor, modelled", [
    (np.ones(20), np.ones(19)),
    (np.ones(20), np.zeros(20)),
    (np.full(20, np.nan), np.ones(20)),
    (np.ones(5), np.ones(5)),
])
def test_step_mismatch_refuses_unusable_trajectories(transistor, modelled):
    with pytest.raises(ValueError):
        model.step_mismatch(transistor, modelled)


# ============================================================================
# Settled value
# ============================================================================

def test_settled_value_of_an_exponential():
    final, start, ratio = 16.0e9, 15.9e9, 0.5
    means = [final + (start - final) * ratio ** k for k in range(3)]
    assert model.settled_value(means) == pytest.approx(final, rel=1e-12)
    falling = [final - (start - final) * ratio ** k for k in range(3)]
    assert model.settled_value(falling) == pytest.approx(final, rel=1e-12)


def test_settled_value_caps_a_slow_tail_and_keeps_a_wobble():
    slow = [0.0, 0.9, 1.71]
    assert model.settled_value(slow) == pytest.approx(1.71 + 0.81 * 2)
    assert model.settled_value([1.0, 2.0, 1.5]) == 1.5
    with pytest.raises(ValueError):
        model.settled_value([1.0, 2.0])
    with pytest.raises(ValueError):
        model.settled_value([1.0, float("nan"), 2.0])
