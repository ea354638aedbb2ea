import argparse
import concurrent.futures
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kite_shift import cells, corners
from kite_shift.corners import Corner, cores
from kite_shift.reading import lef_size

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kite_shift.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
OUT = ROOT / "build" / "characterise"
KIT = corners.KIT
TIMEOUT = 600

# table grid, input transition (10 % to 90 %) by output load; a cell may state loads of its own
INDEX_1_NS = (0.02, 0.1, 0.3, 0.8, 2.0)
INDEX_2_PF = (0.002, 0.01, 0.03, 0.08, 0.2)

THRESHOLDS = {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 10, "slew_upper_pct": 90}

# constraint grid of a latch, transition of the enable (related pin) by transition of the data (constrained
# pin), coarser than the delay grid; the output carries the smallest load of the delay grid
CONSTRAINT_INDEX_NS = (0.02, 0.3, 2.0)
CONSTRAINT_LOAD_PF = INDEX_2_PF[0]

# Each constraint search stops once its bracket is narrower than 1 % of the edge, or 0.1 ps near zero.
# The figure then steps 10 % of the edge's magnitude from the passing end toward the safe side, which
# keeps it between the edge and the point 30 % short of it, for negative edges as well.
MARGIN = 0.10
STEP_SHARE = 0.01
STEP_FLOOR_NS = 1e-4
SEARCH_LIMIT = 24

# A search judges levels, not edges, so it steps at 10 ps. On three searches of iso_latch_x1 at typ the
# brackets came out equal to those at 5 ps, while at 20 ps one moved by a step.
SEARCH_STEP_NS = 0.01

# timing of the latch decks, and the share of the swing within which the output counts as stored
REACH_NS = 1.0
GAP_NS = 0.5
HELPER_NS = 0.05
SETTLE_NS = 1.0
STORED = 0.1

# arc deck steps
# The step spaces the points between which the measures interpolate. 5 ps keeps the 30 ps edges of the
# isolation cells at 2 fF within 2 % of a 1 ps run, where 10 ps read them up to 8 % slow.
LEAD_NS = 0.5
STEP_NS = 0.005
STEP_LOAD_PF = INDEX_2_PF[-1]

# later points of a load
# A slower input edge can still give a faster output edge, by 24 % on EN to X of lsup_en_x1 at slow,
# so a point whose edge spans fewer than LEAST_EDGE_STEPS of its own step is refused.
EDGE_STEPS = 30
LEAST_EDGE_STEPS = 12

# probes and windows
# A probe too short for the output to settle fails its measure, never shortens a window.
PROBE_FLOOR_NS = 40.0
PROBE_NS_PER_PF = 7.0
PROBE_LIMITS = 4
PROBE_STEP_NS = 0.05
SETTLE = 0.01
WINDOW_MARGIN = 1.5

FIGURE = re.compile(r"^(\w+) = (.*)$")
MARKER = re.compile(r"^(point|state) = (.+)$")
TROUBLE = re.compile(r"\berror\b|\bfailed\b|\baborted\b|too small", re.IGNORECASE)


class CharacteriseError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    sense: str
    side: tuple = ()
    timing_type: str = "combinational"

    @property
    def label(self):
        return f"{self.related} to {self.pin}"

    @property
    def first(self):
        # the input always rises first, so the output edge that follows depends on the sense;
        # the enable of a latch first lets a high level through
        return "rise" if self.sense in ("positive_unate", "non_unate") else "fall"

    @property
    def second(self):
        return "fall" if self.first == "rise" else "rise"


@dataclass(frozen=True)
class Deck:
    cell: str
    corner: Corner
    text: str
    names: tuple
    arc: Arc = None
    search: str = ""

    @property
    def label(self):
        if self.search:
            return self.search
        return self.arc.label if self.arc else "leakage"

    @property
    def folder_name(self):
        if self.search:
            return f"{self.cell}_{self.search.replace(' ', '_')}"
        if self.arc:
            return f"{self.cell}_{self.arc.related}_{self.arc.pin}"
        return f"{self.cell}_leakage"


# grid and ramp

def full_ramp_ns(transition_ns):
    share = (THRESHOLDS["slew_upper_pct"] - THRESHOLDS["slew_lower_pct"]) / 100
    return transition_ns / share


def check_grid(values, what):
    if not values:
        raise CharacteriseError(f"{what} is empty")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{what}: {value!r} is not a positive number")
    for low, high in zip(values, values[1:]):
        if high <= low:
            raise CharacteriseError(f"{what}: {high:g} does not rise above {low:g}")
    return list(values)


def load_grid(descriptor, index_2=None):
    # a grid given by the caller stands for every cell
    if index_2 is not None:
        return index_2
    return INDEX_2_PF if descriptor.loads_pf is None else descriptor.loads_pf


def nominal_point(index_1, index_2):
    return len(index_1) // 2, len(index_2) // 2


# corners, netlists and area

def load_corners(path=LIMITS):
    found = {name: corner for name, corner in corners.load(path, CharacteriseError).items() if corner.libs}
    if not found:
        raise CharacteriseError(f"{path}: no corner carries a lib")
    return found


def netlist_ports(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell_name}: no extracted netlist {path}, run make extract")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell_name:
            return fields[2:]
    raise CharacteriseError(f"{path}: no .subckt {cell_name}")


def check_ports(descriptor, ports, where):
    wanted = [pin.name for pin in descriptor.pins] + list(descriptor.supplies)
    missing = [name for name in wanted if name not in ports]
    extra = [name for name in ports if name not in wanted]
    if missing or extra:
        raise CharacteriseError(f"{where}: ports {' '.join(ports)} do not match the cell's pins and supplies "
                                f"{' '.join(wanted)}")


def area_um2(path, cell_name):
    if not Path(path).is_file():
        raise CharacteriseError(f"{cell_name}: no LEF {path}")
    width, height = lef_size(path, cell_name, CharacteriseError)
    return round(width * height, 4)


# function and arcs

