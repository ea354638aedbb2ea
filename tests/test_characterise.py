import json
import math
import shutil
from pathlib import Path

import pytest

from kite_shift import cells, characterise
from kite_shift.characterise import Arc, CharacteriseError, Corner

CASES = Path(__file__).parent / "cases"
LSUP = cells.cell("lsup_x1")
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0)
ARC = Arc("X", "A", "positive_unate")
LEF_TEXT = """VERSION 5.7 ;
MACRO {cell}
  CLASS CORE ;
  SIZE 80.000 BY 11.340 ;
END {cell}
END LIBRARY
"""


def silent(line):
    pass


# grid and ramp

@pytest.mark.parametrize("axis", [characterise.INDEX_1_NS, characterise.INDEX_2_PF])
def test_grid_axes_rise_strictly(axis):
    assert characterise.check_grid(axis, "axis") == list(axis)
    assert all(high > low for low, high in zip(axis, axis[1:]))


@pytest.mark.parametrize("axis", [[0.1, 0.1], [0.3, 0.1], [], [0.0, 0.1], [-0.1, 0.2], [0.1, math.nan], [True]])
def test_grid_refuses_repeated_falling_or_bad_values(axis):
    with pytest.raises(CharacteriseError):
        characterise.check_grid(axis, "axis")


def test_full_ramp_is_index_over_eighty_percent():
    # 10 % to 90 % is 0.8 of the swing, so 0.8 ns of index is a 1 ns ramp
    assert characterise.full_ramp_ns(0.8) == pytest.approx(1.0)
    assert characterise.full_ramp_ns(2.0) == pytest.approx(2.5)
    assert characterise.full_ramp_ns(0.02) == pytest.approx(0.025)


def test_deck_ramps_by_full_ramp():
    deck = characterise.arc_deck(LSUP, TYP, ARC, "netlist.spice", ["A", "X", "VDD", "IOVDD", "VSS"],
                                 "/opt/pdk", [0.8], [0.01])
    assert "alterparam ramp = 1e-09" in deck.text
    assert "alterparam load = 1e-14" in deck.text


# parsing captured output

def arc_log():
    return (CASES / "characterise_arc.log").read_text()


def arc_names():
    return characterise.arc_names(ARC, LSUP, TYP, [0.1], [0.01, 0.03])


def test_parse_captured_arc_log():
    figures = characterise.parse_output(arc_log(), arc_names(), "log")
    assert set(figures) == set(arc_names())
    assert figures["window"] == pytest.approx(3.77175e-09)
    assert figures["delay_rise_0_1"] == pytest.approx(4.74149e-10)
    assert figures["charge_fall_IOVDD_0_0"] == pytest.approx(-1.8192e-13)


def test_parse_captured_leakage_log():
    names = characterise.leakage_names(LSUP, TYP)
    figures = characterise.parse_output((CASES / "characterise_leakage.log").read_text(), names, "log")
    table = characterise.leakage_table(LSUP, TYP, figures)

    # 62.0898 pA from 1.2 V with A low; 101.096 pA from 1.2 V and 44.8719 pA of gate current through A
    # at 1.2 V with A high; 0.718579 pA from 3.3 V with A high
    assert [entry["when"] for entry in table] == ["!A", "A"]
    assert table[0]["VDD"] == pytest.approx(0.0745078)
    assert table[1]["VDD"] == pytest.approx(0.1751615)
    assert table[1]["IOVDD"] == pytest.approx(0.00237131)


@pytest.mark.parametrize("before, after", [
    ("delay_fall_0_1 = 1.37028E-09", "delay_fall_0_1 = 1.37O28E-09"),
    ("delay_fall_0_1 = 1.37028E-09", "delay_fall_0_1 = "),
    ("delay_fall_0_1 = 1.37028E-09", "delay_fall_0_1 = nan"),
    ("delay_fall_0_1 = 1.37028E-09", "delay_fall_0_1=1.37028E-09"),
    ("delay_fall_0_1 = 1.37028E-09", "delay_fall_0_1 = 1.37028E-09 s"),
])
def test_parse_refuses_garbled_value(before, after):
    text = arc_log()
    assert before in text
    with pytest.raises(CharacteriseError, match="delay_fall_0_1"):
        characterise.parse_output(text.replace(before, after), arc_names(), "log")


def test_parse_refuses_missing_measurement():
    text = arc_log().replace("delay_fall_0_1 = 1.37028E-09\n", "")
    with pytest.raises(CharacteriseError, match="no delay_fall_0_1"):
        characterise.parse_output(text, arc_names(), "log")


