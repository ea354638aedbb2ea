import dataclasses
import json
import math
import shutil
from pathlib import Path

import pytest

from kite_shift import cells, characterise, corners, liberty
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


# a cell with loads of its own, up to the 30 pF beyond a pad
OWN_LOADS = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 15.0, 30.0)
OWN = dataclasses.replace(LSUP, loads_pf=OWN_LOADS)


def deck_loads(text):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("alterparam load = ")]


def test_deck_takes_the_cell_grid_of_its_own():
    deck = characterise.arc_deck(OWN, TYP, ARC, "netlist.spice", ["A", "X", "VDD", "IOVDD", "VSS"], "/opt/pdk")
    loads = deck_loads(deck.text)
    # a probe and then every input transition at each load
    per_load = len(characterise.INDEX_1_NS) + 1
    assert loads == pytest.approx([load * 1e-12 for load in OWN_LOADS for _ in range(per_load)])
    assert ".param load = 3e-11" in deck.text
    assert f"delay_rise_0_{len(OWN_LOADS) - 1}" in deck.names


def test_deck_without_a_grid_takes_the_library_grid():
    deck = characterise.arc_deck(LSUP, TYP, ARC, "netlist.spice", ["A", "X", "VDD", "IOVDD", "VSS"], "/opt/pdk")
    assert deck_loads(deck.text) == pytest.approx([load * 1e-12 for load in characterise.INDEX_2_PF for _ in range(6)])


@pytest.mark.parametrize("grid", [(), (0.1, 0.03), (0.0, 0.1)])
def test_cell_grid_that_is_no_rising_list_of_loads_fails(grid):
    with pytest.raises(CharacteriseError, match="index_2"):
        characterise.arc_deck(dataclasses.replace(LSUP, loads_pf=grid), TYP, ARC, "netlist.spice",
                              ["A", "X", "VDD", "IOVDD", "VSS"], "/opt/pdk")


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
    assert figures["window_0"] == pytest.approx(1.542e-09)
    assert figures["window_1"] == pytest.approx(1.60533e-09)
    assert figures["delay_rise_0_1"] == pytest.approx(3.67047e-10)
    assert figures["charge_fall_IOVDD_0_0"] == pytest.approx(-1.9763e-13)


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
    ("delay_fall_0_1 = 6.51657E-10", "delay_fall_0_1 = 6.51657E-1O"),
    ("delay_fall_0_1 = 6.51657E-10", "delay_fall_0_1 = "),
    ("delay_fall_0_1 = 6.51657E-10", "delay_fall_0_1 = nan"),
    ("delay_fall_0_1 = 6.51657E-10", "delay_fall_0_1=6.51657E-10"),
    ("delay_fall_0_1 = 6.51657E-10", "delay_fall_0_1 = 6.51657E-10 s"),
])
def test_parse_refuses_garbled_value(before, after):
    text = arc_log()
    assert before in text
    with pytest.raises(CharacteriseError, match="delay_fall_0_1"):
        characterise.parse_output(text.replace(before, after), arc_names(), "log")


def test_parse_refuses_missing_measurement():
    text = arc_log().replace("delay_fall_0_1 = 6.51657E-10\n", "")
    with pytest.raises(CharacteriseError, match="no delay_fall_0_1"):
        characterise.parse_output(text, arc_names(), "log")


def test_parse_refuses_repeated_measurement():
    text = arc_log() + "window_0 = 1.542E-09\n"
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
        "window_0": 4e-9,
        "delay_rise_0_0": 0.3e-9, "delay_fall_0_0": 1.1e-9,
        "transition_rise_0_0": 0.2e-9, "transition_fall_0_0": 0.5e-9,
        "end_rise_0_0": end_rise, "end_fall_0_0": end_fall,
        "charge_rise_VDD_0_0": -1e-14, "charge_rise_IOVDD_0_0": -2e-13,
        "charge_fall_VDD_0_0": -3e-14, "charge_fall_IOVDD_0_0": -5e-14,
        "input_charge_rise_0_0": -2.4e-14, "input_charge_fall_0_0": 3.6e-14,
        "step_0_0": 5e-12,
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


