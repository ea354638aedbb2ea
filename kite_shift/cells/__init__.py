import importlib
from dataclasses import dataclass, field

from kite_shift.reading import read_toml

SUPPLIES = ("VDD", "IOVDD", "VSS")

# padres of sg13g2_IOPadAnalog with bond pad and package
PAD_LOAD_PF = 15.0

# row meanings shared by several cells
STATIC = "worst static current of any rail in any input state"
DC_NML = "VIL, the lower point of unity gain of the DC transfer curve from A to X"
DC_NMH = "the upper point of unity gain of the DC transfer curve from A to X"
VDD_WELL = ("The figure includes the junction of the VDD NWell band to the substrate, which the isolation bench adds "
            "because Magic's extraction has no well junction.")


class RegistryError(ValueError):
    pass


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
    enable: str = ""
    counterpart: str = ""
    row_meanings: dict = field(default_factory=dict, hash=False)
    row_notes: dict = field(default_factory=dict, hash=False)

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    @property
    def ports(self):
        return [pin.name for pin in self.pins] + list(self.supplies)


CELLS = {
    "lsup_x1": Cell(
        "lsup_x1", "level_shifter",
        (Pin("A", "input", "VDD"), Pin("X", "output", "IOVDD", function="A")),
        shifter="LH",
        about="level shifter from the VDD domain up to the IOVDD domain",
        counterpart="sg13g2_LevelUp",
        row_meanings={
            "lsup_x1_nml": "highest level to which A can fall from VDD with X falling within 20 ns and staying low",
        },
    ),
    "lsup_x4": Cell(
        "lsup_x4", "level_shifter",
        (Pin("A", "input", "VDD"),
         # X drives a pad and not a cell input, so its limit is the 20 ns of the fight-delay row
         Pin("X", "output", "IOVDD", function="A", max_transition_ns=20.0)),
        shifter="LH",
        about="level shifter from the VDD domain up to the IOVDD domain, whose tapered buffer drives an analog pad",
        loads_pf=(0.01, 0.1, 0.5, 2.0, 5.0, 10.0, PAD_LOAD_PF, 22.0, 30.0),
        rated_load_pf=PAD_LOAD_PF,
        row_meanings={
            "lsup_x4_vmin": f"lowest VDD at which X follows A both ways within 20 ns with {PAD_LOAD_PF:g} pF on X, "
                            "IOVDD at the corner",
            "lsup_x4_iddq": STATIC,
        },
    ),
    "lsup_en_x1": Cell(
        "lsup_en_x1", "level_shifter",
        (Pin("A", "input", "VDD"), Pin("EN", "input", "IOVDD"), Pin("X", "output", "IOVDD", function="A & EN")),
        shifter="LH",
        about="level shifter from the VDD domain up to the IOVDD domain, gated by an enable of the IOVDD domain",
        enable="EN",
        row_meanings={
            "lsup_en_x1_vmin": "lowest VDD at which X follows A both ways within 20 ns with EN high, IOVDD at the "
                               "corner",
            "lsup_en_x1_fight_delay": "slower edge from A to X with EN high, 20 fF load, 100 ps input edge",
            "lsup_en_x1_nml": "highest level to which A can fall from VDD with X falling within 20 ns and staying "
                              "low, EN high",
            "lsup_en_x1_nmh": "VDD less the lowest high level of A that X follows within 20 ns, EN high",
            "lsup_en_x1_iddq": "worst static current of any rail in any state of A and EN",
        },
        row_notes={
            "lsup_en_x1_off_iddq": "The figure includes the junction of the IOVDD NWell band to the substrate, which "
                                   "the enable bench adds.",
        },
    ),
    "lsdn_x1": Cell(
        "lsdn_x1", "level_shifter",
        (Pin("A", "input", "IOVDD"), Pin("X", "output", "VDD", function="A")),
        shifter="HL",
        about="level shifter from the IOVDD domain down to the VDD domain",
        counterpart="sg13g2_LevelDown",
        row_meanings={
            "lsdn_x1_nml": DC_NML,
            "lsdn_x1_nmh": f"IOVDD less VIH, {DC_NMH}",
            "lsdn_x1_iddq": STATIC,
        },
    ),
    "lsdn_x4": Cell(
        "lsdn_x4", "level_shifter",
        (Pin("A", "input", "IOVDD"), Pin("X", "output", "VDD", function="A")),
        shifter="HL",
        about="level shifter from the IOVDD domain down to the VDD domain at four times the drive of lsdn_x1",
        loads_pf=(0.008, 0.04, 0.12, 0.32, 0.8),
        row_meanings={
            "lsdn_x4_nml": DC_NML,
            "lsdn_x4_iddq": STATIC,
        },
    ),
    "fill_pitch": Cell(
        "fill_pitch", "filler",
        about="rails, wells and ties of one pad slot, with no transistor",
        row_notes={
            "fill_pitch_leak": "The figure includes the junctions of the NWell bands to the substrate, which the fill "
                               "bench adds because Magic's extraction has no well junction.",
        },
    ),
    "iso_lo_x1": Cell(
        "iso_lo_x1", "isolation",
        (Pin("A", "input", "VDD"), Pin("ISO_N", "input", "VDD"), Pin("X", "output", "VDD", function="A & ISO_N")),
        about="clamp-low isolation cell in the VDD domain",
        enable="ISO_N",
        counterpart="sg13g2_and2_1",
        row_meanings={
            "iso_lo_x1_nml": f"{DC_NML}, ISO_N high",
            "iso_lo_x1_nmh": f"VDD less VIH, {DC_NMH}, ISO_N high",
        },
        row_notes={
            "iso_lo_x1_clamp": "The isolation bench prints the distance of X from VSS.",
            "iso_lo_x1_float_iddq": VDD_WELL,
        },
    ),
    "iso_hi_x1": Cell(
        "iso_hi_x1", "isolation",
        (Pin("A", "input", "VDD"), Pin("ISO", "input", "VDD"), Pin("X", "output", "VDD", function="A | ISO")),
        about="clamp-high isolation cell in the VDD domain, whose X stays high while ISO is high",
        enable="ISO",
        counterpart="sg13g2_or2_1",
        row_meanings={
            "iso_hi_x1_float_iddq": "VDD current with ISO high and A at VDD/2",
        },
        row_notes={
            "iso_hi_x1_float_iddq": VDD_WELL,
        },
    ),
    "iso_latch_x1": Cell(
        "iso_latch_x1", "isolation",
        (Pin("A", "input", "VDD"), Pin("ISO_N", "input", "VDD"), Pin("X", "output", "VDD", function="IQ")),
        about="latching isolation cell in the VDD domain, holding X while ISO_N is low",
        latch=Latch("A", "ISO_N"),
        enable="ISO_N",
        row_meanings={
            "iso_latch_x1_float_iddq": "VDD current while the cell holds either level with ISO_N low and A at VDD/2, "
                                       "averaged over the last tenth of each hold, the worse of the two",
        },
        row_notes={
            "iso_latch_x1_float_iddq": VDD_WELL,
        },
    ),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no cell {name} in kite_shift.cells")
    return CELLS[name]


# load a cell module on demand and never at the import of a shared module, since it imports the shared solvers
def module(name):
    return importlib.import_module(f"{__name__}.{cell(name).name}")


def sized(name):
    return hasattr(module(name), "size")


# sign-off configuration against the registry
def configuration_problems(path, registry=None):
    registry = CELLS if registry is None else registry
    configuration = read_toml(path, "sign-off configuration", RegistryError)
    problems = []

    library = configuration.get("library")
    if not isinstance(library, dict):
        raise RegistryError(f"{path}: no [library] table")
    listed = library.get("cells")
    if not isinstance(listed, list) or not all(isinstance(name, str) for name in listed):
        raise RegistryError(f"{path}: [library] cells is not a list of names")
    problems += [f"{name} is listed twice in [library] cells" for name in sorted(set(listed))
                 if listed.count(name) > 1]
    problems += [f"{name} is in the registry but not in [library] cells" for name in registry if name not in listed]
    problems += [f"{name} is in [library] cells but not in the registry" for name in dict.fromkeys(listed)
                 if name not in registry]

    entries = configuration.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RegistryError(f"{path}: cell is not an array of [[cell]] tables")
    named = [entry.get("name") for entry in entries]
    problems += [f"{name} has no [[cell]] entry" for name in registry if name not in named]
    problems += [f"{name} has {named.count(name)} [[cell]] entries" for name in registry if named.count(name) > 1]
    for entry in entries:
        name, ports = entry.get("name"), entry.get("ports")
        if name not in registry:
            problems.append(f"[[cell]] {name} is not in the registry")
            continue
        if not isinstance(ports, str):
            problems.append(f"[[cell]] {name} has no ports string")
            continue
        wanted = registry[name].ports
        if ports.split() != wanted:
            problems.append(f"[[cell]] {name} has ports '{ports}', the registry gives '{' '.join(wanted)}'")
    return problems
