import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from kite_shift.reading import lef_size, read_toml

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "kite_shift.toml"
LIMITS = ROOT / "signoff" / "kite_shift.limits.toml"
KIT = "ihp-sg13g2"


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    data: dict
    path: Path

    def __getitem__(self, key):
        return self.data[key]

    @property
    def width(self):
        return self.data["frame"]["width"]

    @property
    def height(self):
        return self.data["frame"]["height"]


def _need(table, key, where):
    if key not in table:
        raise TemplateError(f"{where}: missing key '{key}'")
    return table[key]


def _number(table, key, where):
    value = _need(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{where}.{key}: expected a finite number, found {value!r}")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise TemplateError(f"{where}.{key}: expected a positive number, found {value!r}")
    return value


def _span(table, where, low=0.0, high=None):
    bottom = _number(table, "bottom", where)
    top = _number(table, "top", where)
    if not bottom < top:
        raise TemplateError(f"{where}: bottom {bottom} is not below top {top}")
    if bottom < low - 1e-9 or (high is not None and top > high + 1e-9):
        raise TemplateError(f"{where}: {bottom} to {top} leaves the cell (0 to {high})")
    return bottom, top


def _read_toml(path, what):
    return read_toml(path, what, TemplateError)


def frame_height_limit(limits_path=LIMITS):
    limits = _read_toml(limits_path, "limits file")
    for row in limits.get("spec", []):
        if isinstance(row, dict) and row.get("name") == "frame_height":
            return _positive(row, "max", f"{limits_path}: frame_height")
    raise TemplateError(f"{limits_path}: no frame_height row")


def check(data, path=TEMPLATE, height_limit=None):
    kit = _need(data, "kit", "template")
    if kit != KIT:
        raise TemplateError(f"template: kit '{kit}' is not {KIT}")

    rules = _need(data, "rules", "template")
    core_row = _positive(rules, "core_row", "rules")
    nw_b1 = _positive(rules, "nw_b1", "rules")
    tgo_e = _positive(rules, "tgo_e", "rules")

    frame = _need(data, "frame", "template")
    width = _positive(frame, "width", "frame")
    height = _positive(frame, "height", "frame")
    site = _positive(frame, "site_width", "frame")
    sites = width / site
    if abs(sites - round(sites)) > 1e-6:
        raise TemplateError(f"frame: width {width} is not a whole number of {site} um sites")

    # frame height
    if height_limit is None:
        height_limit = frame_height_limit()
    if height > height_limit + 1e-9:
        raise TemplateError(f"frame: height {height} is above the specification's {height_limit}")
    rows = height / core_row
    if abs(rows - round(rows)) > 1e-6 or round(rows) % 2 == 0:
        raise TemplateError(f"frame: height {height} is not an odd number of {core_row} um core rows")

    # rails
    rails = _need(data, "rails", "template")
    spans = {}
    for net in ("IOVDD", "VSS", "VDD"):
        spans[net] = _span(_need(rails, net, "rails"), f"rails.{net}", 0.0, height)
    if not (spans["IOVDD"][1] < spans["VSS"][0] and spans["VSS"][1] < spans["VDD"][0]):
        raise TemplateError("rails: IOVDD, VSS and VDD must lie in that order from the pad side")
    if spans["IOVDD"][0] > 1e-9 or abs(spans["VDD"][1] - height) > 1e-9:
        raise TemplateError("rails: IOVDD must start at the pad-side edge and VDD end at the core-side edge")
    strap = _need(data, "strap", "template")
    strap_layer = _need(strap, "layer", "strap")
    match = re.fullmatch(r"Metal(\d)", strap_layer) if isinstance(strap_layer, str) else None
    if not match or int(match.group(1)) < 3:
        raise TemplateError(f"strap: layer {strap_layer} is not Metal3 or above")
    _span(strap, "strap", 0.0, height)

    # wells
    wells = _need(data, "wells", "template")
    iovdd = (_number(wells, "iovdd_bottom", "wells"), _number(wells, "iovdd_top", "wells"))
    vdd = (_number(wells, "vdd_bottom", "wells"), _number(wells, "vdd_top", "wells"))
    if not (0 <= iovdd[0] < iovdd[1] and vdd[0] < vdd[1] <= height + 1e-9):
        raise TemplateError("wells: bands are empty or leave the cell")
    gap = vdd[0] - iovdd[1]
    if gap < nw_b1 - 1e-9:
        raise TemplateError(f"wells: {gap:.2f} um of PWell between the bands, below NW.b1 {nw_b1}")

    # thick oxide
    oxide = _need(data, "thick_oxide", "template")
    band = _span(oxide, "thick_oxide", 0.0, height)
    window = (_number(oxide, "window_bottom", "thick_oxide"), _number(oxide, "window_top", "thick_oxide"))
    if not window[0] < window[1]:
        raise TemplateError("thick_oxide: the window is empty")
    if window[1] > height + 1e-9:
        raise TemplateError(f"thick_oxide: window top {window[1]} leaves the cell (height {height})")
    if window[0] - band[1] < tgo_e - 1e-9:
        raise TemplateError(f"thick_oxide: window {window[0] - band[1]:.2f} um from the band, below TGO.e {tgo_e}")
    if not (vdd[0] < window[1] and window[0] < vdd[1]):
        raise TemplateError("thick_oxide: the window does not reach into the VDD NWell")
    clearance = _number(oxide, "window_side_clearance", "thick_oxide")
    if clearance < tgo_e / 2 - 1e-9:
        raise TemplateError(f"thick_oxide: window side clearance {clearance} is below half of TGO.e")

    # implant, rows, ties
    for index, entry in enumerate(_need(data, "psd", "template")):
        _span(entry, f"psd[{index}]", 0.0, height)
    rows_table = _need(data, "rows", "template")
    if not isinstance(rows_table, dict):
        raise TemplateError("rows: expected a table of device rows")
    for name, row in rows_table.items():
        for key in ("edge", "max_finger", "gate_pad"):
            _number(row, key, f"rows.{name}")
        if row.get("grow") not in ("up", "down"):
            raise TemplateError(f"rows.{name}: grow must be up or down")
        if row.get("oxide") not in ("thick", "thin"):
            raise TemplateError(f"rows.{name}: oxide must be thick or thin")
    _positive(oxide, "window_enclosure", "thick_oxide")
    for name in ("core_nmos", "core_pmos"):
        _need(rows_table, name, "rows")
    for name, row in window_rows(data).items():
        if row["max_finger"] <= 0:
            raise TemplateError(f"thick_oxide: the window leaves row {name} no room for a thick finger")
    for index, entry in enumerate(_need(data, "ties", "template")):
        _span(entry, f"ties[{index}]", 0.0, height)
        if entry.get("net") not in spans:
            raise TemplateError(f"ties[{index}]: net {entry.get('net')!r} is not a rail")

    # pins
    pins = _need(data, "pins", "template")
    pin_width = _number(pins, "width", "pins")
    reach = _number(pins, "track_pitch", "pins") + _number(pins, "min_width", "pins")
    if pin_width <= reach + 1e-9:
        raise TemplateError(f"pins: width {pin_width} is not above one track pitch plus the minimum width ({reach:.2f})")
    return Template(data, Path(path))


def window_rows(frame):
    # The core rows as a thick device in the ThickGateOx window meets them. Its
    # diffusion starts inside the window, and its far end stays where the row's
    # widest finger ends, clear of the gate bar.
    oxide = frame["thick_oxide"]
    inset = oxide["window_enclosure"]
    rows = {}
    for name, core in (("window_nmos", "core_nmos"), ("window_pmos", "core_pmos")):
        row = dict(frame["rows"][core], oxide="thick")
        if row["grow"] == "up":
            far = row["edge"] + row["max_finger"]
            row["edge"] = round(max(row["edge"], oxide["window_bottom"] + inset), 6)
            row["max_finger"] = round(far - row["edge"], 6)
        else:
            far = row["edge"] - row["max_finger"]
            row["edge"] = round(min(row["edge"], oxide["window_top"] - inset), 6)
            row["max_finger"] = round(row["edge"] - far, 6)
        rows[name] = row
    return rows


def load(path=TEMPLATE, height_limit=None):
    path = Path(path)
    return check(_read_toml(path, "template"), path, height_limit)


def expand(text):
    pdk_root = os.environ.get("PDK_ROOT")
    if "$PDK_ROOT" in text and not pdk_root:
        raise TemplateError("PDK_ROOT is not set")
    return text.replace("$PDK_ROOT", pdk_root or "")


def pad_width(lef_path, macro):
    return lef_size(lef_path, macro, TemplateError)[0]
