import argparse
import decimal
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import corners
from kite_shift.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "characterise"
BUILT = ROOT / "build" / "lib"
LIMITS = ROOT / "signoff" / "kite_shift.limits.toml"

GROUND = "VSS"

# corner that sets max_capacitance
SLOW = "slow"

SHIFTER_DOMAINS = {"LH": ("VDD", "IOVDD"), "HL": ("IOVDD", "VDD")}
SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "rising_edge")
CONSTRAINT_TYPES = ("setup_falling", "hold_falling")
CONSTRAINT_TABLES = {"rise_constraint": "rise_constraint_ns", "fall_constraint": "fall_constraint_ns"}
TIMING_TABLES = {
    "cell_rise": "cell_rise_ns",
    "cell_fall": "cell_fall_ns",
    "rise_transition": "rise_transition_ns",
    "fall_transition": "fall_transition_ns",
}
POWER_TABLES = {"rise_power": "rise_energy_pj", "fall_power": "fall_energy_pj"}
THRESHOLDS = ("input_pct", "output_pct", "slew_lower_pct", "slew_upper_pct")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DIGITS = 6


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    sense: str
    slews: tuple
    loads: tuple
    tables: dict
    energy: dict
    timing_type: str = "combinational"

    @property
    def shape(self):
        return len(self.slews), len(self.loads)


@dataclass(frozen=True)
class Constraint:
    pin: str
    related_pin: str
    timing_type: str
    related: tuple
    constrained: tuple
    tables: dict

    @property
    def shape(self):
        return (len(self.related), len(self.constrained)) if self.constrained else (len(self.related),)


@dataclass(frozen=True)
class Result:
    area: float
    thresholds: dict
    pins: dict
    leakage: tuple
    arcs: tuple
    constraints: tuple = ()


# printed numbers

def printed(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"refusing to print {value!r}, not a finite number")
    text = f"{float(value):.{DIGITS}g}"
    return "0" if text == "-0" else text


def printed_below(value):
    # round a load limit down, since the limit printed to nearest can lie above the crossing
    text = printed(value)
    if float(text) <= value:
        return text
    exact = decimal.Decimal(float(value))
    unit = decimal.Decimal(1).scaleb(exact.adjusted() - DIGITS + 1)
    return printed(float(exact.quantize(unit, rounding=decimal.ROUND_FLOOR)))


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _positive(value, where):
    value = _finite(value, where)
    if value <= 0:
        raise LibertyError(f"{where}: {value!r} is not positive")
    return value


def _need(table, key, where):
    if not isinstance(table, dict):
        raise LibertyError(f"{where} is not an object")
    if key not in table:
        raise LibertyError(f"{where}: missing key '{key}'")
    return table[key]


# corners and ranges

def load_corners(path=LIMITS):
    return list(corners.load(path, LibertyError).values())


def voltage_ranges(corners):
    return {
        "VDD": (min(corner.vdd for corner in corners), max(corner.vdd for corner in corners)),
        "IOVDD": (min(corner.vddio for corner in corners), max(corner.vddio for corner in corners)),
    }


# characterisation results

def _reject_constant(name):
    raise ValueError(f"{name} is not a finite number")


