import pytest

from kite_shift import report
from kite_shift.report import ReportError, Row

NAMES = ("lsup_x1_vmin_v", "lsup_x1_delay_ns")


# figures printed by a bench

def test_figures_read_from_log():
    text = "noise\nlsup_x1_vmin_v = 0.70195\nlsup_x1_delay_ns = 1.159\nafter_rise = 3.6\n"
    assert report.parse_figures(text, NAMES, "run.log") == {"lsup_x1_vmin_v": 0.70195, "lsup_x1_delay_ns": 1.159}


def test_missing_figure_fails():
    with pytest.raises(ReportError, match="run.log: no figure lsup_x1_delay_ns"):
        report.parse_figures("lsup_x1_vmin_v = 0.7\n", NAMES, "run.log")


def test_empty_echo_fails():
    with pytest.raises(ReportError, match="no figure lsup_x1_vmin_v"):
        report.parse_figures("lsup_x1_vmin_v = \nlsup_x1_delay_ns = 1.1\n", NAMES, "run.log")


def test_garbled_figure_fails():
    with pytest.raises(ReportError, match="lsup_x1_vmin_v is '0.7V', not a number"):
        report.parse_figures("lsup_x1_vmin_v = 0.7V\nlsup_x1_delay_ns = 1.1\n", NAMES, "run.log")


def test_nan_figure_fails():
    with pytest.raises(ReportError, match="lsup_x1_vmin_v is not finite"):
        report.parse_figures("lsup_x1_vmin_v = nan\nlsup_x1_delay_ns = 1.1\n", NAMES, "run.log")


# comparison

def test_difference_is_against_simulation():
    assert Row("typ", "vmin", 0.606, 0.643).difference == pytest.approx((0.606 - 0.643) / 0.643)


def test_difference_just_inside_limit_is_not_flagged():
    assert not Row("typ", "vmin", 1.199, 1.0).flagged


def test_difference_just_past_limit_is_flagged():
    assert Row("typ", "vmin", 1.201, 1.0).flagged
    assert Row("typ", "vmin", 0.799, 1.0).flagged


def test_zero_simulation_is_flagged():
    assert Row("typ", "vmin", 0.1, 0.0).flagged


def test_worst_row_in_both_orders():
    small, large = Row("typ", "vmin", 1.05, 1.0), Row("slow", "vmin", 0.8, 1.0)
    assert report.worst([small, large]) is large
    assert report.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(ReportError, match="no rows"):
        report.worst([])


# lsup_en_x1

def test_enabled_hand_figures_of_the_committed_sizes():
    from pathlib import Path

    from kite_shift import handcalc, sizing

    root = Path(__file__).resolve().parent.parent
    table = handcalc.load_table(root / "handcalc" / "level1.toml")
    supplies = sizing.load_supplies()
    enabled, core = sizing.load("lsup_en_x1", root / "sizing"), sizing.load("lsup_x1", root / "sizing")
    for corner in handcalc.CORNERS:
        hand = report.enabled_hand_figures(table, supplies, enabled, core, corner)
        assert 0 <= hand["en_vmin"] - hand["en_lone_vmin"] <= sizing.FOOT_BUDGET
        assert hand["en_cell_nmh"] == pytest.approx(supplies[corner].vdd - hand["en_vmin"])
        assert hand["en_gated_vm"] == pytest.approx(hand["en_output_vm"], abs=0.05)


def test_enabled_rows_are_compared():
    figures = {"lsup_en_x1_vmin_v": 0.7166, "lsup_en_x1_nml_v": 0.5664, "lsup_en_x1_nmh_v": 0.3649}
    simulated = report.enabled_simulated_figures(figures)
    assert simulated == {"en_vmin": 0.7166, "en_cell_nml": 0.5664, "en_cell_nmh": 0.3649}
    assert set(simulated) <= set(report.COMPARED)
