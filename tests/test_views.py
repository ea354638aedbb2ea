import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kite_shift import cells, liberty, liberty_reader, views
from kite_shift.liberty_reader import Entry, Pair, ReaderError
from kite_shift.views import ViewsError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def corners():
    return views.liberty_corners()


@pytest.fixture
def lib_dir(tmp_path, corners):
    folder = tmp_path / "lib"
    folder.mkdir()
    for corner in corners.values():
        shutil.copy(CASES / f"views_{corner.name}.lib", folder / Path(corner.lib).name)
    return folder


def libraries_of(lib_dir, corners):
    return views.load_libraries(lib_dir, corners)


def edit(lib_dir, corners, corner, old, new, count=-1):
    path = lib_dir / Path(corners[corner].lib).name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def active(text, defined):
    kept, stack = [], []
    for line in text.splitlines():
        if line.startswith("`ifdef USE_POWER_PINS"):
            stack.append(defined)
        elif line.startswith("`else"):
            stack[-1] = not stack[-1]
        elif line.startswith("`endif"):
            stack.pop()
        elif all(stack):
            kept.append(line.strip())
    return kept


# verilog models

def test_stated_entry_is_second_transition_and_third_load():
    assert views.ENTRY == Entry(transition=1, load=2)


def test_specify_delay_takes_stated_entry_of_each_edge(lib_dir, corners):
    cell = views.cell_views("lsup_x1", libraries_of(lib_dir, corners))
    assert views.specify_delay(cell, "X", "A") == "(0.121:1.121:2.121, 0.122:1.122:2.122)"


def test_specify_spread_is_fast_typ_slow_in_any_library_order(lib_dir, corners):
    libraries = libraries_of(lib_dir, corners)
    reordered = {name: libraries[name] for name in ("slow", "fast", "typ")}
    rise = views.specify_delay(views.cell_views("lsup_x1", reordered), "X", "A")[1:].split(",")[0]
    assert rise.split(":") == ["0.121", "1.121", "2.121"]


def test_power_pins_only_under_ifdef(lib_dir, corners):
    text = views.verilog("lsup_x1", views.cell_views("lsup_x1", libraries_of(lib_dir, corners)))
    plain, powered = active(text, False), active(text, True)
    assert plain[plain.index("module lsup_x1 ("):plain.index(");")] == ["module lsup_x1 (", "input A,", "output X"]
    assert powered[powered.index("output X") + 1:powered.index(");")] == [", input VDD", ", input IOVDD", ", input VSS"]
    assert not any(supply in line for line in plain for supply in ("VDD", "VSS"))
    assert "wire VDD_on = VDD === 1'b1 && VSS === 1'b0;" in powered
    assert "wire A_live = VDD_on ? A : 1'bx;" in powered
    assert "assign X = IOVDD_on ? X_logic : 1'bx;" in powered


def test_verilog_header_and_buffer(lib_dir, corners):
    text = views.verilog("lsup_x1", views.cell_views("lsup_x1", libraries_of(lib_dir, corners)))
    lines = text.splitlines()
    assert lines[0] == views.VERILOG_HEADER
    assert "`timescale 1ns/1ps" in lines and "`celldefine" in lines
    assert "    buf (X_logic, A_live);" in lines
    assert "        (A => X) = (0.121:1.121:2.121, 0.122:1.122:2.122);" in lines


def test_filler_module_has_supplies_only(lib_dir, corners):
    text = views.verilog("fill_pitch", views.cell_views("fill_pitch", libraries_of(lib_dir, corners)))
    assert active(text, False)[-4:] == ["module fill_pitch (", ");", "endmodule", "`endcelldefine"]
    assert active(text, True)[-7:-2] == ["module fill_pitch (", "input VDD,", "input IOVDD,", "input VSS", ");"]


def test_function_with_space_for_and_fails():
    with pytest.raises(ViewsError, match="joins two terms by a space"):
        views.verilog_expression("A EN", ["A", "EN"])


def test_function_translates_operators():
    assert views.verilog_expression("!(A * EN) + B", ["A", "EN", "B"]) == "~(A & EN) | B"


# libraries against corners and cells

def test_missing_liberty_fails(lib_dir, corners):
    (lib_dir / Path(corners["slow"].lib).name).unlink()
    with pytest.raises(ReaderError, match="kite_shift_slow_1p08V_3p00V_125C.lib: no such Liberty"):
        libraries_of(lib_dir, corners)


def test_cell_missing_from_one_corner_fails(lib_dir, corners):
    edit(lib_dir, corners, "fast", "cell (fill_pitch)", "cell (fill_probe)")
    libraries = libraries_of(lib_dir, corners)
    with pytest.raises(ViewsError, match="no cell fill_pitch at corner fast"):
        views.cell_views("fill_pitch", libraries)


def test_library_of_another_corner_fails(lib_dir, corners):
    shutil.copy(CASES / "views_typ.lib", lib_dir / Path(corners["fast"].lib).name)
    with pytest.raises(ViewsError, match="voltage_map VDD is 1.2, the fast corner has 1.32"):
        libraries_of(lib_dir, corners)


def test_missing_internal_power_fails(lib_dir, corners):
    edit(lib_dir, corners, "typ", "related_pg_pin : IOVDD;\n        rise_power",
         "related_pg_pin : VDD;\n        rise_power")
    with pytest.raises(ViewsError, match="no internal_power of IOVDD from A to X"):
        views.cell_views("lsup_x1", libraries_of(lib_dir, corners))