def test_rc_stub_on_a_grid_of_its_own_reaches_max_capacitance(tmp_path):
    # 10 % to 90 % in ln(9) R C through 40 kohm reaches 20 ns at 0.2276 pF, inside the grid
    loads = (0.01, 0.03, 0.1, 0.3)
    pins = (cells.Pin("A", "input", "VDD"), cells.Pin("X", "output", "IOVDD", function="A", max_transition_ns=20.0))
    own = dataclasses.replace(LSUP, pins=pins, loads_pf=loads)
    extracted, lef = stub_tree(tmp_path, "lsup_x1", "characterise_rc.sp")
    characterise.characterise(["lsup_x1"], [TYP], out=tmp_path / "out", jobs=2, extracted=extracted, lef=lef,
                              index_1=[0.1], report=silent, descriptors={"lsup_x1": own})
    data = json.loads((tmp_path / "out" / "typ" / "lsup_x1.json").read_text())
    arc = data["arcs"][0]
    assert arc["index_2_pf"] == list(loads)
    for column, load in enumerate(loads):
        assert arc["rise_transition_ns"][0][column] == pytest.approx(2.1972 * 40e3 * load * 1e-12 * 1e9, rel=0.02)

    result = liberty.check_result(data, own, TYP, "stub")
    found = liberty.max_capacitances({"lsup_x1": result}, {"lsup_x1": own}, "typ")[("lsup_x1", "X")]
    assert found == pytest.approx(20e-9 / (2.1972 * 40e3) * 1e12, rel=0.02)
    assert found < loads[-1]

    # a limit that the grid never reaches gives its last load and no more
    relaxed = dataclasses.replace(own, pins=(pins[0], dataclasses.replace(pins[1], max_transition_ns=100.0)))
    assert liberty.max_capacitances({"lsup_x1": result}, {"lsup_x1": relaxed}, "typ")[("lsup_x1", "X")] == loads[-1]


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


# latch

LATCH = cells.Cell("iso_latch_x1", "isolation", (
    cells.Pin("A", "input", "VDD"), cells.Pin("ISO_N", "input", "VDD"), cells.Pin("X", "output", "VDD", function="IQ")),
    about="latching isolation cell in the VDD domain", latch=cells.Latch("A", "ISO_N"))
LATCH_PORTS = ["A", "ISO_N", "X", "VDD", "IOVDD", "VSS"]

# the stubs store a data edge that crosses VDD/2 at least 10 kohm * 10 fF * ln 2 before ISO_N falls
STORED_NS = 10e3 * 10e-15 * math.log(2) * 1e9


def test_only_the_latching_isolation_cell_carries_a_latch():
    assert [name for name, descriptor in cells.CELLS.items() if descriptor.latch] == ["iso_latch_x1"]


def test_latch_has_a_transparent_and_an_edge_arc():
    assert characterise.arcs_of(LATCH) == [Arc("X", "A", "positive_unate", (("ISO_N", 1),)),
                                           Arc("X", "ISO_N", "non_unate", (), "rising_edge")]


def test_latch_states_name_the_stored_level():
    assert [when for when, _ in characterise.states_of(LATCH)] == [
        "!A & !ISO_N & !X", "!A & !ISO_N & X", "!A & ISO_N & !X", "A & !ISO_N & !X", "A & !ISO_N & X", "A & ISO_N & X"]


@pytest.mark.parametrize("edge, state", [("rise", {"A": 1, "ISO_N": 1, "X": 1}),
                                         ("fall", {"A": 0, "ISO_N": 1, "X": 0})])
def test_latch_edges_leave_an_open_latch(edge, state):
    for arc in characterise.arcs_of(LATCH):
        assert characterise.state_after(LATCH, arc, edge) == state


