import math
from dataclasses import dataclass, replace
from pathlib import Path

from kite_shift import cards, handcalc, netlist, samples


def number(value):
    return f"{value:.6g}"


EDGES = ("rise", "fall")
RAILS = ("VDD", "IOVDD")

# A rises at the start of each period and falls half a period later. The first period settles the
# latch from the operating point and the second is measured, and each half holds the IOVDD current
# 40 ns after its edge.
PERIOD_NS = 100.0
START_NS = 5.0
TRANSITION_NS = 0.1
LOAD_PF = 0.02
TAIL_NS = 40.0

# The energy integrals step at 20 ps at most. A limit of exactly 10 ps has stopped ngspice on lsup_x1
# with a time step too small.
STEP_NS = 0.01
MAX_STEP_NS = 0.02


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class Bench:
    netlist: Path
    cell: str
    ports: tuple
    data: str
    output: str
    ground: str
    branches: dict


def check_bench(bench):
    if not bench.branches:
        raise EnergyError(f"{bench.cell}: no supply branch to measure")
    ports = {port.lower() for port in bench.ports}
    named = [bench.data, bench.output, bench.ground] + [port for port, _ in bench.branches.values()]
    for port in named:
        if port.lower() not in ports:
            raise EnergyError(f"{bench.cell}: no port {port}")
    if len({port.lower() for port in named}) != len(named):
        raise EnergyError(f"{bench.cell}: one port takes two roles")
    if len(named) != len(bench.ports):
        left = sorted(ports - {port.lower() for port in named})
        raise EnergyError(f"{bench.cell}: ports {', '.join(left)} have no role")
    for branch, (_, rail) in bench.branches.items():
        if rail not in RAILS:
            raise EnergyError(f"{bench.cell}: branch {branch} sits on {rail}, not on one of {', '.join(RAILS)}")


def edge_times():
    second = START_NS + PERIOD_NS
    return {"rise": second, "fall": second + PERIOD_NS / 2}


def ramp_ns():
    return TRANSITION_NS / 0.8


def data_points(vdd):
    ramp = ramp_ns()
    points = ["0 0"]
    for period in range(2):
        rise = START_NS + period * PERIOD_NS
        fall = rise + PERIOD_NS / 2
        points += [f"{number(rise)}n 0", f"{number(rise + ramp)}n {number(vdd)}",
                   f"{number(fall)}n {number(vdd)}", f"{number(fall + ramp)}n 0"]
    return " ".join(points)


def branch_names(bench):
    names = []
    for branch in bench.branches:
        names += [f"charge_{branch}_{edge}" for edge in EDGES]
        names += [f"tail_{branch}_{edge}" for edge in EDGES]
    return names


