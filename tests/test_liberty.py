import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from kite_shift import liberty
from kite_shift.cells import CELLS, Cell, Latch, Pin
from kite_shift.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
DATA = CASES / "liberty_characterise"
TYPICAL = json.loads((DATA / "typ" / "lsup_x1.json").read_text())
ARC = TYPICAL["arcs"][0]
LIBRARIES = {
    "typ": "kite_shift_typ_1p20V_3p30V_25C.lib",
    "slow": "kite_shift_slow_1p08V_3p00V_125C.lib",
    "fast": "kite_shift_fast_1p32V_3p60V_m40C.lib",
}
ENABLED = Cell("lsup_en_x1", "level_shifter", (
    Pin("A", "input", "VDD"), Pin("EN", "input", "IOVDD"), Pin("X", "output", "IOVDD", function="A & EN")),
    shifter="LH", enable="EN")
ISOLATION = Cell("iso_lo_x1", "isolation", (
    Pin("A", "input", "VDD"), Pin("ISO_N", "input", "VDD"), Pin("X", "output", "VDD", function="A & ISO_N")),
    enable="ISO_N")
LATCH = Cell("iso_latch_x1", "isolation", (
    Pin("A", "input", "VDD"), Pin("ISO_N", "input", "VDD"), Pin("X", "output", "VDD", function="IQ")),
    about="latching isolation cell in the VDD domain", latch=Latch("A", "ISO_N"), enable="ISO_N")


# a small liberty reader

TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.args == [name]]
        assert len(found) == 1, f"{len(found)} groups {kind} {name or ''} in {self.kind} {self.args}"
        return found[0]