# datasheet sections

def test_corner_table_from_known_numbers(lib_dir, corners):
    rows = views.corner_rows(libraries_of(lib_dir, corners)["typ"].cells["lsup_x1"])
    condition = "input transition 0.1 ns, load 0.03 pF"
    assert rows == [
        ("Area", "", "907.2", "um2"),
        ("Rise delay, A to X", condition, "1.121", "ns"),
        ("Fall delay, A to X", condition, "1.122", "ns"),
        ("Rise transition, A to X", condition, "1.123", "ns"),
        ("Fall transition, A to X", condition, "1.124", "ns"),
        ("Energy from VDD, A to X", condition, "2.251", "pJ"),
        ("Energy from IOVDD, A to X", condition, "2.255", "pJ"),
        ("Input capacitance, A", "", "0.0022", "pF"),
        ("Leakage from VDD", "A low", "0.12", "nW"),
        ("Leakage from IOVDD", "A low", "0.3", "nW"),
        ("Leakage from VDD", "A high", "0.15", "nW"),
        ("Leakage from IOVDD", "A high", "0.28", "nW"),
    ]


def test_two_input_cell_keeps_each_arc_apart(lib_dir, corners):
    rows = views.corner_rows(libraries_of(lib_dir, corners)["typ"].cells["iso_lo_x1"])
    condition = "input transition 0.1 ns, load 0.03 pF"
    assert ("Rise delay, A to X", condition, "1.121", "ns") in rows
    assert ("Fall delay, ISO_N to X", condition, "1.622", "ns") in rows
    assert ("Energy from VDD, ISO_N to X", condition, "3.251", "pJ") in rows
    assert ("Input capacitance, ISO_N", "", "0.0029", "pF") in rows


def test_leakage_states_of_two_inputs_read_as_levels(lib_dir, corners):
    rows = views.corner_rows(libraries_of(lib_dir, corners)["typ"].cells["iso_lo_x1"])
    states = [(condition, value) for figure, condition, value, _ in rows if figure == "Leakage from VDD"]
    assert states == [("A low, ISO_N low", "0.21"), ("A low, ISO_N high", "0.24"), ("A high, ISO_N low", "0.22"),
                      ("A high, ISO_N high", "0.27")]


@pytest.mark.parametrize("when, shown", [("A", "A high"), ("!A", "A low"), ("A&!ISO_N", "A high, ISO_N low"),
                                         ("A | ISO_N", "`A | ISO_N`"), ("!(A & ISO_N)", "`!(A & ISO_N)`")])
def test_state_of_a_condition(when, shown):
    assert views._state(when) == shown


def test_verilog_of_a_two_input_cell(lib_dir, corners):
    text = views.verilog("iso_lo_x1", views.cell_views("iso_lo_x1", libraries_of(lib_dir, corners)))
    assert "    assign X_logic = A_live & ISO_N_live;" in text
    assert "    wire VDD_on = VDD === 1'b1 && VSS === 1'b0;" in text
    assert "        (A => X) = (0.121:1.121:2.121, 0.122:1.122:2.122);" in text
    assert "        (ISO_N => X) = (0.621:1.621:2.621, 0.622:1.622:2.622);" in text


@pytest.mark.parametrize("value, shown", [(0.0001, "0.0001"), (0.00009999, "9.999e-05"), (5.51456e-08, "5.515e-08"),
                                          (-2.51e-07, "-2.51e-07"), (0.5822, "0.5822"), (907.2, "907.2"), (0.0, "0")])
def test_figure_takes_an_exponent_only_far_below_one_unit(value, shown):
    assert views._figure(value) == shown


def test_isolation_sheet_shows_each_input(lib_dir, corners, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "iso_lo_x1.md").read_text()
    assert "| ISO_N | input | VDD | enable of X |" in text
    assert "| iso_lo_x1_nmh | typ | 0.5822 V |" in text
    assert "with ISO_N low and A at VDD/2. The figure includes the junction of the VDD NWell band" in text


def test_bar_of_a_function_stays_inside_its_cell(lib_dir, corners, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "iso_hi_x1.md").read_text()
    assert "| X | output | VDD | X = A \\| ISO |" in text


def test_filler_sheet_shows_area_and_leakage_only(lib_dir, corners, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "fill_pitch.md").read_text()
    assert text.splitlines()[0] == views.DATASHEET_HEADER
    assert "| Leakage from IOVDD |  | 0.035 | nW |" in text
    assert "delay" not in text.lower() and "Energy" not in text
    assert "junctions of the NWell bands to the substrate" in text


def test_sheet_names_the_run_and_its_values(lib_dir, corners, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "lsup_x1.md").read_text()
    assert "measured by `signoff run signoff/kite_shift.toml`" in text
    assert "| lsup_x1_vmin | fight_cold | 0.702 V |" in text
    assert "| lsup_x1_yield |  | not measured in this run |" in text


def test_rows_of_other_cells_are_not_taken():
    measured = views.read_values(CASES / "views_values.csv")
    rows = {item.row for item in views.cell_rows("lsup_x1", measured, views.spec_rows(), "values.csv")}
    assert "lsup_x1_vmin" in rows
    assert "lsup_en_x1_vmin" not in rows and "pitch_width" not in rows


