from pathlib import Path
from types import SimpleNamespace

import pytest

from kite_shift import handcalc, report, sizing, template
from kite_shift.cells import down_shifter, iso_hi_x1, iso_latch_x1, iso_lo_x1, lsdn_x1, lsdn_x4, lsup_en_x1, lsup_x4
from kite_shift.report import ReportError, Row

ROOT = Path(__file__).resolve().parent.parent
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


# sections of the registry

def fake_registry(monkeypatch, modules):
    monkeypatch.setattr(report.cells, "CELLS", dict.fromkeys(modules))
    monkeypatch.setattr(report.cells, "module", lambda name: modules[name])


def test_sections_keep_the_order_of_the_document():
    assert report.analysed() == list(report.ORDER)


def test_a_cell_without_a_section_is_left_out():
    assert "fill_pitch" in report.cells.CELLS and "fill_pitch" not in report.analysed()


def test_cells_the_order_leaves_out_follow_in_the_registrys_order(monkeypatch):
    section = SimpleNamespace(section=None)
    fake_registry(monkeypatch, {"nokit_b": section, "lsdn_x1": section, "nokit_a": section, "lsup_x1": section})
    assert report.analysed() == ["lsup_x1", "lsdn_x1", "nokit_b", "nokit_a"]


def test_bench_figures_join_the_sections_and_name_a_figure_once(monkeypatch):
    fake_registry(monkeypatch, {
        "nokit_a": SimpleNamespace(section=None, FIGURES={"vtc": ("a_v", "b_v")}),
        "nokit_b": SimpleNamespace(section=None, FIGURES={"vtc": ("b_v", "c_v"), "fight": ("d_ns",)}),
    })
    assert report.bench_figures() == {"vtc": ("a_v", "b_v", "c_v"), "fight": ("d_ns",)}


def test_bench_figures_hold_every_figure_of_every_section():
    benches = report.bench_figures()
    for name in report.analysed():
        for bench, figures in report.cells.module(name).FIGURES.items():
            assert set(figures) <= set(benches[bench]), name
    assert benches["fight"].count("lsup_x1_vmin_v") == 1


def test_document_joins_the_sections_in_order(monkeypatch):
    def section(title):
        return SimpleNamespace(section=lambda *inputs: ["", f"## {title}"])

    fake_registry(monkeypatch, {"nokit_b": section("second"), "lsup_x1": section("first")})
    text = report.render(None, None, None, None, [])
    assert text.startswith("# Hand analysis\n")
    assert "layouts committed with this file.\n\n## first\n\n## second\n\n## The book's three-input NAND\n" in text
    assert text.endswith("```\n")


# iso_lo_x1

def isolation_inputs():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    return table, sizing.load_supplies(), sizing.load("iso_lo_x1", ROOT / "sizing")


def isolation_figures(scale=1.0):
    return {key: value * scale for key, value in zip(iso_lo_x1.COMPARED,
                                                     (0.53, 0.605, 0.676, 0.594, 0.605, 0.618, 0.594, 0.582))}


def test_isolation_figures_come_from_the_vtc_bench():
    printed = {f"iso_lo_x1_{key}_v": value for key, value in isolation_figures().items()}
    assert iso_lo_x1.simulated_figures(printed) == isolation_figures()
    assert set(printed) <= set(report.bench_figures()["vtc"])


def test_isolation_differences_within_the_limit_name_the_largest():
    table, supplies, sizes = isolation_inputs()
    simulated = {"typ": isolation_figures()}
    hand = {"typ": dict(isolation_figures(), vih=0.618 * 1.19, stack_shift=0.002)}
    text = "\n".join(iso_lo_x1.render(table, supplies, sizes, hand, simulated, ["typ"]))
    assert "No hand figure differs from the simulation by more than 20%" in text
    assert "+19.0%, for vih at typ" in text


def test_isolation_difference_just_past_the_limit_is_listed():
    table, supplies, sizes = isolation_inputs()
    simulated = {"typ": isolation_figures()}
    hand = {"typ": dict(isolation_figures(), nmh=0.582 * 0.79, stack_shift=0.002)}
    text = "\n".join(iso_lo_x1.render(table, supplies, sizes, hand, simulated, ["typ"]))
    assert "| typ | nmh | 0.460 | 0.582 | -21% |" in text
    assert "No hand figure differs" not in text