def parse(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    stack = [Group("file", [])]
    position = 0
    while position < len(tokens):
        name = tokens[position]
        if name == "}":
            stack.pop()
            position += 1
        elif tokens[position + 1] == ":":
            assert tokens[position + 3] == ";" and name not in stack[-1].attributes, tokens[position:position + 4]
            stack[-1].attributes[name] = tokens[position + 2].strip('"')
            position += 4
        elif tokens[position + 1] == "(":
            close = tokens.index(")", position)
            args = [token.strip('"') for token in tokens[position + 2:close] if token != ","]
            if tokens[close + 1] == "{":
                group = Group(name, args)
                stack[-1].groups.append(group)
                stack.append(group)
            else:
                assert tokens[close + 1] == ";", tokens[position:close + 2]
                stack[-1].complex.setdefault(name, []).append(args)
            position = close + 2
        else:
            raise AssertionError(f"cannot read {tokens[position:position + 3]}")
    assert len(stack) == 1, "unbalanced braces"
    return stack[0].one("library")


def floats(args):
    return [float(value) for arg in args for value in arg.split(",")]


def check_table(table, slews, loads, rows):
    assert floats(table.complex["index_1"][0]) == pytest.approx(slews)
    assert floats(table.complex["index_2"][0]) == pytest.approx(loads)
    values = table.complex["values"][0]
    assert len(values) == len(slews)
    for row, expected in zip(values, rows):
        assert floats([row]) == pytest.approx(expected)


# characterisation inputs

def build(tmp_path, change=None, cell="lsup_x1", corner="typ"):
    data = tmp_path / "characterise"
    shutil.copytree(DATA, data)
    if change:
        path = data / corner / f"{cell}.json"
        result = json.loads(path.read_text())
        change(result)
        path.write_text(json.dumps(result))
    out = tmp_path / "lib"
    liberty.build(data, out)
    return out


def library(tmp_path, change=None, corner="typ"):
    out = build(tmp_path, change)
    return parse((out / LIBRARIES[corner]).read_text())


def probe(results):
    corners = liberty.load_corners()
    typical = next(corner for corner in corners if corner.name == "typ")
    cells = {**CELLS, ENABLED.name: ENABLED, ISOLATION.name: ISOLATION, LATCH.name: LATCH}
    checked = {name: liberty.check_result(json.loads(Path(path).read_text()), cells[name], typical, str(path))
               for name, path in results.items()}

    # a one-corner probe takes its load limits from its own tables
    capacitances = liberty.max_capacitances(checked, cells, typical.name)
    return parse(liberty.library("probe", typical, checked, cells, liberty.voltage_ranges(corners), capacitances))


def timing(lib):
    return lib.one("cell", "lsup_x1").one("pin", "X").one("timing")


def refused(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        build(tmp_path, change)


# written libraries

def test_one_library_per_lib_corner(tmp_path):
    out = build(tmp_path)
    assert sorted(path.name for path in out.iterdir()) == sorted(LIBRARIES.values())


def test_first_line_names_the_generator(tmp_path):
    out = build(tmp_path)
    assert "generated by kite_shift.liberty" in (out / LIBRARIES["typ"]).read_text().splitlines()[0]


@pytest.mark.parametrize("corner, vdd, vddio", [("typ", 1.2, 3.3), ("slow", 1.08, 3.0), ("fast", 1.32, 3.6)])
def test_voltage_map_follows_the_corner(tmp_path, corner, vdd, vddio):
    lib = library(tmp_path, corner=corner)
    voltages = {name: float(value) for name, value in lib.complex["voltage_map"]}
    assert voltages == {"VDD": vdd, "IOVDD": vddio, "VSS": 0.0}
    assert float(lib.attributes["nom_voltage"]) == vdd


def test_thresholds_come_from_the_results(tmp_path):
    shutil.copytree(DATA, tmp_path / "characterise")
    for path in (tmp_path / "characterise").glob("*/*.json"):
        result = json.loads(path.read_text())
        result["thresholds"].update(slew_lower_pct=20, slew_upper_pct=80)
        path.write_text(json.dumps(result))
    liberty.build(tmp_path / "characterise", tmp_path / "lib")
    lib = parse((tmp_path / "lib" / LIBRARIES["typ"]).read_text())
    assert lib.attributes["slew_lower_threshold_pct_rise"] == "20"
    assert lib.attributes["slew_upper_threshold_pct_fall"] == "80"
    assert lib.attributes["input_threshold_pct_fall"] == "50"


def test_cells_with_unlike_thresholds_are_refused(tmp_path):
    refused(tmp_path, lambda result: result["thresholds"].update(slew_lower_pct=20), "different thresholds")


# lookup tables

def test_index_1_carries_slews_and_index_2_loads(tmp_path):
    check_table(timing(library(tmp_path)).one("cell_rise"), ARC["index_1_ns"], ARC["index_2_pf"], ARC["cell_rise_ns"])


def test_swapped_indices_fail_the_check(tmp_path):
    out = build(tmp_path)
    text = (out / LIBRARIES["typ"]).read_text()
    swapped = text.replace("index_1", "index_swap").replace("index_2", "index_1").replace("index_swap", "index_2")
    with pytest.raises(AssertionError):
        check_table(timing(parse(swapped)).one("cell_rise"), ARC["index_1_ns"], ARC["index_2_pf"], ARC["cell_rise_ns"])


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_each_timing_table_holds_its_own_values(tmp_path, kind):
    check_table(timing(library(tmp_path)).one(kind), ARC["index_1_ns"], ARC["index_2_pf"], ARC[f"{kind}_ns"])


def test_rise_written_as_fall_fails_the_check(tmp_path):
    out = build(tmp_path)
    text = (out / LIBRARIES["typ"]).read_text()
    swapped = text.replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise").replace("cell_swap", "cell_fall")
    with pytest.raises(AssertionError):
        check_table(timing(parse(swapped)).one("cell_rise"), ARC["index_1_ns"], ARC["index_2_pf"], ARC["cell_rise_ns"])


def test_row_belongs_to_its_slew(tmp_path):
    values = timing(library(tmp_path)).one("cell_fall").complex["values"][0]
    slowest = ARC["index_1_ns"].index(max(ARC["index_1_ns"]))
    assert floats([values[slowest]]) == pytest.approx(ARC["cell_fall_ns"][slowest])


def test_swapped_rows_fail_the_check(tmp_path):
    table = timing(library(tmp_path)).one("cell_fall")
    table.complex["values"][0].reverse()
    with pytest.raises(AssertionError):
        check_table(table, ARC["index_1_ns"], ARC["index_2_pf"], ARC["cell_fall_ns"])


def test_energy_goes_to_one_internal_power_group_per_supply(tmp_path):
    groups = library(tmp_path).one("cell", "lsup_x1").one("pin", "X").all("internal_power")
    by_supply = {group.attributes["related_pg_pin"]: group for group in groups}
    assert sorted(by_supply) == ["IOVDD", "VDD"]
    for supply, group in by_supply.items():
        assert group.attributes["related_pin"] == "A"
        check_table(group.one("rise_power"), ARC["index_1_ns"], ARC["index_2_pf"], ARC["rise_energy_pj"][supply])
        check_table(group.one("fall_power"), ARC["index_1_ns"], ARC["index_2_pf"], ARC["fall_energy_pj"][supply])


def test_templates_are_named_for_the_grid(tmp_path):
    lib = library(tmp_path)
    assert lib.one("lu_table_template", "delay_template_2x3").attributes["variable_1"] == "input_net_transition"
    assert lib.one("power_lut_template", "power_template_2x3").attributes["variable_2"] == \
        "total_output_net_capacitance"
    assert timing(lib).one("cell_rise").args == ["delay_template_2x3"]


def test_grid_limits_reach_the_library(tmp_path):
    lib = library(tmp_path)
    slowest = max(max(arc["index_1_ns"]) for path in (DATA / "typ").glob("*.json")
                  for arc in json.loads(path.read_text())["arcs"])
    assert float(lib.attributes["default_max_transition"]) == slowest
    assert float(lib.one("cell", "lsup_x1").one("pin", "X").attributes["max_capacitance"]) == max(ARC["index_2_pf"])


# load limits

# the slow lsup_x1 of the cases has loads of 0.002, 0.02 and 0.2 pF, and 2 ns is the largest input transition
def transitions(rise=None, fall=None):
    def change(result):
        arc = result["arcs"][0]
        for key, rows in (("rise_transition_ns", rise), ("fall_transition_ns", fall)):
            for row, values in (rows or {}).items():
                arc[key][row] = values
    return change


def capacitance(out, corner="slow", cell="lsup_x1"):
    lib = parse((out / LIBRARIES[corner]).read_text())
    return float(lib.one("cell", cell).one("pin", "X").attributes["max_capacitance"])


def test_max_capacitance_sits_where_the_transition_crosses_the_limit(tmp_path):
    # 0.2 ns at 0.02 pF and 3.2 ns at 0.2 pF cross 2 ns at 0.02 + 0.18 * 1.8 / 3.0 pF
    out = build(tmp_path, transitions(rise={1: [0.1, 0.2, 3.2]}), corner="slow")
    assert capacitance(out) == pytest.approx(0.128)
    assert 0.02 < capacitance(out) < 0.2


def test_every_corner_states_the_slow_max_capacitance(tmp_path):
    out = build(tmp_path, transitions(rise={1: [0.1, 0.2, 3.2]}), corner="slow")
    assert [capacitance(out, corner) for corner in LIBRARIES] == pytest.approx([0.128] * 3)


def test_typical_tables_do_not_set_max_capacitance(tmp_path):
    out = build(tmp_path, transitions(rise={1: [0.1, 0.2, 3.2]}), corner="typ")
    assert [capacitance(out, corner) for corner in LIBRARIES] == pytest.approx([0.2] * 3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_edge_and_transition_set_max_capacitance(tmp_path, order):
    # 3.2 ns crosses at 0.128 pF and 4.2 ns at 0.02 + 0.18 * 1.8 / 4.0 = 0.101 pF
    crossing = ([0.1, 0.2, 3.2], [0.1, 0.2, 4.2])[::order]
    out = build(tmp_path, transitions(rise={1: crossing[0]}, fall={0: crossing[1]}), corner="slow")
    assert capacitance(out) == pytest.approx(0.101)


def test_limit_reached_at_the_smallest_load_gives_that_load(tmp_path):
    out = build(tmp_path, transitions(fall={0: [2.0, 2.5, 3.0]}), corner="slow")
    assert capacitance(out) == pytest.approx(0.002)


def test_limit_passed_at_the_smallest_load_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="lsup_x1 pin X at slow: fall_transition_ns from A at 0.05 ns: 2.00001 "
                                           "ns at the smallest load of 0.002 pF is past the limit of 2 ns"):
        build(tmp_path, transitions(fall={0: [2.00001, 2.5, 3.0]}), corner="slow")


def test_first_crossing_counts_where_a_table_dips_again(tmp_path):
    def dip(result):
        arc = result["arcs"][0]
        arc["index_2_pf"] = [0.002, 0.02, 0.1, 0.2]
        for key in ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns"):
            arc[key] = [[0.1, 0.2, 0.3, 0.4]] * 2
        arc["rise_transition_ns"][0] = [0.1, 1.0, 3.0, 1.5]
        for key in ("rise_energy_pj", "fall_energy_pj"):
            arc[key] = {supply: [row + row[-1:] for row in rows] for supply, rows in arc[key].items()}

    # 1 ns at 0.02 pF and 3 ns at 0.1 pF cross 2 ns at 0.06 pF
    assert capacitance(build(tmp_path, dip, corner="slow")) == pytest.approx(0.06)


def printed_capacitance(out, corner="slow"):
    lib = parse((out / LIBRARIES[corner]).read_text())
    return lib.one("cell", "lsup_x1").one("pin", "X").attributes["max_capacitance"]


def test_max_capacitance_that_would_round_up_is_printed_below_the_crossing(tmp_path):
    # 3.5 ns at 0.2 pF crosses 2 ns at 0.02 + 0.18 * 1.8 / 3.3 = 0.11818181 pF, which prints as 0.118182
    out = build(tmp_path, transitions(rise={1: [0.1, 0.2, 3.5]}), corner="slow")
    assert liberty.printed(0.02 + 0.18 * 1.8 / 3.3) == "0.118182"
    assert [printed_capacitance(out, corner) for corner in LIBRARIES] == ["0.118181"] * 3


def test_max_capacitance_on_a_printable_value_is_printed_unchanged(tmp_path):
    # 3.4 ns at 0.2 pF crosses 2 ns at 0.02 + 0.18 * 1.8 / 3.2 = 0.12125 pF
    out = build(tmp_path, transitions(rise={1: [0.1, 0.2, 3.4]}), corner="slow")
    assert printed_capacitance(out) == "0.12125"


@pytest.mark.parametrize("value, text", [(0.1439699014011417, "0.143969"), (0.14397, "0.14397"), (0.2, "0.2"),
                                         (0.1 + 0.2, "0.3"), (0.9999999, "0.999999"), (27.167828600578133, "27.1678"),
                                         (123456.7, "123456")])
def test_load_limit_is_printed_at_or_below_its_value(value, text):
    assert liberty.printed_below(value) == text
    assert float(text) <= value


def test_load_limit_that_is_no_number_is_refused():
    with pytest.raises(LibertyError, match="not a finite number"):
        liberty.printed_below(math.nan)


OWN_LIMIT = Cell("lsup_x1", "level_shifter", (Pin("A", "input", "VDD"),
                                              Pin("X", "output", "IOVDD", function="A", max_transition_ns=1.0)),
                 shifter="LH")


def test_output_with_its_own_limit_uses_it_and_states_it(tmp_path):
    shutil.copytree(DATA, tmp_path / "characterise")
    liberty.build(tmp_path / "characterise", tmp_path / "lib", cells={**CELLS, "lsup_x1": OWN_LIMIT})

    # the slow rise of 0.2128 ns at 0.02 pF and 1.2782 ns at 0.2 pF crosses 1 ns first
    expected = 0.02 + 0.18 * (1.0 - 0.2128) / (1.2782 - 0.2128)
    for corner in LIBRARIES:
        lib = parse((tmp_path / "lib" / LIBRARIES[corner]).read_text())
        pin = lib.one("cell", "lsup_x1").one("pin", "X")
        assert float(pin.attributes["max_capacitance"]) == pytest.approx(expected, rel=1e-5)
        assert pin.attributes["max_transition"] == "1"
        assert lib.attributes["default_max_transition"] == "2"
        other = lib.one("cell", "lsdn_x1").one("pin", "X")
        assert "max_transition" not in other.attributes
        assert float(other.attributes["max_capacitance"]) == 0.2


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_output_limit_that_is_no_positive_number_is_refused(tmp_path, value):
    pins = (Pin("A", "input", "VDD"), Pin("X", "output", "IOVDD", function="A", max_transition_ns=value))
    shutil.copytree(DATA, tmp_path / "characterise")
    with pytest.raises(LibertyError, match="max_transition_ns"):
        liberty.build(tmp_path / "characterise", tmp_path / "lib",
                      cells={**CELLS, "lsup_x1": Cell("lsup_x1", "level_shifter", pins, shifter="LH")})


def test_missing_slow_result_fails(tmp_path):
    data = tmp_path / "characterise"
    shutil.copytree(DATA, data)
    (data / "slow" / "lsup_x1.json").unlink()
    with pytest.raises(LibertyError, match="slow/lsup_x1.json: no characterisation result"):
        liberty.build(data, tmp_path / "lib")
    assert not (tmp_path / "lib").exists()


def test_limits_without_a_slow_library_fail(tmp_path):
    text = liberty.LIMITS.read_text()
    line = 'lib = ["lib/kite_shift_slow_1p08V_3p00V_125C.lib"]\n'
    assert line in text
    (tmp_path / "limits.toml").write_text(text.replace(line, ""))
    with pytest.raises(LibertyError, match="no Liberty corner slow"):
        liberty.build(DATA, tmp_path / "lib", tmp_path / "limits.toml")


def test_output_without_a_slow_max_capacitance_is_refused():
    result = liberty.check_result(TYPICAL, CELLS["lsup_x1"], liberty.load_corners()[0], "typ")
    with pytest.raises(LibertyError, match="output X has no max_capacitance from the slow corner"):
        liberty.cell_lines(CELLS["lsup_x1"], result, liberty.voltage_ranges(liberty.load_corners()), {})


@pytest.mark.parametrize("index", ["index_1_ns", "index_2_pf"])
def test_index_repeating_a_value_is_refused(tmp_path, index):
    def repeat(result):
        values = result["arcs"][0][index]
        values[1] = values[0]

    refused(tmp_path, repeat, "not strictly increasing")


def test_table_one_row_short_is_refused(tmp_path):
    refused(tmp_path, lambda result: result["arcs"][0]["cell_rise_ns"].pop(), "1 rows for 2 slews")


def test_table_one_column_short_is_refused(tmp_path):
    refused(tmp_path, lambda result: result["arcs"][0]["fall_energy_pj"]["IOVDD"][1].pop(), "2 values for 3 loads")


@pytest.mark.parametrize("key", ["cell_rise_ns", "fall_transition_ns"])
def test_negative_delay_or_transition_is_refused(tmp_path, key):
    def negative(result):
        result["arcs"][0][key][1][2] = -1e-6

    refused(tmp_path, negative, "negative value")


# a 0.5 ns transition is a 0.625 ns ramp, which reaches its 50 % threshold 0.3125 ns after it starts

def early_rise(value, row=1):
    def change(result):
        result["arcs"][0]["cell_rise_ns"][row][0] = value
    return change


def test_down_shifter_delay_ahead_of_the_input_threshold_is_written(tmp_path):
    out = build(tmp_path, early_rise(-0.3124), cell="lsdn_x1")
    cell = parse((out / LIBRARIES["typ"]).read_text()).one("cell", "lsdn_x1")
    assert floats(cell.one("pin", "X").one("timing").one("cell_rise").complex["values"][0][1:2])[0] == -0.3124


def test_down_shifter_delay_before_the_input_ramp_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="row 1 holds -0.3126, before the input ramp of 0.5 ns"):
        build(tmp_path, early_rise(-0.3126), cell="lsdn_x1")


def test_down_shifter_floor_follows_each_row(tmp_path):
    # 0.05 ns gives a floor of -0.03125 ns
    with pytest.raises(LibertyError, match="row 0 holds -0.0313"):
        build(tmp_path, early_rise(-0.0313, row=0), cell="lsdn_x1")


def test_down_shifter_negative_transition_is_refused(tmp_path):
    def negative(result):
        result["arcs"][0]["rise_transition_ns"][0][0] = -1e-6

    with pytest.raises(LibertyError, match="negative value"):
        build(tmp_path, negative, cell="lsdn_x1")


@pytest.mark.parametrize("swing_in, swing_out", [(1.2, 3.3), (1.2, 1.2)])
def test_no_delay_floor_unless_the_input_swings_further(swing_in, swing_out):
    assert liberty.delay_floors((0.1, 1.0), TYPICAL["thresholds"], swing_in, swing_out) is None


def test_zero_delay_is_written(tmp_path):
    def zero(result):
        result["arcs"][0]["cell_rise_ns"][0][0] = 0

    assert floats(timing(library(tmp_path, zero)).one("cell_rise").complex["values"][0][:1])[0] == 0


# printed numbers

def test_numbers_keep_five_significant_digits():
    assert float(liberty.printed(0.000123456)) == pytest.approx(0.000123456, rel=1e-5)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_numbers_are_refused(value):
    with pytest.raises(LibertyError, match="not a finite number"):
        liberty.printed(value)


def test_non_finite_result_is_refused(tmp_path):
    path = tmp_path / "nan.json"
    path.write_text((DATA / "typ" / "lsup_x1.json").read_text().replace("0.613", "NaN"))
    with pytest.raises(LibertyError, match="not JSON"):
        liberty.read_result(path)


# inputs that fail

def test_missing_result_fails(tmp_path, capsys):
    data = tmp_path / "characterise"
    shutil.copytree(DATA, data)
    (data / "slow" / "fill_pitch.json").unlink()
    assert liberty.main(["--data", str(data), "--out", str(tmp_path / "lib")]) == 1
    assert "slow/fill_pitch.json: no characterisation result" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_garbled_result_fails():
    with pytest.raises(LibertyError, match="not JSON"):
        liberty.read_result(CASES / "liberty_garbled.json")


def test_related_power_pin_outside_the_pg_pins_is_refused(tmp_path):
    refused(tmp_path, lambda result: result["pins"]["X"].update(related_power_pin="VDDIO"), "not a power pg pin")


def test_result_unlike_the_descriptor_is_refused(tmp_path):
    refused(tmp_path, lambda result: result["pins"]["X"].update(function="!A"), "differs from kite_shift.cells")


def test_result_of_another_corner_is_refused(tmp_path):
    refused(tmp_path, lambda result: result.update(vddio=3.0), "vddio 3.0 is not the corner's 3.3")


# special cells

@pytest.mark.parametrize("order", [1, -1])
def test_cell_leakage_is_the_worst_state(tmp_path, order):
    def leakage(result):
        states = [{"when": "!A", "VDD": 0.5, "IOVDD": 0.1}, {"when": "A", "VDD": 0.2, "IOVDD": 0.3}]
        result["leakage_nw"] = states[::order]

    cell = library(tmp_path, leakage).one("cell", "lsup_x1")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.6)
    values = {(group.attributes["when"], group.attributes["related_pg_pin"]): float(group.attributes["value"])
              for group in cell.all("leakage_power")}
    assert values == {("!A", "VDD"): 0.5, ("!A", "IOVDD"): 0.1, ("A", "VDD"): 0.2, ("A", "IOVDD"): 0.3}