def test_longer_cell_name_takes_its_rows(monkeypatch):
    monkeypatch.setitem(views.CELLS, "lsup_x1_en", views.CELLS["lsup_x1"])
    assert views.owner("lsup_x1_en_vmin") == "lsup_x1_en"
    assert views.owner("lsup_x1_vmin") == "lsup_x1"
    assert views.owner("lsup_en_x1_vmin") == "lsup_en_x1"
    assert views.owner("por_clamp_trip") is None


def test_garbled_values_fail():
    with pytest.raises(ViewsError, match="views_values_garbled.csv:3: value is '0.658 V', not a number"):
        views.read_values(CASES / "views_values_garbled.csv")


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("lsup_x1_vmin,typ,0.64,V,layout\n")
    with pytest.raises(ViewsError, match="is not row,where,value,unit,netlist"):
        views.read_values(path)


def test_values_without_rows_of_cell_fail(lib_dir, tmp_path):
    with pytest.raises(ViewsError, match="no row of fill_pitch"):
        views.write_datasheets(lib_dir, CASES / "views_values_other.csv", tmp_path / "doc")


# command line

def test_verilog_command_writes_each_cell(lib_dir, tmp_path):
    assert views.main(["verilog", "--lib-dir", str(lib_dir), "--out", str(tmp_path / "verilog")]) == 0
    assert sorted(path.name for path in (tmp_path / "verilog").iterdir()) == [
        "fill_pitch.v", "iso_hi_x1.v", "iso_latch_x1.v", "iso_lo_x1.v", "lsdn_x1.v", "lsdn_x4.v", "lsup_en_x1.v",
        "lsup_x1.v", "lsup_x4.v"]


def test_command_reports_missing_liberty(tmp_path, capsys):
    assert views.main(["verilog", "--lib-dir", str(tmp_path), "--out", str(tmp_path / "verilog")]) == 1
    assert "no such Liberty" in capsys.readouterr().err


# two domains

@pytest.fixture(scope="module")
def built_verilog(tmp_path_factory):
    # lsup_x1 and lsup_en_x1 through kite_shift.liberty from characterisation results
    folder = tmp_path_factory.mktemp("views")
    liberty.build(CASES / "liberty_characterise", folder / "lib")
    views.write_verilog(folder / "lib", folder / "verilog")
    return folder / "verilog"


BENCH = """`timescale 1ns/1ps
module bench;
    reg a, en, vdd, iovdd, vss;
    wire VDD = vdd, IOVDD = iovdd, VSS = vss;
    wire x;
    {instance}
    task show(input [8*12-1:0] label);
        $display("%0s %b", label, x);
    endtask
    initial begin
        vdd = 1; iovdd = 1; vss = 0;
        a = 0; en = 0; #5 show("on_00");
        a = 1; en = 0; #5 show("on_10");
        a = 0; en = 1; #5 show("on_01");
        a = 1; en = 1; #5 show("on_11");
        vdd = 0; en = 0; a = 1'bx; #5 show("vddoff_en0");
        en = 1; #5 show("vddoff_en1");
        vdd = 1; iovdd = 0; a = 1; #5 show("iovddoff");
        $finish;
    end
endmodule
"""


def simulate(verilog, instance, tmp_path):
    (tmp_path / "bench.v").write_text(BENCH.format(instance=instance))
    build = subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-o", str(tmp_path / "bench.vvp"),
                            str(tmp_path / "bench.v"), str(verilog)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return dict(line.split() for line in run.stdout.splitlines() if len(line.split()) == 2)


def test_gated_model_holds_x_low_while_vdd_is_off(built_verilog, tmp_path):
    found = simulate(built_verilog / "lsup_en_x1.v",
                     "lsup_en_x1 dut (.A(a), .EN(en), .X(x), .VDD(VDD), .IOVDD(IOVDD), .VSS(VSS));", tmp_path)
    assert found == {"on_00": "0", "on_10": "0", "on_01": "0", "on_11": "1",
                     "vddoff_en0": "0", "vddoff_en1": "x", "iovddoff": "x"}


def test_ungated_model_goes_unknown_with_either_supply_off(built_verilog, tmp_path):
    found = simulate(built_verilog / "lsup_x1.v",
                     "lsup_x1 dut (.A(a), .X(x), .VDD(VDD), .IOVDD(IOVDD), .VSS(VSS));", tmp_path)
    assert found == {"on_00": "0", "on_10": "1", "on_01": "0", "on_11": "1",
                     "vddoff_en0": "x", "vddoff_en1": "x", "iovddoff": "x"}


def test_gated_model_has_a_path_from_each_input(built_verilog):
    text = (built_verilog / "lsup_en_x1.v").read_text()
    assert "    assign X_logic = A_live & EN_live;" in text
    paths = [line.strip().split(")")[0] + ")" for line in text.splitlines() if "=>" in line]
    assert paths == ["(A => X)", "(EN => X)"]


def test_two_input_states_are_named_in_words():
    assert views._state("!A & EN") == "A low, EN high"
    assert views._state("A & !EN") == "A high, EN low"
    assert views._state("!A") == "A low"
    assert views._state("A | EN") == "`A | EN`"