def test_vtc_log_without_an_isolation_figure_fails():
    names = report.bench_figures()["vtc"]
    text = "\n".join(f"{name} = 0.6" for name in names if name != "iso_lo_x1_vm_v")
    with pytest.raises(ReportError, match="no figure iso_lo_x1_vm_v"):
        report.parse_figures(text, names, "run.log")



# iso_latch_x1

LATCH_SIMULATED = {"typ": (0.535, 0.600, 0.659), "slow": (0.488, 0.543, 0.596), "fast": (0.574, 0.659, 0.733),
                   "fight_cold": (0.537, 0.578, 0.618), "fight_hot": (0.513, 0.581, 0.645)}

# rounded hand figures of the committed sizes
LATCH_HAND = {"typ": (0.518, 0.599, 0.660, 0.118), "slow": (0.476, 0.538, 0.588, 0.094),
              "fast": (0.545, 0.659, 0.745, 0.166), "fight_cold": (0.549, 0.584, 0.612, 0.053),
              "fight_hot": (0.488, 0.574, 0.652, 0.140)}
LATCH_KEEPER = {"nmos_shift": 0.049, "pmos_shift": 0.056, "fight_rising": 0.764, "fight_falling": 0.120,
                "loop_vil": 0.544, "loop_vih": 0.641, "droop_low": 0.001, "droop_high": 0.002}


@pytest.fixture(scope="module")
def latch():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    return table, sizing.load_supplies(), sizing.load("iso_latch_x1", ROOT / "sizing"), iso_latch_x1.leakage_bound()


def latch_hand():
    return {corner: dict(LATCH_KEEPER, **dict(zip(iso_latch_x1.COMPARED + ("flat_span",), values)))
            for corner, values in LATCH_HAND.items()}


def latch_simulated(corners, scale=1.0):
    return {corner: {key: value * scale for key, value in zip(iso_latch_x1.COMPARED, LATCH_SIMULATED[corner])}
            for corner in corners}


def latch_text(latch, simulated, hand=None):
    table, supplies, sizes, current = latch
    hand = latch_hand() if hand is None else hand
    return "\n".join(iso_latch_x1.render(table, supplies, sizes, hand, simulated, list(simulated), current))


def test_latch_figures_come_from_the_isolation_bench():
    printed = {f"iso_latch_x1_{key}_v": 0.5 + index / 100 for index, key in enumerate(iso_latch_x1.COMPARED)}
    assert iso_latch_x1.simulated_figures(printed) == {"stage_vil": 0.5, "stage_vm": 0.51, "stage_vih": 0.52}
    assert set(printed) <= set(report.bench_figures()["isolation"])


def test_isolation_log_without_a_latch_figure_fails():
    names = report.bench_figures()["isolation"]
    text = "\n".join(f"{name} = 0.6" for name in names if name != "iso_latch_x1_stage_vm_v")
    with pytest.raises(ReportError, match="no figure iso_latch_x1_stage_vm_v"):
        report.parse_figures(text, names, "run.log")


@pytest.mark.parametrize("corner", ["typ", "fight_cold"])
def test_latch_hand_figures_of_the_committed_sizes(latch, corner):
    table, supplies, sizes, current = latch
    figures = iso_latch_x1.hand_figures(table, supplies, sizes, corner, current)
    rounded = dict(zip(iso_latch_x1.COMPARED + ("flat_span",), LATCH_HAND[corner]))
    for key, value in rounded.items():
        assert figures[key] == pytest.approx(value, abs=0.001), key
    assert figures["nmos_shift"] > 0 and figures["pmos_shift"] > 0
    assert figures["fight_rising"] > figures["loop_vih"] and figures["fight_falling"] < figures["loop_vil"]
    assert figures["droop_low"] < figures["loop_vil"]
    assert figures["droop_high"] < supplies[corner].vdd - figures["loop_vih"]


def test_latch_bound_is_the_row_of_the_vdd_current():
    assert iso_latch_x1.leakage_bound() == pytest.approx(100e-9)


def test_latch_differences_within_the_limit_name_the_largest(latch):
    text = latch_text(latch, latch_simulated(LATCH_SIMULATED))
    assert "No hand figure differs from the simulation by more than 20%" in text
    assert "for stage_vil at fast" in text