@pytest.mark.parametrize("pins", [
    (cells.Pin("A", "input", "VDD"), cells.Pin("ISO_N", "input", "VDD"), cells.Pin("X", "output", "VDD", function="A")),
    (cells.Pin("A", "input", "VDD"), cells.Pin("EN", "input", "VDD"), cells.Pin("X", "output", "VDD", function="IQ")),
])
def test_latch_without_its_pins_fails(pins):
    odd = cells.Cell("odd", "isolation", pins, latch=cells.Latch("A", "ISO_N"))
    with pytest.raises(CharacteriseError, match="a latch needs"):
        characterise.arcs_of(odd)


def test_latch_leakage_sweeps_each_state_from_an_open_latch():
    deck = characterise.leakage_deck(LATCH, TYP, "netlist.spice", LATCH_PORTS, "/opt/pdk")
    assert "dc vsweep 0 2 0.01" in deck.text
    assert "xcell_5 A_5 ISO_N_5 X_5 VDD_5 IOVDD_5 VSS_5 iso_latch_x1" in deck.text

    # A high, ISO_N low, X low: the latch closes on a low A, which then rises
    assert "bdrive_ISO_N_3 drive_ISO_N_3 0 v = 1.2 * max(0, min(1, 1 - v(sweep)))" in deck.text
    assert "bdrive_A_3 drive_A_3 0 v = 1.2 * (0 + 1 * max(0, min(1, v(sweep) - 1)))" in deck.text


def latch_leakage(level):
    figures = {}
    for index, (_, state) in enumerate(characterise.states_of(LATCH)):
        figures.update({f"leakage_{index}_VDD": -1e-10, f"leakage_{index}_input_A": 0.0,
                        f"leakage_{index}_input_ISO_N": 0.0, f"leakage_{index}_level": 1.2 * state["X"]})
    figures["leakage_1_level"] = level
    return figures


def test_latch_state_just_inside_its_level_passes():
    table = characterise.leakage_table(LATCH, Corner("typ", "tt", 1.2, 0.0, 25.0), latch_leakage(1.2 - 0.0119))
    assert table[1] == {"when": "!A & !ISO_N & X", "VDD": pytest.approx(0.12)}


def test_latch_state_that_lost_its_level_fails():
    with pytest.raises(CharacteriseError, match="state !A & !ISO_N & X has X at 1.188 V, not the stored 1.2 V"):
        characterise.leakage_table(LATCH, Corner("typ", "tt", 1.2, 0.0, 25.0), latch_leakage(1.2 - 0.0121))


def test_enable_arc_times_the_output_from_both_rising_edges():
    arc = characterise.arcs_of(LATCH)[1]
    deck = characterise.enable_deck(LATCH, TYP, arc, "netlist.spice", LATCH_PORTS, "/opt/pdk", [0.1], [0.03])
    assert "m_delay_rise trig v(ISO_N) val=0.6 rise=1 targ v(X) val=0.6 rise=1" in deck.text
    assert "m_delay_fall trig v(ISO_N) val=0.6 rise=2 targ v(X) val=0.6 fall=1" in deck.text
    assert deck.names == characterise.arc_names(arc, LATCH, TYP, [0.1], [0.03])


# search results

def figures(passing=0.1, failing=0.099, first_end="late", **changed):
    found = {"steps": 12.0}
    for edge, (old, new) in (("rise", (0.0, 1.2)), ("fall", (1.2, 0.0))):
        found.update({f"reach_{edge}": new, f"{first_end}_{edge}": old, f"pass_{edge}": passing * 1e-9,
                      f"fail_{edge}": failing * 1e-9, f"stray_{edge}": 0.0})
    found.update(changed)
    return found


def test_enable_deck_takes_the_cell_grid_of_its_own():
    latch = dataclasses.replace(LATCH, loads_pf=OWN_LOADS)
    arc = characterise.arcs_of(latch)[1]
    deck = characterise.enable_deck(latch, TYP, arc, "netlist.spice", LATCH_PORTS, "/opt/pdk")
    assert sorted(set(deck_loads(deck.text))) == pytest.approx([load * 1e-12 for load in OWN_LOADS])


