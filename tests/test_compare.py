import math
from pathlib import Path

import pytest

from kite_shift import cells, compare
from kite_shift.characterise import CharacteriseError
from kite_shift.compare import CompareError, Dut
from kite_shift.corners import Corner

FIGHT = Corner("fight_cold", "sf", 1.08, 3.6, -40.0)


def dut(**changes):
    fields = dict(name="probe", netlist=Path("probe.spice"), ports=("vdd", "iovdd", "vss", "i", "o"),
                  supplies={"vdd": "VDD", "iovdd": "IOVDD", "vss": "VSS"}, data="i", output="o",
                  input_supply="VDD", output_supply="IOVDD")
    fields.update(changes)
    return Dut(**fields)


# minimum vdd search

def test_search_finds_threshold():
    found = compare.minimum_vdd(dut(), FIGHT, "", probe=lambda d, c, vdd, root, work: vdd > 0.8)
    step = (compare.VMIN_HIGH - compare.VMIN_LOW) / 2 ** compare.VMIN_STEPS
    assert 0.8 < found <= 0.8 + step


def test_search_just_above_lower_end():
    found = compare.minimum_vdd(dut(), FIGHT, "", probe=lambda d, c, vdd, root, work: vdd > compare.VMIN_LOW)
    assert found == pytest.approx(compare.VMIN_LOW + (compare.VMIN_HIGH - compare.VMIN_LOW) / 2 ** compare.VMIN_STEPS)


def test_cell_that_never_follows_reads_infinite():
    assert math.isinf(compare.minimum_vdd(dut(), FIGHT, "", probe=lambda d, c, vdd, root, work: False))


# netlists and decks

def test_instance_maps_roles():
    assert compare.instance(dut()) == "xdut vdd_rail iovdd_rail vss_rail data output probe"


def test_side_input_held_at_its_supply():
    gate = dut(ports=("A", "B", "VDD", "VSS", "X"), supplies={"VDD": "VDD", "VSS": "VSS"}, data="A", output="X",
               side={"B": "VDD"}, output_supply="VDD")
    assert compare.instance(gate) == "xdut data side_B vdd_rail vss_rail output probe"
    lines, _ = compare.sources(gate, Corner("typ", "tt", 1.2, 3.3, 25.0))
    assert "vside_B side_B 0 1.2" in lines


def test_port_without_role_fails():
    with pytest.raises(CompareError, match="port spare has no role"):
        compare.instance(dut(ports=("vdd", "iovdd", "vss", "i", "o", "spare")))


def test_level_down_inverters_read_from_netlist(tmp_path):
    kit = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_io.spi").write_text(
        ".subckt sg13g2_LevelDown vdd vss iovdd iovss pad core\n"
        "Xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um\n"
        "Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um\n"
        "Xn_lvinv core padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um\n"
        "Xp_lvinv core padres_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um\n"
        "Xsecondprot iovdd iovss pad padres sg13g2_SecondaryProtection\n"
        ".ends sg13g2_LevelDown\n")
    text = compare.level_down_inverters(tmp_path, tmp_path / "out.spice").read_text()
    assert ".subckt sg13g2_LevelDown_inverters vdd vss padres core" in text
    assert "Xsecondprot" not in text and text.count("sg13_") == 4


def test_level_down_without_its_inverters_fails(tmp_path):
    kit = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_io.spi").write_text(".subckt sg13g2_LevelDown vdd vss pad core\n.ends\n")
    with pytest.raises(CompareError, match="0 inverter devices, not 4"):
        compare.level_down_inverters(tmp_path, tmp_path / "out.spice")


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt probe"):
        compare.subckt_ports(tmp_path / "cell.spice", "probe")


def test_stdcell_area_from_lef():
    assert compare.lef_area("/opt/pdk", "sg13g2_and2_1") == pytest.approx(2.4 * 3.78)


def test_missing_stdcell_fails():
    with pytest.raises(CompareError, match="no MACRO nokit_cell"):
        compare.lef_area("/opt/pdk", "nokit_cell")


def test_or2_area_from_lef():
    assert compare.lef_area("/opt/pdk", "sg13g2_or2_1") == pytest.approx(2.4 * 3.78)


# kit counterparts

def test_counterparts_come_from_the_registry_in_its_order():
    assert list(compare.counterparts().items()) == [
        ("lsup_x1", "sg13g2_LevelUp"), ("lsdn_x1", "sg13g2_LevelDown"), ("iso_lo_x1", "sg13g2_and2_1"),
        ("iso_hi_x1", "sg13g2_or2_1")]


def test_named_cells_keep_their_order():
    assert list(compare.counterparts(["iso_hi_x1", "lsup_x1"])) == ["iso_hi_x1", "lsup_x1"]


def test_cell_without_a_counterpart_fails():
    with pytest.raises(CompareError, match="lsup_x4 has no kit counterpart"):
        compare.counterparts(["lsup_x1", "lsup_x4"])


def test_unknown_cell_fails():
    with pytest.raises(KeyError, match="no cell nokit_x1"):
        compare.counterparts(["nokit_x1"])