def test_every_cell_has_its_pg_pins_and_dont_use(tmp_path):
    for cell in library(tmp_path).all("cell"):
        kinds = {group.args[0]: (group.attributes["pg_type"], group.attributes["voltage_name"])
                 for group in cell.all("pg_pin")}
        assert kinds == {"VDD": ("primary_power", "VDD"), "IOVDD": ("primary_power", "IOVDD"),
                         "VSS": ("primary_ground", "VSS")}
        assert cell.attributes["dont_use"] == "true"


def test_signal_pins_name_their_rails(tmp_path):
    cell = library(tmp_path).one("cell", "lsup_x1")
    pin = cell.one("pin", "A")
    assert (pin.attributes["related_power_pin"], pin.attributes["related_ground_pin"]) == ("VDD", "VSS")
    assert float(pin.attributes["rise_capacitance"]) == TYPICAL["pins"]["A"]["rise_capacitance_pf"]
    assert cell.one("pin", "X").attributes["related_power_pin"] == "IOVDD"


def test_filler_holds_area_pg_pins_and_leakage_only(tmp_path):
    cell = library(tmp_path).one("cell", "fill_pitch")
    assert set(cell.attributes) == {"area", "dont_use", "cell_leakage_power"}
    assert {group.kind for group in cell.groups} == {"pg_pin", "leakage_power"}
    assert all("when" not in group.attributes for group in cell.all("leakage_power"))