def read_result(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no characterisation result; make runs kite_shift.characterise first") from None
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except ValueError as problem:
        raise LibertyError(f"{path}: not JSON ({problem})") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: not a JSON object")
    return data


def _index(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: not a list of numbers")
    values = [_finite(value, where) for value in values]
    if values[0] < 0:
        raise LibertyError(f"{where}: {values[0]} is negative")
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise LibertyError(f"{where}: {after} follows {before}, the index is not strictly increasing")
    return tuple(values)


def _table(rows, slews, loads, where, least=None, floors=None):
    if not isinstance(rows, list) or len(rows) != len(slews):
        count = len(rows) if isinstance(rows, list) else "no"
        raise LibertyError(f"{where}: {count} rows for {len(slews)} slews of index_1_ns")
    table = []
    for row_number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(loads):
            count = len(row) if isinstance(row, list) else "no"
            raise LibertyError(f"{where}: row {row_number} has {count} values for {len(loads)} loads of index_2_pf")
        values = tuple(_finite(value, f"{where} row {row_number}") for value in row)
        if least is not None and min(values) < least:
            raise LibertyError(f"{where}: row {row_number} holds a negative value {min(values)}")
        if floors is not None and min(values) < floors[row_number]:
            raise LibertyError(f"{where}: row {row_number} holds {min(values)}, before the input ramp of "
                               f"{slews[row_number]:g} ns reaches its threshold at {floors[row_number]:.6g}")
        table.append(values)
    return tuple(table)


def _supplies(cell):
    powers = [name for name in cell.supplies if name != GROUND]
    grounds = [name for name in cell.supplies if name == GROUND]
    return powers, grounds


def _pins(data, cell, where):
    pins = _need(data, "pins", where)
    if not isinstance(pins, dict):
        raise LibertyError(f"{where}: pins is not an object")
    expected = {pin.name: pin for pin in cell.pins}
    if set(pins) != set(expected):
        raise LibertyError(f"{where}: pins {sorted(pins)} differ from kite_shift.cells {sorted(expected)}")
    powers, grounds = _supplies(cell)
    checked = {}
    for name, entry in pins.items():
        place = f"{where}: pin {name}"
        descriptor = expected[name]
        power = _need(entry, "related_power_pin", place)
        ground = _need(entry, "related_ground_pin", place)
        if power not in powers:
            raise LibertyError(f"{place}: related power pin {power!r} is not a power pg pin of {cell.name} {powers}")
        if ground not in grounds:
            raise LibertyError(f"{place}: related ground pin {ground!r} is not a ground pg pin of {cell.name} "
                               f"{grounds}")
        direction = _need(entry, "direction", place)
        if (direction, power, ground) != (descriptor.direction, descriptor.power, descriptor.ground):
            raise LibertyError(f"{place}: {direction}, {power}, {ground} differ from kite_shift.cells "
                               f"({descriptor.direction}, {descriptor.power}, {descriptor.ground})")
        pin = {"direction": direction, "power": power, "ground": ground}
        if direction == "input":
            for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
                pin[key] = _positive(_need(entry, key, place), f"{place}: {key}")
        elif direction == "output":
            function = _need(entry, "function", place)
            if not isinstance(function, str) or not function:
                raise LibertyError(f"{place}: an output needs a function, found {function!r}")
            if function != descriptor.function:
                raise LibertyError(f"{place}: function {function!r} differs from kite_shift.cells "
                                   f"{descriptor.function!r}")
            pin["function"] = function
        else:
            raise LibertyError(f"{place}: direction {direction!r} is neither input nor output")
        checked[name] = pin
    return checked


def _leakage(data, cell, pins, where):
    states = _need(data, "leakage_nw", where)
    if not isinstance(states, list) or not states:
        raise LibertyError(f"{where}: leakage_nw is not a list of states")
    powers, _ = _supplies(cell)
    inputs = {name for name, pin in pins.items() if pin["direction"] == "input"}

    # a latch's states name its stored level by the output
    named = inputs | ({pin.name for pin in cell.outputs} if cell.latch else set())
    checked = []
    for position, state in enumerate(states):
        place = f"{where}: leakage_nw state {position}"
        when = _need(state, "when", place)
        if not isinstance(when, str):
            raise LibertyError(f"{place}: when {when!r} is not a string")
        if bool(when) != bool(inputs):
            raise LibertyError(f"{place}: when {when!r} does not suit a cell with inputs {sorted(inputs)}")
        unknown = set(NAME.findall(when)) - named
        if unknown:
            raise LibertyError(f"{place}: when {when!r} names {sorted(unknown)}, not inputs of {cell.name}")
        if any(when == earlier for earlier, _ in checked):
            raise LibertyError(f"{place}: when {when!r} appears twice")
        supplies = {key: value for key, value in state.items() if key != "when"}
        if not supplies or not set(supplies) <= set(powers):
            raise LibertyError(f"{place}: supplies {sorted(supplies)} are not power pg pins of {cell.name} {powers}")
        if checked and set(supplies) != set(checked[0][1]):
            raise LibertyError(f"{place}: supplies {sorted(supplies)} differ from the first state's")
        checked.append((when, {key: _finite(value, f"{place} {key}") for key, value in supplies.items()}))
    return tuple(checked)


def delay_floors(slews, thresholds, swing_in, swing_out):
    # where the input swings further than the output, as in a down-shifter, the output may cross its threshold
    # before the input crosses its own, but not before the input ramp starts
    if swing_in <= swing_out:
        return None
    share = (thresholds["slew_upper_pct"] - thresholds["slew_lower_pct"]) / 100
    return tuple(-thresholds["input_pct"] / 100 * slew / share for slew in slews)


def _arcs(data, cell, pins, where, corner, thresholds):
    arcs = _need(data, "arcs", where)
    if not isinstance(arcs, list):
        raise LibertyError(f"{where}: arcs is not a list")
    powers, _ = _supplies(cell)
    checked = []
    for position, entry in enumerate(arcs):
        place = f"{where}: arc {position}"
        pin = _need(entry, "pin", place)
        related = _need(entry, "related_pin", place)
        if not isinstance(pin, str) or pins.get(pin, {}).get("direction") != "output":
            raise LibertyError(f"{place}: pin {pin!r} is not an output of {cell.name}")
        if not isinstance(related, str) or pins.get(related, {}).get("direction") != "input":
            raise LibertyError(f"{place}: related pin {related!r} is not an input of {cell.name}")
        if any((arc.pin, arc.related_pin) == (pin, related) for arc in checked):
            raise LibertyError(f"{place}: a second arc from {related} to {pin}")
        place = f"{where}: arc {related} to {pin}"
        sense = _need(entry, "timing_sense", place)
        if sense not in SENSES:
            raise LibertyError(f"{place}: timing_sense {sense!r} is not one of {', '.join(SENSES)}")
        timing_type = _need(entry, "timing_type", place)
        if timing_type not in TIMING_TYPES:
            raise LibertyError(f"{place}: timing_type {timing_type!r} is not one of {', '.join(TIMING_TYPES)}")
        if timing_type == "rising_edge" and not (cell.latch and related == cell.latch.enable):
            raise LibertyError(f"{place}: a rising_edge arc needs the enable of a latch as its related pin")
        slews = _index(_need(entry, "index_1_ns", place), f"{place} index_1_ns")
        loads = _index(_need(entry, "index_2_pf", place), f"{place} index_2_pf")
        floors = delay_floors(slews, thresholds, corner.supply(pins[related]["power"]),
                              corner.supply(pins[pin]["power"]))
        tables = {}
        for key in TIMING_TABLES.values():
            if floors is not None and key in ("cell_rise_ns", "cell_fall_ns"):
                tables[key] = _table(_need(entry, key, place), slews, loads, f"{place} {key}", floors=floors)
            else:
                tables[key] = _table(_need(entry, key, place), slews, loads, f"{place} {key}", least=0.0)
        energy = {}
        for key in POWER_TABLES.values():
            supplies = _need(entry, key, place)
            if not isinstance(supplies, dict) or not supplies or not set(supplies) <= set(powers):
                raise LibertyError(f"{place} {key}: supplies {supplies!r} are not power pg pins of "
                                   f"{cell.name} {powers}")
            energy[key] = {name: _table(rows, slews, loads, f"{place} {key} {name}")
                           for name, rows in supplies.items()}
        if set(energy["rise_energy_pj"]) != set(energy["fall_energy_pj"]):
            raise LibertyError(f"{place}: rise and fall energies name different supplies")
        checked.append(Arc(pin, related, sense, slews, loads, tables, energy, timing_type))
    for name, pin in pins.items():
        if pin["direction"] == "output" and not any(arc.pin == name for arc in checked):
            raise LibertyError(f"{where}: output {name} has no arc")
    return tuple(checked)


def _latch(data, cell, where):
    found = _need(data, "latch", where)
    latch = cell.latch
    expected = {"state": latch.state, "inverse": latch.inverse, "data": latch.data, "enable": latch.enable}
    if found != expected:
        raise LibertyError(f"{where}: latch {found!r} differs from kite_shift.cells {expected!r}")


def _constraints(data, cell, where):
    entries = _need(data, "constraints", where)
    if not isinstance(entries, list):
        raise LibertyError(f"{where}: constraints is not a list")
    latch = cell.latch
    wanted = [(latch.data, latch.enable, kind) for kind in CONSTRAINT_TYPES] + \
             [(latch.enable, latch.enable, "min_pulse_width")]
    checked = {}
    for position, entry in enumerate(entries):
        place = f"{where}: constraint {position}"
        key = tuple(_need(entry, name, place) for name in ("pin", "related_pin", "timing_type"))
        if key not in wanted:
            raise LibertyError(f"{place}: {key[2]!r} of {key[0]!r} against {key[1]!r} is not a constraint of "
                               f"{cell.name}")
        if key in checked:
            raise LibertyError(f"{place}: a second {key[2]} of {key[0]}")
        place = f"{where}: {key[2]} of {key[0]}"
        related = _index(_need(entry, "index_1_ns", place), f"{place} index_1_ns")
        if key[2] == "min_pulse_width":
            constrained = ()
            rows = _need(entry, "rise_constraint_ns", place)
            if not isinstance(rows, list) or len(rows) != len(related):
                raise LibertyError(f"{place}: rise_constraint_ns is not a list of {len(related)} values")
            widths = tuple(_finite(value, f"{place} rise_constraint_ns") for value in rows)
            if min(widths) <= 0:
                raise LibertyError(f"{place}: a pulse width of {min(widths)} is not positive")
            tables = {"rise_constraint_ns": widths}
        else:
            constrained = _index(_need(entry, "index_2_ns", place), f"{place} index_2_ns")
            tables = {key_ns: _table(_need(entry, key_ns, place), related, constrained, f"{place} {key_ns}")
                      for key_ns in CONSTRAINT_TABLES.values()}
        checked[key] = Constraint(key[0], key[1], key[2], related, constrained, tables)
    missing = [kind for *_, kind in wanted if not any(key[2] == kind for key in checked)]
    if missing:
        raise LibertyError(f"{where}: no {', '.join(missing)}")

    # setup and hold of one data edge bound a window that cannot close below zero
    setup, hold = (checked[(latch.data, latch.enable, kind)] for kind in CONSTRAINT_TYPES)
    if (setup.related, setup.constrained) != (hold.related, hold.constrained):
        raise LibertyError(f"{where}: setup and hold of {latch.data} lie on different grids")
    for key_ns in CONSTRAINT_TABLES.values():
        for row, (before, after) in enumerate(zip(setup.tables[key_ns], hold.tables[key_ns])):
            for column, (first, second) in enumerate(zip(before, after)):
                if first + second < 0:
                    raise LibertyError(f"{where}: {key_ns} setup {first} and hold {second} at row {row}, "
                                       f"column {column} leave a window of {first + second:.6g} ns")
    return tuple(checked[key] for key in wanted)


def _thresholds(data, where):
    table = _need(data, "thresholds", where)
    values = {key: _finite(_need(table, key, f"{where}: thresholds"), f"{where}: thresholds.{key}")
              for key in THRESHOLDS}
    for key in ("input_pct", "output_pct"):
        if not 0 < values[key] < 100:
            raise LibertyError(f"{where}: thresholds.{key} {values[key]} lies outside 0 to 100 %")
    if not 0 < values["slew_lower_pct"] < values["slew_upper_pct"] < 100:
        raise LibertyError(f"{where}: slew thresholds {values['slew_lower_pct']} and "
                           f"{values['slew_upper_pct']} are not ordered within 0 to 100 %")
    return values


def check_result(data, cell, corner, where):
    for key, expected in (("cell", cell.name), ("corner", corner.name), ("process", corner.process)):
        if _need(data, key, where) != expected:
            raise LibertyError(f"{where}: {key} {data[key]!r} is not {expected!r}")
    for key, expected in (("temp", corner.temp), ("vdd", corner.vdd), ("vddio", corner.vddio)):
        value = _finite(_need(data, key, where), f"{where}: {key}")
        if not math.isclose(value, expected, rel_tol=1e-9, abs_tol=1e-9):
            raise LibertyError(f"{where}: {key} {value} is not the corner's {expected}")
    for name in cell.supplies:
        if name not in corner.voltages:
            raise LibertyError(f"{where}: supply {name} of {cell.name} has no voltage at corner {corner.name}")
    pins = _pins(data, cell, where)
    thresholds = _thresholds(data, where)
    constraints = ()
    if cell.latch:
        _latch(data, cell, where)
        constraints = _constraints(data, cell, where)
    elif "constraints" in data or "latch" in data:
        raise LibertyError(f"{where}: {cell.name} is no latch but its result holds constraints")
    return Result(
        area=_positive(_need(data, "area_um2", where), f"{where}: area_um2"),
        thresholds=thresholds,
        pins=pins,
        leakage=_leakage(data, cell, pins, where),
        arcs=_arcs(data, cell, pins, where, corner, thresholds),
        constraints=constraints,
    )


def worst_leakage(states):
    return max(sum(supplies.values()) for _, supplies in states)


# load limits

def default_max_transition(results):
    slews = [arc.slews[-1] for result in results.values() for arc in result.arcs]
    if not slews:
        raise LibertyError("no cell has a timing arc, so the library has no grid")
    return max(slews)


def transition_limit(pin, default):
    if pin.max_transition_ns is None:
        return default
    return _positive(pin.max_transition_ns, f"output {pin.name}: max_transition_ns")


def largest_load(loads, values, limit, where):
    # the first crossing of the limit counts, so that a table that dips again past it cannot widen the range
    if values[0] > limit:
        raise LibertyError(f"{where}: {printed(values[0])} ns at the smallest load of {printed(loads[0])} pF is past "
                           f"the limit of {printed(limit)} ns")
    for low, high, before, after in zip(loads, loads[1:], values, values[1:]):
        if after > limit:
            return low + (limit - before) / (after - before) * (high - low)
    return loads[-1]


def max_capacitance(arcs, limit, where):
    if not arcs:
        raise LibertyError(f"{where}: no arc to set max_capacitance")
    # the crossing of the tables as printed, since those are what a timer reads
    found = []
    for arc in arcs:
        loads = [float(printed(load)) for load in arc.loads]
        for key in ("rise_transition_ns", "fall_transition_ns"):
            for slew, values in zip(arc.slews, arc.tables[key]):
                place = f"{where}: {key} from {arc.related_pin} at {printed(slew)} ns"
                found.append(largest_load(loads, [float(printed(value)) for value in values], limit, place))
    return min(found)


def max_capacitances(results, cells, corner=SLOW):
    default = default_max_transition(results)
    found = {}
    for name, result in results.items():
        for pin in cells[name].outputs:
            arcs = [arc for arc in result.arcs if arc.pin == pin.name]
            limit = transition_limit(pin, default)
            found[(name, pin.name)] = max_capacitance(arcs, limit, f"{name} pin {pin.name} at {corner}")
    return found


# special cells

def _enable_pins(cell):
    return [pin.name for pin in cell.inputs if pin.name == cell.enable]


def shifter_ranges(cell, ranges):
    if cell.shifter not in SHIFTER_DOMAINS:
        raise LibertyError(f"{cell.name}: level_shifter_type {cell.shifter!r} is not one of {sorted(SHIFTER_DOMAINS)}")
    source, target = SHIFTER_DOMAINS[cell.shifter]
    enables = _enable_pins(cell)
    for pin in cell.inputs:
        if pin.name not in enables and pin.power != source:
            raise LibertyError(f"{cell.name}: data input {pin.name} belongs to {pin.power}, "
                               f"not to {source} of a {cell.shifter} shifter")
    for pin in cell.outputs:
        if pin.power != target:
            raise LibertyError(f"{cell.name}: output {pin.name} belongs to {pin.power}, "
                               f"not to {target} of a {cell.shifter} shifter")
    return ranges[source], ranges[target]


def isolation_pins(cell):
    enables = _enable_pins(cell)
    data = [pin.name for pin in cell.inputs if pin.name not in enables]
    if len(enables) != 1 or not data:
        raise LibertyError(f"{cell.name}: an isolation cell needs one enable input, named by its registry entry, "
                           f"and a data input, found {[pin.name for pin in cell.inputs]} and enable "
                           f"{cell.enable or 'none'}")
    return enables[0], data


# library text

def _group(head, body):
    return [f"{head} {{"] + [f"  {line}" if line else "" for line in body] + ["}"]


def _list(values):
    return ", ".join(printed(value) for value in values)


def _values(rows, indices):
    body = [f'index_{number} ("{_list(values)}");' for number, values in enumerate(indices, start=1)]
    if len(indices) == 1:
        return body + [f'values ("{_list(rows)}");']
    body.append("values ( \\")
    for index, row in enumerate(rows):
        comma = "," if index < len(rows) - 1 else ""
        body.append(f'  "{_list(row)}"{comma} \\')
    return body + [");"]


def _lookup(kind, template, arc, rows):
    return _group(f"{kind} ({template})", _values(rows, (arc.slews, arc.loads)))


def _constraint_template(constraint):
    return f"{'constraint' if constraint.constrained else 'width'}_template_{'x'.join(map(str, constraint.shape))}"


def _templates(arcs, constraints=()):
    shapes = {}
    for arc in arcs:
        shapes.setdefault(arc.shape, arc)
    lines = []
    for (rows, columns), arc in sorted(shapes.items()):
        indices = [f'index_1 ("{_list(arc.slews)}");', f'index_2 ("{_list(arc.loads)}");']
        lines += _group(f"lu_table_template (delay_template_{rows}x{columns})",
                        ["variable_1 : input_net_transition;", "variable_2 : total_output_net_capacitance;"] + indices)

        # power tables take input_transition_time, since OpenSTA reads input_net_transition there without a
        # warning and then stops report_power on unsupported table axes
        lines += _group(f"power_lut_template (power_template_{rows}x{columns})",
                        ["variable_1 : input_transition_time;", "variable_2 : total_output_net_capacitance;"] + indices)
    templates = {}
    for constraint in constraints:
        templates.setdefault(_constraint_template(constraint), constraint)
    for name, constraint in sorted(templates.items()):
        body = ["variable_1 : related_pin_transition;"]
        indices = [f'index_1 ("{_list(constraint.related)}");']
        if constraint.constrained:
            body.append("variable_2 : constrained_pin_transition;")
            indices.append(f'index_2 ("{_list(constraint.constrained)}");')
        lines += _group(f"lu_table_template ({name})", body + indices)
    return lines


def _constraint_group(constraint):
    body = [f'related_pin : "{constraint.related_pin}";', f"timing_type : {constraint.timing_type};"]
    indices = (constraint.related, constraint.constrained) if constraint.constrained else (constraint.related,)
    for kind, key in CONSTRAINT_TABLES.items():
        if key in constraint.tables:
            body += _group(f"{kind} ({_constraint_template(constraint)})",
                           _values(constraint.tables[key], indices))
    return _group("timing ()", body)


def _output_pin(name, pin, arcs, special, capacitance, transition=None):
    body = [
        "direction : output;",
        f"related_power_pin : {pin['power']};",
        f"related_ground_pin : {pin['ground']};",
        f'function : "{pin["function"]}";',
        f"max_capacitance : {printed_below(capacitance)};",
    ]
    if transition is not None:
        body.append(f"max_transition : {printed(transition)};")
    body += special
    for arc in arcs:
        rows, columns = arc.shape
        timing = [f'related_pin : "{arc.related_pin}";', f"timing_sense : {arc.sense};",
                  f"timing_type : {arc.timing_type};"]
        for kind, key in TIMING_TABLES.items():
            timing += _lookup(kind, f"delay_template_{rows}x{columns}", arc, arc.tables[key])
        body += _group("timing ()", timing)
    for arc in arcs:
        rows, columns = arc.shape
        for supply in arc.energy["rise_energy_pj"]:
            power = [f'related_pin : "{arc.related_pin}";', f"related_pg_pin : {supply};"]
            for kind, key in POWER_TABLES.items():
                power += _lookup(kind, f"power_template_{rows}x{columns}", arc, arc.energy[key][supply])
            body += _group("internal_power ()", power)
    return _group(f"pin ({name})", body)


def _input_pin(name, pin, special, constraints=()):
    body = [
        "direction : input;",
        f"related_power_pin : {pin['power']};",
        f"related_ground_pin : {pin['ground']};",
        f"capacitance : {printed(pin['capacitance_pf'])};",
        f"rise_capacitance : {printed(pin['rise_capacitance_pf'])};",
        f"fall_capacitance : {printed(pin['fall_capacitance_pf'])};",
    ] + special
    for constraint in constraints:
        body += _constraint_group(constraint)
    return _group(f"pin ({name})", body)


def cell_lines(cell, result, ranges, capacitances=None):
    capacitances = capacitances or {}
    body = [f"area : {printed(result.area)};", "dont_use : true;"]
    specials = {pin.name: [] for pin in cell.pins}
    if cell.kind == "level_shifter":
        (low_in, high_in), (low_out, high_out) = shifter_ranges(cell, ranges)
        body += ["is_level_shifter : true;", f"level_shifter_type : {cell.shifter};",
                 f"input_voltage_range ({printed(low_in)}, {printed(high_in)});",
                 f"output_voltage_range ({printed(low_out)}, {printed(high_out)});"]
        enables = _enable_pins(cell)
        for pin in cell.inputs:
            specials[pin.name].append(f"level_shifter_{'enable' if pin.name in enables else 'data'}_pin : true;")

            # an enable pin of the other domain states its own range over the data input's
            if pin.name in enables:
                if pin.power not in ranges:
                    raise LibertyError(f"{cell.name}: enable pin {pin.name} belongs to {pin.power}, which has no "
                                       f"voltage range")
                low, high = ranges[pin.power]
                specials[pin.name].append(f"input_voltage_range ({printed(low)}, {printed(high)});")
    elif cell.kind == "isolation":
        enable, data = isolation_pins(cell)
        body.append("is_isolation_cell : true;")
        specials[enable].append("isolation_cell_enable_pin : true;")
        for name in data:
            specials[name].append("isolation_cell_data_pin : true;")
    body.append(f"cell_leakage_power : {printed(worst_leakage(result.leakage))};")

    for name in cell.supplies:
        kind = "primary_ground" if name == GROUND else "primary_power"
        body += _group(f"pg_pin ({name})", [f"pg_type : {kind};", f"voltage_name : {name};"])

    for when, supplies in result.leakage:
        for supply, value in supplies.items():
            state = [f'when : "{when}";'] if when else []
            body += _group("leakage_power ()", state + [f"value : {printed(value)};", f"related_pg_pin : {supply};"])

    if cell.latch:
        latch = cell.latch
        body += _group(f"latch ({latch.state}, {latch.inverse})",
                       [f'enable : "{latch.enable}";', f'data_in : "{latch.data}";'])

    for pin in cell.pins:
        entry = result.pins[pin.name]
        if entry["direction"] == "input":
            constraints = [item for item in result.constraints if item.pin == pin.name]
            body += _input_pin(pin.name, entry, specials[pin.name], constraints)
        else:
            arcs = [arc for arc in result.arcs if arc.pin == pin.name]
            if (cell.name, pin.name) not in capacitances:
                raise LibertyError(f"{cell.name}: output {pin.name} has no max_capacitance from the {SLOW} corner")
            body += _output_pin(pin.name, entry, arcs, specials[pin.name], capacitances[(cell.name, pin.name)],
                                transition_limit(pin, None))
    return _group(f"cell ({cell.name})", body)


def library(name, corner, results, cells, ranges, capacitances):
    arcs = [arc for result in results.values() for arc in result.arcs]
    if not arcs:
        raise LibertyError(f"{name}: no cell has a timing arc, so the library has no grid")
    thresholds = {tuple(sorted(result.thresholds.items())) for result in results.values()}
    if len(thresholds) != 1:
        raise LibertyError(f"{name}: the cells of corner {corner.name} were measured with different thresholds")
    threshold = next(iter(results.values())).thresholds

    body = [
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        "capacitive_load_unit (1, pf);",
        'leakage_power_unit : "1nW";',
        'pulling_resistance_unit : "1kohm";',
        "",
        "nom_process : 1;",
        f"nom_voltage : {printed(corner.vdd)};",
        f"nom_temperature : {printed(corner.temp)};",
    ]
    body += _group(f"operating_conditions ({corner.name})",
                   ["process : 1;", f"voltage : {printed(corner.vdd)};", f"temperature : {printed(corner.temp)};"])
    body.append(f"default_operating_conditions : {corner.name};")

    # state every threshold here, because STA rescales slews where a path enters a library with other ones
    body.append("")
    for edge in ("rise", "fall"):
        body += [f"input_threshold_pct_{edge} : {printed(threshold['input_pct'])};",
                 f"output_threshold_pct_{edge} : {printed(threshold['output_pct'])};",
                 f"slew_lower_threshold_pct_{edge} : {printed(threshold['slew_lower_pct'])};",
                 f"slew_upper_threshold_pct_{edge} : {printed(threshold['slew_upper_pct'])};"]
    body += ["slew_derate_from_library : 1;", f"default_max_transition : {printed(default_max_transition(results))};"]

    body.append("")
    body += [f"voltage_map ({supply}, {printed(volts)});" for supply, volts in corner.voltages.items()]
    body.append("")
    body += _templates(arcs, [item for result in results.values() for item in result.constraints])

    for cell_name, result in results.items():
        body.append("")
        body += cell_lines(cells[cell_name], result, ranges, capacitances)

    header = f"/* generated by kite_shift.liberty from the characterisation of corner {corner.name} */"
    return "\n".join([header] + _group(f"library ({name})", body)) + "\n"


# command line

def build(data=DATA, out=BUILT, limits=LIMITS, cells=None):
    cells = CELLS if cells is None else cells
    corners = load_corners(limits)
    ranges = voltage_ranges(corners)
    lib_corners = [corner for corner in corners if corner.libs]
    if not lib_corners:
        raise LibertyError(f"{limits}: no corner has a lib")
    if SLOW not in [corner.name for corner in lib_corners]:
        raise LibertyError(f"{limits}: no Liberty corner {SLOW}, whose output transitions set max_capacitance")
    by_corner = {}
    for corner in lib_corners:
        results = {}
        for name in sorted(cells):
            path = Path(data) / corner.name / f"{name}.json"
            results[name] = check_result(read_result(path), cells[name], corner, str(path))
        by_corner[corner.name] = results

    # max_capacitance is a design rule of the cell, so every corner states the slow one
    capacitances = max_capacitances(by_corner[SLOW], cells)
    written = {}
    for corner in lib_corners:
        for lib in corner.libs:
            name = Path(lib).name
            written[Path(out) / name] = library(name[: -len(".lib")], corner, by_corner[corner.name], cells, ranges,
                                                capacitances)
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in written.items():
        path.write_text(text)
    return sorted(written)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.liberty")
    parser.add_argument("--data", default=str(DATA))
    parser.add_argument("--out", default=str(BUILT))
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        build(args.data, args.out, args.limits)
    except LibertyError as error:
        print(f"kite_shift.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