@pytest.mark.parametrize("scale, flagged", [(1 / 1.199, False), (1 / 1.201, True)])
def test_latch_difference_just_past_the_limit_is_listed(latch, scale, flagged):
    hand = latch_hand()
    simulated = {"typ": {key: hand["typ"][key] * scale for key in iso_latch_x1.COMPARED}}
    text = latch_text(latch, simulated, hand)
    assert ("differ from the simulation by more than 20%." in text) == flagged


def test_latch_reasons_name_the_wider_and_the_narrower_corners(latch):
    text = latch_text(latch, latch_simulated(LATCH_SIMULATED))
    assert "At typ, slow, fast and fight_hot the hand curve switches over a wider span" in text
    assert "At fight_cold the hand curve switches over a narrower span" in text


@pytest.mark.parametrize("spread, wider", [(-0.05, True), (0.05, False)])
def test_latch_reasons_in_either_direction_alone(latch, spread, wider):
    # a simulated span 50 mV narrower or wider than the hand one at every corner
    hand = latch_hand()
    simulated = {corner: {"stage_vil": figures["stage_vil"] - spread / 2, "stage_vm": figures["stage_vm"],
                          "stage_vih": figures["stage_vih"] + spread / 2} for corner, figures in hand.items()}
    text = latch_text(latch, simulated, hand)
    assert ("over a wider span" in text) == wider
    assert ("over a narrower span" in text) != wider


def test_latch_section_without_a_figure_fails(latch):
    simulated = latch_simulated(LATCH_SIMULATED)
    del simulated["slow"]["stage_vih"]
    with pytest.raises(KeyError):
        latch_text(latch, simulated)


# lsdn_x1

@pytest.fixture(scope="module")
def down():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    supplies = sizing.load_supplies()
    sizes = sizing.load("lsdn_x1", ROOT / "sizing")
    frame = template.load()
    rows = {**frame["rows"], **template.window_rows(frame)}
    return table, supplies, sizes, rows


def down_figures(hand, corners, scale=1.0):
    # hand figures as if simulated, 0.6 V where level 1 has none
    figures = {}
    for corner in corners:
        values = hand.get(corner, {key: 0.6 for key, _ in down_shifter.VOLTAGES})
        figures[corner] = {f"lsdn_x1_{key}_v": value * scale for key, value in values.items()}
        figures[corner].update({f"lsdn_x1_stage_{key}_v": values[key] for key in ("vil", "vm", "vih")})
    return figures


def test_down_hand_keeps_the_cutoff_corner(down):
    table, supplies, sizes, _ = down
    hand, cutoff = down_shifter.hand_figures_all(table, supplies, sizes, list(supplies))
    assert set(cutoff) == {"fight_cold"}
    assert "no input at which both devices conduct" in cutoff["fight_cold"]
    assert set(hand) == {"typ", "slow", "fast", "fight_hot"}
    assert hand["slow"]["nml"] == hand["slow"]["vil"]
    assert hand["slow"]["nmh"] == pytest.approx(3.0 - hand["slow"]["vih"])


def test_down_rows_leave_out_the_cutoff_corner(down):
    table, supplies, sizes, _ = down
    hand, _ = down_shifter.hand_figures_all(table, supplies, sizes, list(supplies))
    simulated = {corner: {key: 0.6 for key, _ in down_shifter.VOLTAGES} for corner in supplies}
    rows = down_shifter.compared_rows(hand, simulated, list(supplies))
    assert {row.corner for row in rows} == set(hand)
    assert len(rows) == len(hand) * len(down_shifter.VOLTAGES)


def test_down_section_prints_the_cutoff_plainly(down):
    table, supplies, sizes, rows = down
    corners = list(supplies)
    hand, _ = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    text = "\n".join(lsdn_x1.render(table, supplies, sizes, rows, down_figures(hand, corners), corners))
    assert "| fight_cold | 1.08 | 3.6 | cutoff / 0.600 |" in text
    assert "At fight_cold the level-1 solver finds no hand figure" in text
    assert "No hand figure differs from the simulation by more than 20%" in text


@pytest.mark.parametrize("scale, flagged", [(1 / 1.199, False), (1 / 1.201, True)])
def test_down_section_flags_a_difference_just_past_the_limit(down, scale, flagged):
    table, supplies, sizes, rows = down
    corners = list(supplies)
    hand, _ = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    text = "\n".join(lsdn_x1.render(table, supplies, sizes, rows, down_figures(hand, corners, scale), corners))
    assert ("differ from the simulation by more than 20%." in text) == flagged


