import re
from dataclasses import dataclass, field, replace
from pathlib import Path

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

# diffusion of a lone finger that no layout has drawn yet, 0.34 um long at each end as at the outer
# ends of the extracted fingers
LONE_DIFFUSION_UM = 0.34


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: tuple = ()

    @property
    def ends(self):
        return frozenset((self.drain.lower(), self.source.lower()))

    def param(self, key):
        for name, value in self.params:
            if name == key:
                return value
        raise NetlistError(f"{self.name} has no {key}")

    def line(self):
        params = " ".join(f"{key}={value}" for key, value in self.params)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} {params}".rstrip()


def lone(name, drain, gate, source, body, model, w_um, l_um):
    # a device added to an extracted netlist, with the diffusion of an unshared finger
    if model not in MODELS:
        raise NetlistError(f"{name}: no model {model}")
    if not w_um > 0 or not l_um > 0:
        raise NetlistError(f"{name}: width {w_um} um and length {l_um} um must be positive")
    area = f"{w_um * LONE_DIFFUSION_UM:.6g}p"
    perimeter = f"{2 * (w_um + LONE_DIFFUSION_UM):.6g}u"
    params = (("ad", area), ("pd", perimeter), ("as", area), ("ps", perimeter), ("w", f"{w_um:g}u"),
              ("l", f"{l_um:g}u"), ("pre_layout", "0"))
    return Device(name, drain, gate, source, body, model, params)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    others: list = field(default_factory=list)

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += self.others
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def nets(self):
        found = {port.lower() for port in self.ports}
        for device in self.devices:
            found.update(net.lower() for net in (device.drain, device.gate, device.source, device.body))
        return found

    def where(self, model, gate, ends):
        # the fingers of one device, found by model, gate net and the two nets of its channel
        ends = frozenset(net.lower() for net in ends)
        found = [device for device in self.devices
                 if device.model == model and device.gate.lower() == gate.lower() and device.ends == ends]
        if not found:
            raise NetlistError(f"{self.name}: no {model} with gate {gate} between {' and '.join(sorted(ends))}")
        return found

    def remove(self, devices):
        names = {device.name for device in devices}
        missing = names - {device.name for device in self.devices}
        if missing:
            raise NetlistError(f"{self.name}: no device {', '.join(sorted(missing))} to remove")
        self.devices = [device for device in self.devices if device.name not in names]

    def add(self, device):
        if device.name.lower() in {known.name.lower() for known in self.devices}:
            raise NetlistError(f"{self.name}: a device {device.name} exists already")
        self.devices.append(device)

    def reconnect(self, devices, net, other):
        # moves the channel ends of these devices from one net to another
        names = {device.name for device in devices}
        moved = 0
        for index, device in enumerate(self.devices):
            if device.name not in names:
                continue
            ends = {"drain": device.drain, "source": device.source}
            changed = {key: other for key, end in ends.items() if end.lower() == net.lower()}
            if not changed:
                raise NetlistError(f"{self.name}: {device.name} has no channel end on {net}")
            self.devices[index] = replace(device, **changed)
            moved += 1
        if moved != len(names):
            raise NetlistError(f"{self.name}: {len(names) - moved} of the devices to move are not in it")

    def split_supply(self, devices, supply, port):
        # gives the channel ends of these devices on the supply a port of their own, and leaves their bodies
        if port.lower() in self.nets():
            raise NetlistError(f"{self.name}: net {port} exists already")
        self.reconnect(devices, supply, port)
        self.ports.append(port)

    def set_width(self, devices, w_um):
        # a new finger width, with each diffusion keeping its length along the channel
        names = {device.name for device in devices}
        for index, device in enumerate(self.devices):
            if device.name not in names:
                continue
            old = width_um(device)
            params = dict(device.params)
            for area, perimeter in (("ad", "pd"), ("as", "ps")):
                square = metres(params[area], "p", device.name)
                edge = metres(params[perimeter], "u", device.name)
                length = square / old
                sides = round((edge - 2 * length) / old)
                params[area] = f"{w_um * length:.6g}p"
                params[perimeter] = f"{sides * w_um + 2 * length:.6g}u"
            params["w"] = f"{w_um:g}u"
            self.devices[index] = replace(device, params=tuple(params.items()))


def parse(text, name, where="netlist"):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == name), None)
    if start is None:
        raise NetlistError(f"{where}: no .subckt {name}")
    ports = lines[start].split()[2:]
    devices, others = [], []
    for number, line in enumerate(lines[start + 1:], start + 2):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return Subckt(name, ports, devices, others)
        if line.startswith("+"):
            raise NetlistError(f"{where}:{number}: continuation lines are not read")
        if fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in MODELS:
            params = []
            for item in fields[6:]:
                key, equals, value = item.partition("=")
                if not equals:
                    raise NetlistError(f"{where}:{number}: {item!r} is not key=value")
                params.append((key, value))
            devices.append(Device(fields[0], *fields[1:6], tuple(params)))
        elif fields[0][0] in "Xx":
            raise NetlistError(f"{where}:{number}: {fields[0]} is not a device of the kit's MOS models")
        else:
            others.append(line)
    raise NetlistError(f"{where}: .subckt {name} has no .ends")


def read(path, name):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    return parse(text, name, str(path))


def metres(value, unit, name):
    # a figure in micrometres or square micrometres, written with the unit's suffix
    match = re.fullmatch(rf"([0-9.eE+-]+){unit}", value)
    if not match:
        raise NetlistError(f"{name}: {value!r} is not a figure in {unit}")
    return float(match.group(1))


def width_um(device):
    return metres(device.param("w"), "u", device.name)