# side inputs

@pytest.mark.parametrize("name, side", [("iso_hi_x1", {"ISO": "VSS"}), ("iso_lo_x1", {"ISO_N": "VDD"}),
                                        ("lsup_en_x1", {"EN": "IOVDD"}), ("lsup_x1", {})])
def test_side_inputs_held_where_they_let_the_data_through(name, side):
    assert compare.side_levels(cells.cell(name)) == side


def test_side_input_at_vss_gets_a_zero_source():
    gate = dut(ports=("A", "ISO", "X", "VDD", "IOVDD", "VSS"), supplies={"VDD": "VDD", "IOVDD": "IOVDD", "VSS": "VSS"},
               data="A", output="X", side={"ISO": "VSS"}, output_supply="VDD")
    lines, _ = compare.sources(gate, Corner("typ", "tt", 1.2, 3.3, 25.0))
    assert "vside_ISO side_ISO 0 0" in lines


def test_data_input_that_never_reaches_the_output_fails():
    cell = cells.Cell("nokit_x1", "isolation", (cells.Pin("A", "input", "VDD"), cells.Pin("B", "input", "VDD"),
                                                cells.Pin("X", "output", "VDD", function="B")))
    with pytest.raises(CompareError, match="A never reaches X"):
        compare.side_levels(cell)


def test_cell_without_a_signal_path_fails():
    with pytest.raises(CompareError, match="fill_pitch has no signal path"):
        compare.side_levels(cells.cell("fill_pitch"))


# isolation aim over kit gate

def figures(rise=0.1, fall=0.1, energy=0.01):
    return compare.Figures(rise, fall, {"VDD": energy}, 0.1)


@pytest.mark.parametrize("scale, met", [(1.099, True), (1.101, False)])
@pytest.mark.parametrize("figure", ["rise", "fall", "energy"])
def test_aim_just_either_side_of_its_bound(figure, scale, met):
    base = {"rise": 0.1, "fall": 0.1, "energy": 0.01}
    mine = figures(**dict(base, **{figure: base[figure] * scale}))
    assert compare.ratios(mine, figures()).met == met


def test_aim_takes_the_worst_ratio_in_either_order():
    slow_rise = compare.ratios(figures(rise=0.13, energy=0.0105), figures())
    costly = compare.ratios(figures(rise=0.105, energy=0.013), figures())
    assert slow_rise.worst == ("rise delay", pytest.approx(1.3))
    assert costly.worst == ("energy", pytest.approx(1.3))


def test_aim_against_a_kit_cell_without_energy_fails():
    with pytest.raises(CompareError, match="no ratio can be taken"):
        compare.ratios(figures(), figures(energy=0.0))


def test_aim_is_stated_for_isolation_cells_only():
    typ = Corner("typ", "tt", 1.2, 3.3, 25.0)
    table = {("iso_hi_x1", "typ"): figures(fall=0.1101), ("sg13g2_or2_1", "typ"): figures(),
             ("lsup_x1", "typ"): figures(rise=1.0), ("sg13g2_LevelUp", "typ"): figures()}
    text = "\n".join(compare.aim_lines({"lsup_x1": "sg13g2_LevelUp", "iso_hi_x1": "sg13g2_or2_1"}, table, typ))
    assert "iso_hi_x1 misses the aim against sg13g2_or2_1. Its largest ratio is 1.101, for fall delay." in text
    assert "lsup_x1" not in text


# up-shifter aim over LevelUp

TYP = Corner("typ", "tt", 1.2, 3.3, 25.0)
COLD = Corner("fight_cold", "sf", 1.08, 3.6, -40.0)
SHIFTER = {"lsup_x1": "sg13g2_LevelUp"}


def shifter_text(fall=0.1, lowest=0.70):
    table = {("lsup_x1", "typ"): figures(fall=fall), ("sg13g2_LevelUp", "typ"): figures()}
    return "\n".join(compare.shifter_lines(SHIFTER, table, {("lsup_x1", "fight_cold"): lowest}, TYP, COLD))


@pytest.mark.parametrize("fall, lowest, verdict", [
    (0.1, 0.712, "meets"), (0.1001, 0.70, "misses"), (0.1, 0.7121, "misses"), (0.0999, 0.711, "meets")])
def test_shifter_aim_either_side_of_both_bounds(fall, lowest, verdict):
    assert f"lsup_x1 {verdict} the aim." in shifter_text(fall, lowest)


def test_shifter_aim_without_a_minimum_vdd_fails():
    table = {("lsup_x1", "typ"): figures(), ("sg13g2_LevelUp", "typ"): figures()}
    with pytest.raises(CompareError, match="no minimum VDD of lsup_x1"):
        compare.shifter_lines(SHIFTER, table, {}, TYP, COLD)


def test_shifter_aim_leaves_out_other_cells():
    table = {("iso_hi_x1", "typ"): figures(), ("sg13g2_or2_1", "typ"): figures()}
    assert compare.shifter_lines({"iso_hi_x1": "sg13g2_or2_1"}, table, {}, TYP, COLD) == []