def test_gated_corner_table_states_the_other_input(lib_dir, corners):
    sides = views.side_states(views.CELLS["lsup_en_x1"])
    assert sides == {("X", "A"): "EN high", ("X", "EN"): "A high"}
    rows = views.corner_rows(libraries_of(lib_dir, corners)["typ"].cells["lsup_en_x1"], sides=sides)
    condition = "input transition 0.1 ns, load 0.03 pF"
    assert ("Rise delay, A to X", f"{condition}, EN high", "1.621", "ns") in rows
    assert ("Fall delay, EN to X", f"{condition}, A high", "1.722", "ns") in rows
    assert ("Energy from IOVDD, EN to X", f"{condition}, A high", "3.455", "pJ") in rows
    assert ("Input capacitance, EN", "", "0.0031", "pF") in rows
    assert ("Leakage from IOVDD", "A high, EN low", "0.012", "nW") in rows


def test_gated_sheet_names_the_enable_and_its_rows(lib_dir, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "lsup_en_x1.md").read_text()
    assert "| EN | input | IOVDD | enable of X |" in text
    assert "| A | input | VDD | input of X |" in text
    assert "| lsup_en_x1_vmin | typ | 0.71 V |" in text
    assert "| lsup_en_x1_off_x |  | not measured in this run |" in text
    assert "junction of the IOVDD NWell band" in text


@pytest.mark.parametrize("value, text", [(1.35e-10, "1.35e-10"), (-9.263e-08, "-9.263e-08"), (9.99e-05, "9.99e-05"),
                                         (1e-4, "0.0001"), (0.0002877, "0.0002877"), (907.2, "907.2"), (0, "0")])
def test_figures_take_an_exponent_only_when_small(value, text):
    assert views._figure(value) == text


# latching isolation cell

LATCH = cells.Cell("iso_latch_x1", "isolation", (
    cells.Pin("A", "input", "VDD"), cells.Pin("ISO_N", "input", "VDD"), cells.Pin("X", "output", "VDD", function="IQ")),
    about="latching isolation cell in the VDD domain", latch=cells.Latch("A", "ISO_N"), enable="ISO_N",
    row_meanings=cells.cell("iso_latch_x1").row_meanings, row_notes=cells.cell("iso_latch_x1").row_notes)


@pytest.fixture
def latch_dir(tmp_path, corners):
    folder = tmp_path / "latch"
    folder.mkdir()
    for corner in corners.values():
        shutil.copy(CASES / f"views_latch_{corner.name}.lib", folder / Path(corner.lib).name)
    return folder


def latch_views(latch_dir, corners):
    return views.cell_views("iso_latch_x1", libraries_of(latch_dir, corners), LATCH)


def test_stated_constraint_entry_is_second_enable_and_first_data_transition():
    assert views.CONSTRAINT_ENTRY == Pair(related=1, constrained=0)


def test_timing_checks_take_the_stated_entry_of_each_table(latch_dir, corners):
    # each entry reads corner, table, row and column, so 1.110 is typ, table 1, row 1, column 0
    lines = views.verilog("iso_latch_x1", latch_views(latch_dir, corners), LATCH).splitlines()
    assert lines[lines.index("    specify") + 1:lines.index("    endspecify")] == [
        "        (A => X) = (0.112:1.112:2.112, 0.212:1.212:2.212);",
        "        (ISO_N => X) = (0.512:1.512:2.512, 0.612:1.612:2.612);",
        "        $setup(posedge A, negedge ISO_N, 0.110:1.110:2.110);",
        "        $setup(negedge A, negedge ISO_N, 0.210:1.210:2.210);",
        "        $hold(negedge ISO_N, posedge A, -0.310:-1.310:-2.310);",
        "        $hold(negedge ISO_N, negedge A, -0.410:-1.410:-2.410);",
        "        $width(posedge ISO_N, 0.501:1.501:2.501);",
    ]


def test_latch_model_holds_a_register_behind_the_power_check(latch_dir, corners):
    text = views.verilog("iso_latch_x1", latch_views(latch_dir, corners), LATCH)
    plain, powered = active(text, False), active(text, True)
    assert "reg X_logic;" in plain
    assert "wire ISO_N_live = VDD_on ? ISO_N : 1'bx;" in powered
    assert "assign X = VDD_on ? X_logic : 1'bx;" in powered
    assert "if (ISO_N_live === 1'b1)" in plain


LATCH_BENCH = """`timescale 1ns/1ps
module bench;
    reg a, iso_n, vdd, vss;
    wire VDD = vdd, IOVDD = 1'b1, VSS = vss;
    wire x;
`ifdef USE_POWER_PINS
    iso_latch_x1 dut (.A(a), .ISO_N(iso_n), .X(x), .VDD(VDD), .IOVDD(IOVDD), .VSS(VSS));
`else
    iso_latch_x1 dut (.A(a), .ISO_N(iso_n), .X(x));
`endif
    task show(input [8*12-1:0] label);
        $display("%0s %b", label, x);
    endtask
    initial begin
        vdd = 1; vss = 0;
        iso_n = 1; a = 0; #10 show("open_0");
        a = 1; #0.5 show("early_1"); #9.5 show("open_1");
        iso_n = 0; #10 show("closed_1");
        a = 1'bx; #10 show("a_x_1");
        a = 1'bz; #10 show("a_z_1");
        a = 0; #10 show("a_0_1");
        iso_n = 1; #10 show("open_0b");
        iso_n = 0; #10 a = 1'bz; #10 show("a_z_0");
        a = 1'bx; #10 show("a_x_0");
        a = 1; #10 show("a_1_0");
        iso_n = 1'bx; #10 show("iso_x_1");
        a = 0; iso_n = 1; #10 iso_n = 0; #10 vdd = 0; #10 show("vdd_off");
        vdd = 1; #10 show("vdd_back");
        $finish;
    end
endmodule
"""

