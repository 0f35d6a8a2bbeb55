# ----------------------------------------------------------------------------
# test_oscillator.py  known answers of the oscillator harness figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from dolac import oscillator, spice

NETLIST = """
.subckt vco tp tn vctrl b0 b1 b2 b3 b4 vtail vbvar vcc vss
xmvp vctrl gp vctrl vss sg13_lv_nmos w=4u l=2u
xmvn vctrl gn vctrl vss sg13_lv_nmos w=4u l=2u
xms0 sx0 g0 sy0 vss sg13_lv_nmos w=3u l=0.13u
xq1 tp bp e vss npn13G2 Nx=4
.ends vco
.subckt aac tp tn trim0 trim1 trim2 trim3 en vtail amp_lo amp_hi amp_set ibias vcc vdd vss
xmn0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u
xcdb dbias vss cap_cmim w=15u l=15u
.ends aac
.subckt bias en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd vss
xmp0 pr pr vdd vdd sg13_lv_pmos w=4u l=1u
.ends bias
.subckt divq tp tn ip in qp qn vb vcc vss
.ends divq
"""


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    return spice.Corner(name="tt", process="tt", vdd=1.2, vcc=1.5, temp=27.0, seed="1",
                        header=header, netlist=netlist, folder=tmp_path)


def result_of(time, **waves):
    vectors = {"time": np.asarray(time, dtype=float)}
    vectors.update({f"v({name})": np.asarray(w, dtype=float) for name, w in waves.items()})
    return spice.Result(name="known", vectors=vectors)


# ============================================================================
# Coverage
# ============================================================================

def test_coverage_of_three_known_bands():
    bottom = [10.0, 11.0, 12.5]
    top = [12.0, 13.0, 14.0]
    found = oscillator.coverage(bottom, top)
    assert found["f_low"] == 10.0
    assert found["f_high"] == 14.0
    assert found["overlap_pct"][0] == pytest.approx(50.0)
    assert found["overlap_pct"][1] == pytest.approx((13.0 - 12.5) / 1.5 * 100)
    assert found["step"] == pytest.approx([1.0, 1.25])


def test_coverage_gap_and_order_are_negative():
    gap = oscillator.coverage([10.0, 12.5], [12.0, 14.0])
    assert gap["overlap_pct"][0] == pytest.approx(-0.5 / 1.5 * 100)
    swapped = oscillator.coverage([12.5, 10.0], [14.0, 12.0])
    assert swapped["overlap_pct"][0] == pytest.approx(-4.0 / 1.5 * 100)


@pytest.mark.parametrize("bottom, top", [([10.0, 11.0], [9.0, 12.0]), ([10.0], [11.0]),
                                         ([10.0, np.nan], [11.0, 12.0]), ([1, 2], [3, 4, 5])])
def test_coverage_rejects_bad_bands(bottom, top):
    with pytest.raises(ValueError):
        oscillator.coverage(bottom, top)


# ============================================================================
# Stress
# ============================================================================

def test_terminal_peak_of_known_waves():
    t = np.linspace(0, 1, 101)
    gate = 1.0 + 0.3 * np.sin(2 * np.pi * 4 * t)
    channel = 0.2 * np.ones_like(t)
    assert oscillator.terminal_peak([channel, gate, channel, None]) == pytest.approx(1.3, abs=2e-3)
    assert oscillator.terminal_peak([None, -gate]) == pytest.approx(1.3, abs=2e-3)


def test_terminal_peak_rejects_garbled_waves():
    with pytest.raises(ValueError):
        oscillator.terminal_peak([np.ones(3), np.ones(4)])
    with pytest.raises(ValueError):
        oscillator.terminal_peak([np.ones(3)])
    with pytest.raises(ValueError):
        oscillator.terminal_peak([np.ones(3), np.array([0.0, np.nan, 0.0])])


