import math
import re
from dataclasses import dataclass
from pathlib import Path

from kite_shift.cells import Latch


class ReaderError(ValueError):
    pass


TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_TYPES = ("combinational", "rising_edge")
CONSTRAINT_TYPES = ("setup_falling", "hold_falling", "min_pulse_width")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# liberty tokens

@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\n]+|\\\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"[^"\n]*")
  | (?P<mark>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!*&|^'\[\]<>=$]+)
""", re.VERBOSE | re.DOTALL)


def tokenize(text, where):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ReaderError(f"{where}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(Token("string", match.group()[1:-1], line))
        elif kind in ("mark", "word"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


# nested groups

class Group:
    def __init__(self, kind, arguments, line, where):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.where = where
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    @property
    def place(self):
        label = f"{self.kind} ({', '.join(self.arguments)})"
        return f"{self.where}:{self.line}: {label}"

    def value(self, name, default=None):
        found = self.attributes.get(name)
        if not found:
            if default is not None:
                return default
            raise ReaderError(f"{self.place} has no {name}")
        if len(found) > 1:
            raise ReaderError(f"{self.place} has {name} {len(found)} times")
        return found[0]

    def number(self, name):
        return finite_number(self.value(name), f"{self.place}: {name}")

    def arguments_of(self, name):
        found = self.complex.get(name)
        if not found:
            return None
        if len(found) > 1:
            raise ReaderError(f"{self.place} has {name} {len(found)} times")
        return found[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind):
        found = self.children(kind)
        if len(found) != 1:
            raise ReaderError(f"{self.place} has {len(found)} {kind} groups, not one")
        return found[0]


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReaderError(f"{where} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise ReaderError(f"{where} is not finite")
    return value


def parse(text, where):
    tokens = tokenize(text, where)
    top = Group("", [], 1, where)
    stack = [top]
    position = 0

    def at(mark):
        return position < len(tokens) and tokens[position].kind == "mark" and tokens[position].text == mark

    def take(kinds, what):
        nonlocal position
        if position >= len(tokens):
            raise ReaderError(f"{where}: file ends where {what} should follow")
        token = tokens[position]
        if token.kind not in kinds and not (token.kind == "mark" and token.text in kinds):
            raise ReaderError(f"{where}:{token.line}: '{token.text}' where {what} should follow")
        position += 1
        return token

    while position < len(tokens):
        if at("}"):
            if len(stack) == 1:
                raise ReaderError(f"{where}:{tokens[position].line}: '}}' closes no group")
            stack.pop()
            position += 1
            continue
        name = take(("word",), "an attribute or group name")
        mark = take((":", "("), f"':' or '(' after {name.text}")
        if mark.text == ":":
            value = take(("word", "string"), f"a value of {name.text}")
            take((";",), f"';' after {name.text}")
            stack[-1].attributes.setdefault(name.text, []).append(value.text)
            continue
        arguments = []
        if not at(")"):
            arguments.append(take(("word", "string"), f"an argument of {name.text}").text)
            while at(","):
                position += 1
                arguments.append(take(("word", "string"), f"an argument of {name.text}").text)
        take((")",), f"',' or ')' in the arguments of {name.text}")
        ending = take(("{", ";"), f"'{{' or ';' after {name.text} (...)")
        if ending.text == ";":
            stack[-1].complex.setdefault(name.text, []).append(arguments)
            continue
        group = Group(name.text, arguments, name.line, where)
        stack[-1].groups.append(group)
        stack.append(group)

    if len(stack) > 1:
        raise ReaderError(f"{stack[-1].place} is never closed")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
        raise ReaderError(f"{where}: expected one library group and nothing around it")
    return top.groups[0]


# library units

def _scale(text, unit, where):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([fpnum]?)" + unit, text)
    if not match:
        raise ReaderError(f"{where} is '{text}', not a unit in {unit}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


@dataclass(frozen=True)
class Units:
    time: float
    capacitance: float
    voltage: float
    leakage: float

    @property
    def energy(self):
        return self.capacitance * self.voltage ** 2


def units(library):
    time = _scale(library.value("time_unit", "1ns"), "s", f"{library.place}: time_unit")
    voltage = _scale(library.value("voltage_unit", "1V"), "V", f"{library.place}: voltage_unit")
    leakage = _scale(library.value("leakage_power_unit"), "W", f"{library.place}: leakage_power_unit")
    load = library.arguments_of("capacitive_load_unit")
    if not load or len(load) != 2:
        raise ReaderError(f"{library.place} has no capacitive_load_unit (number, unit)")
    where = f"{library.place}: capacitive_load_unit"
    capacitance = finite_number(load[0], where) * _scale(f"1{load[1].lower()}", "f", where)
    return Units(time / 1e-9, capacitance / 1e-12, voltage, leakage / 1e-9)


# lookup tables

@dataclass(frozen=True)
class Entry:
    transition: int
    load: int


@dataclass(frozen=True)
class Pair:
    related: int
    constrained: int


@dataclass(frozen=True)
class Table:
    transitions: tuple
    loads: tuple
    values: tuple
    place: str

    def at(self, entry):
        if entry.transition >= len(self.transitions) or entry.load >= len(self.loads):
            raise ReaderError(f"{self.place} is {len(self.transitions)} by {len(self.loads)}, "
                             f"too small for entry ({entry.transition}, {entry.load})")
        return self.values[entry.transition][entry.load]

    def condition(self, entry):
        self.at(entry)
        return self.transitions[entry.transition], self.loads[entry.load]


def _numbers(text, where):
    return tuple(finite_number(item.strip(), where) for item in text.split(","))


@dataclass(frozen=True)
class Limit:
    related: tuple
    constrained: tuple
    values: tuple
    place: str

    def at(self, entry):
        if not self.constrained:
            if entry.related >= len(self.related):
                raise ReaderError(f"{self.place} has {len(self.related)} values, too few for entry {entry.related}")
            return self.values[0][entry.related]
        if entry.related >= len(self.related) or entry.constrained >= len(self.constrained):
            raise ReaderError(f"{self.place} is {len(self.related)} by {len(self.constrained)}, "
                             f"too small for entry ({entry.related}, {entry.constrained})")
        return self.values[entry.related][entry.constrained]

    def condition(self, entry):
        self.at(entry)
        return self.related[entry.related], self.constrained[entry.constrained] if self.constrained else None


def limit_table(group, templates, scale):
    if not group.arguments:
        raise ReaderError(f"{group.place} names no template")
    template = templates.get(group.name)
    if template is None:
        raise ReaderError(f"{group.place}: no template {group.name} in the library")
    variables = tuple(value for value in (template.value("variable_1"), template.value("variable_2", "")) if value)
    if variables not in (CONSTRAINT_VARIABLES, CONSTRAINT_VARIABLES[:1]):
        raise ReaderError(f"{group.place}: template {group.name} runs over {' and '.join(variables)}, "
                         "not the related and constrained pin transitions")
    indices = []
    for number in range(1, len(variables) + 1):
        found = group.arguments_of(f"index_{number}") or template.arguments_of(f"index_{number}")
        if not found or len(found) != 1:
            raise ReaderError(f"{group.place} has no index_{number}")
        indices.append(tuple(value * scale.time for value in _numbers(found[0], f"{group.place}: index_{number}")))
    rows = group.arguments_of("values")
    if not rows:
        raise ReaderError(f"{group.place} has no values")
    values = tuple(tuple(value * scale.time for value in _numbers(row, f"{group.place}: values")) for row in rows)
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise ReaderError(f"{group.place}: values are not {shape[0]} rows of {shape[1]}")
    return Limit(indices[0], indices[1] if len(indices) == 2 else (), values, group.place)


def table(group, templates, scale, value_scale):
    if not group.arguments:
        raise ReaderError(f"{group.place} names no template")
    template = templates.get(group.name)
    if template is None:
        raise ReaderError(f"{group.place}: no template {group.name} in the library")
    variables = (template.value("variable_1"), template.value("variable_2"))
    if variables[0] not in TRANSITION_VARIABLES or variables[1] != LOAD_VARIABLE:
        raise ReaderError(f"{group.place}: template {group.name} runs over {' and '.join(variables)}, "
                         "not input transition and load")
    indices = []
    for name in ("index_1", "index_2"):
        found = group.arguments_of(name) or template.arguments_of(name)
        if not found or len(found) != 1:
            raise ReaderError(f"{group.place} has no {name}")
        indices.append(_numbers(found[0], f"{group.place}: {name}"))
    rows = group.arguments_of("values")
    if not rows:
        raise ReaderError(f"{group.place} has no values")
    values = tuple(tuple(value * value_scale for value in _numbers(row, f"{group.place}: values")) for row in rows)
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise ReaderError(f"{group.place}: values are not {len(indices[0])} rows of {len(indices[1])}")
    return Table(tuple(value * scale.time for value in indices[0]),
                 tuple(value * scale.capacitance for value in indices[1]), values, group.place)


# cells and pins

@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    tables: dict
    timing_type: str = "combinational"


@dataclass(frozen=True)
class Constraint:
    pin: str
    related_pin: str
    timing_type: str
    rise: Limit
    fall: Limit = None


@dataclass(frozen=True)
class Energy:
    pin: str
    related_pin: str
    supply: str
    rise: Table
    fall: Table


@dataclass(frozen=True)
class Leakage:
    when: str
    supply: str
    power_nw: float


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    related_power_pin: str
    function: str
    capacitance_pf: float
    max_capacitance_pf: float = None
    max_transition_ns: float = None


@dataclass(frozen=True)
class CellView:
    name: str
    area_um2: float
    supplies: dict
    pins: dict
    arcs: tuple
    energies: tuple
    leakages: tuple
    constraints: tuple = ()
    latch: Latch = None


@dataclass(frozen=True)
class Library:
    name: str
    path: Path
    voltages: dict
    thresholds: dict
    cells: dict
    default_max_transition_ns: float = None


def _pin(group, templates, scale, supplies):
    direction = group.value("direction")
    power = group.value("related_power_pin")
    if power not in supplies:
        raise ReaderError(f"{group.place}: related_power_pin {power} is no pg_pin of the cell")
    capacitance = group.number("capacitance") * scale.capacitance if direction == "input" else 0.0
    arcs, energies, constraints = [], [], []
    for timing in group.children("timing"):
        kind = timing.value("timing_type", "combinational")
        if "when" in timing.attributes:
            raise ReaderError(f"{timing.place}: only unconditional arcs and constraints are written")
        if kind in CONSTRAINT_TYPES:
            rise = limit_table(timing.child("rise_constraint"), templates, scale)
            fall = None
            if kind != "min_pulse_width":
                fall = limit_table(timing.child("fall_constraint"), templates, scale)
            for related in timing.value("related_pin").split():
                constraints.append(Constraint(group.name, related, kind, rise, fall))
            continue
        if kind not in ARC_TYPES or direction != "output":
            raise ReaderError(f"{timing.place}: timing_type {kind} on an {direction} is not written")
        tables = {name: table(timing.child(name), templates, scale, scale.time) for name in TIMING_TABLES}
        for related in timing.value("related_pin").split():
            arcs.append(Arc(group.name, related, tables, kind))
    for power_group in group.children("internal_power"):
        supply = power_group.value("related_pg_pin")
        if supply not in supplies:
            raise ReaderError(f"{power_group.place}: related_pg_pin {supply} is no pg_pin of the cell")
        rise, fall = (table(power_group.child(kind), templates, scale, scale.energy)
                      for kind in ("rise_power", "fall_power"))
        for related in power_group.value("related_pin").split():
            energies.append(Energy(group.name, related, supply, rise, fall))
    limits = {}
    if direction == "output":
        for name, unit in (("max_capacitance", scale.capacitance), ("max_transition", scale.time)):
            if name in group.attributes:
                limits[name] = group.number(name) * unit
    pin = Pin(group.name, direction, power, group.value("function", "") if direction == "output" else "",
              capacitance, limits.get("max_capacitance"), limits.get("max_transition"))
    return pin, arcs, energies, constraints


def _cell(group, templates, scale):
    supplies = {}
    for pg_pin in group.children("pg_pin"):
        supplies[pg_pin.name] = pg_pin.value("pg_type")
    pins, arcs, energies, constraints = {}, [], [], []
    for pin_group in group.children("pin"):
        if pin_group.name in pins:
            raise ReaderError(f"{pin_group.place} appears twice")
        pin, pin_arcs, pin_energies, pin_constraints = _pin(pin_group, templates, scale, supplies)
        pins[pin.name] = pin
        arcs += pin_arcs
        energies += pin_energies
        constraints += pin_constraints
    for arc in arcs + energies + constraints:
        if arc.related_pin not in pins:
            raise ReaderError(f"{group.place}: arc to {arc.pin} from {arc.related_pin}, which is no pin of the cell")
    latch = None
    latches = group.children("latch")
    if len(latches) > 1:
        raise ReaderError(f"{group.place} has {len(latches)} latch groups")
    if latches:
        found = latches[0]
        if len(found.arguments) != 2:
            raise ReaderError(f"{found.place} does not name its state and its inverse")
        latch = Latch(found.value("data_in"), found.value("enable"), found.arguments[0], found.arguments[1])
        for name in (latch.enable, latch.data):
            if name not in pins:
                raise ReaderError(f"{found.place} names {name}, which is no pin of the cell")
    leakages = []
    for leakage in group.children("leakage_power"):
        supply = leakage.value("related_pg_pin")
        if supply not in supplies:
            raise ReaderError(f"{leakage.place}: related_pg_pin {supply} is no pg_pin of the cell")
        leakages.append(Leakage(leakage.value("when", ""), supply, leakage.number("value") * scale.leakage))
    return CellView(group.name, group.number("area"), supplies, pins, tuple(arcs), tuple(energies), tuple(leakages),
                    tuple(constraints), latch)


def _thresholds(group):
    found = {}
    for name in THRESHOLDS:
        rise, fall = group.number(f"{name}_rise"), group.number(f"{name}_fall")
        if rise != fall:
            raise ReaderError(f"{group.place}: {name}_rise {rise:g} and {name}_fall {fall:g} differ")
        found[name] = rise
    return found


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReaderError(f"{path}: no such Liberty; kite_shift.liberty writes it") from None
    group = parse(text, path)
    scale = units(group)
    templates = {template.name: template for kind in ("lu_table_template", "power_lut_template")
                 for template in group.children(kind)}
    voltages = {}
    for arguments in group.complex.get("voltage_map", []):
        if len(arguments) != 2:
            raise ReaderError(f"{group.place}: voltage_map ({', '.join(arguments)}) is not (name, voltage)")
        volts = finite_number(arguments[1], f"{group.place}: voltage_map {arguments[0]}")
        voltages[arguments[0]] = volts * scale.voltage
    cells = {}
    for cell_group in group.children("cell"):
        if cell_group.name in cells:
            raise ReaderError(f"{cell_group.place} appears twice")
        cells[cell_group.name] = _cell(cell_group, templates, scale)
    default = None
    if "default_max_transition" in group.attributes:
        default = group.number("default_max_transition") * scale.time
    return Library(group.name, path, voltages, _thresholds(group), cells, default)