def split_deck(bench, corner, models, load_pf=LOAD_PF):
    # one source a branch, each at its rail's voltage
    check_bench(bench)
    volts = {"VDD": corner.vdd, "IOVDD": corner.vddio}
    roles = {bench.data.lower(): "data", bench.output.lower(): "output", bench.ground.lower(): "0"}
    roles.update({port.lower(): f"rail_{branch}" for branch, (port, _) in bench.branches.items()})
    lines = [f"* kite_shift.energy branch split of {bench.cell} at {corner.name}", *models,
             f".temp {corner.temp:g}", f".include {Path(bench.netlist).resolve()}"]

    # The trapezoidal rule rings in the supply currents, by about 100 nA on lsup_x1 at typ, so the tail
    # currents are read with Gear's method. The charges come out within 1 % either way.
    lines.append(".option method=gear")
    lines += [f"vbranch_{branch} rail_{branch} 0 {number(volts[rail])}"
              for branch, (_, rail) in bench.branches.items()]
    lines += [f"vdata data 0 pwl({data_points(corner.vdd)})",
              f"xdut {' '.join(roles[port.lower()] for port in bench.ports)} {bench.cell}",
              f"cload output 0 {number(load_pf)}p",
              ".control",
              f"tran {number(STEP_NS)}n {number(START_NS + 2 * PERIOD_NS)}n 0 {number(MAX_STEP_NS)}n"]
    times = edge_times()
    for branch in bench.branches:
        for edge in EDGES:
            start = times[edge]
            lines += [f"meas tran m_charge integ i(vbranch_{branch}) from={number(start)}n "
                      f"to={number(start + PERIOD_NS / 2)}n",
                      f"echo \"charge_{branch}_{edge} = $&m_charge\"",
                      f"meas tran m_tail find i(vbranch_{branch}) at={number(start + TAIL_NS)}n",
                      f"echo \"tail_{branch}_{edge} = $&m_tail\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), branch_names(bench)


@dataclass(frozen=True)
class Split:
    energy_fj: dict
    tail_na: dict

    @property
    def total_fj(self):
        return sum(self.energy_fj.values())

    def rail_tail(self, branches, edge):
        return sum(self.tail_na[branch, edge] for branch in branches)


def split_figures(found, bench, corner):
    # a supply that delivers current reads a negative current through its source
    volts = {"VDD": corner.vdd, "IOVDD": corner.vddio}
    energy, tail = {}, {}
    for branch, (_, rail) in bench.branches.items():
        for edge in EDGES:
            energy[branch, edge] = -found[f"charge_{branch}_{edge}"] * volts[rail] * 1e15
            tail[branch, edge] = -found[f"tail_{branch}_{edge}"] * 1e9
    return Split(energy, tail)


def simulate_split(bench, corner, models, folder, load_pf=LOAD_PF):
    text, names = split_deck(bench, corner, models, load_pf)
    try:
        found, _ = samples.run_deck(text, names, folder)
    except samples.SampleError as error:
        raise EnergyError(str(error)) from None
    return split_figures(found, bench, corner)


# hand analysis

HV_NMOS, HV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# each device of the core by its model, gate and the two nets of its channel, as the extracted lsup_x1
# names them
GROUPS = {
    "MN1": (HV_NMOS, "A", ("n1", "VSS")),
    "MN2": (HV_NMOS, "a_n", ("n2", "VSS")),
    "MP1": (HV_PMOS, "n2", ("IOVDD", "p1")),
    "MD1": (HV_PMOS, "n1", ("p1", "n1")),
    "MP2": (HV_PMOS, "n1", ("IOVDD", "p2")),
    "MD2": (HV_PMOS, "n2", ("p2", "n2")),
    "MPX": (HV_PMOS, "n1", ("IOVDD", "X")),
    "MNX": (HV_NMOS, "n1", ("X", "VSS")),
}

# the branch that charges each switching net, the kind of its swing and the edge of A on which it rises
NODES = {
    "a": (None, "input", "rise"),
    "a_n": ("input", "input", "fall"),
    "n1": ("latch", "latch", "fall"),
    "n2": ("latch", "latch", "rise"),
    "p1": ("latch", "inner", "fall"),
    "p2": ("latch", "inner", "rise"),
    "bn1": ("latch", "inner", "fall"),
    "bn2": ("latch", "inner", "rise"),
    "x": ("output", "full", "rise"),
    "xd1": ("delay", "full", "fall"),
    "xd2": ("delay", "full", "rise"),
    "xd3": ("delay", "full", "fall"),
}
SUPPLY_NETS = {"vdd": "VDD", "iovdd": "IOVDD", "iovdd_out": "IOVDD", "iovdd_delay": "IOVDD", "vss": "VSS"}
BRANCHES = ("input", "latch", "output", "delay")

JUNCTION_KEYS = ("cjorbot", "vbirbot", "pbot", "cjorsti", "vbirsti", "psti", "cjorgat", "vbirgat", "pgat")
STEPS = 400
SETTLE_STEPS = 40


@dataclass(frozen=True)
class Junction:
    # zero-bias capacitance, built-in voltage and grading of the bottom, the isolation edge and the gate edge
    bottom: tuple
    edge: tuple
    gate: tuple

    def charge(self, area_m2, perimeter_m, width_m, reverse):
        total = 0.0
        for (capacitance, built_in, grading), size in ((self.bottom, area_m2), (self.edge, perimeter_m - width_m),
                                                       (self.gate, width_m)):
            if 1 + reverse / built_in <= 0:
                raise EnergyError(f"a junction forward biased by {-reverse:.3g} V lies beyond its built-in voltage")
            total += capacitance * max(size, 0.0) * built_in / (1 - grading) * (
                (1 + reverse / built_in) ** (1 - grading) - 1)
        return total


def junctions(models=None):
    found = {}
    for device, (name, model) in cards.CARDS.items():
        path = (Path(models) if models else cards.folder()) / name
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise EnergyError(f"{path}: no such model file") from None
        block = cards.model_block(text, model, f"{path} {model}")
        values = [cards.parameter(block, key, f"{path} {model}") for key in JUNCTION_KEYS]
        found[device] = Junction(tuple(values[0:3]), tuple(values[3:6]), tuple(values[6:9]))
    return found


def wiring(core):
    # coupling capacitances of the extracted netlist, by the pair of nets they join
    found = {}
    for line in core.others:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise EnergyError(f"{core.name}: capacitor line {line!r} is not name, two nets and a value")
        try:
            value = float(fields[3])
        except ValueError:
            raise EnergyError(f"{core.name}: capacitor {fields[0]} has the value {fields[3]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise EnergyError(f"{core.name}: capacitor {fields[0]} of {value} F")
        pair = frozenset((fields[1].lower(), fields[2].lower()))
        found[pair] = found.get(pair, 0.0) + value
    return found


@dataclass(frozen=True)
class Supplies:
    vdd: float
    vddio: float


@dataclass(frozen=True)
class Hand:
    node_charge: dict
    window: dict
    contention: dict
    crowbar: dict
    energy_fj: dict
    branches: tuple

    @property
    def total_fj(self):
        return sum(self.energy_fj.values())


def integrate(capacitance, start, stop, through, charging, steps=STEPS):
    # time for a current charging(v) to carry a node across [start, stop], and the charge that through(v)
    # passes meanwhile, by the midpoint rule over the node voltage
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise EnergyError(f"{steps!r} steps")
    if capacitance <= 0:
        raise EnergyError(f"a node capacitance of {capacitance:.4g} F")
    if stop <= start:
        return 0.0, 0.0
    width = (stop - start) / steps
    window = charge = 0.0
    for index in range(steps):
        level = start + (index + 0.5) * width
        current = charging(level)
        if current <= 0:
            raise EnergyError(f"nothing drives the node at {level:.3f} V, so the window never closes")
        interval = capacitance * width / current
        window += interval
        charge += through(level) * interval
    return window, charge


class Core:
    def __init__(self, subckt, table, corner, supplies, oxides, junction, load_f):
        if not supplies.vdd > 0 or not supplies.vddio > 0:
            raise EnergyError(f"supplies of {supplies.vdd} V and {supplies.vddio} V")
        if load_f < 0:
            raise EnergyError(f"a load of {load_f:.4g} F")
        if corner not in table:
            raise EnergyError(f"the level-1 table has no corner {corner}")
        self.subckt, self.devices_of, self.supplies = subckt, table[corner], supplies
        self.oxides, self.junction, self.load = oxides, junction, load_f
        self.wires = wiring(subckt)
        for device in subckt.devices:
            for name, entries in (("level-1 table", self.devices_of), ("gate capacitances", oxides),
                                  ("junction capacitances", junction)):
                if device.model not in entries:
                    raise EnergyError(f"the {name} has no {device.model} for {device.name}")
        self.vtp = self.devices_of[HV_PMOS].vt0
        if supplies.vddio <= self.vtp:
            raise EnergyError(f"IOVDD of {supplies.vddio} V does not exceed the PMOS threshold of {self.vtp} V")
        nets = subckt.nets() | {net for pair in self.wires for net in pair}
        unknown = sorted(nets - set(NODES) - set(SUPPLY_NETS))
        if unknown:
            raise EnergyError(f"{subckt.name}: nets {', '.join(unknown)} have no role in the core")
        self.nodes = [net for net in NODES if net in nets]
        self.boosted = {node: f"b{node}" in nets for node in ("n1", "n2")}
        self.groups = {name: self.group(name) for name in GROUPS}
        for node in ("n1", "n2"):
            if self.boosted[node]:
                middle = f"b{node}"
                self.groups[f"B{node}A"] = self.group_between(("IOVDD", middle))
                self.groups[f"B{node}B"] = self.group_between((middle, node))

    # devices

    def group(self, name):
        # the output stage may sit on a supply of its own
        model, gate, ends = GROUPS[name]
        if name == "MPX" and "iovdd_out" in self.subckt.nets():
            ends = ("IOVDD_OUT", "X")
        try:
            return self.level1(self.subckt.where(model, gate, ends))
        except netlist.NetlistError as error:
            raise EnergyError(str(error)) from None

    def group_between(self, ends):
        found = [device for device in self.subckt.devices
                 if device.model == HV_PMOS and device.ends == frozenset(net.lower() for net in ends)]
        if not found:
            raise EnergyError(f"{self.subckt.name}: no boost device between {' and '.join(ends)}")
        return self.level1(found)

    def level1(self, fingers):
        lengths = {netlist.metres(device.param("l"), "u", device.name) for device in fingers}
        if len(lengths) != 1:
            raise EnergyError(f"{', '.join(device.name for device in fingers)} differ in length")
        width = sum(netlist.width_um(device) for device in fingers)
        return replace(self.devices_of[fingers[0].model], w=width, l=lengths.pop())

    # levels

    def top(self, node):
        return self.supplies.vddio if self.boosted[node] else self.supplies.vddio - self.vtp

    def levels(self, net):
        net = net.lower()
        if net in SUPPLY_NETS:
            level = {"VDD": self.supplies.vdd, "IOVDD": self.supplies.vddio, "VSS": 0.0}[SUPPLY_NETS[net]]
            return level, level
        kind = NODES[net][1]
        if kind == "input":
            return 0.0, self.supplies.vdd
        if kind == "latch":
            return 0.0, self.top(net)
        if kind == "inner":
            return self.vtp, self.supplies.vddio
        return 0.0, self.supplies.vddio

    def step(self, net, edge):
        net = net.lower()
        if net in SUPPLY_NETS:
            return 0.0
        low, high = self.levels(net)
        return high - low if NODES[net][2] == edge else low - high

    # charge of one node over its rising swing

    def node_charge(self, node):
        edge = NODES[node][2]
        rise = self.step(node, edge)
        low, high = self.levels(node)
        charge = 0.0
        for device in self.subckt.devices:
            oxide, junction = self.oxides[device.model], self.junction[device.model]
            width = netlist.width_um(device) * 1e-6
            length = netlist.metres(device.param("l"), "u", device.name) * 1e-6
            channel = (device.drain, device.source)
            if device.gate.lower() == node and node not in {device.drain.lower(), device.source.lower()}:
                charge += oxide.cox * width * length * self.inverted(device, low, high)
            if device.gate.lower() == node:
                charge += sum(oxide.overlap * width * (rise - self.step(end, edge)) for end in channel)
            for end, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
                if end.lower() != node:
                    continue
                charge += oxide.overlap * width * (rise - self.step(device.gate, edge))
                body = self.levels(device.body)[0]
                square = netlist.metres(device.param(area), "p", device.name) * 1e-12
                edge_m = netlist.metres(device.param(perimeter), "u", device.name) * 1e-6
                if device.model.endswith("nmos"):
                    charge += (junction.charge(square, edge_m, width, high - body)
                               - junction.charge(square, edge_m, width, low - body))
                else:
                    charge += (junction.charge(square, edge_m, width, body - low)
                               - junction.charge(square, edge_m, width, body - high))
        for pair, capacitance in self.wires.items():
            if node in pair:
                other = next(iter(pair - {node}), node)
                charge += capacitance * (rise - self.step(other, edge))
        if node == "x":
            charge += self.load * rise
        if charge <= 0:
            raise EnergyError(f"{self.subckt.name}: node {node} has no capacitance")
        return charge

    def inverted(self, device, low, high):
        # share of the gate swing over which the channel is inverted, from the source nearer the body's rail
        threshold = self.devices_of[device.model].vt0
        if device.model.endswith("nmos"):
            source = min(self.levels(device.drain)[0], self.levels(device.source)[0])
            return max(0.0, high - max(low, source + threshold))
        source = max(self.levels(device.drain)[1], self.levels(device.source)[1])
        return max(0.0, min(high, source - threshold) - low)

    # currents

    def pull_up(self, devices, gates, node):
        # a PMOS stack from IOVDD, solved as an NMOS stack measured down from IOVDD
        vddio = self.supplies.vddio
        try:
            return handcalc.series_stack(devices, [vddio - gate for gate in gates], vddio - node).current
        except handcalc.CutoffError:
            return 0.0

    def branch(self, side, opposite, node):
        pull_up, diode = ("MP1", "MD1") if side == "n1" else ("MP2", "MD2")
        return self.pull_up((self.groups[pull_up], self.groups[diode]), (opposite, node), node)

    def boost(self, side, node):
        if not self.boosted[side]:
            return 0.0
        return self.pull_up((self.groups[f"B{side}A"], self.groups[f"B{side}B"]), (0.0, 0.0), node)

    def charging(self, side, node):
        return self.branch(side, 0.0, node) + self.boost(side, node)

    def through(self, level):
        gate = handcalc.NandGate(pull_up=(self.groups["MPX"],), pull_down=(self.groups["MNX"],),
                                 vdd=self.supplies.vddio)
        try:
            return gate.pull_down_current([level], gate.output([level]))
        except handcalc.CutoffError:
            return 0.0

    def sink(self, level):
        return self.groups["MN1"].current(self.supplies.vdd, level) - self.branch("n1", 0.0, level)

    def pulled_down(self, level):
        sink = self.sink(level)
        if sink <= 0:
            raise EnergyError(f"MN1 does not overcome its pull-up with N1 at {level:.3f} V")
        return sink

    def fight_low(self):
        # N1 at which MN1 and its pull-up carry one current before N2 rises
        low, high = 0.0, self.top("n1")
        if self.sink(low) > 0:
            return 0.0
        while high - low > handcalc.VOLTAGE_TOLERANCE:
            middle = (low + high) / 2
            if self.sink(middle) > 0:
                high = middle
            else:
                low = middle
        return high

    def output_currents(self, gate, output):
        vddio = self.supplies.vddio
        mpx, mnx = self.groups["MPX"], self.groups["MNX"]
        return mpx.current(vddio - gate, vddio - output), mnx.current(gate, output)

    def settle(self, gate, output, interval, load):
        # X at the end of a step by the implicit Euler rule, found by bisection, which stays stable for
        # any step
        low, high = 0.0, self.supplies.vddio
        for _ in range(SETTLE_STEPS):
            middle = (low + high) / 2
            up, down = self.output_currents(gate, middle)
            if load * (middle - output) < interval * (up - down):
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def output_charge(self, capacitance, load, start, stop, drive, steps):
        # charge that MPX draws while N1 moves from start to stop, and the swing of X still left at the end
        if load <= 0:
            raise EnergyError("X has no capacitance")
        output = 0.0 if stop < start else self.supplies.vddio
        width = (stop - start) / steps
        drawn = 0.0
        for index in range(steps):
            level = start + (index + 0.5) * width
            current = drive(level)
            if current <= 0:
                raise EnergyError(f"nothing drives N1 at {level:.3f} V")
            interval = capacitance * abs(width) / current
            output = self.settle(level, output, interval, load)
            drawn += self.output_currents(level, output)[0] * interval
        left = self.supplies.vddio - output if stop < start else 0.0
        return drawn, left

    # per edge

    def analyse(self, steps=STEPS):
        charges = {node: self.node_charge(node) for node in self.nodes if NODES[node][0]}
        window, contention, crowbar = {}, {}, {}
        off = self.supplies.vddio - self.vtp

        # the pull-up of the falling node conducts until the opposite node passes IOVDD less its threshold
        for edge, rising, falling in (("rise", "n2", "n1"), ("fall", "n1", "n2")):
            capacitance = charges[rising] / self.top(rising)
            window[edge], contention[edge] = integrate(
                capacitance, 0.0, min(off, self.top(rising)),
                lambda level: self.branch(falling, level, 0.0),
                lambda level: self.charging(rising, level), steps)

        # the output stage follows N1 on its own time scale, so X is solved over each step of N1
        capacitance = charges["n1"] / self.top("n1")
        load = charges["x"] / self.supplies.vddio
        drawn = {}
        for edge, start, stop in (("rise", self.top("n1"), self.fight_low()), ("fall", 0.0, self.top("n1"))):
            drive = self.pulled_down if edge == "rise" else (lambda level: self.charging("n1", level))
            drawn[edge], left = self.output_charge(capacitance, load, start, stop, drive, steps)
            drawn[edge] += load * left
        crowbar["rise"] = drawn["rise"] - charges["x"]
        crowbar["fall"] = drawn["fall"]

        volts = {"input": self.supplies.vdd}
        energy = {}
        present = [branch for branch in BRANCHES if any(NODES[node][0] == branch for node in charges)]
        for branch in present:
            for edge in EDGES:
                charge = sum(value for node, value in charges.items()
                             if NODES[node][0] == branch and NODES[node][2] == edge)
                if branch == "latch":
                    charge += contention[edge]
                if branch == "output":
                    charge = drawn[edge]
                energy[branch, edge] = charge * volts.get(branch, self.supplies.vddio) * 1e15
        return Hand(charges, window, contention, crowbar, energy, tuple(present))


def analyse(subckt, table, corner, supplies, oxides, junction, load_f=LOAD_PF * 1e-12, steps=STEPS):
    return Core(subckt, table, corner, supplies, oxides, junction, load_f).analyse(steps)


# hand beside simulation

# Each branch and edge of the hand figures must lie within this factor of the simulated one, which a factor
# of 2 or a swapped edge would break. Entries below the floor on both sides are printed and not judged.
BOUND = 1.4
FLOOR_FJ = 20.0

# a branch whose simulated edges differ by more than this share must have its larger edge on the same side
ORDER_SHARE = 0.10


@dataclass(frozen=True)
class Entry:
    branch: str
    edge: str
    hand: float
    simulated: float

    @property
    def judged(self):
        return max(abs(self.hand), abs(self.simulated)) >= FLOOR_FJ

    @property
    def ratio(self):
        return self.hand / self.simulated if self.simulated > 0 else math.inf

    @property
    def held(self):
        return not self.judged or 1 / BOUND <= self.ratio <= BOUND


def compare(hand, split):
    simulated = {branch for branch, _ in split.energy_fj}
    if set(hand.branches) != simulated:
        raise EnergyError(f"the hand analysis has the branches {', '.join(hand.branches)} and the simulation "
                          f"{', '.join(sorted(simulated))}")
    return [Entry(branch, edge, hand.energy_fj[branch, edge], split.energy_fj[branch, edge])
            for branch in hand.branches for edge in EDGES]


def orders(hand, split):
    # per branch, whether the hand puts the larger energy on the edge the simulation does, where that is clear
    found = {}
    for branch in hand.branches:
        rise, fall = split.energy_fj[branch, "rise"], split.energy_fj[branch, "fall"]
        if abs(rise - fall) <= ORDER_SHARE * max(abs(rise), abs(fall)):
            continue
        found[branch] = (hand.energy_fj[branch, "rise"] > hand.energy_fj[branch, "fall"]) == (rise > fall)
    return found


def agrees(hand, split):
    return all(entry.held for entry in compare(hand, split)) and all(orders(hand, split).values())


EDGE_NAMES = {"rise": "rising", "fall": "falling"}


def report_lines(hand, split, cell, corner, study_title="Up-shifter study"):
    entries = compare(hand, split)
    order = orders(hand, split)
    lines = [
        "## Energy per cycle of the up-shifter core",
        "",
        f"The hand analysis takes the core of {cell} at {corner} with {LOAD_PF * 1000:g} fF on X. Each switching "
        "node draws from its branch the charge of every gate, overlap, junction and wiring capacitance on it over "
        "its swing, with the overlaps and wiring to a node that moves the other way counted across both swings. "
        "The latch branch adds the contention charge of each edge. The pull-up of the falling node conducts until "
        "the rising node passes IOVDD less a PMOS threshold, and the rising node is charged by its own pull-up "
        "and boost, both from the level-1 currents. The output branch draws what MPX carries while N1 crosses "
        "its swing and X follows by the level-1 currents of MPX and MNX, which holds the crowbar charge.",
        "",
        f"The simulation puts each branch on a supply of its own and integrates its current over the 50 ns after "
        f"each edge of A, on the extracted netlist with {TRANSITION_NS:g} ns input transitions. Each hand figure "
        f"lies within a factor of {BOUND:g} of the simulated one where either reaches {FLOOR_FJ:g} fJ.",
        "",
        "| Branch | Edge of A | Hand (fJ) | Simulated (fJ) | Hand / simulated | Within the bound |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        ratio = f"{entry.ratio:.2f}" if entry.judged and math.isfinite(entry.ratio) else ""
        verdict = ("yes" if entry.held else "no") if entry.judged else "not judged"
        lines.append(f"| {entry.branch} | {EDGE_NAMES[entry.edge]} | {entry.hand:.1f} | {entry.simulated:.1f} | "
                     f"{ratio} | {verdict} |")
    lines.append(f"| all | both | {hand.total_fj:.1f} | {split.total_fj:.1f} | "
                 f"{hand.total_fj / split.total_fj:.2f} | |")
    lines += ["", "| Edge of A | Contention window (ps) | Contention charge (fC) | Crowbar charge (fC) |",
              "|---|---|---|---|"]
    for edge in EDGES:
        lines.append(f"| {EDGE_NAMES[edge]} | {hand.window[edge] * 1e12:.0f} | {hand.contention[edge] * 1e15:.2f} | "
                     f"{hand.crowbar[edge] * 1e15:.2f} |")
    wrong = [branch for branch, held in order.items() if not held]
    missed = [entry for entry in entries if not entry.held]
    lines.append("")
    if not missed and not wrong:
        lines.append(f"Every judged figure lies within the bound, and each branch whose edges differ by more than "
                     f"{ORDER_SHARE * 100:g} % has its larger edge on the same side in both.")
    else:
        for entry in missed:
            lines.append(f"The {entry.branch} branch on the {EDGE_NAMES[entry.edge]} edge lies outside the bound, "
                         f"at {entry.ratio:.2f} of the simulated figure.")
        for branch in wrong:
            lines.append(f"The {branch} branch has its larger edge on the other side in the hand analysis.")
    lines.append(f"The {study_title} compares the options of the core that led to this one.")
    return lines


# the core on supplies of its own

BRANCH_PORTS = {"input": ("VDD", "VDD"), "latch": ("IOVDD", "IOVDD"), "output": ("IOVDD_OUT", "IOVDD"),
                "delay": ("IOVDD_DELAY", "IOVDD")}


def split_branches(subckt):
    # moves the output stage and any delay chain onto IOVDD ports of their own
    try:
        subckt.split_supply(subckt.where(*GROUPS["MPX"]), "IOVDD", "IOVDD_OUT")
        chain = [device for device in subckt.devices if device.model == HV_PMOS and "iovdd" in device.ends
                 and any(end.startswith("xd") for end in device.ends)]
        if chain:
            subckt.split_supply(chain, "IOVDD", "IOVDD_DELAY")
    except netlist.NetlistError as error:
        raise EnergyError(str(error)) from None
    ports = {port.lower() for port in subckt.ports}
    return {branch: entry for branch, entry in BRANCH_PORTS.items() if entry[0].lower() in ports}


def core_bench(path, subckt):
    branches = split_branches(subckt)
    return Bench(path, subckt.name, tuple(subckt.ports), "A", "X", "VSS", branches)


def section_lines(netlist_path, cell, corner, pdk_root, work, table, supplies, load_f=LOAD_PF * 1e-12):
    # the hand analysis of a core beside its simulation split by branch, as report lines
    subckt = netlist.read(netlist_path, cell)
    bench = core_bench(Path(work) / f"{cell}_branches.spice", subckt)
    Path(work).mkdir(parents=True, exist_ok=True)
    bench.netlist.write_text(f"* {cell} with its branches on supplies of their own, written by kite_shift.energy\n"
                             + subckt.text())
    split = simulate_split(bench, corner, samples.corner_libraries(corner.process, pdk_root),
                           Path(work) / "branches")
    oxides = {model: cards.oxide(model) for model in cards.CARDS}
    hand = analyse(subckt, table, corner.name, supplies, oxides, junctions(), load_f)
    return report_lines(hand, split, cell, corner.name)