def test_level_shifter_attributes(tmp_path):
    cell = library(tmp_path).one("cell", "lsup_x1")
    assert (cell.attributes["is_level_shifter"], cell.attributes["level_shifter_type"]) == ("true", "LH")
    assert floats(cell.complex["input_voltage_range"][0]) == [1.08, 1.32]
    assert floats(cell.complex["output_voltage_range"][0]) == [3.0, 3.6]
    assert cell.one("pin", "A").attributes["level_shifter_data_pin"] == "true"
    assert "level_shifter_enable_pin" not in cell.one("pin", "A").attributes


def test_down_shifter_attributes(tmp_path):
    cell = library(tmp_path).one("cell", "lsdn_x1")
    assert (cell.attributes["is_level_shifter"], cell.attributes["level_shifter_type"]) == ("true", "HL")
    assert floats(cell.complex["input_voltage_range"][0]) == [3.0, 3.6]
    assert floats(cell.complex["output_voltage_range"][0]) == [1.08, 1.32]
    assert cell.one("pin", "A").attributes["related_power_pin"] == "IOVDD"
    assert cell.one("pin", "X").attributes["related_power_pin"] == "VDD"


def test_enable_pin_is_marked_on_en_only():
    cell = probe({"lsup_en_x1": CASES / "liberty_lsup_en_x1.json"}).one("cell", "lsup_en_x1")
    assert cell.one("pin", "EN").attributes["level_shifter_enable_pin"] == "true"
    assert "level_shifter_enable_pin" not in cell.one("pin", "A").attributes


