import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
VACUUM = 8.8541878128e-12

# model card of each device, and the file that holds it
CARDS = {
    "sg13_hv_nmos": ("sg13g2_moshv_parm.lib", "sg13g2_hv_nmos_psp"),
    "sg13_hv_pmos": ("sg13g2_moshv_parm.lib", "sg13g2_hv_pmos_psp"),
    "sg13_lv_nmos": ("sg13g2_moslv_parm.lib", "sg13g2_lv_nmos_psp"),
    "sg13_lv_pmos": ("sg13g2_moslv_parm.lib", "sg13g2_lv_pmos_psp"),
}
KEYS = ("toxo", "epsroxo", "toxovo", "lov")


class CardError(ValueError):
    pass


@dataclass(frozen=True)
class Oxide:
    cox: float
    overlap: float

    def gate(self, w_um, l_um):
        # channel and both overlaps of one device, in farad
        width = w_um * 1e-6
        return self.cox * width * l_um * 1e-6 + 2 * self.overlap * width


def folder(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set, so the kit's model cards cannot be read")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


def model_block(text, model, where):
    start = re.search(rf"^\.model\s+{re.escape(model)}\s", text, re.M)
    if not start:
        raise CardError(f"{where}: no .model {model}")
    end = re.search(r"^\.model\s", text[start.end():], re.M)
    return text[start.end():start.end() + end.start()] if end else text[start.end():]


def parameter(block, key, where):
    # A value is a number or a quoted expression whose first term is the
    # schematic figure. What follows is a corner factor of 1 at typ, or the
    # correction that an extracted device takes with pre_layout = 0.
    found = re.search(rf"(?:^|\s){re.escape(key)}\s*=\s*('[^']*'|\S+)", block)
    if not found:
        raise CardError(f"{where}: no parameter {key}")
    value = found.group(1).strip("'")
    number = re.match(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", value)
    if not number:
        raise CardError(f"{where}: parameter {key} = {value!r} does not start with a number")
    figure = float(number.group(1))
    if figure <= 0:
        raise CardError(f"{where}: parameter {key} = {figure} is not positive")
    return figure


def oxide(device, models=None):
    if device not in CARDS:
        raise CardError(f"no model card for {device}")
    name, model = CARDS[device]
    path = (Path(models) if models else folder()) / name
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CardError(f"{path}: no such model file") from None
    where = f"{path} {model}"
    block = model_block(text, model, where)
    values = {key: parameter(block, key, where) for key in KEYS}
    permittivity = values["epsroxo"] * VACUUM
    return Oxide(cox=permittivity / values["toxo"], overlap=permittivity / values["toxovo"] * values["lov"])
