import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from kite_shift.reading import read_toml

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kite_shift.limits.toml"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddio: float
    temp: float
    libs: tuple = ()

    @property
    def voltages(self):
        return {"VDD": self.vdd, "IOVDD": self.vddio, "VSS": 0.0}

    def supply(self, pin):
        if pin not in self.voltages:
            raise KeyError(f"supply {pin} has no voltage at corner {self.name}")
        return self.voltages[pin]

    @property
    def lib(self):
        if len(self.libs) != 1:
            raise ValueError(f"corner {self.name} has {len(self.libs)} Liberty files, not one")
        return self.libs[0]


def _number(value, key, where, error, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} {value!r} is not a finite number")
    if positive and value <= 0:
        raise error(f"{where}: {key} {value!r} is not a positive number")
    return float(value)


def load(path=LIMITS, error=ValueError):
    entries = read_toml(path, "limits file", error).get("corner")
    if not isinstance(entries, list) or not entries:
        raise error(f"{path}: no [[corner]] entries")
    corners = {}
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise error(f"{path}: corner {index + 1} is not a table with a name")
        name = entry["name"]
        if not re.fullmatch(r"[A-Za-z0-9_-]+", name):
            raise error(f"{path}: corner {index + 1}: name {name!r} is not a bare TOML key")
        where = f"{path}: corner {name}"
        if name in corners:
            raise error(f"{where} appears twice")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise error(f"{where}: params is not a table")
        for key, table in (("process", entry), ("vdd", entry), ("temp", entry), ("vddio", params)):
            if key not in table:
                raise error(f"{path}: corner {index + 1} has no {key}")
        if entry["process"] not in PROCESSES:
            raise error(f"{where}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
        libs = entry.get("lib", [])
        if not isinstance(libs, list) or not all(isinstance(lib, str) and lib.endswith(".lib") for lib in libs):
            raise error(f"{where}: lib {libs!r} is not a list of .lib paths")
        corners[name] = Corner(
            name, entry["process"],
            _number(entry["vdd"], "vdd", where, error, positive=True),
            _number(params["vddio"], "vddio", where, error, positive=True),
            _number(entry["temp"], "temp", where, error),
            tuple(libs),
        )
    return corners


def cores():
    # the cores this process may run on, which a taskset or a container can hold below os.cpu_count()
    return len(os.sched_getaffinity(0)) or 1


def environment():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # the kit's .spiceinit builds its OSDI paths from PDK, and a shell may carry another kit's name
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env