def test_parse_refuses_repeated_measurement():
    text = arc_log() + "window = 3.77175E-09\n"
    with pytest.raises(CharacteriseError, match="twice"):
        characterise.parse_output(text, arc_names(), "log")


def test_parse_names_grid_point_of_ngspice_error():
    error = "Error: measure  m_delay_fall  trig(TARG) : out of interval"
    text = arc_log().replace("point = 0_1\n", f"point = 0_1\n{error}\n")
    with pytest.raises(CharacteriseError, match="point 0_1"):
        characterise.parse_output(text, arc_names(), "lsup_x1 A to X at typ")


def test_parse_names_probe_of_captured_failed_measure():
    text = (CASES / "characterise_stuck.log").read_text()
    with pytest.raises(CharacteriseError, match="at point probe.*out of interval"):
        characterise.parse_output(text, characterise.arc_names(ARC, LSUP, TYP, [0.1], [0.03]), "log")


# netlist, layout and corners

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="lsup_x1: no extracted netlist"):
        characterise.netlist_ports(tmp_path / "lsup_x1.spice", "lsup_x1")


def test_missing_netlist_fails_the_run_and_writes_nothing(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "lsup_x1.lef").write_text(LEF_TEXT.format(cell="lsup_x1"))
    with pytest.raises(CharacteriseError, match="lsup_x1 at typ.*no extracted netlist"):
        characterise.characterise(["lsup_x1"], [TYP], out=tmp_path / "out", extracted=tmp_path / "none",
                                  lef=lef, report=silent)
    assert not (tmp_path / "out" / "typ" / "lsup_x1.json").exists()


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "lsup_x1.spice"
    netlist.write_text(".subckt other A X VDD IOVDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt lsup_x1"):
        characterise.netlist_ports(netlist, "lsup_x1")


def test_ports_must_match_the_descriptor():
    with pytest.raises(CharacteriseError, match="do not match"):
        characterise.check_ports(LSUP, ["A", "X", "VDD", "VSS"], "netlist")
    characterise.check_ports(LSUP, ["A", "X", "VDD", "IOVDD", "VSS"], "netlist")


def test_area_from_lef_size(tmp_path):
    lef = tmp_path / "lsup_x1.lef"
    lef.write_text(LEF_TEXT.format(cell="lsup_x1"))
    assert characterise.area_um2(lef, "lsup_x1") == pytest.approx(907.2)


@pytest.mark.parametrize("text", ["", LEF_TEXT.format(cell="other"),
                                  LEF_TEXT.format(cell="lsup_x1").replace("SIZE 80.000 BY 11.340 ;", ""),
                                  LEF_TEXT.format(cell="lsup_x1").replace("80.000", "8O.000")])
def test_area_refuses_lef_without_size(tmp_path, text):
    lef = tmp_path / "lsup_x1.lef"
    lef.write_text(text)
    with pytest.raises(CharacteriseError):
        characterise.area_um2(lef, "lsup_x1")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no LEF"):
        characterise.area_um2(tmp_path / "lsup_x1.lef", "lsup_x1")


def test_liberty_corners_from_limits():
    corners = characterise.load_corners()
    assert list(corners) == ["typ", "slow", "fast"]
    assert corners["slow"] == Corner("slow", "ss", 1.08, 3.0, 125.0, ("lib/kite_shift_slow_1p08V_3p00V_125C.lib",))


def test_corner_with_garbled_vddio_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                      'params = {vddio = "3.3"}\nlib = ["x.lib"]\n')
    with pytest.raises(CharacteriseError, match="vddio"):
        characterise.load_corners(limits)


# arcs and states

def test_lsup_x1_has_one_positive_arc():
    assert characterise.arcs_of(LSUP) == [Arc("X", "A", "positive_unate", ())]


def test_inverting_and_gated_functions():
    gated = cells.Cell("gated", "test", (cells.Pin("A", "input", "VDD"), cells.Pin("EN", "input", "IOVDD"),
                                         cells.Pin("X", "output", "IOVDD", function="!A & EN")))
    arcs = characterise.arcs_of(gated)
    assert arcs == [Arc("X", "A", "negative_unate", (("EN", 1),)), Arc("X", "EN", "positive_unate", (("A", 0),))]
    assert [when for when, _ in characterise.states_of(gated)] == ["!A & !EN", "!A & EN", "A & !EN", "A & EN"]


@pytest.mark.parametrize("function", ["A ^ B", "A &", "(A", "C"])
def test_unknown_function_fails(function):
    odd = cells.Cell("odd", "test", (cells.Pin("A", "input", "VDD"), cells.Pin("B", "input", "VDD"),
                                     cells.Pin("X", "output", "VDD", function=function)))
    with pytest.raises(CharacteriseError):
        characterise.arcs_of(odd)