def parse_function(text, names):
    tokens = re.findall(r"\s*(!|&|\||\(|\)|[A-Za-z_]\w*|\S)", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def either():
        terms = [both()]
        while peek() == "|":
            take()
            terms.append(both())
        return lambda state: any(term(state) for term in terms)

    def both():
        factors = [single()]
        while peek() == "&":
            take()
            factors.append(single())
        return lambda state: all(factor(state) for factor in factors)

    def single():
        token = take()
        if token == "!":
            inner = single()
            return lambda state: not inner(state)
        if token == "(":
            inner = either()
            if take() != ")":
                raise CharacteriseError(f"function {text!r}: unbalanced parenthesis")
            return inner
        if token in names:
            return lambda state: state[token]
        raise CharacteriseError(f"function {text!r}: unexpected {token!r}")

    if not tokens:
        raise CharacteriseError("empty function")
    evaluate = either()
    if position != len(tokens):
        raise CharacteriseError(f"function {text!r}: unexpected {tokens[position]!r}")
    return evaluate


def latch_pins(descriptor):
    latch = descriptor.latch
    inputs = [pin.name for pin in descriptor.inputs]
    outputs = descriptor.outputs
    if sorted(inputs) != sorted((latch.data, latch.enable)) or latch.data == latch.enable:
        raise CharacteriseError(f"{descriptor.name}: a latch needs the inputs {latch.data} and {latch.enable}, "
                                f"found {inputs}")
    if len(outputs) != 1 or outputs[0].function != latch.state:
        raise CharacteriseError(f"{descriptor.name}: a latch needs one output with function {latch.state}, found "
                                f"{[(pin.name, pin.function) for pin in outputs]}")
    return latch.data, latch.enable, outputs[0].name


def latch_arcs(descriptor):
    # the transparent arc with the enable high, and the enable's rising edge, which moves the output
    # only where the stored level differs from the data
    data, enable, output = latch_pins(descriptor)
    return [Arc(output, data, "positive_unate", ((enable, 1),)),
            Arc(output, enable, "non_unate", (), "rising_edge")]


def arcs_of(descriptor):
    if descriptor.latch:
        return latch_arcs(descriptor)
    inputs = [pin.name for pin in descriptor.inputs]
    arcs = []
    for output in descriptor.outputs:
        if not output.function:
            raise CharacteriseError(f"{descriptor.name}: output {output.name} has no function")
        evaluate = parse_function(output.function, inputs)
        for related in inputs:
            others = [name for name in inputs if name != related]
            sensitive = []
            for levels in itertools.product((False, True), repeat=len(others)):
                state = dict(zip(others, levels))
                low = evaluate({**state, related: False})
                high = evaluate({**state, related: True})
                if low != high:
                    sensitive.append((state, high))
            if not sensitive:
                continue
            senses = {high for _, high in sensitive}
            if len(senses) > 1:
                raise CharacteriseError(f"{descriptor.name}: {related} to {output.name} is not unate")
            sense = "positive_unate" if senses.pop() else "negative_unate"
            side = tuple(sorted((name, int(level)) for name, level in sensitive[0][0].items()))
            arcs.append(Arc(output.name, related, sense, side))
    return arcs


def states_of(descriptor):
    inputs = [pin.name for pin in descriptor.inputs]
    names = list(inputs)
    if descriptor.latch:
        _, enable, output = latch_pins(descriptor)
        names.append(output)
    states = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, levels))

        # an open latch stores its data, a closed one either level
        if descriptor.latch and state[enable] and state[output] != state[descriptor.latch.data]:
            continue
        when = " & ".join(name if level else f"!{name}" for name, level in state.items())
        states.append((when, state))
    return states


def state_after(descriptor, arc, edge):
    if descriptor.latch:
        data, enable, output = latch_pins(descriptor)
        level = 1 if edge == "rise" else 0
        return {data: level, enable: 1, output: level}
    state = dict(arc.side)
    state[arc.related] = 1 if edge == arc.first else 0
    return state


def power_pins(descriptor, corner):
    return [name for name in descriptor.supplies if corner.supply(name) > 0]


# decks

def number(value):
    return f"{value:.6g}"


def header(title, corner, netlist, pdk_root):
    models = f"{pdk_root}/{KIT}/libs.tech/ngspice/models"
    return [
        f"* kite_shift.characterise {title}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
    ]


def supply_sources(descriptor, corner):
    return [f"vsupply_{name} {name} 0 {number(corner.supply(name))}" for name in descriptor.supplies]


def pin_swing(descriptor, corner, name):
    for pin in descriptor.pins:
        if pin.name == name:
            return corner.supply(pin.power)
    raise CharacteriseError(f"{descriptor.name}: no pin {name}")


def load_step_ns(load_pf):
    return STEP_NS * max(1.0, load_pf / STEP_LOAD_PF)


def probe_ns(load_pf, limit_ns):
    return max(PROBE_FLOOR_NS, PROBE_NS_PER_PF * load_pf, PROBE_LIMITS * limit_ns)


def transition_limit_ns(descriptor, output, index_1):
    # an output's own limit, or the library's, which is the largest input transition of the grid
    pin = next(pin for pin in descriptor.pins if pin.name == output)
    return pin.max_transition_ns or index_1[-1]


# smaller and larger magnitude of two expressions, since the control language has no min or max of scalars

def least(first, second):
    return f"(abs({first}) + abs({second}) - abs(abs({first}) - abs({second}))) / 2"


def greatest(first, second):
    return f"(abs({first}) + abs({second}) + abs(abs({first}) - abs({second}))) / 2"


def edge_step(column, load_pf, ramp):
    # the step of a point from the fastest edge seen at its load, which is 0 before the first point, and
    # from its input ramp, over which the input charge is integrated
    base = number(load_step_ns(load_pf) * 1e-9)
    edge = least(f"m_fastest / {EDGE_STEPS}", number(ramp / EDGE_STEPS))
    return [f"let m_fastest = $fastest_{column}",
            f"let m_step = {greatest(base, edge)}",
            "set step = $&m_step"]


def edge_seen(column, point):
    return [f"let m_edge = {least('m_transition_rise', 'm_transition_fall')}",
            f"let m_fastest = $fastest_{column}",
            f"let m_fastest = (m_fastest le 0) * m_edge + (m_fastest gt 0) * {least('m_fastest', 'm_edge')}",
            f"set fastest_{column} = $&m_fastest",
            f"echo \"step_{point} = $step\""]


def arc_names(arc, descriptor, corner, index_1, index_2):
    names = [f"window_{column}" for column in range(len(index_2))]
    for row, column in itertools.product(range(len(index_1)), range(len(index_2))):
        point = f"{row}_{column}"
        names += [f"{figure}_{edge}_{point}" for figure in ("delay", "transition", "end")
                  for edge in ("rise", "fall")]
        names += [f"charge_{edge}_{supply}_{point}" for edge in ("rise", "fall")
                  for supply in power_pins(descriptor, corner)]
        names += [f"input_charge_{edge}_{point}" for edge in ("rise", "fall")]
        names.append(f"step_{point}")
    return tuple(names)


def transition_measures(output, lower, upper):
    return [f"meas tran m_transition_rise trig v({output}) val={lower} rise=1 targ v({output}) val={upper} rise=1",
            f"meas tran m_transition_fall trig v({output}) val={upper} fall=1 targ v({output}) val={lower} fall=1"]


def charge_measures(descriptor, corner, edge, start, stop):
    return [f"meas tran m_charge_{edge}_{supply} integ i(vsupply_{supply}) from={start} to={stop}"
            for supply in power_pins(descriptor, corner)]


def point_echoes(descriptor, corner, point):
    lines = []
    for edge in ("rise", "fall"):
        lines += [f"echo \"{figure}_{edge}_{point} = $&m_{figure}_{edge}\""
                  for figure in ("delay", "transition", "end")]
        lines += [f"echo \"charge_{edge}_{supply}_{point} = $&m_charge_{edge}_{supply}\""
                  for supply in power_pins(descriptor, corner)]
        lines.append(f"echo \"input_charge_{edge}_{point} = $&m_input_{edge}\"")
    return lines + [""]