def test_isolation_attributes_on_isolation_cells_only():
    lib = probe({"iso_lo_x1": CASES / "liberty_iso_lo_x1.json", "lsup_x1": DATA / "typ" / "lsup_x1.json",
                 "fill_pitch": DATA / "typ" / "fill_pitch.json"})
    cell = lib.one("cell", "iso_lo_x1")
    assert cell.attributes["is_isolation_cell"] == "true"
    assert cell.one("pin", "ISO_N").attributes["isolation_cell_enable_pin"] == "true"
    assert cell.one("pin", "A").attributes["isolation_cell_data_pin"] == "true"
    assert "is_level_shifter" not in cell.attributes
    for other in ("lsup_x1", "fill_pitch"):
        assert "is_isolation_cell" not in lib.one("cell", other).attributes
    assert "is_level_shifter" not in lib.one("cell", "fill_pitch").attributes


def test_descriptor_of_iso_lo_x1_names_its_enable_and_data_pins():
    assert CELLS["iso_lo_x1"].pins == ISOLATION.pins
    assert liberty.isolation_pins(CELLS["iso_lo_x1"]) == ("ISO_N", ["A"])


def test_built_library_marks_iso_lo_x1_from_its_descriptor(tmp_path):
    cell = library(tmp_path).one("cell", "iso_lo_x1")
    assert cell.attributes["is_isolation_cell"] == "true"
    assert cell.one("pin", "ISO_N").attributes["isolation_cell_enable_pin"] == "true"
    assert cell.one("pin", "A").attributes["isolation_cell_data_pin"] == "true"
    assert "isolation_cell_data_pin" not in cell.one("pin", "ISO_N").attributes
    assert "isolation_cell_enable_pin" not in cell.one("pin", "A").attributes
    output = cell.one("pin", "X")
    assert output.attributes["function"] == "A & ISO_N"
    assert sorted(group.attributes["related_pin"] for group in output.all("timing")) == ["A", "ISO_N"]
    assert {group.attributes["when"] for group in cell.all("leakage_power")} == {
        "!A & !ISO_N", "!A & ISO_N", "A & !ISO_N", "A & ISO_N"}


