import ast
import importlib
import subprocess
from pathlib import Path

import pytest

from kite_shift import cells
from kite_shift.cells import __main__ as command
from kite_shift.cells import lsup_x4

PACKAGE = Path(cells.__file__).parent
ROOT = PACKAGE.parent.parent
ENTRY_POINTS = ("size", "draw", "section")


def is_cell(path):
    return path.stem in cells.CELLS


MODULES = sorted(PACKAGE.glob("*.py"))
CELL_MODULES = [path for path in MODULES if is_cell(path)]
SHARED = sorted(PACKAGE.parent.glob("*.py")) + [path for path in MODULES if not is_cell(path)]


def imported(path):
    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names.append(node.module or "")
            names += [f"{node.module}.{alias.name}" for alias in node.names]
    return names


def cell_modules_imported(path, allowed=()):
    found = {f"kite_shift.cells.{name}" for name in cells.CELLS if name not in allowed}
    return found & set(imported(path))


@pytest.mark.parametrize("path", SHARED, ids=lambda path: str(path.relative_to(PACKAGE.parent)))
def test_no_shared_module_imports_a_cell_module(path):
    assert not cell_modules_imported(path)


@pytest.mark.parametrize("path", CELL_MODULES, ids=lambda path: path.name)
def test_no_cell_module_imports_another_cell_module(path):
    assert not cell_modules_imported(path, allowed=(path.stem,))


@pytest.mark.parametrize("line", [
    "from kite_shift.cells import lsdn_x1",
    "from kite_shift.cells.lsup_x1 import latch",
    "import kite_shift.cells.iso_lo_x1",
    "from kite_shift.cells import up_shifter, lsdn_x1",
])
def test_an_import_of_a_cell_module_is_found_in_each_form(tmp_path, line):
    path = tmp_path / "lsup_x4.py"
    path.write_text(line + "\n")
    assert cell_modules_imported(path, allowed=("lsup_x4",))


def test_an_import_of_a_shared_module_alone_is_allowed(tmp_path):
    path = tmp_path / "lsup_x4.py"
    path.write_text("from kite_shift.cells import up_shifter\nfrom kite_shift.cells.up_shifter import latch\n")
    assert not cell_modules_imported(path, allowed=("lsup_x4",))


def test_the_shared_modules_under_cells_are_found():
    assert {"up_shifter", "down_shifter", "isolation_gate"} <= {path.stem for path in SHARED}


@pytest.mark.parametrize("path", [path for path in MODULES
                                  if not is_cell(path) and path.stem not in ("__init__", "__main__")],
                         ids=lambda path: path.name)
def test_a_shared_module_under_cells_has_no_entry_point(path):
    # a cell module left out of the registry would pass for a shared one
    module = importlib.import_module(f"kite_shift.cells.{path.stem}")
    assert not [name for name in ENTRY_POINTS if hasattr(module, name)]


def test_every_registered_cell_has_a_module_that_draws():
    for name in cells.CELLS:
        assert callable(cells.module(name).draw)


def test_every_registered_cell_has_a_module_file():
    assert set(cells.CELLS) <= {path.stem for path in CELL_MODULES}


def test_a_cell_with_a_schematic_of_devices_is_sized():
    for name in cells.CELLS:
        schematic = Path("cells") / f"{name}.cdl"
        devices = [line for line in schematic.read_text().splitlines() if line[:1].upper() == "M"]
        assert cells.sized(name) == bool(devices), name


def test_every_enable_names_an_input_of_its_cell():
    for entry in cells.CELLS.values():
        if entry.enable:
            assert entry.enable in [pin.name for pin in entry.inputs], entry.name


def test_every_isolation_cell_names_its_enable():
    isolation = [entry for entry in cells.CELLS.values() if entry.kind == "isolation"]
    assert isolation and all(entry.enable for entry in isolation)


def test_a_latch_and_its_cell_name_one_enable():
    for entry in cells.CELLS.values():
        if entry.latch:
            assert entry.latch.enable == entry.enable, entry.name


def test_an_unknown_cell_is_refused():
    with pytest.raises(KeyError, match="no cell nokit_x1"):
        cells.module("nokit_x1")


