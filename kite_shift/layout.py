import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kite_shift import cells, sizing
from kite_shift import template as frame_template

CONTACT = 0.16
CONTACT_TO_GATE = 0.11
ACTIVE_OVER_CONTACT = 0.07
STRIP = 0.26
VIA = 0.20
METAL2 = 0.28
GATE_PAD = 0.30
ENDCAP = 0.18
GATE_CONTACT_GAP = 0.30
WINDOW_MARGIN = 0.50

DEVICE_LAYERS = {
    "sg13_hv_nmos": ("hvndiff", "hvndc"),
    "sg13_hv_pmos": ("hvpdiff", "hvpdc"),
    "sg13_lv_nmos": ("ndiff", "ndc"),
    "sg13_lv_pmos": ("pdiff", "pdc"),
}

TIE_LAYERS = {
    ("ntap", "thick"): ("hvnsd", "hvnsc"),
    ("ntap", "thin"): ("nsd", "nsc"),
    ("ptap", "thick"): ("hvpsd", "hvpsc"),
    ("ptap", "thin"): ("psd", "psc"),
}


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "um"


def finger_pitch(length):
    return CONTACT + 2 * CONTACT_TO_GATE + length


def diffusion_length(fingers, length):
    # from the left end of a device's diffusion to its right end
    return 2 * ACTIVE_OVER_CONTACT + CONTACT + fingers * finger_pitch(length)


@dataclass
class Device:
    name: str
    model: str
    row: str
    x: float
    fingers: int
    width: float
    length: float
    gate_side: str = "left"
    series: bool = False
    split: bool = False
    folded: bool = False

    rail: bool = True
    sources: list = field(default_factory=list)
    drains: list = field(default_factory=list)
    gate: tuple = (0.0, 0.0)
    gates: list = field(default_factory=list)
    inner: list = field(default_factory=list)
    span: tuple = (0.0, 0.0)


