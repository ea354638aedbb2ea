import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kite_shift import liberty_reader
from kite_shift.reading import read_toml


DIRECTIONS = ("input", "output", "inout")


class DomainError(ValueError):
    pass


@dataclass(frozen=True)
class LibertyPin:
    direction: str
    domain: str


@dataclass
class LibertyCell:
    name: str
    source: Path
    supplies: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class End:
    where: str
    direction: str
    domain: str

    @property
    def drives(self):
        return self.direction in ("output", "inout")


@dataclass
class Netlist:
    name: str
    ports: dict = field(default_factory=dict)
    declared: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    joins: list = field(default_factory=list)


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    line: int
    connections: tuple


# liberty pin domains

def _cell(group, source):
    if group.children("bus") or group.children("bundle"):
        raise DomainError(f"{group.place}: buses and bundles are not read")
    cell = LibertyCell(group.name, source)
    for pg_pin in group.children("pg_pin"):
        cell.supplies[pg_pin.name] = pg_pin.value("voltage_name", pg_pin.name)
    for pin in group.children("pin"):
        direction = pin.value("direction")
        if direction not in DIRECTIONS:
            raise DomainError(f"{pin.place}: direction {direction} is not input, output or inout")
        related = pin.attributes.get("related_power_pin")
        if not related:
            domain = ""
        elif len(related) > 1 or related[0] not in cell.supplies:
            raise DomainError(f"{pin.place}: related_power_pin {' '.join(related)} is no pg_pin of the cell")
        else:
            domain = cell.supplies[related[0]]
        if pin.name in cell.pins:
            raise DomainError(f"{pin.place} appears twice")
        cell.pins[pin.name] = LibertyPin(direction, domain)
    return cell


def read_liberty(paths):
    if not paths:
        raise DomainError("no Liberty given")
    cells = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise DomainError(f"{path}: no such Liberty") from None
        try:
            library = liberty_reader.parse(text, path)
        except liberty_reader.ReaderError as error:
            raise DomainError(str(error)) from None
        for group in library.children("cell"):
            cell = _cell(group, path)
            known = cells.get(cell.name)
            if known and (known.pins != cell.pins or known.supplies != cell.supplies):
                raise DomainError(f"{cell.source} and {known.source} describe the pins of {cell.name} differently")
            cells.setdefault(cell.name, cell)
    return cells


