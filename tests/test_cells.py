import ast
import importlib
from pathlib import Path

import pytest

from kite_shift import cells
from kite_shift.cells import lsup_x4

PACKAGE = Path(cells.__file__).parent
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


@pytest.mark.parametrize("path", [path for path in MODULES if not is_cell(path) and path.stem != "__init__"],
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