def test_latch_searches_keep_their_own_load():
    latch = dataclasses.replace(LATCH, loads_pf=OWN_LOADS)
    deck = characterise.capture_deck(latch, TYP, 0, 0, "netlist.spice", LATCH_PORTS, "/opt/pdk")
    assert "cload_rise x_rise 0 2e-15" in deck.text


def test_search_returns_both_ends_of_each_bracket():
    assert characterise.searched(figures(), 1.2, "late", "probe") == {
        "rise": (pytest.approx(0.1), pytest.approx(0.099)), "fall": (pytest.approx(0.1), pytest.approx(0.099))}


@pytest.mark.parametrize("changed, message", [
    ({"stray_fall": 0.1201}, "never settles"),
    ({"reach_rise": 1.2 - 0.1201}, "never stores"),
    ({"reach_fall": 0.1201}, "never stores"),
    ({"late_rise": 0.1201}, "does not close"),
    ({"late_fall": 1.2 - 0.1201}, "does not close"),
    ({"steps": float(characterise.SEARCH_LIMIT)}, "did not converge"),
])
def test_search_just_past_each_limit_fails(changed, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.searched(figures(**changed), 1.2, "late", "probe")


@pytest.mark.parametrize("changed", [{"stray_fall": 0.1199}, {"reach_rise": 1.2 - 0.1199}, {"late_fall": 1.2 - 0.1199},
                                     {"steps": characterise.SEARCH_LIMIT - 1.0}])
def test_search_just_inside_each_limit_passes(changed):
    characterise.searched(figures(**changed), 1.2, "late", "probe")


def test_pulse_that_stores_without_a_pulse_fails():
    with pytest.raises(CharacteriseError, match="stores without a pulse"):
        characterise.searched(figures(first_end="none", none_rise=1.2), 1.2, "none", "probe")


@pytest.mark.parametrize("passing, failing, good", [
    (0.1, 0.0981, True), (0.1, 0.0979, False), (0.099, 0.1, False),
    (0.00005, -0.00005, True), (0.00005, -0.00016, False),
])
def test_bracket_wider_than_two_steps_or_upside_down_fails(passing, failing, good):
    if good:
        characterise.searched(figures(passing, failing), 1.2, "late", "probe")
    else:
        with pytest.raises(CharacteriseError, match="bracket"):
            characterise.searched(figures(passing, failing), 1.2, "late", "probe")


@pytest.mark.parametrize("edge", [0.2, 0.01, 0.0005, -0.0005, -0.05, -0.4])
def test_figures_sit_between_the_edge_and_thirty_percent_short_of_it(edge):
    # a setup from the stored end of the bracket, and the hold of the same edge from its other end
    for figure, limit in ((characterise.backed_off(edge), edge), (characterise.backed_off(-edge), -edge)):
        assert limit < figure
        assert figure - 0.3 * abs(figure) < limit


def search_results(captures, widths, moves=None):
    found = {}
    moves = moves or captures
    for row in range(2):
        for column in range(2):
            passing = captures[row][column]
            found[f"setup at {row}_{column}"] = figures(passing, passing - 0.0001)
            passing = moves[row][column]
            found[f"hold at {row}_{column}"] = figures(passing, passing - 0.0001)
        found[f"pulse width at {row}"] = figures(first_end="none", pass_rise=widths[row][0] * 1e-9,
                                                  fail_rise=(widths[row][0] - 0.0001) * 1e-9,
                                                  pass_fall=widths[row][1] * 1e-9,
                                                  fail_fall=(widths[row][1] - 0.0001) * 1e-9)
    return found


def test_negative_capture_gives_negative_setup_and_positive_hold():
    results = search_results([[0.05, -0.02], [0.2, 0.3]], [[0.1, 0.1], [0.3, 0.3]])
    setup, hold, _ = characterise.constraint_tables(LATCH, TYP, results, [0.02, 2.0])
    assert setup["rise_constraint_ns"][0] == [pytest.approx(0.055), pytest.approx(-0.018)]
    assert hold["rise_constraint_ns"][0] == [pytest.approx(-0.04491), pytest.approx(0.02211)]
    assert (setup["index_1_ns"], hold["index_2_ns"]) == ([0.02, 2.0], [0.02, 2.0])


@pytest.mark.parametrize("captures, moves", [(0.05, 0.03), (0.03, 0.05)])
def test_setup_comes_from_the_stored_level_and_hold_from_the_waveform(captures, moves):
    results = search_results([[captures] * 2] * 2, [[0.1, 0.1], [0.3, 0.3]], [[moves] * 2] * 2)
    setup, hold, _ = characterise.constraint_tables(LATCH, TYP, results, [0.02, 2.0])
    assert setup["fall_constraint_ns"][1][1] == pytest.approx(characterise.backed_off(captures))
    assert hold["fall_constraint_ns"][1][1] == pytest.approx(characterise.backed_off(-(moves - 0.0001)))


def test_only_the_hold_search_judges_the_whole_waveform():
    setup = characterise.capture_deck(LATCH, TYP, 0, 0, "netlist.spice", LATCH_PORTS, "/opt/pdk")
    hold = characterise.capture_deck(LATCH, TYP, 0, 0, "netlist.spice", LATCH_PORTS, "/opt/pdk", moved=True)
    assert (setup.search, hold.search) == ("setup at 0_0", "hold at 0_0")
    assert "vecmax(v(x_rise))" in hold.text and "vecmin(v(x_fall))" in hold.text
    assert "vecmax" not in setup.text and "vecmin" not in setup.text


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_width_takes_the_wider_level(order):
    results = search_results([[0.05, 0.05], [0.05, 0.05]], [[0.1, 0.3][::order], [0.2, 0.25][::order]])
    *_, width = characterise.constraint_tables(LATCH, TYP, results, [0.02, 2.0])
    assert width["rise_constraint_ns"] == [pytest.approx(0.33), pytest.approx(0.275)]
    assert (width["pin"], width["related_pin"], width["timing_type"]) == ("ISO_N", "ISO_N", "min_pulse_width")


def test_garbled_search_output_fails():
    deck = characterise.capture_deck(LATCH, TYP, 0, 0, "netlist.spice", LATCH_PORTS, "/opt/pdk")
    text = "\n".join(f"{name} = 1e-10" for name in deck.names).replace("pass_rise = 1e-10", "pass_rise = 1.0e-1O")
    with pytest.raises(CharacteriseError, match="pass_rise"):
        characterise.parse_output(text, deck.names, "probe")


# latch stubs in ngspice

def latch_tree(tmp_path, stub):
    extracted, lef = stub_tree(tmp_path, "iso_latch_x1", stub)
    return {"extracted": extracted, "lef": lef, "descriptors": {"iso_latch_x1": LATCH}, "report": silent}


def test_stub_latch_gives_back_its_capture_instant(tmp_path):
    characterise.characterise(["iso_latch_x1"], [TYP], out=tmp_path / "out", jobs=3, index_1=[0.1], index_2=[0.03],
                              constraint_index=[0.02, 2.0], **latch_tree(tmp_path, "characterise_latch_stub.sp"))
    result = json.loads((tmp_path / "out" / "typ" / "iso_latch_x1.json").read_text())
    setup, hold, width = result["constraints"]
    step = characterise.STEP_SHARE * STORED_NS
    for edge in ("rise", "fall"):
        for row in setup[f"{edge}_constraint_ns"]:
            for value in row:
                assert value / (1 + characterise.MARGIN) == pytest.approx(STORED_NS, abs=step)
        for row in hold[f"{edge}_constraint_ns"]:
            for value in row:
                assert value / (1 - characterise.MARGIN) == pytest.approx(-STORED_NS, abs=step)
    for value in width["rise_constraint_ns"]:
        assert value / (1 + characterise.MARGIN) == pytest.approx(STORED_NS, abs=step)
    assert result["latch"] == {"state": "IQ", "inverse": "IQN", "data": "A", "enable": "ISO_N"}
    assert [arc["timing_type"] for arc in result["arcs"]] == ["combinational", "rising_edge"]


def test_stub_latch_whose_output_swings_back_gets_its_hold_from_the_swing(tmp_path):
    characterise.characterise(["iso_latch_x1"], [TYP], out=tmp_path / "out", jobs=3, index_1=[0.1], index_2=[0.03],
                              constraint_index=[0.02], **latch_tree(tmp_path, "characterise_latch_glitch.sp"))
    setup, hold, _ = json.loads((tmp_path / "out" / "typ" / "iso_latch_x1.json").read_text())["constraints"]
    tau = 10e3 * 10e-15 * 1e9
    stored = {"rise": tau * math.log(1 / 0.3), "fall": tau * math.log(1 / 0.7)}
    moved = {"rise": tau * math.log(2), "fall": stored["fall"]}
    # The switches of the stand-in act at the simulator's time points, which moves a figure by up to a
    # picosecond, beside the step of the search. The rising edge's setup and hold lie 51 ps apart.
    for edge in ("rise", "fall"):
        step = max(characterise.STEP_SHARE * stored[edge], 0.001)
        assert setup[f"{edge}_constraint_ns"][0][0] / (1 + characterise.MARGIN) == pytest.approx(stored[edge], abs=step)
        assert hold[f"{edge}_constraint_ns"][0][0] / (1 - characterise.MARGIN) == pytest.approx(-moved[edge], abs=step)


@pytest.mark.parametrize("stub, message", [("characterise_latch_never.sp", "never stores"),
                                           ("characterise_latch_unsettled.sp", "never settles")])
def test_stub_latch_that_fails_stops_the_search(tmp_path, stub, message):
    tree = latch_tree(tmp_path, stub)
    for label in ("setup at 0_0", "pulse width at 0"):
        make = characterise.capture_deck if label.startswith("setup") else characterise.pulse_deck
        point = (0, 0) if label.startswith("setup") else (0,)
        deck = make(LATCH, TYP, *point, tree["extracted"] / "iso_latch_x1.spice", LATCH_PORTS,
                    characterise.environment()["PDK_ROOT"], [0.02])
        found, _ = characterise.run_deck(deck, tmp_path / "work")
        with pytest.raises(CharacteriseError, match=message):
            characterise.searched(found, 1.2, "late" if label.startswith("setup") else "none", label)


def test_transistor_latch_at_typ(tmp_path):
    # the kit's thin-oxide devices, one grid point of each kind
    characterise.characterise(["iso_latch_x1"], [TYP], out=tmp_path / "out", jobs=3, index_1=[0.1], index_2=[0.03],
                              constraint_index=[0.3], **latch_tree(tmp_path, "characterise_latch.sp"))
    result = json.loads((tmp_path / "out" / "typ" / "iso_latch_x1.json").read_text())
    setup, hold, width = result["constraints"]
    for edge in ("rise", "fall"):
        edge_ns = setup[f"{edge}_constraint_ns"][0][0] / (1 + characterise.MARGIN)
        assert 0.02 < edge_ns < 1.0
        # the output may swing past half its swing for a data edge that it keeps out, never the other way
        assert hold[f"{edge}_constraint_ns"][0][0] >= -edge_ns * (1 - characterise.MARGIN) \
            - 2 * characterise.STEP_SHARE * edge_ns
    assert 0.02 < width["rise_constraint_ns"][0] < 1.0
    for arc in result["arcs"]:
        assert 0 < arc["cell_rise_ns"][0][0] < 1.0 and 0 < arc["cell_fall_ns"][0][0] < 1.0
    assert [entry["when"] for entry in result["leakage_nw"]] == [when for when, _ in characterise.states_of(LATCH)]


# step of a load beyond the library grid

def test_step_stays_within_the_library_grid():
    assert characterise.load_step_ns(characterise.INDEX_2_PF[0]) == characterise.STEP_NS
    assert characterise.load_step_ns(characterise.STEP_LOAD_PF) == characterise.STEP_NS


def test_step_grows_with_a_load_past_the_grid():
    assert characterise.load_step_ns(characterise.STEP_LOAD_PF * 1.01) == pytest.approx(characterise.STEP_NS * 1.01)
    assert characterise.load_step_ns(30.0) == pytest.approx(characterise.STEP_NS * 30.0 / characterise.STEP_LOAD_PF)


def test_each_load_has_its_own_probe_and_window():
    deck = characterise.arc_deck(LSUP, TYP, ARC, CASES / "characterise_arc.log", ["A", "X", "VDD", "IOVDD", "VSS"],
                                 "/pdk", [0.1, 2.0], [0.01, 3.0])
    text = deck.text
    assert text.count("point = probe_") == 2
    assert "window_0" in deck.names and "window_1" in deck.names
    assert text.index("point = probe_1") > text.index("point = 1_0")
    assert "abs(5e-12)" in text and "abs(7.5e-11)" in text


def test_later_points_of_a_load_step_at_its_fastest_edge(tmp_path):
    deck = characterise.arc_deck(LSUP, TYP, ARC, CASES / "characterise_arc.log", ["A", "X", "VDD", "IOVDD", "VSS"],
                                 "/pdk", [0.1, 2.0], [0.01])
    text = deck.text
    assert text.count("tran $step $stop") == 2
    assert "set fastest_0 = 0" in text
    assert text.index("set fastest_0 = 0") < text.index("point = 0_0")
    assert "step_0_0" in deck.names and "step_1_0" in deck.names


def test_probe_covers_the_load_and_the_transition_limit():
    assert characterise.probe_ns(0.002, 2.0) == characterise.PROBE_FLOOR_NS
    assert characterise.probe_ns(30.0, 2.0) == pytest.approx(30.0 * characterise.PROBE_NS_PER_PF)
    assert characterise.probe_ns(0.002, 20.0) == pytest.approx(20.0 * characterise.PROBE_LIMITS)
    x4 = cells.cell("lsup_x4")
    assert characterise.transition_limit_ns(x4, "X", characterise.INDEX_1_NS) == 20.0
    assert characterise.transition_limit_ns(LSUP, "X", characterise.INDEX_1_NS) == characterise.INDEX_1_NS[-1]


@pytest.mark.parametrize("transition_ns, step_ns, fails", [
    (0.12, 0.01, False),
    (0.1199, 0.01, True),
    (0.03, 0.005, False),
])
def test_point_whose_edge_spans_too_few_steps_fails(transition_ns, step_ns, fails):
    if fails:
        with pytest.raises(CharacteriseError, match="fewer than 12 steps"):
            characterise.check_steps(transition_ns, step_ns, 0.005, "test")
    else:
        characterise.check_steps(transition_ns, step_ns, 0.005, "test")


def test_arc_tables_refuse_an_edge_faster_than_its_step():
    figures = figures_1x1()
    figures["step_0_0"] = 0.2e-9 / 11
    with pytest.raises(CharacteriseError, match="spans fewer"):
        characterise.arc_tables(LSUP, TYP, ARC, figures, LEAKAGE, [0.1], [0.03], "test")


def test_jobs_follow_the_cores_of_the_process(monkeypatch):
    monkeypatch.setattr(corners.os, "sched_getaffinity", lambda pid: {0, 1})
    assert corners.cores() == 2
    monkeypatch.setattr(corners.os, "sched_getaffinity", lambda pid: set())
    assert corners.cores() == 1