# netlist reader

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<mark>[()\[\]{};:,.=#])
""", re.VERBOSE | re.DOTALL)

def tokenize(text, where):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise DomainError(f"{where}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            tokens.append(("name", match.group()[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class _Reader:
    def __init__(self, tokens, where):
        self.tokens = tokens
        self.where = where
        self.position = 0

    def line(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position][2]
        return self.tokens[-1][2] if self.tokens else 1

    def peek(self, text=None):
        if self.position >= len(self.tokens):
            return None
        token = self.tokens[self.position]
        return token if text is None or token[1] == text else None

    def take(self, what, kind=None, text=None):
        token = self.peek()
        if token is None:
            raise DomainError(f"{self.where}: the netlist ends where {what} should follow")
        if (kind and token[0] != kind) or (text and token[1] != text):
            raise DomainError(f"{self.where}:{token[2]}: '{token[1]}' where {what} should follow")
        self.position += 1
        return token[1]

    def skip(self, text):
        if self.peek(text):
            self.position += 1
            return True
        return False

    def number(self, what):
        return int(self.take(what, "number"))

    def range(self):
        if not self.skip("["):
            return None
        high = self.number("the range's first bound")
        self.take("':'", text=":")
        low = self.number("the range's second bound")
        self.take("']'", text="]")
        return high, low

    def net(self):
        token = self.peek()
        if token and token[0] == "constant":
            raise DomainError(f"{self.where}:{token[2]}: the constant {token[1]} has no domain")
        name = self.take("a net", "name")
        if self.skip("["):
            bit = self.number("a bit")
            self.take("']'", text="]")
            return f"{name}[{bit}]"
        return name


def _bits(name, bounds):
    if bounds is None:
        return [name]
    high, low = bounds
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def _declaration(reader, netlist, kind, header):
    reader.skip("wire")
    bounds = reader.range()
    while True:
        name = reader.take(f"a name in the {kind} declaration", "name")
        if kind != "wire":
            netlist.declared.add(name)
            for bit in _bits(name, bounds):
                if netlist.ports.get(bit, kind) != kind:
                    raise DomainError(f"{reader.where}:{reader.line()}: port {bit} is declared twice")
                netlist.ports[bit] = kind
        if header:
            if reader.peek(")"):
                return
            reader.take("',' or ')'", text=",")
            token = reader.peek()
            if token and token[1] in DIRECTIONS:
                return
        else:
            if reader.skip(";"):
                return
            reader.take("',' or ';'", text=",")


def _instance(reader, netlist, cell):
    line = reader.line()
    if reader.skip("#"):
        raise DomainError(f"{reader.where}:{line}: parameters of {cell} are not read")
    name = reader.take(f"the name of an instance of {cell}", "name")
    reader.take(f"'(' after {name}", text="(")
    connections = []
    while not reader.skip(")"):
        if connections:
            reader.take(f"',' between the pins of {name}", text=",")
        reader.take(f"'.' before a pin of {name}", text=".")
        pin = reader.take(f"a pin of {name}", "name")
        reader.take(f"'(' after .{pin}", text="(")
        net = None if reader.peek(")") else reader.net()
        reader.take(f"')' after the net of .{pin}", text=")")
        connections.append((pin, net))
    reader.take(f"';' after the instance {name}", text=";")
    netlist.instances.append(Instance(cell, name, line, tuple(connections)))


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DomainError(f"{path}: no such netlist") from None
    reader = _Reader(tokenize(text, path), path)
    reader.take("module", text="module")
    netlist = Netlist(reader.take("the module's name", "name"))

    # header ports, directions optional
    listed = []
    if reader.skip("("):
        while not reader.skip(")"):
            token = reader.peek()
            if token and token[1] in DIRECTIONS:
                reader.position += 1
                _declaration(reader, netlist, token[1], header=True)
                continue
            listed.append(reader.take("a port", "name"))
            if not reader.peek(")"):
                reader.take("',' or ')'", text=",")
    reader.take("';' after the module's ports", text=";")

    while not reader.skip("endmodule"):
        word = reader.take("a declaration, an instance or endmodule", "name")
        if word in DIRECTIONS or word == "wire":
            _declaration(reader, netlist, word, header=False)
        elif word == "assign":
            left = reader.net()
            reader.take("'='", text="=")
            right = reader.net()
            reader.take("';' after the assignment", text=";")
            netlist.joins.append((left, right))
        else:
            _instance(reader, netlist, word)
    if reader.peek():
        raise DomainError(f"{path}:{reader.line()}: only one module is read, and more follows endmodule")

    undeclared = [port for port in listed if port not in netlist.declared]
    if undeclared:
        raise DomainError(f"{path}: port {undeclared[0]} has no direction")
    if not netlist.instances:
        raise DomainError(f"{path}: {netlist.name} holds no instance, so nothing would be judged")
    return netlist


# port domain table

def read_ports(path):
    if path is None:
        return {}
    table = read_toml(path, "port domain table", DomainError).get("ports")
    if not isinstance(table, dict) or not table:
        raise DomainError(f"{path}: no [ports] table")
    for pattern, domain in table.items():
        if not isinstance(domain, str) or not domain:
            raise DomainError(f"{path}: the domain of {pattern} is not a name")
    return table


def port_domain(port, table):
    name = re.sub(r"\[\d+\]$", "", port)
    found = {domain for pattern, domain in table.items() if fnmatch.fnmatchcase(name, pattern)}
    if not found:
        raise DomainError(f"port {port} matches no row of the port domain table")
    if len(found) > 1:
        raise DomainError(f"port {port} matches rows of the port domain table in {' and '.join(sorted(found))}")
    return found.pop()


# joined nets

def _root(parents, net):
    while parents.setdefault(net, net) != net:
        parents[net] = parents[parents[net]]
        net = parents[net]
    return net


def nets(netlist, cells, table):
    parents = {}
    for left, right in netlist.joins:
        parents[_root(parents, left)] = _root(parents, right)

    ends, supplies = {}, set()
    for instance in netlist.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise DomainError(f"line {instance.line}: no Liberty describes {instance.cell}, the cell of {instance.name}")
        for pin, net in instance.connections:
            if net is None:
                continue
            root = _root(parents, net)
            if pin in cell.supplies:
                supplies.add(root)
                continue
            found = cell.pins.get(pin)
            if found is None:
                raise DomainError(f"line {instance.line}: {instance.cell} has no pin {pin} in Liberty")
            if not found.domain:
                raise DomainError(f"{instance.cell}/{pin} has no related_power_pin in {cell.source}")
            ends.setdefault(root, []).append(End(f"{instance.name}/{pin}", found.direction, found.domain))
    mixed = sorted(supplies & set(ends))
    if mixed:
        raise DomainError(f"net {mixed[0]} joins a supply pin to {ends[mixed[0]][0].where}, whose domain is not judged")

    # a block input drives its net from outside, and a block output is a load
    for port, kind in netlist.ports.items():
        root = _root(parents, port)
        if root in supplies:
            continue
        direction = {"input": "output", "output": "input"}.get(kind, "inout")
        ends.setdefault(root, []).append(End(f"port {port}", direction, port_domain(port, table)))
    return {net: found for net, found in ends.items() if len(found) > 1}


def mismatch(net, ends):
    domains = {end.domain for end in ends}
    if len(domains) < 2:
        return None
    drivers = {end.domain for end in ends if end.drives}
    if len(drivers) == 1:
        domain = drivers.pop()
        source = ", ".join(sorted(end.where for end in ends if end.drives))
        wrong = sorted(f"{end.where} ({end.domain})" for end in ends if end.domain != domain)
        return f"net {net}: driven in {domain} by {source}, reaches {', '.join(wrong)}"
    groups = sorted(f"{domain} at {', '.join(sorted(end.where for end in ends if end.domain == domain))}"
                    for domain in domains)
    return f"net {net} joins {' and '.join(groups)}"


def check(netlist_path, liberty_paths, ports_path=None):
    cells = read_liberty(liberty_paths)
    table = read_ports(ports_path)
    judged = nets(read_netlist(netlist_path), cells, table)
    found = [mismatch(net, ends) for net, ends in sorted(judged.items())]
    return judged, [one for one in found if one]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.domains")
    parser.add_argument("netlist")
    parser.add_argument("--lib", nargs="+", required=True)
    parser.add_argument("--ports")
    args = parser.parse_args(argv)
    try:
        judged, mismatches = check(args.netlist, args.lib, args.ports)
    except (DomainError, OSError) as error:
        print(f"kite_shift.domains: {error}", file=sys.stderr)
        print("domains: FAIL, the check could not run")
        return 1
    for message in mismatches:
        print(f"kite_shift.domains: {message}")
    ends = sum(len(found) for found in judged.values())
    if mismatches:
        print(f"domains: FAIL, {len(mismatches)} of {len(judged)} nets join two domains")
        return 1
    print(f"domains: PASS, {len(judged)} nets with {ends} ends, each net in one domain")
    return 0


if __name__ == "__main__":
    sys.exit(main())