def test_down_section_marks_the_chosen_finger_count(down):
    table, supplies, sizes, rows = down
    corners = list(supplies)
    hand, _ = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    text = "\n".join(lsdn_x1.render(table, supplies, sizes, rows, down_figures(hand, corners), corners))
    fingers = sizes["MP0"]["fingers"]
    assert f"| **{fingers}** |" in text
    assert f"| {fingers + 1} |" in text


def test_down_section_without_a_figure_fails(down):
    table, supplies, sizes, rows = down
    corners = list(supplies)
    hand, _ = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    figures = down_figures(hand, corners)
    del figures["slow"]["lsdn_x1_nmh_v"]
    with pytest.raises(KeyError):
        lsdn_x1.render(table, supplies, sizes, rows, figures, corners)


@pytest.mark.parametrize("names, text", [([], "no corner"), (["slow"], "slow"),
                                         (["typ", "slow", "fast"], "typ, slow and fast")])
def test_listed(names, text):
    assert report.listed(names) == text


# lsdn_x4

@pytest.fixture(scope="module")
def down_x4(down):
    table, supplies, single, _ = down
    return table, supplies, sizing.load("lsdn_x4", ROOT / "sizing"), single


def down_x4_figures(hand, corners, scale=1.0):
    figures = down_figures(hand, corners)
    for corner, values in down_figures(hand, corners, scale).items():
        figures[corner].update({name.replace("lsdn_x1", "lsdn_x4"): value for name, value in values.items()})
    return figures


def render_x4(down_x4, scale=1.0, change=None):
    table, supplies, sizes, single = down_x4
    corners = list(supplies)
    hand, _ = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    figures = down_x4_figures(hand, corners, scale)
    if change:
        change(figures)
    return "\n".join(lsdn_x4.render(table, supplies, sizes, single, figures, corners))


def test_down_x4_hand_figures_are_lsdn_x1s(down_x4):
    table, supplies, sizes, single = down_x4
    corners = list(supplies)
    wide, _ = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    narrow, _ = down_shifter.hand_figures_all(table, supplies, single, corners)
    for corner in wide:
        assert wide[corner] == pytest.approx(narrow[corner])


def test_down_x4_section_reads_its_own_figures(down_x4):
    def move(figures):
        figures["typ"]["lsdn_x4_vm_v"] = 0.777

    text = render_x4(down_x4, change=move)
    assert "/ 0.777 |" in text
    assert "| typ | 0.600 / 0.777 |" in text


def test_down_x4_section_prints_the_cutoff_plainly(down_x4):
    text = render_x4(down_x4)
    assert "| fight_cold | 1.08 | 3.6 | cutoff / 0.600 |" in text
    assert "At fight_cold the level-1 solver finds no hand figure" in text


@pytest.mark.parametrize("scale, flagged", [(1 / 1.199, False), (1 / 1.201, True)])
def test_down_x4_section_flags_a_difference_just_past_the_limit(down_x4, scale, flagged):
    text = render_x4(down_x4, scale)
    assert ("differ from the simulation by more than 20%." in text) == flagged


def test_down_x4_section_without_a_figure_fails(down_x4):
    def drop(figures):
        del figures["fast"]["lsdn_x4_stage_vm_v"]

    with pytest.raises(KeyError):
        render_x4(down_x4, change=drop)


def test_down_x4_section_names_the_copies_and_the_load(down_x4):
    table, supplies, sizes, single = down_x4
    text = render_x4(down_x4)
    copies = sizes["MP0"]["fingers"] // single["MP0"]["fingers"]
    assert f"lsdn_x1's repeated {copies} times" in text
    load = lsdn_x4.gate_width(down_shifter.devices(sizes)) / lsdn_x4.gate_width(down_shifter.devices(single))
    assert f"{load:.2f} times as much" in text


@pytest.mark.parametrize("corner", ["typ", "fight_hot"])
def test_down_x4_keeps_lsdn_x1s_current_per_um_of_gate(down_x4, corner):
    table, supplies, sizes, single = down_x4
    wide, narrow = down_shifter.devices(sizes), down_shifter.devices(single)
    up, down = lsdn_x4.receiver_currents(table, supplies, corner, wide)
    single_up, single_down = lsdn_x4.receiver_currents(table, supplies, corner, narrow)
    assert up / lsdn_x4.gate_width(wide) == pytest.approx(single_up / lsdn_x4.gate_width(narrow), rel=0.01)
    assert down / lsdn_x4.gate_width(wide) == pytest.approx(single_down / lsdn_x4.gate_width(narrow), rel=0.01)
    assert single_up / lsdn_x4.gate_width(wide) < 0.26 * single_up / lsdn_x4.gate_width(narrow)


