# ------------------------------------------------------------------------------
# test_flow_figures.py    worst-slack picking and report reading of the flow
# ------------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import flow_figures as ff  # noqa: E402

SLOW = "corner = slow\nsetup_slack_ns = 189.1188\nhold_slack_ns = 0.3992\n"
FAST = "corner = fast\nsetup_slack_ns = 189.8175\nhold_slack_ns = 0.1075\n"

DRC_ENTRY = ("violation type: Short\n"
             "\tsrcs: net:_00_ net:VSS\n"
             "\tbbox = (113.2950, 67.0550) - (113.3250, 67.3450) on Layer Metal1\n")


def reports(slow, fast):
    return {
        "slow": ff.read_figures(slow, ff.SLACKS, "slow.log"),
        "fast": ff.read_figures(fast, ff.SLACKS, "fast.log"),
    }


# ==============================================================================
# Worst slack
# ==============================================================================

def test_setup_from_slow_and_hold_from_fast():
    worst = ff.worst_slack(reports(SLOW, FAST))
    assert worst["setup_slack_ns"] == pytest.approx(189.1188)
    assert worst["hold_slack_ns"] == pytest.approx(0.1075)


def test_corners_swapped_give_the_same_worst():
    worst = ff.worst_slack(reports(FAST, SLOW))
    assert worst["setup_slack_ns"] == pytest.approx(189.1188)
    assert worst["hold_slack_ns"] == pytest.approx(0.1075)


def test_negative_slack_wins():
    slow = "setup_slack_ns = -0.25\nhold_slack_ns = 0.5\n"
    fast = "setup_slack_ns = 3.0\nhold_slack_ns = -0.01\n"
    worst = ff.worst_slack(reports(slow, fast))
    assert worst["setup_slack_ns"] == pytest.approx(-0.25)
    assert worst["hold_slack_ns"] == pytest.approx(-0.01)


def test_missing_corner_fails():
    with pytest.raises(ff.FigureError, match="fast"):
        ff.worst_slack({"slow": ff.read_figures(SLOW, ff.SLACKS, "slow.log")})


# ==============================================================================
# Garbled and missing reports
# ==============================================================================

def test_missing_figure_fails():
    with pytest.raises(ff.FigureError, match="hold_slack_ns"):
        ff.read_figures("setup_slack_ns = 1.0\n", ff.SLACKS, "slow.log")


@pytest.mark.parametrize("value", ["abc", "1.0.2", "INF", "-inf", "nan"])
def test_garbled_number_fails(value):
    with pytest.raises(ff.FigureError):
        ff.read_figures(f"setup_slack_ns = {value}\nhold_slack_ns = 0.1\n", ff.SLACKS, "slow.log")


def test_repeated_figure_fails():
    with pytest.raises(ff.FigureError, match="twice"):
        ff.read_figures(SLOW + "hold_slack_ns = 5.0\n", ff.SLACKS, "slow.log")


def test_empty_log_fails():
    with pytest.raises(ff.FigureError):
        ff.read_figures("", ff.SLACKS, "slow.log")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(ff.FigureError, match="cannot read"):
        ff.read_text(str(tmp_path / "route_drc.rpt"))


def test_missing_database_fails(tmp_path):
    with pytest.raises(ff.FigureError, match="6_final.odb"):
        ff.measure(str(tmp_path))


def test_spef_without_nets_fails(tmp_path):
    source = tmp_path / "6_final.spef"
    source.write_text("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 PF\n")
    with pytest.raises(ff.FigureError, match="no routed net"):
        ff.scale_spef(str(source), str(tmp_path / "slow.spef"), 1.12)


def test_spef_capacitance_is_scaled(tmp_path):
    source = tmp_path / "6_final.spef"
    source.write_text("*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*D_NET net1 0.002\n")
    target = tmp_path / "slow.spef"
    ff.scale_spef(str(source), str(target), 1.12)
    assert target.read_text().startswith("*C_UNIT 1.12 PF\n")


# ==============================================================================
# Route violations
# ==============================================================================

def test_clean_route_counts_zero():
    assert ff.count_violations("", "drc_markers = 0\n", "route_drc.log") == 0


def test_entries_are_counted():
    report = DRC_ENTRY * 3
    assert ff.count_violations(report, "drc_markers = 3\n", "route_drc.log") == 3


def test_report_and_markers_disagree_fails():
    with pytest.raises(ff.FigureError, match="against"):
        ff.count_violations(DRC_ENTRY, "drc_markers = 0\n", "route_drc.log")


def test_missing_marker_count_fails():
    with pytest.raises(ff.FigureError, match="drc_markers"):
        ff.count_violations("", "", "route_drc.log")