def arc_deck(descriptor, corner, arc, netlist, ports, pdk_root, index_1=INDEX_1_NS, index_2=None):
    index_1 = check_grid(index_1, "index_1")
    index_2 = check_grid(load_grid(descriptor, index_2), "index_2")
    swing_in = pin_swing(descriptor, corner, arc.related)
    swing_out = pin_swing(descriptor, corner, arc.pin)
    limit = transition_limit_ns(descriptor, arc.pin, index_1)
    lead = LEAD_NS * 1e-9
    related, output = arc.related, arc.pin
    lines = header(f"{descriptor.name} {arc.label} at {corner.name}", corner, netlist, pdk_root)
    lines += [
        f".param ramp = {number(full_ramp_ns(index_1[-1]) * 1e-9)}",
        f".param load = {number(index_2[-1] * 1e-12)}",
        f".param period = {number(probe_ns(index_2[-1], limit) * 1e-9)}",
        *supply_sources(descriptor, corner),
        f"vinput_{related} {related} 0 pwl(0 0 {number(lead)} 0 {{{number(lead)} + ramp}} {number(swing_in)} "
        f"{{{number(lead)} + period}} {number(swing_in)} {{{number(lead)} + period + ramp}} 0)",
    ]
    for name, level in arc.side:
        lines.append(f"vinput_{name} {name} 0 {number(level * pin_swing(descriptor, corner, name))}")
    lines += [
        f"xcell {' '.join(ports)} {descriptor.name}",
        f"cload {output} 0 {{load}}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "",
    ]

    # whole grid, one load at a time after a probe of its slowest point that sets the load's window; the
    # first edge starts from the operating point, the second from the state the first left
    near = {"rise": number((1 - SETTLE) * swing_out), "fall": number(SETTLE * swing_out)}
    half_in = number(swing_in / 2)
    half_out = number(swing_out / 2)
    lower = number(THRESHOLDS["slew_lower_pct"] / 100 * swing_out)
    upper = number(THRESHOLDS["slew_upper_pct"] / 100 * swing_out)
    windows = {arc.first: (number(lead), "$edge"), arc.second: ("$edge", "$stop")}
    input_windows = {"rise": (number(lead), "$edge"), "fall": ("$edge", "$stop")}
    input_edge = {arc.first: "rise", arc.second: "fall"}
    for column, load in enumerate(index_2):
        probe = probe_ns(load, limit) * 1e-9
        lines += [
            f"echo \"point = probe_{column}\"",
            f"alterparam ramp = {number(full_ramp_ns(index_1[-1]) * 1e-9)}",
            f"alterparam load = {number(load * 1e-12)}",
            f"alterparam period = {number(probe)}",
            "reset",
            f"tran {number(PROBE_STEP_NS * 1e-9)} {number(lead + 2 * probe)}",
            f"meas tran m_settle_first when v({output})={near[arc.first]} {arc.first}=1",
            f"meas tran m_settle_second when v({output})={near[arc.second]} {arc.second}=1",
            f"let m_window = {WINDOW_MARGIN} * max(m_settle_first - {number(lead)}, "
            f"m_settle_second - {number(lead + probe)})",
            f"let m_edge = {number(lead)} + m_window",
            f"let m_stop = {number(lead)} + 2 * m_window",
            f"echo \"window_{column} = $&m_window\"",
            "set window = $&m_window",
            "set edge = $&m_edge",
            "set stop = $&m_stop",
            "alterparam period = $window",
            f"set fastest_{column} = 0",
            "",
        ]
        for row, transition in enumerate(index_1):
            point = f"{row}_{column}"
            lines += [
                f"echo \"point = {point}\"",
                f"alterparam ramp = {number(full_ramp_ns(transition) * 1e-9)}",
                f"alterparam load = {number(load * 1e-12)}",
                *edge_step(column, load, full_ramp_ns(transition) * 1e-9),
                "reset",
                "tran $step $stop",
                f"meas tran m_delay_rise trig v({related}) val={half_in} {input_edge['rise']}=1 "
                f"targ v({output}) val={half_out} rise=1",
                f"meas tran m_delay_fall trig v({related}) val={half_in} {input_edge['fall']}=1 "
                f"targ v({output}) val={half_out} fall=1",
                *transition_measures(output, lower, upper),
                f"meas tran m_end_{arc.first} find v({output}) at=$edge",
                f"let m_end_{arc.second} = v({output})[length(time) - 1]",
            ]
            for edge in ("rise", "fall"):
                lines += charge_measures(descriptor, corner, edge, *windows[edge])
                start, stop = input_windows[edge]
                lines.append(f"meas tran m_input_{edge} integ i(vinput_{related}) from={start} to={stop}")
            lines += edge_seen(column, point)
            lines += point_echoes(descriptor, corner, point)
    lines += [".endc", ".end", ""]
    return Deck(descriptor.name, corner, "\n".join(lines),
                arc_names(arc, descriptor, corner, index_1, index_2), arc)