def test_receiver_currents_at_a_corner_the_table_lacks(down_x4):
    table, supplies, sizes, _ = down_x4
    with pytest.raises(sizing.SizingError, match="no corner slow"):
        lsdn_x4.receiver_currents({"typ": table["typ"]}, supplies, "slow", down_shifter.devices(sizes))


# lsup_en_x1

def test_enabled_hand_figures_of_the_committed_sizes():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    supplies = sizing.load_supplies()
    enabled, core = sizing.load("lsup_en_x1", ROOT / "sizing"), sizing.load("lsup_x1", ROOT / "sizing")
    for corner in handcalc.CORNERS:
        hand = lsup_en_x1.hand_figures(table, supplies, enabled, core, corner)
        assert 0 <= hand["en_vmin"] - hand["en_lone_vmin"] <= lsup_en_x1.FOOT_BUDGET
        assert hand["en_cell_nmh"] == pytest.approx(supplies[corner].vdd - hand["en_vmin"])
        assert hand["en_gated_vm"] == pytest.approx(hand["en_output_vm"], abs=0.05)


def test_enabled_rows_are_compared():
    figures = {"lsup_en_x1_vmin_v": 0.7166, "lsup_en_x1_nml_v": 0.5664, "lsup_en_x1_nmh_v": 0.3649}
    simulated = lsup_en_x1.simulated_figures(figures)
    assert simulated == {"en_vmin": 0.7166, "en_cell_nml": 0.5664, "en_cell_nmh": 0.3649}
    assert set(simulated) <= set(lsup_en_x1.COMPARED)


# iso_hi_x1

@pytest.fixture(scope="module")
def clamp_high():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    frame = template.load()
    return table, sizing.load_supplies(), sizing.load("iso_hi_x1", ROOT / "sizing"), frame["rows"]


def clamp_high_figures(scale=1.0):
    return {key: value * scale for key, value in zip(iso_hi_x1.COMPARED,
                                                     (0.51, 0.59, 0.66, 0.58, 0.59, 0.60, 0.58, 0.60))}


def test_clamp_high_figures_come_from_the_vtc_bench():
    printed = {f"iso_hi_x1_{key}_v": value for key, value in clamp_high_figures().items()}
    assert iso_hi_x1.simulated_figures(printed) == clamp_high_figures()
    assert set(printed) <= set(report.bench_figures()["vtc"])


def test_clamp_high_hand_figures_of_the_committed_sizes(clamp_high):
    table, supplies, sizes, _ = clamp_high
    hand = iso_hi_x1.hand_figures(table, supplies, sizes, "typ")
    assert hand["nor_vm"] == pytest.approx(0.6, abs=0.02)
    assert hand["nor_vil"] < hand["vil"] < hand["vm"] < hand["vih"] < hand["nor_vih"]
    assert hand["nmh"] == pytest.approx(1.2 - hand["vih"])
    assert hand["stack_drop"] > 0 and hand["stack_shift"] > 0


def test_clamp_high_differences_within_the_limit_name_the_largest(clamp_high):
    table, supplies, sizes, rows = clamp_high
    hand = {"typ": dict(clamp_high_figures(), nor_vih=0.66 * 0.81, stack_drop=0.03, stack_shift=0.004)}
    text = "\n".join(iso_hi_x1.render(table, supplies, sizes, rows, hand, {"typ": clamp_high_figures()},
                                              ["typ"]))
    assert "No hand figure differs from the simulation by more than 20%" in text
    assert "-19.0%, for nor_vih at typ" in text


def test_clamp_high_difference_just_past_the_limit_is_listed(clamp_high):
    table, supplies, sizes, rows = clamp_high
    hand = {"typ": dict(clamp_high_figures(), nml=0.58 * 1.21, stack_drop=0.03, stack_shift=0.004)}
    text = "\n".join(iso_hi_x1.render(table, supplies, sizes, rows, hand, {"typ": clamp_high_figures()},
                                              ["typ"]))
    assert "| typ | nml | 0.702 | 0.580 | +21% |" in text
    assert "No hand figure differs" not in text