@pytest.mark.parametrize("order", [1, -1])
def test_stress_summary_picks_each_worst(order):
    peaks = {"xvco.xmvp": 1.25, "xvco.xmcn": 1.28, "xvco.xms4": 1.10, "xvco.xms0": 1.17,
             "xaac.xmn0": 1.31}
    peaks = dict(list(peaks.items())[::order])
    found = oscillator.stress_summary(peaks)
    assert found["varactor"] == 1.28
    assert found["switch"] == 1.17
    assert found["lv"] == 1.31 and found["worst"] == "xaac.xmn0"


def test_stress_summary_needs_both_groups():
    with pytest.raises(ValueError):
        oscillator.stress_summary({"xvco.xmvp": 1.2})
    with pytest.raises(ValueError):
        oscillator.stress_summary({})


def test_stress_devices_from_the_deck(corner):
    devices = oscillator.stress_devices(corner)
    labels = {label: nets for label, _, nets in devices}
    assert labels["xvco.xmvp"] == ["vctrl", "xvco.gp", "vctrl", "0"]
    assert labels["xbias.xmp0"] == ["xbias.pr", "xbias.pr", "vdd", "vdd"]
    assert "xvco.xq1" not in labels
    assert "v(xvco.gp)" in oscillator.stress_vectors(devices)
    assert "v(0)" not in oscillator.stress_vectors(devices)


def test_stress_peaks_over_a_window():
    t = np.linspace(0, 2e-9, 2001)
    result = result_of(t, a=np.where(t < 1e-9, 2.0, 1.0), b=np.zeros_like(t))
    devices = [("xvco.xmvp", "sg13_lv_nmos", ["a", "b", "a", "0"])]
    assert oscillator.stress_peaks(result, devices, 1.1e-9, 2e-9)["xvco.xmvp"] == 1.0
    assert oscillator.stress_peaks(result, devices, 0.0, 2e-9)["xvco.xmvp"] == 2.0


# ============================================================================
# Preset start
# ============================================================================

def test_extrapolated_exponential():
    final, start, ratio = 0.85, 0.80, 0.5
    means = [final + (start - final) * ratio ** k for k in range(3)]
    assert oscillator.extrapolated(means) == pytest.approx(final)
    falling = [0.8 + 0.04 * 0.6 ** k for k in range(3)]
    assert oscillator.extrapolated(falling) == pytest.approx(0.8)


@pytest.mark.parametrize("means, expected", [([0.80, 0.81, 0.805], 0.805),
                                             ([0.80, 0.81, 0.8199], 0.8199),
                                             ([0.8, 0.8, 0.8], 0.8)])
def test_extrapolated_falls_back_to_the_last_mean(means, expected):
    assert oscillator.extrapolated(means) == pytest.approx(expected)


def test_extrapolated_rejects_nan():
    with pytest.raises(ValueError):
        oscillator.extrapolated([0.8, np.nan, 0.8])


def test_settled_presets_each_kind_of_node():
    t = np.arange(0, 3e-9, 1e-12)
    tank = 0.3 * np.sin(2 * np.pi * 16e9 * t)
    vtail = np.where(t < 0.1e-9, 0.80, 0.81)                 # 10 mV step, then flat
    vtc = np.where(t < 0.05e-9, 0.50, 0.54)                  # 40 mV jump, DC 0.50
    gate = 0.95 + 0.3 * np.sin(2 * np.pi * 16e9 * t) + np.where(t < 0.05e-9, 0.0, -0.02)
    result = spice.Result(name="known", vectors={
        "time": t, "v(tp)": 1.5 + tank / 2, "v(tn)": 1.5 - tank / 2, "v(vtail)": vtail,
        "v(xaac.de)": 0.43 + 0 * t, "v(xvco.vtc)": vtc, "v(xvco.gp)": gate})
    nodes = ["v(vtail)", "v(xaac.de)", "v(xvco.vtc)", "v(xvco.gp)"]
    preset = oscillator.settled(result, 2e-9, 3e-9, nodes)
    assert preset["vtail"] == pytest.approx(0.80, abs=1e-4)
    assert preset["xaac.de"] == pytest.approx(0.43)
    assert preset["xvco.vtc"] == pytest.approx(0.46, abs=1e-4)
    assert preset["xvco.gp"] == pytest.approx(0.97, abs=2e-3)
    plain = oscillator.settled(result, 2e-9, 3e-9, nodes, step=False)
    assert plain["vtail"] == pytest.approx(0.81, abs=1e-4)
    moved = oscillator.settled(result, 2e-9, 3e-9, nodes, {"xvco.vtc": 0.52, "xvco.gp": 0.95})
    assert moved["xvco.vtc"] == pytest.approx(0.48, abs=1e-4)