def test_negative_arc_measures_output_rise_from_input_fall():
    arc = Arc("X", "A", "negative_unate")
    deck = characterise.arc_deck(LSUP, TYP, arc, "netlist.spice", ["A", "X", "VDD", "IOVDD", "VSS"],
                                 "/opt/pdk", [0.1], [0.01])
    assert "m_delay_rise trig v(A) val=0.6 fall=1 targ v(X) val=1.65 rise=1" in deck.text
    assert "m_delay_fall trig v(A) val=0.6 rise=1 targ v(X) val=1.65 fall=1" in deck.text


def test_fill_has_one_state_without_condition():
    fill = cells.cell("fill_pitch")
    assert characterise.states_of(fill) == [("", {})]
    assert characterise.arcs_of(fill) == []


# energy, capacitance and settling

def test_energy_subtracts_leakage_and_load():
    # 200 fC from 3.3 V is 0.66 pJ, 20 uW over 5 ns is 0.1 pJ, 50 fF at 3.3 V is 0.5445 pJ
    assert characterise.energy_pj(2e-13, 3.3, 20000, 5.0, 0.05, True) == pytest.approx(0.0155)
    assert characterise.energy_pj(2e-13, 3.3, 20000, 5.0, 0.05, False) == pytest.approx(0.56)


def figures_1x1(end_rise=3.3, end_fall=0.0):
    return {
        "window": 4e-9,
        "delay_rise_0_0": 0.3e-9, "delay_fall_0_0": 1.1e-9,
        "transition_rise_0_0": 0.2e-9, "transition_fall_0_0": 0.5e-9,
        "end_rise_0_0": end_rise, "end_fall_0_0": end_fall,
        "charge_rise_VDD_0_0": -1e-14, "charge_rise_IOVDD_0_0": -2e-13,
        "charge_fall_VDD_0_0": -3e-14, "charge_fall_IOVDD_0_0": -5e-14,
        "input_charge_rise_0_0": -2.4e-14, "input_charge_fall_0_0": 3.6e-14,
    }


LEAKAGE = [{"when": "!A", "VDD": 1000.0, "IOVDD": 2000.0}, {"when": "A", "VDD": 1500.0, "IOVDD": 4000.0}]


def test_energy_tables_take_each_supply_and_state():
    tables, energies = characterise.arc_tables(LSUP, TYP, ARC, figures_1x1(), LEAKAGE, [0.1], [0.03], "test")

    # rise: A high afterwards; VDD 12 fJ less 6 fJ; IOVDD 660 fJ less 16 fJ less 30 fF * 3.3^2 = 326.7 fJ
    assert energies["rise"]["VDD"][0][0] == pytest.approx(0.006)
    assert energies["rise"]["IOVDD"][0][0] == pytest.approx(0.3173)

    # fall: A low afterwards and no load charged; VDD 36 fJ less 4 fJ, IOVDD 165 fJ less 8 fJ
    assert energies["fall"]["VDD"][0][0] == pytest.approx(0.032)
    assert energies["fall"]["IOVDD"][0][0] == pytest.approx(0.157)
    assert tables["cell_rise_ns"] == [[pytest.approx(0.3)]]
    assert tables["fall_transition_ns"] == [[pytest.approx(0.5)]]


@pytest.mark.parametrize("rise, fall", [(-2.4e-14, 3.6e-14), (-3.6e-14, 2.4e-14)])
def test_capacitance_takes_larger_edge(rise, fall):
    result = characterise.capacitance_pf(rise, fall, 1.2, "A")
    assert result["capacitance_pf"] == pytest.approx(0.03)
    assert result["rise_capacitance_pf"] == pytest.approx(-rise / 1.2e-12)
    assert result["fall_capacitance_pf"] == pytest.approx(fall / 1.2e-12)


def test_capacitance_refuses_wrong_sign():
    with pytest.raises(CharacteriseError, match="fall"):
        characterise.capacitance_pf(-2.4e-14, -3.6e-14, 1.2, "A")


@pytest.mark.parametrize("end_rise, end_fall", [(3.3 - 0.034, 0.0), (3.3, 0.034), (3.3 + 0.034, 0.0)])
def test_unsettled_point_fails(end_rise, end_fall):
    with pytest.raises(CharacteriseError, match="0.1 ns, 0.03 pF.*not settled"):
        characterise.arc_tables(LSUP, TYP, ARC, figures_1x1(end_rise, end_fall), LEAKAGE, [0.1], [0.03], "test")


def test_point_just_inside_settling_band_passes():
    characterise.arc_tables(LSUP, TYP, ARC, figures_1x1(3.3 - 0.032, 0.032), LEAKAGE, [0.1], [0.03], "test")