def test_clamp_high_section_states_the_stack_that_full_pull_downs_would_need(clamp_high):
    table, supplies, sizes, rows = clamp_high
    hand = {"typ": dict(clamp_high_figures(), stack_drop=0.03, stack_shift=0.004)}
    text = "\n".join(iso_hi_x1.render(table, supplies, sizes, rows, hand, {"typ": clamp_high_figures()},
                                              ["typ"]))
    kr, share = sizing.stack_ratio(table, supplies, model="sg13_lv_pmos")
    devices = table["typ"]
    width = kr * devices["sg13_lv_nmos"].kp * 0.8 / (share * devices["sg13_lv_pmos"].kp)
    assert width > rows["core_pmos"]["max_finger"]
    assert f"would need {width:.2f} um in each stack device" in text


def test_vtc_log_without_a_clamp_high_figure_fails():
    names = report.bench_figures()["vtc"]
    text = "\n".join(f"{name} = 0.6" for name in names if name != "iso_hi_x1_nor_vm_v")
    with pytest.raises(ReportError, match="no figure iso_hi_x1_nor_vm_v"):
        report.parse_figures(text, names, "run.log")


@pytest.mark.parametrize("offset, stated", [(-0.001, True), (0.001, False)])
def test_clamp_high_names_a_low_hand_vih_only_at_every_corner(clamp_high, offset, stated):
    table, supplies, sizes, rows = clamp_high
    simulated = {"typ": clamp_high_figures(), "slow": clamp_high_figures()}
    hand = {"typ": dict(clamp_high_figures(), nor_vih=0.66 - 0.001, stack_drop=0.03, stack_shift=0.004),
            "slow": dict(clamp_high_figures(), nor_vih=0.66 + offset, stack_drop=0.02, stack_shift=0.003)}
    text = "\n".join(iso_hi_x1.render(table, supplies, sizes, rows, hand, simulated, ["typ", "slow"]))
    assert ("The hand VIH of the NOR lies below the simulated one at every corner." in text) == stated


@pytest.mark.parametrize("order", [("typ", "slow"), ("slow", "typ")])
def test_clamp_high_states_the_largest_body_effect_in_either_order(clamp_high, order):
    table, supplies, sizes, rows = clamp_high
    simulated = {"typ": clamp_high_figures(), "slow": clamp_high_figures()}
    hand = {"typ": dict(clamp_high_figures(), stack_drop=0.045, stack_shift=0.0059),
            "slow": dict(clamp_high_figures(), stack_drop=0.02, stack_shift=0.0029)}
    text = "\n".join(iso_hi_x1.render(table, supplies, sizes, rows, hand, simulated, list(order)))
    assert "raises the threshold of MPA by at most 5.9 mV at VM, because MPI drops at most 45.0 mV" in text


# lsup_x4

BUFFER_PRINTED = ("lsup_x4_rise_ns", "lsup_x4_fall_ns", "lsup_x4_rise_transition_ns", "lsup_x4_fall_transition_ns",
                  "lsup_x4_vmin_v", "lsup_x1_vmin_v")


@pytest.fixture(scope="module")
def buffer():
    frame = template.load()
    return (handcalc.load_table(ROOT / "handcalc" / "level1.toml"), sizing.load_supplies(),
            sizing.load("lsup_x4", ROOT / "sizing"), {**frame["rows"], **template.window_rows(frame)})


def buffer_hand(buffer):
    table, supplies, sizes, _ = buffer
    return {corner: lsup_x4.hand_figures(table, supplies, sizes, corner) for corner in supplies}


def buffer_text(buffer, simulated, hand=None):
    table, supplies, sizes, frame_rows = buffer
    hand = buffer_hand(buffer) if hand is None else hand
    return "\n".join(lsup_x4.render(table, supplies, sizes, frame_rows, hand, simulated, list(simulated)))


def buffer_simulated(hand, scale=1.0, extra=None):
    extra = extra or {}
    return {corner: dict({key: value * scale for key, value in figures.items()},
                         **{key: value + extra.get((corner, key), 0.0) for key, value in figures.items()
                            if key.endswith("_delay")},
                         vmin=0.70, core_vmin=0.69)
            for corner, figures in hand.items()}