def test_strays_catches_a_control_voltage_off_its_source():
    t = np.linspace(0, 2e-9, 201)
    result = result_of(t, vctrl=np.where(t < 1e-9, -1.5, 0.61))
    assert not oscillator.strays(result, 0.6, 1.2e-9, 2e-9, 20e-3)
    assert oscillator.strays(result, 0.6, 0.0, 2e-9, 20e-3)
    assert oscillator.strays(result, 0.58, 1.2e-9, 2e-9, 20e-3)
    with pytest.raises(spice.SpiceError):
        oscillator.strays(result, 0.6, 3e-9, 4e-9, 20e-3)


def test_settled_needs_whole_cycles():
    t = np.arange(0, 1e-9, 1e-12)
    result = result_of(t, tp=1.5 + 0 * t, tn=1.5 + 0 * t, vtail=0.8 + 0 * t)
    with pytest.raises(spice.SpiceError):
        oscillator.settled(result, 0.5e-9, 1e-9, ["v(vtail)"])


def test_preset_nodes_follow_the_netlist(corner):
    found = oscillator.preset_nodes(corner)
    assert "v(vtail)" in found and "v(vbvar)" in found
    assert "v(xvco.gp)" in found
    assert "v(xvco.vtc)" not in found and "v(xvco.vbc)" not in found and "v(xaac.de)" not in found


# ============================================================================
# Deck
# ============================================================================

def test_deck_presets_and_band_steps(corner):
    text = oscillator.deck(3, 0.6, preset={"vtail": 0.83, "xvco.vtc": 0.48}, kick=9e-3,
                           band_steps=[(1e-9, 4)], corner_=corner)
    ic = [line for line in text.splitlines() if line.startswith(".ic")][0]
    assert "v(vtail)=0.8300" in ic and "v(xvco.vtc)=0.4800" in ic and "v(vctrl)=0.6000" in ic
    assert "0.009" in [line for line in text.splitlines() if line.startswith("Ikick")][0]
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vb")}
    assert "pwl(0.0000e+00 1.2000 1.0000e-09 1.2000 1.0200e-09 0.0000)" in sources["Vb0"]
    assert "pwl(0.0000e+00 0.0000 1.0000e-09 0.0000 1.0200e-09 1.2000)" in sources["Vb2"]
    assert sources["Vb4"].endswith("pwl(0.0000e+00 0.0000)")


def test_deck_refuses_a_tank_preset_and_bad_bands(corner):
    with pytest.raises(ValueError):
        oscillator.deck(3, preset={"tp": 1.6}, corner_=corner)
    with pytest.raises(ValueError):
        oscillator.deck(3, band_steps=[(1e-9, 32)], corner_=corner)


def test_frozen_tail_wins_over_a_preset(corner):
    text = oscillator.deck(3, preset={"vtail": 0.83}, vtail=0.79, corner_=corner)
    ic = [line for line in text.splitlines() if line.startswith(".ic")][0]
    assert "v(vtail)" not in ic and "v(vtail_loop)=0.7900" in ic


def test_kick_per_volt_is_an_amp_scale():
    assert 10e-3 < 0.33 * oscillator.KICK_PER_VOLT < 30e-3
    assert Path(oscillator.__file__).name == "oscillator.py"


# ============================================================================
# Largest time step
# ============================================================================

def tank_result(name, body, frequency=16e9, stop=3e-9):
    t = np.linspace(0.0, stop, 6001)
    wave = 0.3 * np.sin(2 * np.pi * frequency * t)
    vectors = {"time": t, "v(tp)": 1.5 + wave / 2, "v(tn)": 1.5 - wave / 2,
               "v(vtail)": np.full_like(t, 0.78)}
    return spice.Result(name=name, vectors=vectors, log=body)