def enable_deck(descriptor, corner, arc, netlist, ports, pdk_root, index_1=INDEX_1_NS, index_2=None):
    # The enable rises twice. Before the first rise it has fallen and the data has risen behind it, so
    # the output rises with the enable; before the second the data has fallen the same way.
    index_1 = check_grid(index_1, "index_1")
    index_2 = check_grid(load_grid(descriptor, index_2), "index_2")
    data, enable, output = latch_pins(descriptor)
    swing_in = pin_swing(descriptor, corner, enable)
    swing_data = pin_swing(descriptor, corner, data)
    swing_out = pin_swing(descriptor, corner, output)
    limit = transition_limit_ns(descriptor, output, index_1)
    lead, gap, helper = LEAD_NS * 1e-9, GAP_NS * 1e-9, HELPER_NS * 1e-9
    high = number(swing_in)
    opens = f"{number(lead + 2 * gap + helper)} + ramp"
    reopens = f"{opens} + period + ramp + {number(2 * gap + helper)}"
    lines = header(f"{descriptor.name} {arc.label} at {corner.name}", corner, netlist, pdk_root)
    lines += [
        f".param ramp = {number(full_ramp_ns(index_1[-1]) * 1e-9)}",
        f".param load = {number(index_2[-1] * 1e-12)}",
        f".param period = {number(probe_ns(index_2[-1], limit) * 1e-9)}",
        *supply_sources(descriptor, corner),
        f"vinput_{enable} {enable} 0 pwl(0 {high} {number(lead)} {high} {{{number(lead)} + ramp}} 0 {{{opens}}} 0 "
        f"{{{opens} + ramp}} {high} {{{opens} + period}} {high} {{{opens} + period + ramp}} 0 {{{reopens}}} 0 "
        f"{{{reopens} + ramp}} {high})",
        f"vinput_{data} {data} 0 pwl(0 0 {{{number(lead + gap)} + ramp}} 0 {{{number(lead + gap + helper)} + ramp}} "
        f"{number(swing_data)} {{{opens} + period + ramp + {number(gap)}}} {number(swing_data)} "
        f"{{{opens} + period + ramp + {number(gap + helper)}}} 0)",
        f"xcell {' '.join(ports)} {descriptor.name}",
        f"cload {output} 0 {{load}}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "",
    ]

    # window from the slowest point
    near = {"rise": number((1 - SETTLE) * swing_out), "fall": number(SETTLE * swing_out)}
    ramp = full_ramp_ns(index_1[-1]) * 1e-9
    first = lead + 2 * gap + helper + ramp
    probe = probe_ns(index_2[-1], limit) * 1e-9
    second = first + probe + ramp + 2 * gap + helper
    lines += [
        "echo \"point = probe\"",
        f"tran {number(PROBE_STEP_NS * 1e-9)} {number(second + probe)}",
        f"meas tran m_settle_first when v({output})={near['rise']} rise=1",
        f"meas tran m_settle_second when v({output})={near['fall']} fall=1",
        f"let m_window = {WINDOW_MARGIN} * max(m_settle_first - {number(first)}, m_settle_second - {number(second)})",
        *[f"echo \"window_{column} = $&m_window\"" for column in range(len(index_2))],
        "set window = $&m_window",
        "alterparam period = $window",
        *[f"set fastest_{column} = 0" for column in range(len(index_2))],
        "",
    ]

    half_in = number(swing_in / 2)
    half_out = number(swing_out / 2)
    lower = number(THRESHOLDS["slew_lower_pct"] / 100 * swing_out)
    upper = number(THRESHOLDS["slew_upper_pct"] / 100 * swing_out)
    for row, transition in enumerate(index_1):
        ramp = full_ramp_ns(transition) * 1e-9
        first = lead + 2 * gap + helper + ramp
        for column, load in enumerate(index_2):
            point = f"{row}_{column}"
            lines += [
                f"echo \"point = {point}\"",
                f"alterparam ramp = {number(ramp)}",
                f"alterparam load = {number(load * 1e-12)}",
                "reset",
                f"let m_first = {number(first)}",
                "let m_held = m_first + $window",
                f"let m_closed = m_held + {number(ramp + gap)}",
                f"let m_second = m_held + {number(ramp + 2 * gap + helper)}",
                "let m_stop = m_second + $window",
                "set first = $&m_first",
                "set held = $&m_held",
                "set closed = $&m_closed",
                "set second = $&m_second",
                "set stop = $&m_stop",
                *edge_step(column, load, ramp),
                "tran $step $stop",
                f"meas tran m_delay_rise trig v({enable}) val={half_in} rise=1 targ v({output}) val={half_out} rise=1",
                f"meas tran m_delay_fall trig v({enable}) val={half_in} rise=2 targ v({output}) val={half_out} fall=1",
                *transition_measures(output, lower, upper),
                f"meas tran m_end_rise find v({output}) at=$held",
                f"let m_end_fall = v({output})[length(time) - 1]",
            ]
            for edge, (start, stop) in (("rise", ("$first", "$held")), ("fall", ("$second", "$stop"))):
                lines += charge_measures(descriptor, corner, edge, start, stop)
            lines += [f"meas tran m_input_rise integ i(vinput_{enable}) from=$first to=$held",
                      f"meas tran m_input_fall integ i(vinput_{enable}) from=$held to=$closed"]
            lines += edge_seen(column, point)
            lines += point_echoes(descriptor, corner, point)
    lines += [".endc", ".end", ""]
    return Deck(descriptor.name, corner, "\n".join(lines),
                arc_names(arc, descriptor, corner, index_1, index_2), arc)


# constraint searches of a latch

EDGES = ("rise", "fall")


def search_names(first_end):
    names = ["steps"]
    for edge in EDGES:
        names += [f"{figure}_{edge}" for figure in ("reach", first_end, "pass", "fail", "stray")]
    return tuple(names)


def search_control(swing, first_end, stop, starts, moved=False):
    # Both copies are searched together by bisection. A copy passes where its output ends at the new
    # level, or with moved where it reaches past half the swing towards it at any time, and each bracket
    # narrows until it is finer than STEP_SHARE of the edge or STEP_FLOOR_NS.
    # Vectors live in the plot of one transient, so the state of the search is carried in variables.
    half = number(swing / 2)
    floor = number(STEP_FLOOR_NS * 1e-9)

    def passes(edge, name):
        return f"{name} {'gt' if edge == 'rise' else 'lt'} {half}"

    def fails(edge, name):
        return f"{name} {'le' if edge == 'rise' else 'ge'} {half}"

    def simulate():
        lines = ["reset", f"tran {number(SEARCH_STEP_NS * 1e-9)} {number(stop)}"]
        for edge in EDGES:
            lines += [
                f"let last_{edge} = v(x_{edge})[length(time) - 1]",
                f"let near_{edge} = {least(f'last_{edge}', f'{number(swing)} - last_{edge}')}",
                f"let stray_{edge} = $stray_{edge}",
                f"let stray_{edge} = (near_{edge} gt stray_{edge}) * near_{edge} + (near_{edge} le stray_{edge}) "
                f"* stray_{edge}",
                f"set stray_{edge} = \"$&stray_{edge}\"",
            ]
            if moved:
                lines.append(f"let x_{edge} = {'vecmax' if edge == 'rise' else 'vecmin'}(v(x_{edge}))")
            else:
                lines.append(f"let x_{edge} = last_{edge}")
        return lines

    lines = ["set num_threads=1", "set noaskquit"] + [f"set stray_{edge} = 0" for edge in EDGES]
    for label, value in (("reach", starts[0]), (first_end, starts[1])):
        lines += [f"alterparam offset_{edge} = {number(value)}" for edge in EDGES]
        lines += simulate()
        lines += [f"echo \"{label}_{edge} = $&x_{edge}\"" for edge in EDGES]
        lines += [f"set {label}_{edge} = \"$&x_{edge}\"" for edge in EDGES]
    lines += [f"set pass_{edge} = {number(starts[0])}" for edge in EDGES]
    lines += [f"set fail_{edge} = {number(starts[1])}" for edge in EDGES]
    sane = " and ".join(f"({passes(edge, f'$reach_{edge}')}) and ({fails(edge, f'${first_end}_{edge}')})"
                        for edge in EDGES)
    lines += ["set steps = 0", f"let sane = {sane}", "if sane eq 0", f"set steps = {SEARCH_LIMIT}", "end",
              f"repeat {SEARCH_LIMIT}", "let steps = $steps", f"if steps ge {SEARCH_LIMIT}", "break", "end"]
    for edge in EDGES:
        lines += [
            f"let pass_{edge} = $pass_{edge}",
            f"let fail_{edge} = $fail_{edge}",
            f"let width_{edge} = abs(pass_{edge} - fail_{edge})",
            f"let step_{edge} = {STEP_SHARE} * {least(f'pass_{edge}', f'fail_{edge}')}",
            f"let step_{edge} = (step_{edge} gt {floor}) * step_{edge} + (step_{edge} le {floor}) * {floor}",
        ]
    lines += ["let open = (width_rise gt step_rise) or (width_fall gt step_fall)", "if open eq 0", "break", "end"]
    for edge in EDGES:
        lines += [f"let mid_{edge} = (pass_{edge} + fail_{edge}) / 2", f"set mid_{edge} = \"$&mid_{edge}\"",
                  f"alterparam offset_{edge} = $mid_{edge}"]
    lines += simulate()
    for edge in EDGES:
        lines += [f"if {passes(edge, f'x_{edge}')}", f"set pass_{edge} = $mid_{edge}", "else",
                  f"set fail_{edge} = $mid_{edge}", "end"]
    lines += ["let steps = $steps + 1", "set steps = \"$&steps\"", "end", "echo \"steps = $steps\""]
    for edge in EDGES:
        lines += [f"echo \"{figure}_{edge} = ${figure}_{edge}\"" for figure in ("pass", "fail", "stray")]
    return lines