def test_lsup_x4_load_grid_rises_through_the_pad_load():
    loads = cells.cell("lsup_x4").loads_pf
    assert all(low < high for low, high in zip(loads, loads[1:]))
    assert loads[0] <= 0.01 and lsup_x4.PAD_LOAD_PF in loads and loads[-1] > lsup_x4.PAD_LOAD_PF


def test_lsup_x4_output_takes_the_transition_limit_of_the_fight_delay_row():
    (output,) = cells.cell("lsup_x4").outputs
    assert output.max_transition_ns == 20.0


# command line

def test_list_prints_the_registry_in_order(capsys):
    assert command.main(["list"]) == 0
    assert capsys.readouterr().out.split() == list(cells.CELLS)


def test_logic_list_leaves_out_the_cells_without_a_signal_pin(capsys):
    assert command.main(["list", "--logic"]) == 0
    listed = capsys.readouterr().out.split()
    assert "fill_pitch" not in listed and listed == [name for name in cells.CELLS if cells.cell(name).pins]


def test_sized_list_holds_the_cells_whose_module_sizes_them(capsys):
    assert command.main(["list", "--sized"]) == 0
    assert capsys.readouterr().out.split() == [name for name in cells.CELLS if cells.sized(name)]


@pytest.mark.parametrize("argv", [["list", "--logical"], ["list", "--logic", "--sized"], ["show"], []])
def test_a_bad_option_fails(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        command.main(argv)
    assert stop.value.code == 2
    assert "error:" in capsys.readouterr().err


# makefile lists

def make(*arguments):
    return subprocess.run(["make", "-s", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_makefile_lists_equal_the_registry():
    run = make("print-CELLS", "print-LOGIC_CELLS", "print-SIZED")
    assert run.returncode == 0, run.stderr
    found = dict(line.split("=", 1) for line in run.stdout.splitlines())
    assert found["CELLS"].split() == list(cells.CELLS)
    assert found["LOGIC_CELLS"].split() == [name for name in cells.CELLS if cells.cell(name).pins]
    assert found["SIZED"].split() == [name for name in cells.CELLS if cells.sized(name)]


def test_makefile_stops_when_the_registry_cannot_be_listed():
    run = make("print-CELLS", "PYTHON=false")
    assert run.returncode != 0
    assert "false -m kite_shift.cells list failed" in run.stderr


# sign-off configuration

CASES = ROOT / "tests" / "cases"
SMALL = {name: cells.cell(name) for name in ("lsup_x1", "iso_lo_x1")}


def problems(case):
    return cells.configuration_problems(CASES / f"signoff_config_{case}.toml", SMALL)


def test_signoff_configuration_matches_the_registry():
    assert cells.configuration_problems(ROOT / "signoff" / "kite_shift.toml") == []


def test_matching_configuration_has_no_problem():
    assert problems("good") == []


def test_cell_missing_from_the_configuration_fails():
    assert problems("missing_cell") == ["iso_lo_x1 is in the registry but not in [library] cells",
                                        "iso_lo_x1 has no [[cell]] entry"]


def test_cell_missing_from_the_registry_fails():
    assert problems("unknown_cell") == ["nokit_x1 is in [library] cells but not in the registry",
                                        "[[cell]] nokit_x1 is not in the registry"]


def test_ports_in_another_order_fail():
    assert problems("port_order") == [
        "[[cell]] iso_lo_x1 has ports 'ISO_N A X VDD IOVDD VSS', the registry gives 'A ISO_N X VDD IOVDD VSS'"]


def test_an_extra_port_fails():
    assert problems("extra_port") == [
        "[[cell]] iso_lo_x1 has ports 'A ISO_N X VDD IOVDD VSS VBULK', the registry gives 'A ISO_N X VDD IOVDD VSS'"]


def test_a_missing_port_fails():
    assert problems("missing_port") == [
        "[[cell]] lsup_x1 has ports 'A X VDD VSS', the registry gives 'A X VDD IOVDD VSS'"]


def test_a_cell_listed_twice_fails():
    assert problems("listed_twice") == ["lsup_x1 is listed twice in [library] cells", "lsup_x1 has 2 [[cell]] entries"]


@pytest.mark.parametrize("case, message", [("garbled", "not TOML"), ("cells_not_a_list", "not a list of names"),
                                           ("absent", "no such sign-off configuration")])
def test_unreadable_configuration_fails(case, message):
    with pytest.raises(cells.RegistryError, match=message):
        problems(case)
