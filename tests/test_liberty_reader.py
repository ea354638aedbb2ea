from pathlib import Path

import pytest

from kite_shift import liberty_reader
from kite_shift.liberty_reader import Entry, Pair, ReaderError

CASES = Path(__file__).parent / "cases"


def edited(tmp_path, name, old, new, count=-1):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


# nested groups

def test_reader_builds_nested_groups():
    library = liberty_reader.parse((CASES / "views_small.lib").read_text(), "small")
    cell = library.child("cell")
    timing = cell.child("pin").child("timing")
    assert (library.name, cell.name, cell.number("area")) == ("views_small", "probe_x1", 12.5)
    assert library.complex["voltage_map"] == [["VDD", "1.2"], ["IOVDD", "3.3"]]
    assert cell.child("pin").value("function") == "!A"
    assert timing.child("cell_rise").arguments_of("values") == ["0.11, 0.12, 0.13", "0.21, 0.22, 0.23"]


def test_unclosed_group_fails():
    with pytest.raises(ReaderError, match=r"views_unbalanced.lib:1: library \(views_unbalanced\) is never closed"):
        liberty_reader.parse((CASES / "views_unbalanced.lib").read_text(), "views_unbalanced.lib")


def test_extra_closing_brace_fails():
    with pytest.raises(ReaderError, match="'}' closes no group"):
        liberty_reader.parse("library (probe) {\n}\n}\n", "probe.lib")


def test_garbled_attribute_fails():
    with pytest.raises(ReaderError, match="views_garbled.lib:4: 'um2' where ';' after area should follow"):
        liberty_reader.parse((CASES / "views_garbled.lib").read_text(), "views_garbled.lib")


def test_unknown_character_fails():
    with pytest.raises(ReaderError, match="probe.lib:2: cannot read '@"):
        liberty_reader.parse("library (probe) {\n  area : @12;\n}\n", "probe.lib")


# lookup tables

def test_reader_takes_index_from_template_and_scales_load():
    library = liberty_reader.parse((CASES / "views_small.lib").read_text(), "small")
    scale = liberty_reader.units(library)
    templates = {group.name: group for group in library.children("lu_table_template")}
    rise = library.child("cell").child("pin").child("timing").child("cell_rise")
    table = liberty_reader.table(rise, templates, scale, scale.time)
    assert table.loads == pytest.approx((0.002, 0.01, 0.03))
    assert table.at(Entry(transition=1, load=2)) == 0.23


def test_table_read_transposed_gives_another_number():
    table = liberty_reader.read_liberty(CASES / "views_typ.lib").cells["lsup_x1"].arcs[0].tables["cell_rise"]
    assert table.at(Entry(transition=1, load=2)) != table.at(Entry(transition=2, load=1))


def test_entry_past_the_table_fails():
    table = liberty_reader.read_liberty(CASES / "views_typ.lib").cells["lsup_x1"].arcs[0].tables["cell_rise"]
    with pytest.raises(ReaderError, match="is 5 by 5, too small for entry"):
        table.at(Entry(transition=1, load=5))


def test_constraint_read_transposed_gives_another_number():
    library = liberty_reader.read_liberty(CASES / "views_latch_typ.lib")
    setup = next(item for item in library.cells["iso_latch_x1"].constraints if item.timing_type == "setup_falling")
    assert setup.rise.at(Pair(related=1, constrained=0)) == 1.110
    assert setup.rise.at(Pair(related=0, constrained=1)) == 1.101
    assert setup.rise.condition(Pair(related=1, constrained=0)) == (0.3, 0.02)


def test_missing_table_fails(tmp_path):
    path = edited(tmp_path, "views_typ.lib", "fall_transition (kite_5x5)", "fall_transition_probe (kite_5x5)")
    with pytest.raises(ReaderError, match="has 0 fall_transition groups, not one"):
        liberty_reader.read_liberty(path)


def test_rise_table_named_as_fall_fails(tmp_path):
    path = edited(tmp_path, "views_typ.lib", "cell_rise (kite_5x5)", "cell_fall (kite_5x5)")
    with pytest.raises(ReaderError, match="has 0 cell_rise groups, not one"):
        liberty_reader.read_liberty(path)


def test_template_with_load_first_fails(tmp_path):
    path = edited(tmp_path, "views_typ.lib",
                  "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                  "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(ReaderError, match="not input transition and load"):
        liberty_reader.read_liberty(path)


def test_short_row_fails(tmp_path):
    path = edited(tmp_path, "views_typ.lib", '"1.101, 1.111, 1.121, 1.131, 1.141"', '"1.101, 1.111, 1.121, 1.131"', 1)
    with pytest.raises(ReaderError, match="values are not 5 rows of 5"):
        liberty_reader.read_liberty(path)


# library files

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ReaderError, match="absent.lib: no such Liberty"):
        liberty_reader.read_liberty(tmp_path / "absent.lib")


def test_garbled_number_fails():
    with pytest.raises(ReaderError, match="probe: area is '12,5', not a number"):
        liberty_reader.finite_number("12,5", "probe: area")


def test_infinite_number_fails():
    with pytest.raises(ReaderError, match="probe: area is not finite"):
        liberty_reader.finite_number("inf", "probe: area")