def test_isolation_cell_without_an_enable_pin_is_refused():
    cell = Cell("iso_lo_x1", "isolation", (Pin("A", "input", "VDD"), Pin("X", "output", "VDD", function="A")))
    with pytest.raises(LibertyError, match="needs one enable input"):
        liberty.isolation_pins(cell)


def test_isolation_cell_whose_enable_names_no_input_is_refused():
    cell = Cell("iso_lo_x1", "isolation", ISOLATION.pins, enable="ISO")
    with pytest.raises(LibertyError, match="needs one enable input.* and enable ISO"):
        liberty.isolation_pins(cell)


def test_isolation_cell_without_an_enable_in_its_entry_is_refused():
    cell = Cell("iso_lo_x1", "isolation", ISOLATION.pins)
    with pytest.raises(LibertyError, match="and enable none"):
        liberty.isolation_pins(cell)


# gated level shifter

def test_enable_pin_states_the_range_of_its_own_domain():
    cell = probe({"lsup_en_x1": CASES / "liberty_lsup_en_x1.json"}).one("cell", "lsup_en_x1")
    assert floats(cell.complex["input_voltage_range"][0]) == [1.08, 1.32]
    assert floats(cell.one("pin", "EN").complex["input_voltage_range"][0]) == [3.0, 3.6]
    assert "input_voltage_range" not in cell.one("pin", "A").complex


def test_enable_pin_without_a_domain_range_is_refused():
    cell = Cell("probe_en", "level_shifter", (Pin("A", "input", "VDD"), Pin("EN", "input", "VDD2"),
                                              Pin("X", "output", "IOVDD", function="A & EN")), shifter="LH",
                enable="EN")
    result = liberty.Result(1.0, {}, {}, (("", {"VDD": 0.1}),), ())
    with pytest.raises(LibertyError, match="enable pin EN belongs to VDD2"):
        liberty.cell_lines(cell, result, {"VDD": (1.08, 1.32), "IOVDD": (3.0, 3.6)})


def test_input_of_the_other_domain_without_an_enable_entry_is_refused():
    cell = Cell("lsup_en_x1", "level_shifter", ENABLED.pins, shifter="LH")
    with pytest.raises(LibertyError, match="data input EN belongs to IOVDD, not to VDD"):
        liberty.shifter_ranges(cell, {"VDD": (1.08, 1.32), "IOVDD": (3.0, 3.6)})


