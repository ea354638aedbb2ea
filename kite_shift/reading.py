import math
import re
import tomllib
from pathlib import Path


def read_toml(path, what, error):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None


def lef_size(path, macro, error):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such LEF") from None
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if not block:
        raise error(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if not size:
        raise error(f"{path}: MACRO {macro} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise error(f"{path}: MACRO {macro} has a garbled SIZE {size.group(1)} BY {size.group(2)}") from None
    for name, value in (("width", width), ("height", height)):
        if not math.isfinite(value) or value <= 0:
            raise error(f"{path}: MACRO {macro} has {name} {value}")
    return width, height