HELD = {"open_0": "0", "open_1": "1", "closed_1": "1", "a_x_1": "1", "a_z_1": "1", "a_0_1": "1", "open_0b": "0",
        "a_z_0": "0", "a_x_0": "0", "a_1_0": "0", "iso_x_1": "x"}


def run_latch_bench(model, tmp_path, *flags):
    (tmp_path / "bench.v").write_text(LATCH_BENCH)
    build = subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                            str(model)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert "error" not in build.stderr.lower()
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return dict(line.split() for line in run.stdout.splitlines() if len(line.split()) == 2)


@pytest.fixture
def latch_model(latch_dir, corners, tmp_path):
    path = tmp_path / "iso_latch_x1.v"
    path.write_text(views.verilog("iso_latch_x1", latch_views(latch_dir, corners), LATCH))
    return path


@pytest.mark.parametrize("flags", [(), ("-gspecify",)])
def test_stored_level_survives_a_at_x_and_z_without_power_pins(latch_model, tmp_path, flags):
    found = run_latch_bench(latch_model, tmp_path, *flags)
    assert {name: found[name] for name in HELD} == HELD


@pytest.mark.parametrize("flags", [(), ("-gspecify",)])
def test_stored_level_survives_a_at_x_and_z_with_power_pins(latch_model, tmp_path, flags):
    found = run_latch_bench(latch_model, tmp_path, "-DUSE_POWER_PINS", *flags)
    assert {name: found[name] for name in HELD} == HELD

    # the stored level goes with VDD and stays unknown once VDD returns with ISO_N low
    assert (found["vdd_off"], found["vdd_back"]) == ("x", "x")


@pytest.mark.parametrize("flags, early", [((), "1"), (("-gspecify",), "0")])
def test_specify_delays_apply_with_gspecify(latch_model, tmp_path, flags, early):
    # A to X rises after the typ 1.112 ns of the stated entry, so X still shows the old level 0.5 ns on
    assert run_latch_bench(latch_model, tmp_path, *flags)["early_1"] == early


def test_latch_sheet_states_the_behaviour_and_the_constraints(latch_dir, corners, monkeypatch):
    monkeypatch.setitem(views.CELLS, "iso_latch_x1", LATCH)
    libraries = libraries_of(latch_dir, corners)
    measured = [views.Measured("iso_latch_x1_hold", "typ", 0.0012, "V")]
    text = views.datasheet("iso_latch_x1", latch_views(latch_dir, corners), corners, libraries, measured,
                           views.spec_rows())
    assert "X follows A while ISO_N is high and keeps the last level of A while ISO_N is low." in text
    assert "| low | any level, or open | the level of A when ISO_N fell |" in text
    assert "| Setup, A rising before ISO_N falls | ISO_N transition 0.3 ns, A transition 0.02 ns | 1.11 | ns |" in text
    assert "| Hold, A falling after ISO_N falls | ISO_N transition 0.3 ns, A transition 0.02 ns | -1.41 | ns |" in text
    assert "| Minimum high pulse, ISO_N | ISO_N transition 0.3 ns | 2.501 | ns |" in text
    assert "| Rise delay, ISO_N to X | input transition 0.1 ns, load 0.03 pF, A opposite to the stored level | " \
           "1.512 | ns |" in text
    assert "| Leakage from VDD | A high, ISO_N low, X low | 231 | pW |" not in text
    assert "| Leakage from VDD | A high, ISO_N low, X low | 0.231 | nW |" in text
    assert "| iso_latch_x1_hold | typ | 0.0012 V |" in text


def test_latch_pins_name_their_roles():
    assert views.pin_rows(LATCH)[:3] == [("A", "input", "VDD", "data of the latch"),
                                         ("ISO_N", "input", "VDD", "enable of the latch, transparent while high"),
                                         ("X", "output", "VDD", "the stored level IQ")]


@pytest.mark.parametrize("old, new, error, message", [
    ("    latch (IQ, IQN) {", "    latch_probe (IQ, IQN) {", ViewsError, "has latch None"),
    ('      enable : "ISO_N";', '      enable : "A";', ViewsError, "has latch Latch"),
    ("timing_type : hold_falling;", "timing_type : setup_rising;", ReaderError, "timing_type setup_rising on an input"),
    ("timing_type : rising_edge;", "timing_type : combinational;", ViewsError, "not a combinational one from A"),
    ("    variable_2 : constrained_pin_transition;", "    variable_2 : total_output_net_capacitance;", ReaderError,
     "not the related and constrained pin transitions"),
])
def test_latch_library_unlike_the_descriptor_fails(latch_dir, corners, old, new, error, message):
    edit(latch_dir, corners, "slow", old, new, 1)
    with pytest.raises(error, match=message):
        latch_views(latch_dir, corners)