def test_gated_shifter_has_both_arcs_positive_unate_with_their_own_tables():
    data = json.loads((CASES / "liberty_lsup_en_x1.json").read_text())
    cell = probe({"lsup_en_x1": CASES / "liberty_lsup_en_x1.json"}).one("cell", "lsup_en_x1")
    timings = {group.attributes["related_pin"]: group for group in cell.one("pin", "X").all("timing")}
    assert sorted(timings) == ["A", "EN"]
    for arc in data["arcs"]:
        group = timings[arc["related_pin"]]
        assert group.attributes["timing_sense"] == "positive_unate"
        assert "when" not in group.attributes
        check_table(group.one("cell_rise"), arc["index_1_ns"], arc["index_2_pf"], arc["cell_rise_ns"])
    powers = {(group.attributes["related_pin"], group.attributes["related_pg_pin"])
              for group in cell.one("pin", "X").all("internal_power")}
    assert powers == {(pin, supply) for pin in ("A", "EN") for supply in ("VDD", "IOVDD")}
    assert cell.one("pin", "EN").attributes["related_power_pin"] == "IOVDD"


# latching isolation cell

LATCH_RESULT = CASES / "liberty_iso_latch_x1.json"


def latch_cell(change=None, tmp_path=None):
    path = LATCH_RESULT
    if change:
        result = json.loads(LATCH_RESULT.read_text())
        change(result)
        path = tmp_path / "iso_latch_x1.json"
        path.write_text(json.dumps(result))
    return probe({"iso_latch_x1": path})


def test_latch_group_names_its_enable_and_data():
    cell = latch_cell().one("cell", "iso_latch_x1")
    latch = cell.one("latch")
    assert latch.args == ["IQ", "IQN"]
    assert (latch.attributes["enable"], latch.attributes["data_in"]) == ("ISO_N", "A")
    assert cell.one("pin", "X").attributes["function"] == "IQ"


def test_latch_is_an_isolation_cell_kept_from_synthesis():
    cell = latch_cell().one("cell", "iso_latch_x1")
    assert (cell.attributes["is_isolation_cell"], cell.attributes["dont_use"]) == ("true", "true")
    assert cell.one("pin", "ISO_N").attributes["isolation_cell_enable_pin"] == "true"
    assert cell.one("pin", "A").attributes["isolation_cell_data_pin"] == "true"


def test_latch_arcs_are_transparent_and_rising_edge():
    data = json.loads(LATCH_RESULT.read_text())
    timings = {group.attributes["related_pin"]: group
               for group in latch_cell().one("cell", "iso_latch_x1").one("pin", "X").all("timing")}
    assert (timings["A"].attributes["timing_type"], timings["A"].attributes["timing_sense"]) == \
        ("combinational", "positive_unate")
    assert (timings["ISO_N"].attributes["timing_type"], timings["ISO_N"].attributes["timing_sense"]) == \
        ("rising_edge", "non_unate")
    for arc in data["arcs"]:
        check_table(timings[arc["related_pin"]].one("cell_fall"), arc["index_1_ns"], arc["index_2_pf"],
                    arc["cell_fall_ns"])


@pytest.mark.parametrize("kind, position", [("setup_falling", 0), ("hold_falling", 1)])
def test_setup_and_hold_of_a_against_falling_iso_n(kind, position):
    data = json.loads(LATCH_RESULT.read_text())["constraints"][position]
    groups = {group.attributes["timing_type"]: group
              for group in latch_cell().one("cell", "iso_latch_x1").one("pin", "A").all("timing")}
    assert sorted(groups) == ["hold_falling", "setup_falling"]
    group = groups[kind]
    assert group.attributes["related_pin"] == "ISO_N"
    for table in ("rise_constraint", "fall_constraint"):
        check_table(group.one(table), data["index_1_ns"], data["index_2_ns"], data[f"{table}_ns"])
        assert group.one(table).args == ["constraint_template_3x3"]


def test_constraint_template_runs_over_both_transitions():
    template = latch_cell().one("lu_table_template", "constraint_template_3x3")
    assert (template.attributes["variable_1"], template.attributes["variable_2"]) == \
        ("related_pin_transition", "constrained_pin_transition")


def test_minimum_high_pulse_of_iso_n():
    data = json.loads(LATCH_RESULT.read_text())["constraints"][2]
    group = latch_cell().one("cell", "iso_latch_x1").one("pin", "ISO_N").one("timing")
    assert (group.attributes["related_pin"], group.attributes["timing_type"]) == ("ISO_N", "min_pulse_width")
    table = group.one("rise_constraint")
    assert floats(table.complex["index_1"][0]) == pytest.approx(data["index_1_ns"])
    assert floats(table.complex["values"][0]) == pytest.approx(data["rise_constraint_ns"])
    assert "index_2" not in table.complex and "fall_constraint" not in {item.kind for item in group.groups}


def test_latch_leakage_names_the_stored_level():
    cell = latch_cell().one("cell", "iso_latch_x1")
    assert {group.attributes["when"] for group in cell.all("leakage_power")} == {
        "!A & !ISO_N & !X", "!A & !ISO_N & X", "!A & ISO_N & !X", "A & !ISO_N & !X", "A & !ISO_N & X", "A & ISO_N & X"}


def window(value):
    def change(result):
        setup, hold, _ = result["constraints"]
        setup["fall_constraint_ns"][1][2] = 0.2
        hold["fall_constraint_ns"][1][2] = -0.2 + value
    return change