@pytest.mark.parametrize("step", [oscillator.STEP, 2.5e-12])
def test_run_takes_its_largest_step(corner, monkeypatch, step):
    decks = []

    def fake(name, body, save=(), corner_=None):
        decks.append(body)
        return tank_result(name, body)

    monkeypatch.setattr(oscillator, "simulate", fake)
    options = {} if step == oscillator.STEP else {"step": step}
    points, _ = oscillator.run(16, [0.6], settle=1e-9, dwell=2e-9, measure_time=1e-9,
                               corner_=corner, **options)
    tran = [line for line in decks[0].splitlines() if line.startswith(".tran")][0]
    assert tran == f".tran {step:.4e} {3e-9:.4e} 0 {step:.4e}"
    assert points[0].frequency == pytest.approx(16e9, rel=1e-3)
    assert points[0].amplitude == pytest.approx(0.15, rel=0.02)



# ============================================================================
# Trim search
# ============================================================================

class FakeCorner:
    name = "tt"
    vdd = 1.2


def fake_trials(monkeypatch, last_above, moved=0.0):
    """amp_set reads the tank above its target at every code up to last_above.

    vtail ends each trial at 0.70 + 0.01 code and moves by moved over the timed window.
    """
    trials = []
    start, end = oscillator.window(0)

    def run(band, points, trim, vtail_preset, name, **kwargs):
        trials.append((trim, vtail_preset))
        above = trim <= last_above
        settled = 0.70 + 0.01 * trim
        result = {"time": np.array([0.0, start + 1e-12, end - 1e-12]),
                  "v(amp_set)": np.array([0.0, 0.0, 1.2 if above else 0.0]),
                  "v(vtail)": np.array([0.8, settled - moved, settled])}
        return [oscillator.Point(points[0], 16e9, 0.4 - 0.01 * trim, 0.8)], result

    monkeypatch.setattr(oscillator, "run", run)
    return trials


@pytest.mark.parametrize("last_above, codes", [
    (9,  [8, 12, 10, 9]),
    (5,  [8, 4, 6, 5]),
    (10, [8, 12, 10, 11]),
])
def test_trim_search_keeps_the_highest_code_above_target(monkeypatch, last_above, codes):
    trials = fake_trials(monkeypatch, last_above)
    code, point, _ = oscillator.trim_search(corner_=FakeCorner())
    assert code == last_above
    assert [trim for trim, _ in trials] == codes
    assert point.amplitude == pytest.approx(0.4 - 0.01 * last_above)


def test_trim_search_starts_each_trial_where_the_last_ended(monkeypatch):
    trials = fake_trials(monkeypatch, 9)
    oscillator.trim_search(corner_=FakeCorner())
    presets = [preset for _, preset in trials]
    assert presets[0] == oscillator.SEARCH_PRESET["tt"]
    assert presets[1:] == pytest.approx([0.70 + 0.01 * code for code, _ in trials[:-1]])


@pytest.mark.parametrize("last_above, code, codes", [
    (15, 15, [8, 12, 14, 15]),
    (-1, 0,  [8, 4, 2, 1, 0]),
])
def test_trim_search_misses_at_either_end(monkeypatch, last_above, code, codes):
    trials = fake_trials(monkeypatch, last_above)
    with pytest.raises(oscillator.TrimError) as error:
        oscillator.trim_search(corner_=FakeCorner())
    assert error.value.code == code
    assert [trim for trim, _ in trials] == codes


def test_trim_search_of_code_zero_above_target(monkeypatch):
    trials = fake_trials(monkeypatch, 0)
    code, _, _ = oscillator.trim_search(corner_=FakeCorner())
    assert code == 0
    assert [trim for trim, _ in trials] == [8, 4, 2, 1, 0]


def test_trim_search_runs_a_moving_kept_code_again(monkeypatch):
    trials = fake_trials(monkeypatch, 9, moved=0.01)
    code, _, _ = oscillator.trim_search(corner_=FakeCorner())
    assert code == 9
    assert trials[-1] == (9, pytest.approx(0.79))
    assert [trim for trim, _ in trials] == [8, 12, 10, 9, 9]