def test_buffer_figures_come_from_the_fight_bench():
    printed = {name: 1.0 + index for index, name in enumerate(BUFFER_PRINTED)}
    assert lsup_x4.simulated_figures(printed) == {
        "rise_delay": 1.0, "fall_delay": 2.0, "rise_transition": 3.0, "fall_transition": 4.0, "vmin": 5.0,
        "core_vmin": 6.0}
    assert set(printed) <= set(report.bench_figures()["fight"])


def test_fight_log_without_a_buffer_figure_fails():
    names = report.bench_figures()["fight"]
    text = "\n".join(f"{name} = 0.6" for name in names if name != "lsup_x4_fall_transition_ns")
    with pytest.raises(ReportError, match="no figure lsup_x4_fall_transition_ns"):
        report.parse_figures(text, names, "run.log")


def test_buffer_hand_transition_at_slow_is_within_its_target_and_one_finger_short_is_not(buffer):
    _, _, sizes, _ = buffer
    hand = buffer_hand(buffer)["slow"]
    target = 20.0 / sizing.TRANSITION_MARGIN
    for edge, name in lsup_x4.EDGES:
        fingers = sizes[name]["fingers"]
        assert hand[f"{edge}_transition"] <= target
        assert hand[f"{edge}_transition"] * fingers / (fingers - 1) > target


@pytest.mark.parametrize("scale, flagged", [(1 / 1.199, False), (1 / 1.201, True)])
def test_buffer_difference_just_past_the_limit_is_listed(buffer, scale, flagged):
    text = buffer_text(buffer, buffer_simulated(buffer_hand(buffer), scale))
    assert ("differ from the simulation by more than 20%." in text) == flagged


@pytest.mark.parametrize("first, second, named", [("typ", "slow", "slow"), ("slow", "typ", "typ")])
def test_buffer_names_the_largest_delay_beyond_the_last_stage(buffer, first, second, named):
    extra = {(first, "rise_delay"): 2.0, (second, "fall_delay"): 3.0}
    text = buffer_text(buffer, buffer_simulated(buffer_hand(buffer), extra=extra))
    assert f"by at most 3.00 ns, at {named}," in text


def test_buffer_section_states_the_deciding_bound(buffer):
    text = buffer_text(buffer, buffer_simulated(buffer_hand(buffer)))
    assert "The transition decides both devices." in text
    assert "| MPO | 11.62 | fight_hot | 35.88 | 36 | 9 |" in text


def test_buffer_section_without_a_figure_fails(buffer):
    simulated = buffer_simulated(buffer_hand(buffer))
    del simulated["fight_hot"]["fall_transition"]
    with pytest.raises(KeyError):
        buffer_text(buffer, simulated)


@pytest.mark.parametrize("figure, corner, model", [("fall_transition", "fight_cold", "sg13_hv_nmos"),
                                                   ("rise_transition", "fast", "sg13_hv_pmos")])
def test_buffer_names_the_fit_behind_a_short_hand_transition(buffer, figure, corner, model):
    table = buffer[0]
    hand = buffer_hand(buffer)
    simulated = buffer_simulated(hand)
    simulated[corner][figure] = hand[corner][figure] / 0.75
    text = buffer_text(buffer, simulated, hand)
    edge = figure.split("_")[0]
    reason = (f"The hand {edge} transition is short at {corner}. The fit gives {model} a lambda of "
              f"{table[corner][model].lam:.2f} 1/V at {corner},")
    assert reason in text
    assert f"where the hand {edge} transition lies within 0.0% of the simulated one." in text


def test_buffer_gives_no_reason_without_a_flagged_transition(buffer):
    text = buffer_text(buffer, buffer_simulated(buffer_hand(buffer), 1 / 1.199))
    assert "transition is short" not in text


# each section against the figures it names

@pytest.mark.parametrize("name", report.ORDER)
def test_a_section_reads_only_the_figures_it_names(monkeypatch, name):
    committed = sizing.load
    monkeypatch.setattr(sizing, "load", lambda cell: committed(cell, ROOT / "sizing"))
    module = report.cells.module(name)
    frame = template.load()
    rows = {**frame["rows"], **template.window_rows(frame)}
    corners = ["typ", "slow"]
    figures = {corner: {figure: 0.6 for names in module.FIGURES.values() for figure in names} for corner in corners}
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    text = module.section(table, sizing.load_supplies(), rows, figures, corners)
    assert text[:2] == ["", f"## {name}"]