def capture_deck(descriptor, corner, row, column, netlist, ports, pdk_root, index=CONSTRAINT_INDEX_NS,
                 moved=False):
    # The data moves at an offset before the enable falls and back long after. The capture instant of
    # each data edge is the least offset at which the output still holds the new level at the end.
    # A data edge a little later than that is kept out, but the output may still swing most of the way
    # towards it and back, which an output that should stand must not do. The hold search therefore
    # runs with moved, and finds the least offset at which the output passes half its swing at all.
    index = check_grid(index, "constraint index")
    data, enable, output = latch_pins(descriptor)
    swing = pin_swing(descriptor, corner, data)
    related = full_ramp_ns(index[row]) * 1e-9
    constrained = full_ramp_ns(index[column]) * 1e-9
    span = (related + constrained) / 2 + REACH_NS * 1e-9
    closing = LEAD_NS * 1e-9 + span + constrained / 2
    back = closing + span + constrained / 2 + GAP_NS * 1e-9
    stop = back + constrained + SETTLE_NS * 1e-9
    high = number(swing)
    lines = header(f"{descriptor.name} capture of {data} against falling {enable} at {corner.name}", corner,
                   netlist, pdk_root)

    # each ramp holds a corner at its 50 % point, so that the simulator steps exactly on both crossings
    lines += [".param offset_rise = 0", ".param offset_fall = 0", *supply_sources(descriptor, corner),
              f"vinput_{enable} {enable} 0 pwl(0 {high} {number(closing - related / 2)} {high} {number(closing)} "
              f"{number(swing / 2)} {number(closing + related / 2)} 0)"]
    for edge, (old, new) in (("rise", ("0", high)), ("fall", (high, "0"))):
        lines += [
            f"vinput_{data}_{edge} {data}_{edge} 0 pwl(0 {old} {{{number(closing - constrained / 2)} - offset_{edge}}} "
            f"{old} {{{number(closing)} - offset_{edge}}} {number(swing / 2)} "
            f"{{{number(closing + constrained / 2)} - offset_{edge}}} {new} {number(back)} {new} "
            f"{number(back + constrained)} {old})",
            f"xcell_{edge} {copy_ports(ports, {data: f'{data}_{edge}', output: f'x_{edge}'})} {descriptor.name}",
            f"cload_{edge} x_{edge} 0 {number(CONSTRAINT_LOAD_PF * 1e-12)}",
        ]
    lines += [".control", *search_control(swing, "late", stop, (span, -span), moved), ".endc", ".end", ""]
    return Deck(descriptor.name, corner, "\n".join(lines), search_names("late"),
                search=f"{'hold' if moved else 'setup'} at {row}_{column}")


def pulse_deck(descriptor, corner, row, netlist, ports, pdk_root, index=CONSTRAINT_INDEX_NS):
    # The enable is low and the data waits at the new level for a high pulse of the enable, whose
    # width runs from 50 % to 50 %. A pulse narrower than its ramp is a triangle that stops short of the rail.
    # Its corners lie 1 fs apart where they would meet, so that the times of the wave keep rising.
    index = check_grid(index, "constraint index")
    data, enable, output = latch_pins(descriptor)
    swing = pin_swing(descriptor, corner, enable)
    ramp = full_ramp_ns(index[row]) * 1e-9
    lead, gap, helper = LEAD_NS * 1e-9, GAP_NS * 1e-9, HELPER_NS * 1e-9
    span = ramp + REACH_NS * 1e-9
    moves = lead + ramp + gap
    centre = moves + helper + gap + span / 2 + ramp / 2
    back = centre + span / 2 + ramp / 2 + gap
    stop = back + helper + SETTLE_NS * 1e-9
    high = number(swing)
    lines = header(f"{descriptor.name} high pulse of {enable} at {corner.name}", corner, netlist, pdk_root)
    lines += [".param offset_rise = 0", ".param offset_fall = 0", *supply_sources(descriptor, corner)]
    for edge, (old, new) in (("rise", ("0", high)), ("fall", (high, "0"))):
        top = f"min(offset_{edge}, {number(ramp)})"
        peak = f"{{{high} * (0.5 + {top} / {number(2 * ramp)})}}"
        centre_text = number(centre)
        corners = [
            (f"{number(centre - ramp / 2)} - offset_{edge} / 2", "0"),
            (f"{centre_text} - offset_{edge} / 2", number(swing / 2)),
            (f"{centre_text} - offset_{edge} / 2 + {top} / 2 + 1e-15", peak),
            (f"{centre_text} + offset_{edge} / 2 - {top} / 2 + 2e-15", peak),
            (f"{centre_text} + offset_{edge} / 2 + 3e-15", number(swing / 2)),
            (f"{number(centre + ramp / 2)} + offset_{edge} / 2 + 4e-15", "0"),
        ]
        nets = {data: f"{data}_{edge}", enable: f"{enable}_{edge}", output: f"x_{edge}"}
        lines += [
            f"vinput_{enable}_{edge} {enable}_{edge} 0 pwl(0 {high} {number(lead)} {high} {number(lead + ramp)} 0 "
            + " ".join(f"{{{time}}} {level}" for time, level in corners) + ")",
            f"vinput_{data}_{edge} {data}_{edge} 0 pwl(0 {old} {number(moves)} {old} {number(moves + helper)} {new} "
            f"{number(back)} {new} {number(back + helper)} {old})",
            f"xcell_{edge} {copy_ports(ports, nets)} {descriptor.name}",
            f"cload_{edge} x_{edge} 0 {number(CONSTRAINT_LOAD_PF * 1e-12)}",
        ]
    lines += [".control", *search_control(swing, "none", stop, (span, 0.0)), ".endc", ".end", ""]
    return Deck(descriptor.name, corner, "\n".join(lines), search_names("none"), search=f"pulse width at {row}")


def leakage_names(descriptor, corner):
    names = []
    for index in range(len(states_of(descriptor))):
        names += [f"leakage_{index}_{supply}" for supply in power_pins(descriptor, corner)]
        names += [f"leakage_{index}_input_{pin.name}" for pin in descriptor.inputs]
        if descriptor.latch:
            names.append(f"leakage_{index}_level")
    return tuple(names)


def copy_ports(ports, nets):
    return " ".join(nets.get(port, port) for port in ports)