def test_latch_without_its_pulse_width_fails(latch_dir, corners):
    path = latch_dir / Path(corners["fast"].lib).name
    text = path.read_text()
    pulse = re.search(r"      timing \(\) \{\n        related_pin : \"ISO_N\";\n"
                      r"        timing_type : min_pulse_width;.*?\n      \}\n", text, re.S)
    path.write_text(text.replace(pulse.group(), ""))
    with pytest.raises(ViewsError, match="has constraints .* not .*min_pulse_width"):
        latch_views(latch_dir, corners)


def test_cell_without_latch_refuses_a_latch_group(lib_dir, corners):
    latch = "    latch (IQ, IQN) {\n      enable : \"A\";\n      data_in : \"A\";\n    }\n"
    edit(lib_dir, corners, "typ", "    pin (A) {", latch + "    pin (A) {", 1)
    with pytest.raises(ViewsError, match="lsup_x1 has a latch group or constraints"):
        views.cell_views("lsup_x1", libraries_of(lib_dir, corners))


def test_latch_sheet_states_power_up_and_the_clock_transition(latch_dir, corners, monkeypatch):
    monkeypatch.setitem(views.CELLS, "iso_latch_x1", LATCH)
    text = views.datasheet("iso_latch_x1", latch_views(latch_dir, corners), corners, libraries_of(latch_dir, corners),
                           [], views.spec_rows())
    assert "X is undefined from power-up until ISO_N first goes high" in text
    assert "gives the clock the transition of its driver with set_clock_transition, and no less than 0.02 ns" in text

    # 1.100 at 0.02 ns and 1.110 at 0.3 ns meet 0 ns at 1.100 - 0.02 * 0.010 / 0.28
    assert "| Setup, A rising | 1.099 | 1.11 | ns |" in text
    assert "| Hold, A falling | -1.399 | -1.41 | ns |" in text


@pytest.mark.parametrize("values, ideal", [(((0.1,), (0.24,), (0.5,)), 0.09), (((0.24,), (0.1,), (0.05,)), 0.25)])
def test_ideal_clock_follows_the_first_two_rows_either_way(values, ideal):
    limit = liberty_reader.Limit((0.02, 0.3, 2.0), (0.02,), values, "probe")
    assert views.ideal_clock(limit) == pytest.approx(ideal)


def test_ideal_clock_of_a_table_of_one_row_fails():
    with pytest.raises(ViewsError, match="fewer than two rows"):
        views.ideal_clock(liberty_reader.Limit((0.3,), (0.02,), ((0.1,),), "probe"))


# the committed views

ROOT = Path(__file__).resolve().parent.parent
LATCH_TOP = """module top (a, iso_n, x);
  input a, iso_n;
  output x;
  iso_latch_x1 u_latch (.A(a), .ISO_N(iso_n), .X(x));
endmodule
"""


