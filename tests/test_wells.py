import re
import subprocess
from pathlib import Path

import pytest

from kite_shift import cells, template, wells
from kite_shift.wells import WellError

SIZES = Path(__file__).parent.parent / "sizing"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


@pytest.fixture(scope="module")
def frame():
    return template.load()


def test_bands_of_filler(frame):
    found = wells.bands("fill_pitch", frame, SIZES)
    assert found == {"IOVDD": (80.0, pytest.approx(3.0)), "VDD": (80.0, pytest.approx(2.44))}


def test_well_outside_bands_is_refused(frame):
    shapes = [("nwell", (0.0, 0.0, 80.0, 3.0)), ("nwell", (0.0, 5.0, 80.0, 6.0))]
    with pytest.raises(WellError, match="probe: NWell 0 5 80 6 lies in no band"):
        wells.bands_of("probe", shapes, frame)


def test_two_wells_in_one_band_are_refused(frame):
    shapes = [("nwell", (0.0, 0.0, 40.0, 3.0)), ("nwell", (40.0, 0.0, 80.0, 3.0))]
    with pytest.raises(WellError, match="more than one NWell shape in the IOVDD band"):
        wells.bands_of("probe", shapes, frame)


def test_other_layers_are_left_alone(frame):
    shapes = [("nwell", (0.0, 0.0, 80.0, 3.0)), ("m1", (0.0, 5.0, 80.0, 6.0))]
    assert wells.bands_of("probe", shapes, frame) == {"IOVDD": (80.0, 3.0)}


def test_subcircuit_names_nets():
    lines = wells.subcircuit("probe", {"IOVDD": (80.0, 3.0), "VDD": (80.0, 2.44)})
    assert lines == [
        ".subckt probe_wells VDD IOVDD VSS",
        "xiovdd_well IOVDD VSS ddnwpsub l=80.000u w=3.000u",
        "xvdd_well VDD VSS ddnwpsub l=80.000u w=2.440u",
        ".ends",
    ]


def test_committed_include_is_current(frame):
    root = Path(__file__).parent.parent
    committed = (root / "benches" / "wells.inc").read_text()
    assert committed == wells.include(list(cells.CELLS), frame, SIZES)


def leakage(tmp_path, length):
    lines = wells.subcircuit("probe", {"IOVDD": (length, 3.0), "VDD": (length, 2.44)})
    deck = "\n".join([
        "well junction leakage",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        ".temp 125",
        *lines,
        "vvdd vdd 0 1.08",
        "viovdd iovdd 0 3.6",
        "xprobe vdd iovdd 0 probe_wells",
        ".control",
        "op",
        "let total = abs(i(vvdd)) + abs(i(viovdd))",
        "echo \"leak = $&total\"",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    return float(re.search(r"^leak = (\S+)", result.stdout, re.M).group(1))


def test_leakage_grows_with_well_area(tmp_path):
    single, double = leakage(tmp_path, 80.0), leakage(tmp_path, 160.0)
    assert single > 0
    assert 1.8 < double / single < 2.1