class Canvas:
    def __init__(self, name, frame):
        self.name = name
        self.frame = frame
        self.lines = []
        self.ports = []
        self.shapes = []

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (x1, y1, x2, y2)))
        self.lines.append(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}; paint {layer}")

    def via1(self, x, y):
        half = VIA / 2
        self.rect("via1", x - half, y - half, x + half, y + half)

    def metal2(self, x, y1, y2, width=METAL2):
        low, high = sorted((y1, y2))
        self.rect("m2", x - width / 2, low - VIA / 2 - 0.05, x + width / 2, high + VIA / 2 + 0.05)

    def port(self, net, layer, x1, y1, x2, y2, index, use, direction, shape=None):
        self.lines.append(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.lines.append(f"label {net} c {layer}")
        self.lines.append(f"port make {index}")
        self.ports.append((net, layer, (x1, y1, x2, y2)))
        self.lines.append(f"port use {use}; port class {direction}")
        if shape:
            self.lines.append(f"port shape {shape}")

    def row(self, name):
        if name in self.frame["rows"]:
            return self.frame["rows"][name]
        return frame_template.window_rows(self.frame)[name]

    def track(self, tier, index):
        return self.frame["tracks"][f"{tier}_tier"][index] + self.frame["tracks"]["width"] / 2

    def rail_edge(self, row_name):
        rails = self.frame["rails"]
        return {
            "pad_pmos": rails["IOVDD"]["top"] - 0.10,
            "pad_nmos": rails["VSS"]["bottom"] + 0.10,
            "core_nmos": rails["VSS"]["top"] - 0.10,
            "core_pmos": rails["VDD"]["bottom"] + 0.10,
            "window_nmos": rails["VSS"]["top"] - 0.10,
            "window_pmos": rails["VDD"]["bottom"] + 0.10,
        }[row_name]

    def device(self, device):
        row = self.row(device.row)
        diffusion, contact = DEVICE_LAYERS[device.model]
        if device.width > row["max_finger"] + 1e-9:
            raise ValueError(f"{self.name}: {device.name} finger {device.width} is wider than row {device.row}")
        if (device.series or device.split) and device.fingers != 2:
            raise ValueError(f"{self.name}: {device.name} is a series or split pair and needs two fingers")
        if device.folded and device.fingers != 4:
            raise ValueError(f"{self.name}: {device.name} is a folded pair and needs four fingers")
        if row["grow"] == "up":
            bottom, top = row["edge"], row["edge"] + device.width
        else:
            bottom, top = row["edge"] - device.width, row["edge"]
        pad_low = row["gate_pad"]
        pad_high = pad_low + GATE_PAD
        pitch = finger_pitch(device.length)

        # diffusion and contact strips
        x = device.x
        strips = [x + ACTIVE_OVER_CONTACT + i * pitch for i in range(device.fingers + 1)]
        right = strips[-1] + CONTACT + ACTIVE_OVER_CONTACT
        self.rect(diffusion, x, bottom, right, top)
        rail = self.rail_edge(device.row)
        for index, left in enumerate(strips):
            centre = left + CONTACT / 2
            self.rect(contact, left, bottom + ACTIVE_OVER_CONTACT, left + CONTACT, top - ACTIVE_OVER_CONTACT)
            self.rect("m1", centre - STRIP / 2, bottom + 0.02, centre + STRIP / 2, top - 0.02)
            if device.series and 0 < index < device.fingers:
                continue
            if device.folded and index % 2 == 1:
                device.inner.append(centre)
                continue
            if device.folded and index != 2:
                device.drains.append(centre)
                continue
            if index % 2 == 0 and not (device.series and index == device.fingers):
                device.sources.append(centre)
                if not device.rail:
                    continue
                if row["grow"] == "up":
                    self.rect("m1", centre - STRIP / 2, rail, centre + STRIP / 2, bottom + 0.1)
                else:
                    self.rect("m1", centre - STRIP / 2, top - 0.1, centre + STRIP / 2, rail)
            else:
                device.drains.append(centre)

        # gates and their bar in the pad row
        gates = [left + CONTACT + CONTACT_TO_GATE for left in strips[:-1]]
        for left in gates:
            if row["grow"] == "up":
                self.rect("poly", left, bottom - ENDCAP, left + device.length, pad_high)
            else:
                self.rect("poly", left, pad_low, left + device.length, top + ENDCAP)
        left_pad = x - GATE_CONTACT_GAP - GATE_PAD / 2
        right_pad = right + GATE_CONTACT_GAP + GATE_PAD / 2
        if device.series or device.split:
            groups = [([gates[0]], left_pad), ([gates[1]], right_pad)]
        elif device.folded:
            middle = strips[2] + CONTACT / 2
            groups = [([gates[0]], left_pad), (gates[1:3], middle), ([gates[3]], right_pad)]
        else:
            groups = [(gates, left_pad if device.gate_side == "left" else right_pad)]
        for members, pad_x in groups:
            bar_left = min(members[0], pad_x - GATE_PAD / 2)
            bar_right = max(members[-1] + device.length, pad_x + GATE_PAD / 2)
            self.rect("poly", bar_left, pad_low, bar_right, pad_high)
            self.rect("pc", pad_x - CONTACT / 2, pad_low + 0.07, pad_x + CONTACT / 2, pad_high - 0.07)
            self.rect("m1", pad_x - GATE_PAD / 2, pad_low, pad_x + GATE_PAD / 2, pad_high)
            device.gates.append((pad_x, (pad_low + pad_high) / 2))
        device.gate = device.gates[0]
        device.span = (x, right)
        device.drain_via_y = top - 0.20 if row["grow"] == "up" else bottom + 0.20
        return device

    def diode(self, device):
        # ties each drain of a series or folded pair to the gate pad on its outer side
        row = self.row(device.row)
        ends = [(device.drains[-1], device.gates[-1])]
        if device.folded:
            ends.append((device.drains[0], device.gates[0]))
            self.run(inner_level(row), device.inner)
        for drain, (pad_x, pad_y) in ends:
            if row["grow"] == "up":
                self.rect("m1", drain - STRIP / 2, row["edge"] + device.width - 0.1, drain + STRIP / 2,
                          pad_y + GATE_PAD / 2)
            else:
                self.rect("m1", drain - STRIP / 2, pad_y - GATE_PAD / 2, drain + STRIP / 2,
                          row["edge"] - device.width + 0.1)
            self.rect("m1", min(drain - STRIP / 2, pad_x), pad_y - GATE_PAD / 2, max(drain + STRIP / 2, pad_x),
                      pad_y + GATE_PAD / 2)

    def join_gates(self, lower, upper, index=0):
        # a poly column joins the gate bars of an inverter's two rows
        x = lower.gates[index][0]
        self.rect("poly", x - GATE_PAD / 2, lower.gates[index][1], x + GATE_PAD / 2, upper.gates[index][1])

    def track_segment(self, y, x1, x2):
        width = self.frame["tracks"]["width"]
        self.rect("m1", min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)

    def bridge(self, x, y1, y2):
        low, high = sorted((y1, y2))
        self.rect("m1", x - GATE_PAD / 2, low, x + GATE_PAD / 2, high)

    def drain_to(self, device, y):
        for x in device.drains:
            self.via1(x, device.drain_via_y)
            self.via1(x, y)
            self.metal2(x, device.drain_via_y, y)

    def run(self, y, points, start=None, end=None):
        # vias at the points joined by one Metal2 strip, which may reach on to start and end
        for x in points:
            self.via1(x, y)
        xs = list(points) + [x for x in (start, end) if x is not None]
        self.rect("m2", min(xs) - VIA / 2 - 0.05, y - METAL2 / 2, max(xs) + VIA / 2 + 0.05, y + METAL2 / 2)

    def gate_to(self, device, y):
        x, gate_y = device.gate
        self.via1(x, gate_y)
        self.via1(x, y)
        self.metal2(x, gate_y, y)

    def pin(self, net, x, y1, y2, index, direction, vias=()):
        width = self.frame["pins"]["width"]
        low, high = sorted((y1, y2))
        self.rect("m2", x - width / 2, low, x + width / 2, high)
        for y in vias:
            self.via1(x, y)
        self.port(net, "m2", x - width / 2, low, x + width / 2, high, index, "signal", direction)

    def frame_shapes(self):
        frame = self.frame
        width = frame.width
        wells = frame["wells"]
        self.rect("nwell", 0, wells["iovdd_bottom"], width, wells["iovdd_top"])
        self.rect("nwell", 0, wells["vdd_bottom"], width, wells["vdd_top"])

        # ties under the rails
        for tie in frame["ties"]:
            diffusion, contact = TIE_LAYERS[(tie["kind"], tie["oxide"])]
            side = tie["side_clearance"]
            self.rect(diffusion, side, tie["bottom"], width - side, tie["top"])
            self.rect(contact, side + 0.07, tie["bottom"] + 0.07, width - side - 0.07, tie["top"] - 0.07)

        # rails
        for net, rail in frame["rails"].items():
            self.rect("m1", 0, rail["bottom"], width, rail["top"])

        # IOVDD strap with via stacks
        strap = frame["strap"]
        self.rect("m3", 0, strap["bottom"], width, strap["top"])
        middle = (strap["bottom"] + strap["top"]) / 2
        x = strap["via_first"]
        while x < width - strap["via_first"] + 1e-6:
            self.rect("via1", x - 0.305, middle - 0.305, x + 0.305, middle + 0.305)
            self.rect("m2", x - 0.36, strap["bottom"], x + 0.36, strap["top"])
            self.rect("via2", x - 0.305, middle - 0.305, x + 0.305, middle + 0.305)
            x += strap["via_pitch"]

    def frame_properties(self, window=None):
        frame = self.frame
        width, height = frame.width, frame.height
        oxide = frame["thick_oxide"]
        boxes = [(0, oxide["bottom"], width, oxide["top"])]
        if window:
            clearance = oxide["window_side_clearance"]
            left, right = window
            if left < clearance - 1e-9 or right > width - clearance + 1e-9:
                raise ValueError(f"{self.name}: the ThickGateOx window reaches past {clearance} um from the sides")
            boxes.append((left, oxide["window_bottom"], right, oxide["window_top"]))
        psd = [(0, band["bottom"], width, band["top"]) for band in frame["psd"]]
        self.lines.append(f'property FIXED_BBOX "0 0 {width:g} {height:g}"')
        self.lines.append(f'property MASKHINTS_THKOX "{hints(boxes)}"')
        self.lines.append(f'property MASKHINTS_PSD "{hints(psd)}"')
        self.lines.append("property LEFclass CORE")
        self.lines.append(f"property LEFsite {frame['frame']['site_name']}")
        self.lines.append('property LEFsymmetry "Y"')

    def rail_ports(self, first_index):
        uses = {"IOVDD": "power", "VSS": "ground", "VDD": "power"}
        indices = {}
        for offset, net in enumerate(("VDD", "IOVDD", "VSS")):
            rail = self.frame["rails"][net]
            indices[net] = first_index + offset
            self.port(net, "m1", 0, rail["bottom"], self.frame.width, rail["top"],
                      indices[net], uses[net], "inout", "abutment")

        # the strap carries a second label of its net, so that the abstract keeps it in the pin
        strap = self.frame["strap"]
        layer = "m" + strap["layer"].removeprefix("Metal")
        self.port(strap["net"], layer, 0, strap["bottom"], self.frame.width, strap["top"],
                  indices[strap["net"]], uses[strap["net"]], "inout", "abutment")


def inner_level(row):
    # The Metal2 strap between the inner nodes of a folded pair runs 0.21 short
    # of the vias on the gate pads, which leaves a Metal2 track free between
    # it and the rail.
    return row["edge"] + 0.44 if row["grow"] == "up" else row["edge"] - 0.44


def hints(boxes):
    return " ".join(f"{x1:g} {y1:g} {x2:g} {y2:g}" for x1, y1, x2, y2 in boxes)


def sized_device(canvas, sizes, name, row, x, **options):
    size = sizes[name]
    finger = size["w_um"] / size["fingers"]
    return canvas.device(Device(name, size["model"], row, x, size["fingers"], finger, size["l_um"], **options))


def series_pair(canvas, sizes, lower, upper, row, x, **options):
    first, second = sizes[lower], sizes[upper]
    shape = [(size["model"], size["w_um"], size["l_um"], size["fingers"]) for size in (first, second)]
    if shape[0] != shape[1] or first["fingers"] != 1:
        raise ValueError(f"{canvas.name}: {lower} and {upper} share a diffusion and need one equal finger each")
    options = options or {"series": True}
    return canvas.device(Device(f"{lower}_{upper}", first["model"], row, x, 2, first["w_um"], first["l_um"],
                                **options))


def folded_pair(canvas, sizes, lower, upper, row, x):
    # Two fingers each of a series pair in one diffusion, outer drains and the
    # source in the middle. The gate pads are the upper device's on both sides
    # and the lower device's over the source.
    first, second = sizes[lower], sizes[upper]
    shape = [(size["model"], size["w_um"], size["l_um"], size["fingers"]) for size in (first, second)]
    if shape[0] != shape[1] or first["fingers"] != 2:
        raise ValueError(f"{canvas.name}: {lower} and {upper} fold into one diffusion and need two equal fingers each")
    return canvas.device(Device(f"{lower}_{upper}", first["model"], row, x, 4, first["w_um"] / 2, first["l_um"],
                                folded=True))


def pull_up_pair(canvas, sizes, lower, upper, row, x):
    if sizes[lower]["fingers"] == 1:
        return series_pair(canvas, sizes, lower, upper, row, x)
    return folded_pair(canvas, sizes, lower, upper, row, x)


def pair_gates(pair):
    # the gate pads of a pull-up pair, lower device first and the diode's after
    if pair.folded:
        return pair.gates[1], [pair.gates[0], pair.gates[2]]
    return pair.gates[0], [pair.gates[1]]


def draw(name, frame, sizes=sizing.BUILT):
    canvas = Canvas(name, frame)
    canvas.lines += [
        "drc off",
        "snap internal",
        "load " + name,
    ]
    canvas.frame_shapes()
    window = cells.module(name).draw(canvas, sizing.load(name, sizes) if cells.sized(name) else {})
    canvas.frame_properties(window)
    return canvas


def ports(name, frame, sizes=sizing.BUILT):
    return draw(name, frame, sizes).ports


def script(name, frame, sizes=sizing.BUILT):
    canvas = draw(name, frame, sizes)
    canvas.lines += [
        "select top cell",
        f"gds write build/gds/{name}.gds",
        f"lef write build/lef/{name}.lef -nomaster",
        "quit -noprompt",
    ]
    return "\n".join([f"# generated by kite_shift.layout from template/kite_shift.toml"] + canvas.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.layout")
    parser.add_argument("cells", nargs="*", default=sorted(cells.CELLS))
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--sizes", default=str(sizing.BUILT))
    args = parser.parse_args(argv)
    frame = frame_template.load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in cells.CELLS:
            print(f"kite_shift.layout: no cell {name}", file=sys.stderr)
            return 2
        (out / f"{name}.tcl").write_text(script(name, frame, args.sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