# ngspice on stubs

def stub_tree(tmp_path, cell, stub):
    extracted = tmp_path / "extracted"
    lef = tmp_path / "lef"
    extracted.mkdir()
    lef.mkdir()
    shutil.copy(CASES / stub, extracted / f"{cell}.spice")
    (lef / f"{cell}.lef").write_text(LEF_TEXT.format(cell=cell))
    return extracted, lef


def test_rc_stub_matches_hand_figures(tmp_path):
    extracted, lef = stub_tree(tmp_path, "lsup_x1", "characterise_rc.sp")
    characterise.characterise(["lsup_x1"], [TYP], out=tmp_path / "out", jobs=2, extracted=extracted, lef=lef,
                              index_1=[0.1], index_2=[0.03], report=silent)
    result = json.loads((tmp_path / "out" / "typ" / "lsup_x1.json").read_text())
    arc = result["arcs"][0]

    # 50 % at 0.693 R C and 10 % to 90 % in ln(9) R C, 30 fF through 40 kohm up and 20 kohm down
    assert arc["cell_rise_ns"][0][0] == pytest.approx(0.6931 * 40e3 * 30e-15 * 1e9, rel=0.02)
    assert arc["cell_fall_ns"][0][0] == pytest.approx(0.6931 * 20e3 * 30e-15 * 1e9, rel=0.02)
    assert arc["rise_transition_ns"][0][0] == pytest.approx(2.1972 * 40e3 * 30e-15 * 1e9, rel=0.02)
    assert arc["fall_transition_ns"][0][0] == pytest.approx(2.1972 * 20e3 * 30e-15 * 1e9, rel=0.02)

    # 1 Mohm across each rail, and charging through a resistor draws exactly C V^2
    assert result["leakage_nw"] == [{"when": "!A", "VDD": pytest.approx(1440), "IOVDD": pytest.approx(10890)},
                                    {"when": "A", "VDD": pytest.approx(1440), "IOVDD": pytest.approx(10890)}]
    load_energy = 0.03 * 3.3 ** 2
    assert abs(arc["rise_energy_pj"]["IOVDD"][0][0]) < 0.02 * load_energy
    assert abs(arc["fall_energy_pj"]["IOVDD"][0][0]) < 0.02 * load_energy
    for edge in ("rise_energy_pj", "fall_energy_pj"):
        assert abs(arc[edge]["VDD"][0][0]) < 1e-4

    # 5 fF on A
    assert result["pins"]["A"]["capacitance_pf"] == pytest.approx(0.005, rel=0.02)
    assert result["area_um2"] == pytest.approx(907.2)


def test_stuck_stub_fails_naming_cell_corner_and_point(tmp_path):
    extracted, lef = stub_tree(tmp_path, "lsup_x1", "characterise_stuck.sp")
    with pytest.raises(CharacteriseError, match="lsup_x1 A to X at typ.*point probe"):
        characterise.characterise(["lsup_x1"], [TYP], out=tmp_path / "out", jobs=2, extracted=extracted, lef=lef,
                                  index_1=[0.1], index_2=[0.03], report=silent)
    assert not (tmp_path / "out" / "typ" / "lsup_x1.json").exists()


def test_fill_writes_empty_pins_and_one_leakage_state(tmp_path):
    extracted, lef = stub_tree(tmp_path, "fill_pitch", "characterise_fill.sp")
    characterise.characterise(["fill_pitch"], [TYP], out=tmp_path / "out", extracted=extracted, lef=lef,
                              report=silent)
    result = json.loads((tmp_path / "out" / "typ" / "fill_pitch.json").read_text())
    assert result["pins"] == {}
    assert result["arcs"] == []
    assert [entry["when"] for entry in result["leakage_nw"]] == [""]
    assert abs(result["leakage_nw"][0]["VDD"]) < 1e-6
    assert abs(result["leakage_nw"][0]["IOVDD"]) < 1e-6


def test_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "TIMEOUT", 0.01)
    deck = characterise.leakage_deck(LSUP, TYP, CASES / "characterise_rc.sp", ["A", "X", "VDD", "IOVDD", "VSS"],
                                     "/opt/pdk")
    with pytest.raises(CharacteriseError, match="more than"):
        characterise.run_deck(deck, tmp_path)


def test_ngspice_exit_fails(tmp_path):
    deck = characterise.Deck("lsup_x1", TYP, "* broken\n.include /no/such/netlist.spice\n.end\n",
                             ("leakage_0_VDD",))
    with pytest.raises(CharacteriseError, match="lsup_x1 leakage at typ"):
        characterise.run_deck(deck, tmp_path)
