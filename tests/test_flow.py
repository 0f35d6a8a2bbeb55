# ----------------------------------------------------------------------------
# test_flow.py  report parsing of the flow bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


# ============================================================================
# Slack
# ============================================================================

def test_slacks_of_a_report():
    setup, hold = flow.parse_slacks((CASES / "flow_sta_slow.log").read_text())
    assert setup == pytest.approx(0.2825)
    assert hold == pytest.approx(0.2124)


def test_slacks_keep_their_sign_and_side():
    setup, hold = flow.parse_slacks("worst slack min 0.5\nworst slack max -1.25\n")
    assert (setup, hold) == (-1.25, 0.5)


def test_slack_missing_side_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("worst slack max 0.3\n")


def test_slack_unconstrained_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("worst slack max INF\nworst slack min INF\n")


def test_slack_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("worst slack max 0.3x\nworst slack min 0.1\n")


def test_slack_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("worst slack max 0.3\nworst slack max 0.1\nworst slack min 0.1\n")


def test_worst_corner_is_taken_in_both_orders():
    figures = {}
    for order in (("slow", "fast"), ("fast", "slow")):
        reports = {"slow": "worst slack max 0.20\nworst slack min 0.40\n",
                   "fast": "worst slack max 1.10\nworst slack min 0.05\n"}
        for corner in order:
            figures[corner] = flow.parse_slacks(reports[corner])
        assert min(figures[c][0] for c in order) == pytest.approx(0.20)
        assert min(figures[c][1] for c in order) == pytest.approx(0.05)


def test_timer_warnings_fail(tmp_path):
    flow.check_warnings("worst slack max 0.3\nworst slack min 0.1\n", tmp_path / "log")
    for warning in ("[WARNING STA-0366] pin 'counter.gray_meta*/D' not found.",
                    "Warning: There are 2 unconstrained endpoints."):
        with pytest.raises(flow.FlowError):
            flow.check_warnings(f"worst slack max 0.3\n{warning}\n", tmp_path / "log")


# ============================================================================
# Power and design
# ============================================================================

def test_power_of_a_report():
    text = (CASES / "flow_power_typ.log").read_text()
    assert flow.parse_power(text) == pytest.approx(3.235302e-03)
    assert flow.parse_design(text) == (1825, pytest.approx(25205.6), pytest.approx(77211.7))


def test_power_without_total_fails():
    text = (CASES / "flow_power_typ.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_power("\n".join(line for line in text.splitlines() if not line.startswith("Total")))


def test_power_parts_must_add_up():
    with pytest.raises(flow.FlowError):
        flow.parse_power("Total 1.0e-03 1.0e-03 0.0e+00 1.0e-03 100.0%\n")


def test_design_without_area_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_design("cells 1825\ncell_area_um2 25205.6\n")


# ============================================================================
# DRC
# ============================================================================

def test_markers_of_a_density_report():
    assert flow.count_markers(CASES / "flow_drc_density.lyrdb") == 4


def test_markers_of_a_clean_report(tmp_path):
    text = (CASES / "flow_drc_density.lyrdb").read_text()
    start, end = text.index("<items>"), text.index("</items>")
    clean = tmp_path / "clean.lyrdb"
    clean.write_text(text[:start] + "<items>\n" + text[end:])
    assert flow.count_markers(clean) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_markers(tmp_path / "none.lyrdb")


def test_garbled_drc_report_fails(tmp_path):
    text = (CASES / "flow_drc_density.lyrdb").read_text()
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.count_markers(garbled)


def test_other_xml_fails(tmp_path):
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?><testsuite><items/></testsuite>")
    with pytest.raises(flow.FlowError):
        flow.count_markers(other)


def test_unfinished_drc_part_fails(tmp_path):
    (tmp_path / "drc_run_1.log").write_text("Total DRC Run time: 1 s\n")
    (tmp_path / "x_metal1.log").write_text("KLayout DRC run for tables 'metal1' completed in 2.0 seconds\n")
    flow.check_drc_parts(tmp_path)
    (tmp_path / "x_metal2.log").write_text("Executing rule M2.a\n")
    with pytest.raises(flow.FlowError):
        flow.check_drc_parts(tmp_path)


def test_drc_without_part_logs_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.check_drc_parts(tmp_path)


# ============================================================================
# LVS
# ============================================================================

# Both databases come from the kit's run_lvs.py on flow_lvs_chain.cir, an
# inverter pair, against itself and against flow_lvs_chain_swapped.cir, whose
# second NMOS gate is moved from the middle node to the input.

def test_matching_netlists_count_nothing():
    assert flow.count_mismatches(CASES / "flow_lvs_match.lvsdb") == 0


def test_swapped_gate_counts():
    # the circuit, the four nets that touch the moved gate and its device
    assert flow.count_mismatches(CASES / "flow_lvs_mismatch.lvsdb") == 6


def test_missing_lvs_database_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_mismatches(tmp_path / "none.lvsdb")


def test_garbled_lvs_database_fails(tmp_path):
    text = (CASES / "flow_lvs_match.lvsdb").read_text()
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.count_mismatches(garbled)


def test_lvs_database_without_comparison_fails(tmp_path):
    text = (CASES / "flow_lvs_match.lvsdb").read_text()
    extraction = tmp_path / "extraction.lvsdb"
    extraction.write_text(text[: text.index("\nZ(")] + "\n")
    with pytest.raises(flow.FlowError):
        flow.count_mismatches(extraction)
