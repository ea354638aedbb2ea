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