def latch_leakage_deck(descriptor, corner, netlist, ports, pdk_root):
    # A closed latch holds either level at one input state, and an operating point of its own would
    # settle on either or between them. Each state therefore gets a copy of the cell on supplies of its
    # own, and one DC sweep leads every copy there from its open state with the data at the stored
    # level: the enable falls over the first half of the sweep and the data moves over the second.
    # While the enable passes mid-rail the input stage and the keeper both conduct, and the stored level
    # is a second solution there. Steps of 50 mV let the continuation jump to the wrong level at typ, so
    # the sweep takes 10 mV steps.
    data, enable, output = latch_pins(descriptor)
    lines = header(f"{descriptor.name} leakage at {corner.name}", corner, netlist, pdk_root)
    lines.append("vsweep sweep 0 0")
    states = states_of(descriptor)
    for index, (_, state) in enumerate(states):
        nets = {name: f"{name}_{index}" for name in [pin.name for pin in descriptor.pins] + list(descriptor.supplies)}
        lines += [f"vsupply_{name}_{index} {name}_{index} 0 {number(corner.supply(name))}"
                  for name in descriptor.supplies]
        stored, level = state[output], state[data]
        high = {name: number(pin_swing(descriptor, corner, name)) for name in (data, enable)}
        if state[enable]:
            drives = {enable: high[enable], data: f"{number(level)} * {high[data]}"}
        else:
            drives = {enable: f"{high[enable]} * max(0, min(1, 1 - v(sweep)))",
                      data: f"{high[data]} * ({stored} + {level - stored} * max(0, min(1, v(sweep) - 1)))"}
        for name in (data, enable):
            lines += [f"bdrive_{name}_{index} drive_{name}_{index} 0 v = {drives[name]}",
                      f"vinput_{name}_{index} {name}_{index} drive_{name}_{index} 0"]
        lines.append(f"xcell_{index} {copy_ports(ports, nets)} {descriptor.name}")
    lines += [".control", "set num_threads=1", "set noaskquit", "dc vsweep 0 2 0.01"]
    for index in range(len(states)):
        lines.append(f"echo \"state = {index}\"")
        for supply in power_pins(descriptor, corner):
            lines += [f"let m_leakage = i(vsupply_{supply}_{index})[length(i(vsupply_{supply}_{index})) - 1]",
                      f"echo \"leakage_{index}_{supply} = $&m_leakage\""]
        for pin in descriptor.inputs:
            lines += [f"let m_input = i(vinput_{pin.name}_{index})[length(i(vinput_{pin.name}_{index})) - 1]",
                      f"echo \"leakage_{index}_input_{pin.name} = $&m_input\""]
        lines += [f"let m_level = v({output}_{index})[length(v({output}_{index})) - 1]",
                  f"echo \"leakage_{index}_level = $&m_level\""]
    lines += [".endc", ".end", ""]
    return Deck(descriptor.name, corner, "\n".join(lines), leakage_names(descriptor, corner))


def leakage_deck(descriptor, corner, netlist, ports, pdk_root):
    if descriptor.latch:
        return latch_leakage_deck(descriptor, corner, netlist, ports, pdk_root)
    states = states_of(descriptor)
    lines = header(f"{descriptor.name} leakage at {corner.name}", corner, netlist, pdk_root)
    lines += supply_sources(descriptor, corner)
    for pin in descriptor.inputs:
        lines += [
            f".param level_{pin.name} = 0",
            f"vinput_{pin.name} {pin.name} 0 {{{number(corner.supply(pin.power))} * level_{pin.name}}}",
        ]
    lines += [
        f"xcell {' '.join(ports)} {descriptor.name}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "",
    ]

    # Leakage is the DC operating point of each input state. A transient approaches it only over
    # milliseconds, because the diode-connected pull-ups of lsup_x1 charge their nodes with leakage.
    for index, (_, state) in enumerate(states):
        lines.append(f"echo \"state = {index}\"")
        lines += [f"alterparam level_{name} = {level}" for name, level in state.items()]
        lines += ["reset", "op"]
        for supply in power_pins(descriptor, corner):
            lines += [
                f"let m_leakage_{supply} = i(vsupply_{supply})",
                f"echo \"leakage_{index}_{supply} = $&m_leakage_{supply}\"",
            ]
        for pin in descriptor.inputs:
            lines += [
                f"let m_input_{pin.name} = i(vinput_{pin.name})",
                f"echo \"leakage_{index}_input_{pin.name} = $&m_input_{pin.name}\"",
            ]
        lines.append("")
    lines += [".endc", ".end", ""]
    return Deck(descriptor.name, corner, "\n".join(lines), leakage_names(descriptor, corner))


# output parsing

def check_trouble(text, where):
    marker = None
    for line in text.splitlines():
        stripped = line.strip()
        mark = MARKER.match(stripped)
        if mark:
            marker = f"{mark.group(1)} {mark.group(2)}"
        elif TROUBLE.search(stripped):
            place = f" at {marker}" if marker else ""
            raise CharacteriseError(f"{where}{place}: ngspice says {stripped!r}")


