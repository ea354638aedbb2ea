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


# iso_lo_x1

def isolation_inputs():
    from pathlib import Path

    from kite_shift import handcalc, sizing
    root = Path(__file__).resolve().parent.parent
    table = handcalc.load_table(root / "handcalc" / "level1.toml")
    return table, sizing.load_supplies(), sizing.load("iso_lo_x1", root / "sizing")


def isolation_figures(scale=1.0):
    return {key: value * scale for key, value in zip(report.ISOLATION_COMPARED,
                                                     (0.53, 0.605, 0.676, 0.594, 0.605, 0.618, 0.594, 0.582))}


def test_isolation_figures_come_from_the_vtc_bench():
    printed = {f"iso_lo_x1_{key}_v": value for key, value in isolation_figures().items()}
    assert report.isolation_simulated_figures(printed) == isolation_figures()
    assert set(printed) <= set(report.BENCH_FIGURES["vtc"])


def test_isolation_differences_within_the_limit_name_the_largest():
    table, supplies, sizes = isolation_inputs()
    simulated = {"typ": isolation_figures()}
    hand = {"typ": dict(isolation_figures(), vih=0.618 * 1.19, stack_shift=0.002)}
    text = "\n".join(report.render_isolation(table, supplies, sizes, hand, simulated, ["typ"]))
    assert "No hand figure differs from the simulation by more than 20%" in text
    assert "+19.0%, for vih at typ" in text


def test_isolation_difference_just_past_the_limit_is_listed():
    table, supplies, sizes = isolation_inputs()
    simulated = {"typ": isolation_figures()}
    hand = {"typ": dict(isolation_figures(), nmh=0.582 * 0.79, stack_shift=0.002)}
    text = "\n".join(report.render_isolation(table, supplies, sizes, hand, simulated, ["typ"]))
    assert "| typ | nmh | 0.460 | 0.582 | -21% |" in text
    assert "No hand figure differs" not in text


def test_vtc_log_without_an_isolation_figure_fails():
    names = report.BENCH_FIGURES["vtc"]
    text = "\n".join(f"{name} = 0.6" for name in names if name != "iso_lo_x1_vm_v")
    with pytest.raises(ReportError, match="no figure iso_lo_x1_vm_v"):
        report.parse_figures(text, names, "run.log")