def test_setup_and_hold_that_meet_are_written(tmp_path):
    group = latch_cell(window(0.0), tmp_path).one("cell", "iso_latch_x1").one("pin", "A").all("timing")[1]
    assert floats(group.one("fall_constraint").complex["values"][0][1:2])[2] == -0.2


def test_setup_and_hold_that_overlap_are_refused(tmp_path):
    with pytest.raises(LibertyError, match="row 1, column 2 leave a window of -1e-06 ns"):
        latch_cell(window(-1e-6), tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("constraints"), "missing key 'constraints'"),
    (lambda result: result["constraints"].pop(1), "no hold_falling"),
    (lambda result: result["constraints"][2].update(rise_constraint_ns=[0.1, 0.0, 0.2]), "pulse width of 0.0"),
    (lambda result: result["constraints"][0].update(pin="ISO_N"), "not a constraint of iso_latch_x1"),
    (lambda result: result["constraints"].append(result["constraints"][0]), "a second setup_falling"),
    (lambda result: result["constraints"][1]["rise_constraint_ns"].pop(), "2 rows for 3 slews"),
    (lambda result: result["constraints"][0]["rise_constraint_ns"][0].__setitem__(1, "0.1"), "not a finite number"),
    (lambda result: result["latch"].update(enable="A"), "differs from kite_shift.cells"),
    (lambda result: result["arcs"][1].update(timing_type="falling_edge"), "timing_type 'falling_edge'"),
])
def test_garbled_latch_result_is_refused(tmp_path, change, message):
    with pytest.raises(LibertyError, match=message):
        latch_cell(change, tmp_path)


def test_rising_edge_arc_of_a_cell_without_latch_is_refused(tmp_path):
    refused(tmp_path, lambda result: result["arcs"][0].update(timing_type="rising_edge"),
            "needs the enable of a latch")


def test_constraints_of_a_cell_without_latch_are_refused(tmp_path):
    constraints = json.loads(LATCH_RESULT.read_text())["constraints"]
    refused(tmp_path, lambda result: result.update(constraints=constraints), "is no latch")


# the committed slow library in OpenSTA

COMMITTED_SLOW = ROOT / "lib" / LIBRARIES["slow"]


def grid_transitions():
    lib = parse(COMMITTED_SLOW.read_text())
    return sorted({value for template in lib.all("lu_table_template") if template.args[0].startswith("delay_")
                   for value in floats(template.complex["index_1"][0])})


def slew_violators(tmp_path, share, transition):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    path = COMMITTED_SLOW
    lib = parse(path.read_text())
    driven = [cell for cell in CELLS.values() if cell.outputs]
    ports = [f"{cell.name}_{pin.name}" for cell in driven for pin in cell.pins]
    lines = [f"module top ({', '.join(ports)});"]
    for cell in driven:
        lines += [f"  {pin.direction} {cell.name}_{pin.name};" for pin in cell.pins]
        connections = ", ".join(f".{pin.name}({cell.name}_{pin.name})" for pin in cell.pins)
        lines.append(f"  {cell.name} u_{cell.name} ({connections});")
    (tmp_path / "top.v").write_text("\n".join(lines + ["endmodule", ""]))
    script = [f"read_liberty {{{path}}}", "read_verilog top.v", "link_design top",
              "create_clock -name virtual -period 100",
              "set_input_delay 0 -clock virtual [all_inputs]",
              f"set_input_transition {transition:g} [all_inputs]"]
    for cell in driven:
        for pin in cell.outputs:
            limit = float(lib.one("cell", cell.name).one("pin", pin.name).attributes["max_capacitance"])
            script.append(f"set_load {limit * share:.6g} [get_ports {cell.name}_{pin.name}]")
    script += ["report_check_types -max_slew -violators", 'puts "checks reported"', ""]
    (tmp_path / "slew.tcl").write_text("\n".join(script))
    run = subprocess.run([sta, "-no_init", "-exit", "slew.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "checks reported" in output, output
    assert not re.search(r"^(Warning|Error)", output, re.M), output
    return {name for name, _ in re.findall(r"^u_(\w+)/(\w+)\s.*VIOLATED", output, re.M)}


def test_grid_of_the_committed_library_runs_from_20_ps_to_the_default_limit():
    lib = parse(COMMITTED_SLOW.read_text())
    transitions = grid_transitions()
    assert transitions[0] == 0.02
    assert transitions[-1] == float(lib.attributes["default_max_transition"])


def test_opensta_finds_no_slew_past_the_limit_at_max_capacitance(tmp_path):
    # max_capacitance is the least crossing over the input transitions, so each of them is tried
    found = {transition: slew_violators(tmp_path, 1.0, transition) for transition in grid_transitions()}
    assert found == {transition: set() for transition in grid_transitions()}


@pytest.mark.parametrize("position", [0, -1])
def test_opensta_finds_the_slew_past_the_limit_just_beyond_max_capacitance(tmp_path, position):
    # the down-shifters and the isolation cells stay within 2 ns over the whole grid, and lsup_x4
    # reaches its own 20 ns inside its grid
    transition = grid_transitions()[position]
    assert slew_violators(tmp_path, 1.02, transition) == {"lsup_x1", "lsup_en_x1", "lsup_x4"}
