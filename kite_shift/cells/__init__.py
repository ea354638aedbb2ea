import importlib
from dataclasses import dataclass, field

SUPPLIES = ("VDD", "IOVDD", "VSS")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    power: str
    ground: str = "VSS"
    function: str = ""
    max_transition_ns: float = None


@dataclass(frozen=True)
class Latch:
    data: str
    enable: str
    state: str = "IQ"
    inverse: str = "IQN"


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    pins: tuple = ()
    shifter: str = ""
    about: str = ""
    supplies: tuple = field(default=SUPPLIES)
    latch: Latch = None
    loads_pf: tuple = None
    rated_load_pf: float = None

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]


CELLS = {
    "lsup_x1": Cell(
        "lsup_x1", "level_shifter",
        (Pin("A", "input", "VDD"), Pin("X", "output", "IOVDD", function="A")),
        shifter="LH",
        about="level shifter from the VDD domain up to the IOVDD domain",
    ),
    "lsup_x4": Cell(
        "lsup_x4", "level_shifter",
        (Pin("A", "input", "VDD"),
         # X drives the padres pin of an analog pad, not a cell input, so its limit
         # is the 20 ns of the fight-delay row and not the library's
         Pin("X", "output", "IOVDD", function="A", max_transition_ns=20.0)),
        shifter="LH",
        about="level shifter from the VDD domain up to the IOVDD domain, whose tapered buffer drives an analog pad",
        loads_pf=(0.01, 0.1, 0.5, 2.0, 5.0, 10.0, 15.0, 22.0, 30.0),
        rated_load_pf=15.0,
    ),
    "lsdn_x1": Cell(
        "lsdn_x1", "level_shifter",
        (Pin("A", "input", "IOVDD"), Pin("X", "output", "VDD", function="A")),
        shifter="HL",
        about="level shifter from the IOVDD domain down to the VDD domain",
    ),
    "lsdn_x4": Cell(
        "lsdn_x4", "level_shifter",
        (Pin("A", "input", "IOVDD"), Pin("X", "output", "VDD", function="A")),
        shifter="HL",
        about="level shifter from the IOVDD domain down to the VDD domain at four times the drive of lsdn_x1",
        loads_pf=(0.008, 0.04, 0.12, 0.32, 0.8),
    ),

    "lsup_en_x1": Cell(
        "lsup_en_x1", "level_shifter",
        (Pin("A", "input", "VDD"), Pin("EN", "input", "IOVDD"), Pin("X", "output", "IOVDD", function="A & EN")),
        shifter="LH",
        about="level shifter from the VDD domain up to the IOVDD domain, gated by an enable of the IOVDD domain",
    ),
    "fill_pitch": Cell(
        "fill_pitch", "filler",
        about="rails, wells and ties of one pad slot, with no transistor",
    ),
    "iso_lo_x1": Cell(
        "iso_lo_x1", "isolation",
        (Pin("A", "input", "VDD"), Pin("ISO_N", "input", "VDD"), Pin("X", "output", "VDD", function="A & ISO_N")),
        about="clamp-low isolation cell in the VDD domain",
    ),
    "iso_hi_x1": Cell(
        "iso_hi_x1", "isolation",
        (Pin("A", "input", "VDD"), Pin("ISO", "input", "VDD"), Pin("X", "output", "VDD", function="A | ISO")),
        about="clamp-high isolation cell in the VDD domain, whose X stays high while ISO is high",
    ),
    "iso_latch_x1": Cell(
        "iso_latch_x1", "isolation",
        (Pin("A", "input", "VDD"), Pin("ISO_N", "input", "VDD"), Pin("X", "output", "VDD", function="IQ")),
        about="latching isolation cell in the VDD domain, holding X while ISO_N is low",
        latch=Latch("A", "ISO_N"),
    ),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name} in kite_shift.cells")
    return CELLS[name]


# The cell modules import the shared solvers and the Canvas, so they are loaded
# here on demand and never at the import of a shared module.
def module(name):
    return importlib.import_module(f"{__name__}.{cell(name).name}")


def sized(name):
    return hasattr(module(name), "size")