def test_trim_search_keeps_a_still_kept_code(monkeypatch):
    trials = fake_trials(monkeypatch, 9, moved=0.002)
    oscillator.trim_search(corner_=FakeCorner())
    assert len(trials) == 4


# ============================================================================
# Loop mode presets
# ============================================================================

FILTERED = NETLIST.replace("xcdb dbias vss cap_cmim w=15u l=15u\n",
                           "xcdb dbias vss cap_cmim w=15u l=15u\n"
                           "xmnd vota na vss vss sg13_lv_nmos w=2u l=2u\n"
                           "xmfn vtail slow vfil vss sg13_lv_nmos w=2u l=0.13u\n"
                           "xmtr timer enb vss vss sg13_lv_nmos w=0.3u l=1u\n")


@pytest.fixture
def filtered(corner):
    corner.netlist.write_text(FILTERED)
    return corner


def test_deck_holds_the_timer_low_unless_preset(filtered, corner):
    ic = [line for line in oscillator.deck(3, corner_=filtered).splitlines() if line.startswith(".ic")][0]
    assert "v(xaac.timer)=0.0000" in ic
    text = oscillator.deck(3, preset={"xaac.timer": 1.2}, corner_=filtered)
    ic = [line for line in text.splitlines() if line.startswith(".ic")][0]
    assert "v(xaac.timer)=1.2000" in ic and "v(xaac.timer)=0.0000" not in ic


def test_deck_without_a_timer_names_none(corner):
    assert "timer" not in oscillator.deck(3, corner_=corner)


def test_preset_nodes_take_the_ota_output(filtered):
    assert "v(xaac.vota)" in oscillator.preset_nodes(filtered)


def test_after_start_presets_the_filtered_loop(filtered):
    preset = {"vtail": 0.790, "xaac.vota": 0.791, "xaac.de": 0.40, "vbvar": 0.96}
    means = {"vtail": 0.803, "xaac.vota": 0.805}
    changed = oscillator.after_start(preset, means, filtered)
    assert changed["vtail"] == 0.803 and changed["xaac.vota"] == 0.805
    assert changed["xaac.vfil"] == 0.803
    assert changed["xaac.timer"] == pytest.approx(1.2)
    assert changed["xaac.de"] == 0.40 and changed["vbvar"] == 0.96
    assert preset["vtail"] == 0.790


def test_after_start_leaves_an_unfiltered_loop_alone(corner):
    preset = {"vtail": 0.790}
    assert oscillator.after_start(preset, {"vtail": 0.803}, corner) == preset


def test_run_again_without_gate_presets_after_a_failed_first_step(monkeypatch, corner):
    bodies = []
    t = np.arange(0, 8e-9, 1e-12)
    wave = 0.3 * np.sin(2 * np.pi * 16e9 * t)

    def simulate(name, body, save=(), corner_=None):
        bodies.append(body)
        if len(bodies) == 1:
            raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small)")
        return result_of(t, tp=wave / 2, tn=-wave / 2, vtail=np.full(t.size, 0.8))

    monkeypatch.setattr(oscillator, "simulate", simulate)
    oscillator.run(16, [0.6], preset={"xvco.gp": 0.96, "vtail": 0.81}, corner_=corner)
    first, second = [[line for line in body.splitlines() if line.startswith(".ic")][0] for body in bodies]
    assert "v(xvco.gp)=0.9600" in first
    assert "xvco.gp" not in second and "v(vtail)=0.8100" in second


def test_run_raises_other_failures(monkeypatch, corner):
    def simulate(name, body, save=(), corner_=None):
        raise spice.SpiceError(f"{name}: ngspice failed (singular matrix)")

    monkeypatch.setattr(oscillator, "simulate", simulate)
    with pytest.raises(spice.SpiceError, match="singular"):
        oscillator.run(16, [0.6], preset={"xvco.gp": 0.96}, corner_=corner)