def latch_checks(tmp_path, library, transition=None):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    (tmp_path / "top.v").write_text(LATCH_TOP)
    script = [f"read_liberty {{{library}}}", "read_verilog top.v", "link_design top",
              "create_clock -name iso -period 10 [get_ports iso_n]",
              "set_input_delay 1 -clock iso [get_ports a]", "set_input_transition 0.02 [get_ports a]"]
    if transition is not None:
        script.append(f"set_clock_transition {transition:g} [get_clocks iso]")
    for edge in ("rise", "fall"):
        script += [f"report_checks -path_delay max -{edge}_to u_latch/A -digits 6",
                   f"report_checks -path_delay min -{edge}_to u_latch/A -digits 6"]
    (tmp_path / "latch.tcl").write_text("\n".join(script + [""]))
    run = subprocess.run([sta, "-no_init", "-exit", "latch.tcl"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^(Warning|Error)", output, re.M), output

    # OpenSTA prints the setup as a negative step of the required time
    setups = [-float(value) for value in re.findall(r"library setup time\s+(\S+)", output)]
    holds = [float(value) for value in re.findall(r"(\S+)\s+\S+\s+library hold time", output)]
    assert len(setups) == len(holds) == 2, output
    return {"rise": (setups[0], holds[0]), "fall": (setups[1], holds[1])}


@pytest.fixture(scope="module")
def committed(corners):
    return views.load_libraries(ROOT / "lib", corners)


def committed_limits(committed):
    found = {}
    for item in committed["typ"].cells["iso_latch_x1"].constraints:
        if item.timing_type in ("setup_falling", "hold_falling"):
            found[item.timing_type] = {"rise": item.rise, "fall": item.fall}
    return found


def test_opensta_extrapolates_the_committed_constraints_with_an_ideal_clock(tmp_path, committed):
    limits = committed_limits(committed)
    found = latch_checks(tmp_path, ROOT / "lib" / "kite_shift_typ_1p20V_3p30V_25C.lib")
    for edge in ("rise", "fall"):
        expected = [views.ideal_clock(limits[kind][edge]) for kind in ("setup_falling", "hold_falling")]
        assert found[edge] == pytest.approx(expected, abs=2e-6)


def test_opensta_reads_the_committed_constraints_at_a_clock_transition_of_the_grid(tmp_path, committed):
    limits = committed_limits(committed)
    related, _ = limits["setup_falling"]["rise"].condition(views.CONSTRAINT_ENTRY)
    found = latch_checks(tmp_path, ROOT / "lib" / "kite_shift_typ_1p20V_3p30V_25C.lib", related)
    for edge in ("rise", "fall"):
        expected = [limits[kind][edge].at(views.CONSTRAINT_ENTRY) for kind in ("setup_falling", "hold_falling")]
        assert found[edge] == pytest.approx(expected, abs=2e-6)


# load limits

def load_rows(text):
    section = text.split("## Load limits", 1)[1].split("\n## ", 1)[0]
    return {line.split(" | ")[0].strip("| "): tuple(cell.strip(" |") for cell in line.split(" | ")[1:])
            for line in section.splitlines() if line.startswith("| ") and not line.startswith("| Output")}


def test_every_output_states_its_load_limits(lib_dir, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    for name, descriptor in cells.CELLS.items():
        text = (tmp_path / "doc" / f"{name}.md").read_text()
        if not descriptor.outputs:
            assert "## Load limits" not in text
            continue
        assert sorted(load_rows(text)) == sorted(pin.name for pin in descriptor.outputs), name
    assert load_rows((tmp_path / "doc" / "lsup_x1.md").read_text()) == {"X": ("0.143969", "2")}
    assert load_rows((tmp_path / "doc" / "lsup_x4.md").read_text()) == {"X": ("27.1678", "20")}


def test_output_without_max_capacitance_fails(lib_dir, corners, tmp_path):
    edit(lib_dir, corners, "slow", "      max_capacitance : 0.143969;\n", "")
    with pytest.raises(ViewsError, match="lsup_x1 pin X has no max_capacitance"):
        views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")


def test_output_without_any_max_transition_fails(lib_dir, corners, tmp_path):
    edit(lib_dir, corners, "typ", "  default_max_transition : 2;\n", "")
    with pytest.raises(ViewsError, match="pin X has no max_transition, and its library no default_max_transition"):
        views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")


def test_output_of_its_own_limit_needs_no_default(lib_dir, corners):
    for corner in corners:
        edit(lib_dir, corners, corner, "  default_max_transition : 2;\n", "")
    libraries = libraries_of(lib_dir, corners)
    limits = views.load_limits("lsup_x4", views.cell_views("lsup_x4", libraries), libraries)
    assert limits == [views.LoadLimit("X", 27.1678, 20.0)]


@pytest.mark.parametrize("old, new", [("max_capacitance : 0.143969;", "max_capacitance : 0.14397;"),
                                      ("max_capacitance : 0.143969;", "max_capacitance : 0.143968;")])
def test_corners_that_state_other_load_limits_fail(lib_dir, corners, old, new):
    edit(lib_dir, corners, "fast", old, new)
    libraries = libraries_of(lib_dir, corners)
    with pytest.raises(ViewsError, match="lsup_x1 pin X: the corners state different load limits"):
        views.load_limits("lsup_x1", views.cell_views("lsup_x1", libraries), libraries)


# rated load

def test_rated_load_is_a_point_of_the_grid_of_lsup_x4():
    descriptor = cells.CELLS["lsup_x4"]
    assert descriptor.rated_load_pf == 15.0
    assert descriptor.rated_load_pf in descriptor.loads_pf


def test_rated_load_rows_read_its_column(lib_dir, corners):
    view = libraries_of(lib_dir, corners)["typ"].cells["lsup_x4"]
    rows = views.corner_rows(view, rated_load_pf=15.0)
    condition = "input transition 0.1 ns, load 15 pF"
    assert [row for row in rows if row[1] == condition] == [
        ("Rise delay, A to X", condition, "1.141", "ns"),
        ("Fall delay, A to X", condition, "1.142", "ns"),
        ("Rise transition, A to X", condition, "1.143", "ns"),
        ("Fall transition, A to X", condition, "1.144", "ns"),
    ]
    assert ("Rise delay, A to X", "input transition 0.1 ns, load 0.5 pF", "1.121", "ns") in rows


def test_rated_load_off_the_grid_fails(lib_dir, corners):
    view = libraries_of(lib_dir, corners)["typ"].cells["lsup_x4"]
    with pytest.raises(ViewsError, match="the rated load of 14 pF is no load of the table"):
        views.corner_rows(view, rated_load_pf=14.0)


def test_sheet_of_lsup_x4_gives_the_rated_load(lib_dir, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "lsup_x4.md").read_text()
    assert "lsup_x4 is built to drive 15 pF" in text
    assert "| Fall transition, A to X | input transition 0.1 ns, load 15 pF | 1.144 | ns |" in text
    assert "load 15 pF" not in (tmp_path / "doc" / "lsup_x1.md").read_text()


def test_up_shifter_sheets_bound_the_spacing_of_their_energy(lib_dir, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    for name in ("lsup_x1", "lsup_en_x1", "lsup_x4"):
        text = (tmp_path / "doc" / f"{name}.md").read_text()
        assert text.count("edges that follow each other within a few tens of nanoseconds") == 1, name
        assert f"An input that rests longer makes {name} draw more from IOVDD per edge" in text
    for name in ("lsdn_x1", "iso_lo_x1"):
        assert "rests longer" not in (tmp_path / "doc" / f"{name}.md").read_text()


# meanings of the specification rows

def test_every_row_that_a_datasheet_lists_has_a_meaning():
    specs = views.spec_rows()
    listed = [spec for name, spec in specs.items() if views.owner(name) in cells.CELLS]
    assert listed
    for spec in listed:
        assert views.row_meaning(spec, specs).strip(), spec["name"]


def test_meanings_fill_only_rows_that_the_limits_leave_empty():
    specs = views.spec_rows()
    for entry in cells.CELLS.values():
        for name in entry.row_meanings:
            assert name in specs and not specs[name].get("about"), name


def test_meanings_and_notes_belong_to_rows_of_their_own_cell():
    specs = views.spec_rows()
    for entry in cells.CELLS.values():
        for name in [*entry.row_meanings, *entry.row_notes]:
            assert name in specs and views.owner(name) == entry.name, name


def test_meaning_of_one_cell_is_not_lent_to_another(monkeypatch):
    specs = {"lsup_x1_nml": {"name": "lsup_x1_nml", "figure": "vtc.lsup_x1_nml_v", "min": 0.1}}
    monkeypatch.setitem(views.CELLS, "lsup_x1", cells.Cell("lsup_x1", "level_shifter", cells.cell("lsup_x1").pins,
                                                         row_meanings={"lsdn_x1_nml": "borrowed"}))
    with pytest.raises(ViewsError, match="spec row lsup_x1_nml has no meaning"):
        views.row_meaning(specs["lsup_x1_nml"], specs)


def test_row_without_a_meaning_fails():
    specs = {"probe_x1_vmin": {"name": "probe_x1_vmin", "figure": "fight.probe_x1_vmin_v", "max": 0.85}}
    with pytest.raises(ViewsError, match="spec row probe_x1_vmin has no meaning"):
        views.row_meaning(specs["probe_x1_vmin"], specs)


def test_row_of_another_rows_figure_takes_its_meaning():
    specs = views.spec_rows()
    assert views.row_meaning(specs["lsup_x1_vmin_stretch"], specs) == specs["lsup_x1_vmin"]["about"]


def test_note_follows_the_meaning():
    specs = views.spec_rows()
    meaning = views.row_meaning(specs["iso_latch_x1_float_iddq"], specs)
    assert meaning.startswith("VDD current while the cell holds either level with ISO_N low and A at VDD/2")
    assert meaning.endswith("which the isolation bench adds because Magic's extraction has no well junction.")


# energies below zero

def test_sheet_explains_an_energy_below_zero(lib_dir, corners, tmp_path):
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    assert "An energy below zero" not in (tmp_path / "doc" / "lsup_x1.md").read_text()

    # 1.125 and 1.126 at the entry of the VDD energy of lsup_x1 become -2.251 and 1.126
    edit(lib_dir, corners, "typ", '"1.105, 1.115, 1.125, 1.135, 1.145"', '"1.105, 1.115, -2.251, 1.135, 1.145"', 1)
    views.write_datasheets(lib_dir, CASES / "views_values.csv", tmp_path / "doc")
    text = (tmp_path / "doc" / "lsup_x1.md").read_text()
    assert "| Energy from VDD, A to X | input transition 0.1 ns, load 0.03 pF | -1.125 | pJ |" in text
    assert text.count("An energy below zero means that the supply took back more charge than it gave") == 1
    assert "coupling charge of those rises" not in text


def test_latch_sheet_explains_the_windows_of_its_enable(latch_dir, corners, monkeypatch):
    monkeypatch.setitem(views.CELLS, "iso_latch_x1", LATCH)
    energy = '"1.300, 1.301, 1.302", \\\n            "1.310, 1.311, 1.312"'
    edit(latch_dir, corners, "typ", energy, energy.replace("1.312", "-3.312"))
    text = views.datasheet("iso_latch_x1", latch_views(latch_dir, corners), corners, libraries_of(latch_dir, corners),
                           [], views.spec_rows())
    assert "An energy below zero" in text
    assert "The windows of the arc from ISO_N each hold a rise of ISO_N, while its falls and the moves of A lie " \
           "between them" in text


def test_committed_sheets_state_the_load_limits_of_the_committed_liberty(committed):
    for name, descriptor in cells.CELLS.items():
        if not descriptor.outputs:
            continue
        text = (ROOT / "doc" / "datasheets" / f"{name}.md").read_text()
        expected = {}
        for pin in descriptor.outputs:
            found = committed["slow"].cells[name].pins[pin.name]
            transition = found.max_transition_ns or committed["slow"].default_max_transition_ns
            expected[pin.name] = (liberty.printed(found.max_capacitance_pf), liberty.printed(transition))
        assert load_rows(text) == expected, name


def test_committed_sheet_of_lsup_x4_gives_the_typ_figures_at_its_rated_load(committed):
    descriptor = cells.CELLS["lsup_x4"]
    text = (ROOT / "doc" / "datasheets" / "lsup_x4.md").read_text()
    typ = text.split("### typ", 1)[1].split("\n### ", 1)[0]
    arc = committed["typ"].cells["lsup_x4"].arcs[0]
    for kind, label in views.TIMING_LABELS:
        table = arc.tables[kind]
        value = table.at(Entry(views.ENTRY.transition, views.load_column(table, descriptor.rated_load_pf)))
        assert f"| {label}, A to X | input transition 0.1 ns, load 15 pF | {views._figure(value)} | ns |" in typ
