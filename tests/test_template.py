import copy
import math
import tomllib
from pathlib import Path

import pytest

from kite_shift import template
from kite_shift.template import TemplateError

CASES = Path(__file__).parent / "cases"
PADS = CASES / "pads.lef"


@pytest.fixture(scope="module")
def committed():
    with open(template.TEMPLATE, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def limit():
    return template.frame_height_limit()


@pytest.fixture
def data(committed):
    return copy.deepcopy(committed)


def refused(data, limit, message):
    with pytest.raises(TemplateError, match=message):
        template.check(data, height_limit=limit)


def io_pad_width(frame):
    return template.pad_width(template.expand(frame["frame"]["io_lef"]), frame["frame"]["io_pad"])


# committed template

def test_committed_template_loads():
    assert template.load().path == template.TEMPLATE


def test_width_is_one_io_pad():
    frame = template.load()
    assert frame.width == io_pad_width(frame)


def test_kit_io_pad_is_80_um():
    assert io_pad_width(template.load()) == 80.0


# files

def test_missing_template(tmp_path):
    with pytest.raises(TemplateError, match="absent.toml: no such template"):
        template.load(tmp_path / "absent.toml")


def test_garbled_template():
    with pytest.raises(TemplateError, match="garbled.toml: not TOML"):
        template.load(CASES / "garbled.toml")


def test_wrong_kit(data, limit):
    data["kit"] = "nokit"
    refused(data, limit, "kit 'nokit' is not ihp-sg13g2")


# height limit

def test_height_limit_from_limits():
    assert template.frame_height_limit() == 11.34


def test_limits_without_frame_height():
    with pytest.raises(TemplateError, match="no frame_height row"):
        template.frame_height_limit(CASES / "limits_without_frame_height.toml")


def test_missing_limits(tmp_path):
    with pytest.raises(TemplateError):
        template.frame_height_limit(tmp_path / "absent.toml")


# frame

def test_height_above_limit(data, limit):
    data["frame"]["height"] = limit + 0.01
    refused(data, limit, f"above the specification's {limit}")


def test_even_row_count(data):
    data["frame"]["height"] = 2 * data["rules"]["core_row"]
    with pytest.raises(TemplateError, match="not an odd number of 3.78 um core rows"):
        template.check(data, height_limit=20.0)


def test_height_not_whole_rows(data, limit):
    data["frame"]["height"] -= 0.01
    refused(data, limit, "not an odd number of 3.78 um core rows")


def test_width_not_whole_sites(data, limit):
    data["frame"]["width"] += 0.01
    refused(data, limit, "not a whole number of 1.0 um sites")


def test_site_width_zero(data, limit):
    data["frame"]["site_width"] = 0.0
    refused(data, limit, "frame.site_width: expected a positive number")


# keys and types

def test_missing_key(data, limit):
    del data["rules"]["nw_b1"]
    refused(data, limit, "rules: missing key 'nw_b1'")


def test_string_for_number(data, limit):
    data["frame"]["height"] = "11.34"
    refused(data, limit, r"frame\.height: expected a finite number, found '11.34'")


def test_boolean_for_number(data, limit):
    data["pins"]["width"] = True
    refused(data, limit, r"pins\.width: expected a finite number, found True")


def test_nan_rule(data, limit):
    data["rules"]["nw_b1"] = math.nan
    refused(data, limit, "nw_b1")


# rails and strap

def test_rails_touching(data, limit):
    data["rails"]["VSS"]["bottom"] = data["rails"]["IOVDD"]["top"]
    refused(data, limit, "IOVDD, VSS and VDD must lie in that order")


def test_rails_swapped(data, limit):
    rails = data["rails"]
    rails["IOVDD"], rails["VSS"] = rails["VSS"], rails["IOVDD"]
    refused(data, limit, "IOVDD, VSS and VDD must lie in that order")


def test_iovdd_rail_off_edge(data, limit):
    data["rails"]["IOVDD"]["bottom"] = 0.01
    refused(data, limit, "IOVDD must start at the pad-side edge")


def test_vdd_rail_short_of_edge(data, limit):
    data["rails"]["VDD"]["top"] -= 0.01
    refused(data, limit, "VDD end at the core-side edge")


def test_rail_leaves_cell(data, limit):
    data["rails"]["VDD"]["top"] += 0.01
    refused(data, limit, r"rails\.VDD: .* leaves the cell")


def test_rail_without_height(data, limit):
    data["rails"]["VSS"]["bottom"] = data["rails"]["VSS"]["top"]
    refused(data, limit, r"rails\.VSS: bottom 6.82 is not below top 6.82")


def test_strap_on_metal2(data, limit):
    data["strap"]["layer"] = "Metal2"
    refused(data, limit, "layer Metal2 is not Metal3 or above")


def test_strap_leaves_cell(data, limit):
    data["strap"]["bottom"] = -0.01
    refused(data, limit, "strap: .* leaves the cell")


# wells

def test_well_gap_below_nw_b1(data, limit):
    wells = data["wells"]
    wells["vdd_bottom"] = wells["iovdd_top"] + data["rules"]["nw_b1"] - 0.01
    refused(data, limit, "below NW.b1 1.8")


def test_well_gap_at_nw_b1(data, limit):
    wells = data["wells"]
    wells["vdd_bottom"] = wells["iovdd_top"] + data["rules"]["nw_b1"]
    assert isinstance(template.check(data, height_limit=limit), template.Template)


def test_well_leaves_cell(data, limit):
    data["wells"]["vdd_top"] += 0.01
    refused(data, limit, "bands are empty or leave the cell")


# thick oxide

def test_window_below_tgo_e(data, limit):
    oxide = data["thick_oxide"]
    oxide["window_bottom"] = oxide["top"] + data["rules"]["tgo_e"] - 0.01
    refused(data, limit, "from the band, below TGO.e 0.86")


def test_window_at_tgo_e(data, limit):
    oxide = data["thick_oxide"]
    oxide["window_bottom"] = oxide["top"] + data["rules"]["tgo_e"]
    assert isinstance(template.check(data, height_limit=limit), template.Template)


def test_window_side_clearance_below_half_tgo_e(data, limit):
    data["thick_oxide"]["window_side_clearance"] = data["rules"]["tgo_e"] / 2 - 0.01
    refused(data, limit, "side clearance 0.42 is below half of TGO.e")


def test_window_short_of_vdd_well(data, limit):
    data["thick_oxide"]["window_top"] = data["wells"]["vdd_bottom"]
    refused(data, limit, "does not reach into the VDD NWell")


def test_window_empty(data, limit):
    oxide = data["thick_oxide"]
    oxide["window_top"] = oxide["window_bottom"]
    refused(data, limit, "the window is empty")


def test_window_leaves_cell(data, limit):
    data["thick_oxide"]["window_top"] = data["frame"]["height"] + 0.01
    refused(data, limit, r"thick_oxide: window top 11\.35 leaves the cell")


def test_oxide_band_leaves_cell(data, limit):
    data["thick_oxide"]["bottom"] = -0.01
    refused(data, limit, "thick_oxide: .* leaves the cell")


def test_window_rows_of_committed_template():
    rows = template.window_rows(template.load())
    assert rows["window_nmos"] == {"oxide": "thick", "grow": "up", "edge": 7.37, "max_finger": 0.56, "gate_pad": 8.0}
    assert rows["window_pmos"] == {"oxide": "thick", "grow": "down", "edge": 10.26, "max_finger": 0.47,
                                   "gate_pad": 9.42}


def test_window_rows_keep_the_far_end_of_the_core_rows(committed):
    rows = template.window_rows(committed)
    nmos, pmos = committed["rows"]["core_nmos"], committed["rows"]["core_pmos"]
    assert rows["window_nmos"]["edge"] + rows["window_nmos"]["max_finger"] == pytest.approx(
        nmos["edge"] + nmos["max_finger"])
    assert rows["window_pmos"]["edge"] - rows["window_pmos"]["max_finger"] == pytest.approx(
        pmos["edge"] - pmos["max_finger"])


def test_window_row_keeps_a_row_edge_inside_the_window(data):
    data["thick_oxide"]["window_enclosure"] = 0.01
    rows = template.window_rows(data)
    assert rows["window_nmos"]["edge"] == data["rows"]["core_nmos"]["edge"]
    assert rows["window_nmos"]["max_finger"] == data["rows"]["core_nmos"]["max_finger"]


def test_window_enclosure_leaving_no_finger(data, limit):
    # core_pmos ends its widest finger at 9.79; 10.53 - 0.74 leaves nothing
    data["thick_oxide"]["window_enclosure"] = 0.74
    refused(data, limit, "the window leaves row window_pmos no room for a thick finger")


def test_window_enclosure_leaving_a_small_finger(data, limit):
    data["thick_oxide"]["window_enclosure"] = 0.73
    frame = template.check(data, height_limit=limit)
    assert template.window_rows(frame)["window_pmos"]["max_finger"] == pytest.approx(0.01)


def test_window_enclosure_zero(data, limit):
    data["thick_oxide"]["window_enclosure"] = 0.0
    refused(data, limit, r"thick_oxide\.window_enclosure: expected a positive number")


def test_window_enclosure_missing(data, limit):
    del data["thick_oxide"]["window_enclosure"]
    refused(data, limit, "thick_oxide: missing key 'window_enclosure'")


# implant, rows and ties

def test_psd_band_leaves_cell(data, limit):
    data["psd"][-1]["top"] = data["frame"]["height"] + 0.01
    refused(data, limit, r"psd\[3\]: .* leaves the cell")


def test_row_grow(data, limit):
    data["rows"]["core_pmos"]["grow"] = "sideways"
    refused(data, limit, r"rows\.core_pmos: grow must be up or down")


def test_row_oxide(data, limit):
    data["rows"]["pad_nmos"]["oxide"] = "medium"
    refused(data, limit, r"rows\.pad_nmos: oxide must be thick or thin")


def test_row_without_max_finger(data, limit):
    del data["rows"]["core_nmos"]["max_finger"]
    refused(data, limit, r"rows\.core_nmos: missing key 'max_finger'")


def test_tie_on_other_net(data, limit):
    data["ties"][0]["net"] = "IOVSS"
    refused(data, limit, r"ties\[0\]: net 'IOVSS' is not a rail")


def test_tie_leaves_cell(data, limit):
    data["ties"][-1]["top"] = data["frame"]["height"] + 0.01
    refused(data, limit, r"ties\[3\]: .* leaves the cell")


# pins

def test_pin_width_at_track_reach(data, limit):
    pins = data["pins"]
    pins["width"] = pins["track_pitch"] + pins["min_width"]
    refused(data, limit, "not above one track pitch plus the minimum width")


def test_pin_width_above_track_reach(data, limit):
    pins = data["pins"]
    pins["width"] = pins["track_pitch"] + pins["min_width"] + 0.01
    assert isinstance(template.check(data, height_limit=limit), template.Template)


# PDK_ROOT

def test_expand(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    assert template.expand("$PDK_ROOT/ihp-sg13g2") == "/kits/ihp-sg13g2"


def test_expand_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TemplateError, match="PDK_ROOT is not set"):
        template.expand("$PDK_ROOT/ihp-sg13g2")


# pad width

def test_pad_width():
    assert template.pad_width(PADS, "kite_pad") == 60.0


def test_pad_width_missing_lef(tmp_path):
    with pytest.raises(TemplateError, match="absent.lef: no such LEF"):
        template.pad_width(tmp_path / "absent.lef", "kite_pad")


def test_pad_width_without_macro():
    with pytest.raises(TemplateError, match="no MACRO sg13g2_IOPadIn"):
        template.pad_width(PADS, "sg13g2_IOPadIn")


def test_pad_width_without_size():
    # the macro right after it has a SIZE, which must not be borrowed
    with pytest.raises(TemplateError, match="MACRO kite_pad_unsized has no SIZE"):
        template.pad_width(PADS, "kite_pad_unsized")


def test_pad_width_zero():
    with pytest.raises(TemplateError, match="MACRO kite_pad_flat has width 0.0"):
        template.pad_width(PADS, "kite_pad_flat")


def test_pad_width_garbled_size():
    with pytest.raises(TemplateError, match="kite_pad_garbled"):
        template.pad_width(PADS, "kite_pad_garbled")


# malformed tables

def test_limits_row_without_max(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "frame_height"\nfigure = "fill_pitch.height_um"\n')
    with pytest.raises(TemplateError, match="frame_height: missing key 'max'"):
        template.frame_height_limit(limits)


def test_garbled_limits():
    with pytest.raises(TemplateError, match="garbled.toml: not TOML"):
        template.frame_height_limit(CASES / "garbled.toml")


def test_strap_layer_not_text(data, limit):
    data["strap"]["layer"] = 3
    refused(data, limit, "strap: layer 3 is not Metal3 or above")


def test_rows_as_list(data, limit):
    data["rows"] = [data["rows"]["pad_pmos"]]
    refused(data, limit, "rows: expected a table")


def test_zero_core_row(data, limit):
    data["rules"]["core_row"] = 0
    refused(data, limit, "rules.core_row: expected a positive number")