def parse_output(text, names, where):
    check_trouble(text, where)
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if MARKER.match(stripped):
            continue
        match = FIGURE.match(stripped)
        name = match.group(1) if match else stripped.split(" ", 1)[0].split("=", 1)[0]
        if name not in wanted:
            continue
        if not match:
            raise CharacteriseError(f"{where}: garbled line {stripped!r}")
        if name in found:
            raise CharacteriseError(f"{where}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{where}: {name} is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{where}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{where}: no {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return found


# tables

def energy_pj(charge_c, supply_v, leakage_nw, window_ns, load_pf=0.0, charges_load=False):
    energy = supply_v * charge_c * 1e12 - leakage_nw * window_ns * 1e-6
    if charges_load:
        energy -= load_pf * supply_v ** 2
    return energy


def capacitance_pf(charge_rise_c, charge_fall_c, swing_v, where):
    rise = -charge_rise_c / swing_v * 1e12
    fall = charge_fall_c / swing_v * 1e12
    for edge, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise CharacteriseError(f"{where}: {edge} input charge gives {value:.4g} pF, not a positive capacitance")
    return {"capacitance_pf": max(rise, fall), "rise_capacitance_pf": rise, "fall_capacitance_pf": fall}


def check_settled(value, rail, swing, where):
    if abs(value - rail) > SETTLE * swing:
        raise CharacteriseError(f"{where}: output is at {value:.4g} V at the end of its window, "
                                f"not within {SETTLE:.0%} of {rail:g} V; it has not settled")


def check_steps(transition_ns, step_ns, base_ns, where):
    if step_ns > base_ns * (1 + 1e-6) and transition_ns < LEAST_EDGE_STEPS * step_ns:
        raise CharacteriseError(f"{where}: the transition of {transition_ns:g} ns spans fewer than "
                                f"{LEAST_EDGE_STEPS} steps of {step_ns:g} ns; an earlier point of the load had a "
                                f"slower edge")


def leakage_table(descriptor, corner, figures):
    table = []
    for index, (when, state) in enumerate(states_of(descriptor)):
        if descriptor.latch:
            _, _, output = latch_pins(descriptor)
            rail = state[output] * pin_swing(descriptor, corner, output)
            level = figures[f"leakage_{index}_level"]
            if abs(level - rail) > SETTLE * pin_swing(descriptor, corner, output):
                raise CharacteriseError(f"{descriptor.name} leakage at {corner.name}: state {when} has {output} at "
                                        f"{level:.4g} V, not the stored {rail:g} V")
        entry = {"when": when}
        for supply in power_pins(descriptor, corner):
            current = figures[f"leakage_{index}_{supply}"]
            entry[supply] = -current * corner.supply(supply) * 1e9

        # gate current through a high input is drawn from the input's own supply
        for pin in descriptor.inputs:
            level = state[pin.name] * corner.supply(pin.power)
            entry[pin.power] += -figures[f"leakage_{index}_input_{pin.name}"] * level * 1e9
        table.append(entry)
    return table


def leakage_after(leakage, descriptor, arc, edge):
    state = state_after(descriptor, arc, edge)
    for (_, levels), entry in zip(states_of(descriptor), leakage):
        if levels == state:
            return entry
    raise CharacteriseError(f"{descriptor.name}: no leakage state for {state}")


def arc_tables(descriptor, corner, arc, figures, leakage, index_1, index_2, where):
    swing_out = pin_swing(descriptor, corner, arc.pin)
    output_power = next(pin.power for pin in descriptor.pins if pin.name == arc.pin)
    windows_ns = [figures[f"window_{column}"] * 1e9 for column in range(len(index_2))]
    for load, window_ns in zip(index_2, windows_ns):
        if not window_ns > 0:
            raise CharacteriseError(f"{where}: window of {window_ns:g} ns at {load:g} pF")
    after = {edge: leakage_after(leakage, descriptor, arc, edge) for edge in ("rise", "fall")}
    rails = {"rise": swing_out, "fall": 0.0}
    tables = {key: [] for key in ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns")}
    energies = {edge: {supply: [] for supply in power_pins(descriptor, corner)} for edge in ("rise", "fall")}
    for row, transition in enumerate(index_1):
        for table in (*tables.values(), *[by for edge in energies.values() for by in edge.values()]):
            table.append([])
        for column, load in enumerate(index_2):
            point = f"{row}_{column}"
            place = f"{where} at {transition:g} ns, {load:g} pF"
            for edge in ("rise", "fall"):
                check_settled(figures[f"end_{edge}_{point}"], rails[edge], swing_out, f"{place}, {edge}")
                transition_ns = figures[f"transition_{edge}_{point}"] * 1e9
                if transition_ns <= 0:
                    raise CharacteriseError(f"{place}: {edge} transition of {transition_ns:g} ns")
                check_steps(transition_ns, figures[f"step_{point}"] * 1e9, load_step_ns(load), f"{place}, {edge}")
                tables[f"cell_{edge}_ns"][row].append(figures[f"delay_{edge}_{point}"] * 1e9)
                tables[f"{edge}_transition_ns"][row].append(transition_ns)
                for supply in power_pins(descriptor, corner):
                    drawn = -figures[f"charge_{edge}_{supply}_{point}"]
                    energies[edge][supply][row].append(energy_pj(
                        drawn, corner.supply(supply), after[edge][supply], windows_ns[column], load,
                        edge == "rise" and supply == output_power))
    return tables, energies


# running

def environment():
    return corners.environment()


def run_deck(deck, work):
    env = environment()
    spiceinit = Path(env["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"{spiceinit}: no such file, check PDK_ROOT")
    folder = Path(work) / deck.corner.name / deck.folder_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    where = f"{deck.cell} {deck.label} at {deck.corner.name}"
    if not shutil.which("ngspice", path=env.get("PATH")):
        raise CharacteriseError("ngspice is not on PATH")

    # ngspice writes errors unbuffered and echoes buffered, so stdout is made line-buffered
    # to keep each error after the grid point that caused it
    command = ["ngspice", "-b", "deck.sp"]
    if shutil.which("stdbuf", path=env.get("PATH")):
        command = ["stdbuf", "-oL", *command]
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{where}: ngspice took more than {TIMEOUT} s, see {folder}") from None
    seconds = time.monotonic() - start
    log = folder / "ngspice.log"
    log.write_text(run.stdout)
    if run.returncode != 0:
        check_trouble(run.stdout, f"{where}, exit {run.returncode}")
        raise CharacteriseError(f"{where}: ngspice exited with {run.returncode}, see {log}")
    return parse_output(run.stdout, deck.names, where), seconds


def rounded(value):
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, float):
        return float(f"{value:.5g}")
    return value


def plan(descriptor, corner, netlist, pdk_root, index_1=INDEX_1_NS, index_2=None,
         constraint_index=CONSTRAINT_INDEX_NS):
    ports = netlist_ports(netlist, descriptor.name)
    check_ports(descriptor, ports, str(netlist))
    decks = [leakage_deck(descriptor, corner, netlist, ports, pdk_root)]
    for arc in arcs_of(descriptor):
        make = enable_deck if arc.timing_type == "rising_edge" else arc_deck
        decks.append(make(descriptor, corner, arc, netlist, ports, pdk_root, index_1, index_2))
    if descriptor.latch:
        points = range(len(check_grid(constraint_index, "constraint index")))
        decks += [capture_deck(descriptor, corner, row, column, netlist, ports, pdk_root, constraint_index, moved)
                  for moved in (False, True) for row in points for column in points]
        decks += [pulse_deck(descriptor, corner, row, netlist, ports, pdk_root, constraint_index) for row in points]
    return decks


def searched(figures, swing, first_end, where):
    for edge in EDGES:
        if figures[f"stray_{edge}"] > STORED * swing:
            raise CharacteriseError(f"{where}: the output never settles; after a {edge} of the data it ends "
                                    f"{figures[f'stray_{edge}']:.4g} V from the nearer rail")
    for edge in EDGES:
        old, new = (0.0, swing) if edge == "rise" else (swing, 0.0)
        if abs(figures[f"reach_{edge}"] - new) > STORED * swing:
            raise CharacteriseError(f"{where}: the latch never stores; after a {edge} of the data at the far end of "
                                    f"the search the output ends at {figures[f'reach_{edge}']:.4g} V")
        if abs(figures[f"{first_end}_{edge}"] - old) > STORED * swing:
            what = "does not close" if first_end == "late" else "stores without a pulse of the enable"
            raise CharacteriseError(f"{where}: the latch {what}; after a {edge} of the data at the near end of the "
                                    f"search the output ends at {figures[f'{first_end}_{edge}']:.4g} V")
    if figures["steps"] >= SEARCH_LIMIT:
        raise CharacteriseError(f"{where}: the search did not converge in {SEARCH_LIMIT} steps")
    brackets = {}
    for edge in EDGES:
        passing, failing = figures[f"pass_{edge}"] * 1e9, figures[f"fail_{edge}"] * 1e9
        step = max(STEP_SHARE * min(abs(passing), abs(failing)), STEP_FLOOR_NS)
        if not 0 < passing - failing <= 2 * step:
            raise CharacteriseError(f"{where}: the {edge} bracket runs from {failing:.6g} to {passing:.6g} ns, "
                                    f"not upward within {2 * step:.3g} ns")
        brackets[edge] = (passing, failing)
    return brackets


def backed_off(edge_ns):
    return edge_ns + MARGIN * abs(edge_ns)


def constraint_tables(descriptor, corner, results, index):
    # Setup is the least offset that stored the data edge, from the search on the final level. Hold is
    # the negated greatest offset at which the output stayed within half its swing of the old level, from
    # the search on the whole waveform. Each is backed off from its own end of its bracket.
    data, enable, _ = latch_pins(descriptor)
    swing = pin_swing(descriptor, corner, data)
    setup = {edge: [] for edge in EDGES}
    hold = {edge: [] for edge in EDGES}
    width = []
    for row in range(len(index)):
        for table in (*setup.values(), *hold.values()):
            table.append([])
        for column in range(len(index)):
            for kind, tables, end in (("setup", setup, 0), ("hold", hold, 1)):
                label = f"{kind} at {row}_{column}"
                where = f"{descriptor.name} {label} ({index[row]:g} ns on {enable}, {index[column]:g} ns on " \
                        f"{data}) at {corner.name}"
                for edge, bracket in searched(results[label], swing, "late", where).items():
                    tables[edge][row].append(backed_off(bracket[end] if kind == "setup" else -bracket[end]))
        label = f"pulse width at {row}"
        where = f"{descriptor.name} {label} ({index[row]:g} ns on {enable}) at {corner.name}"
        brackets = searched(results[label], swing, "none", where)
        width.append(backed_off(max(passing for passing, _ in brackets.values())))
    grid = {"index_1_ns": list(index), "index_2_ns": list(index)}
    return [
        {"pin": data, "related_pin": enable, "timing_type": "setup_falling", **grid,
         "rise_constraint_ns": setup["rise"], "fall_constraint_ns": setup["fall"]},
        {"pin": data, "related_pin": enable, "timing_type": "hold_falling", **grid,
         "rise_constraint_ns": hold["rise"], "fall_constraint_ns": hold["fall"]},
        {"pin": enable, "related_pin": enable, "timing_type": "min_pulse_width", "index_1_ns": list(index),
         "rise_constraint_ns": width},
    ]


def assemble(descriptor, corner, results, area, index_1=INDEX_1_NS, index_2=None,
             constraint_index=CONSTRAINT_INDEX_NS):
    index_2 = load_grid(descriptor, index_2)
    leakage = leakage_table(descriptor, corner, results["leakage"])
    pins = {}
    arcs = []
    for pin in descriptor.pins:
        pins[pin.name] = {"direction": pin.direction, "related_power_pin": pin.power,
                          "related_ground_pin": pin.ground}
        if pin.direction == "output":
            pins[pin.name]["function"] = pin.function
    row, column = nominal_point(index_1, index_2)
    for arc in arcs_of(descriptor):
        where = f"{descriptor.name} {arc.label} at {corner.name}"
        figures = results[arc.label]
        tables, energies = arc_tables(descriptor, corner, arc, figures, leakage, index_1, index_2, where)
        arcs.append({
            "pin": arc.pin, "related_pin": arc.related, "timing_sense": arc.sense, "timing_type": arc.timing_type,
            "index_1_ns": list(index_1), "index_2_pf": list(index_2),
            **tables,
            "rise_energy_pj": energies["rise"], "fall_energy_pj": energies["fall"],
        })
        entry = pins[arc.related]
        if "capacitance_pf" not in entry:
            point = f"{row}_{column}"
            entry.update(capacitance_pf(figures[f"input_charge_rise_{point}"], figures[f"input_charge_fall_{point}"],
                                        pin_swing(descriptor, corner, arc.related), f"{where}, pin {arc.related}"))
    for pin in descriptor.inputs:
        if "capacitance_pf" not in pins[pin.name]:
            raise CharacteriseError(f"{descriptor.name}: input {pin.name} has no arc to measure its capacitance")
    found = {
        "cell": descriptor.name, "corner": corner.name, "process": corner.process, "temp": corner.temp,
        "vdd": corner.vdd, "vddio": corner.vddio, "area_um2": area,
        "thresholds": dict(THRESHOLDS),
        "pins": pins,
        "leakage_nw": leakage,
        "arcs": arcs,
    }
    if descriptor.latch:
        found["latch"] = {"state": descriptor.latch.state, "inverse": descriptor.latch.inverse,
                          "data": descriptor.latch.data, "enable": descriptor.latch.enable}
        found["constraints"] = constraint_tables(descriptor, corner, results, constraint_index)
    return rounded(found)


def characterise(names, corners, out=OUT, jobs=None, extracted=EXTRACTED, lef=LEF,
                 index_1=INDEX_1_NS, index_2=None, report=print, descriptors=None,
                 constraint_index=CONSTRAINT_INDEX_NS):
    jobs = jobs or cores()
    pdk_root = environment()["PDK_ROOT"]
    out = Path(out)
    work = out / "work"
    errors = []
    pairs = {}
    for corner in corners:
        for name in names:
            target = out / corner.name / f"{name}.json"
            if target.exists():
                target.unlink()
            try:
                descriptor = (descriptors or {}).get(name) or cells.cell(name)
                area = area_um2(Path(lef) / f"{name}.lef", name)
                decks = plan(descriptor, corner, Path(extracted) / f"{name}.spice", pdk_root, index_1, index_2,
                             constraint_index)
            except (CharacteriseError, KeyError) as error:
                errors.append(f"{name} at {corner.name}: {error}")
                continue
            pairs[(name, corner.name)] = (descriptor, corner, area, decks)

    # the arc decks run longest, so they start first and the pool ends on short searches
    queue = [(key, deck) for key, (_, _, _, decks) in pairs.items() for deck in decks]
    queue.sort(key=lambda item: item[1].arc is None)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(key, deck.label): pool.submit(run_deck, deck, work) for key, deck in queue}

    written = {}
    for key, (descriptor, corner, area, decks) in pairs.items():
        results, seconds, failed = {}, {}, False
        for deck in decks:
            try:
                results[deck.label], seconds[deck.label] = futures[(key, deck.label)].result()
            except CharacteriseError as error:
                errors.append(str(error))
                failed = True
        timing = ", ".join(f"{label} {value:.1f} s" for label, value in seconds.items())
        report(f"characterise: {corner.name} {descriptor.name} {sum(seconds.values()):.1f} s on one core ({timing})")
        if failed:
            continue
        try:
            result = assemble(descriptor, corner, results, area, index_1, index_2, constraint_index)
        except CharacteriseError as error:
            errors.append(str(error))
            continue
        target = out / corner.name / f"{descriptor.name}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(result, indent=2) + "\n")
        written[key] = result
    if errors:
        raise CharacteriseError("\n".join(errors))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3.11 -m kite_shift.characterise",
                                     description="characterise the extracted cells with ngspice")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to characterise, all by default")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="Liberty corners, all by default")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for CORNER/CELL.json and the decks")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes side by side")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the [[corner]] entries")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        known = load_corners(args.limits)
        chosen = args.corners or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CharacteriseError(f"no Liberty corner {', '.join(unknown)}; the corners with a lib are "
                                    f"{', '.join(known)}")
        if args.jobs is not None and args.jobs < 1:
            raise CharacteriseError(f"--jobs {args.jobs} is not a positive count")
        written = characterise(args.cells or list(cells.CELLS), [known[name] for name in chosen], args.out,
                               args.jobs)
    except CharacteriseError as error:
        for message in str(error).splitlines():
            print(f"characterise: {message}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {len(written)} files under {args.out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
