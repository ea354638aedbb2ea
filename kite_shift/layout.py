import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kite_shift import sizing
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

    rail: bool = True
    sources: list = field(default_factory=list)
    drains: list = field(default_factory=list)
    gate: tuple = (0.0, 0.0)
    gates: list = field(default_factory=list)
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
        if row["grow"] == "up":
            bottom, top = row["edge"], row["edge"] + device.width
        else:
            bottom, top = row["edge"] - device.width, row["edge"]
        pad_low = row["gate_pad"]
        pad_high = pad_low + GATE_PAD
        pitch = CONTACT + 2 * CONTACT_TO_GATE + device.length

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
        # ties the drain of a series pair to the gate pad on its right
        drain = device.drains[-1]
        pad_x, pad_y = device.gates[-1]
        row = self.row(device.row)
        if row["grow"] == "up":
            self.rect("m1", drain - STRIP / 2, row["edge"] + device.width - 0.1, drain + STRIP / 2, pad_y + GATE_PAD / 2)
        else:
            self.rect("m1", drain - STRIP / 2, pad_y - GATE_PAD / 2, drain + STRIP / 2, row["edge"] - device.width + 0.1)
        self.rect("m1", drain - STRIP / 2, pad_y - GATE_PAD / 2, pad_x, pad_y + GATE_PAD / 2)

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


def latch(canvas, sizes, rail=True):
    # pull-downs and current-limited pull-ups of the up-shifting core
    return {
        "MN1": sized_device(canvas, sizes, "MN1", "pad_nmos", 8.0, rail=rail),
        "pair1": series_pair(canvas, sizes, "MP1", "MD1", "pad_pmos", 13.0),
        "MN2": sized_device(canvas, sizes, "MN2", "pad_nmos", 18.0, gate_side="right", rail=rail),
        "pair2": series_pair(canvas, sizes, "MP2", "MD2", "pad_pmos", 22.0),
    }


def latch_wiring(canvas, sizes, core, n1_gates):
    # Draws the rest of the core: diodes, input inverter, N1 on to the gate pads
    # of the output stage, N2, A with its pin and A_N. The output stage is drawn
    # between latch and latch_wiring.
    pad0, pad1 = canvas.track("pad", 0), canvas.track("pad", 1)
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)
    mn1, pair1, mn2, pair2 = core["MN1"], core["pair1"], core["MN2"], core["pair2"]
    canvas.diode(pair1)
    canvas.diode(pair2)

    # core-side tier: input inverter
    mn0 = sized_device(canvas, sizes, "MN0", "core_nmos", 40.0)
    mp0 = sized_device(canvas, sizes, "MP0", "core_pmos", 40.0)
    canvas.join_gates(mn0, mp0)

    # N1: MN1, MD1 drain and gate, gate of MP2, on to the output stage
    canvas.drain_to(mn1, pad0)
    canvas.bridge(*pair1.gates[1], pad0)
    canvas.bridge(*pair2.gates[0], pad0)
    for gate_x, gate_y in n1_gates:
        canvas.bridge(gate_x, gate_y, pad0)
    canvas.track_segment(pad0, mn1.drains[0], n1_gates[-1][0])

    # N2: MN2, MD2 drain and gate, gate of MP1
    canvas.drain_to(mn2, pad1)
    pad_x, pad_y = pair2.gates[1]
    canvas.via1(pad_x, pad_y)
    canvas.via1(pad_x, pad1)
    canvas.metal2(pad_x, pad_y, pad1)
    canvas.gate_to(pair1, pad1)
    canvas.track_segment(pad1, pair1.gate[0], pad_x)

    # A: pin, MN1 gate, input inverter gate
    a_x = 4.0
    canvas.bridge(mn1.gate[0], mn1.gate[1], pad1)
    canvas.track_segment(pad1, a_x, mn1.gate[0])
    canvas.bridge(mn0.gate[0], mn0.gate[1], core0)
    canvas.track_segment(core0, a_x, mn0.gate[0])
    canvas.pin("A", a_x, pad1 - 0.3, core0 + 0.3, 0, "input", vias=(pad1, core0))

    # A_N: input inverter to MN2 gate
    canvas.drain_to(mn0, core1)
    canvas.drain_to(mp0, core1)
    an_x = mn2.gate[0]
    canvas.track_segment(core1, an_x, max(mn0.drains + mp0.drains))
    canvas.via1(an_x, core1)
    canvas.gate_to(mn2, core1)


def lsup_x1(canvas, sizes):
    core = latch(canvas, sizes)

    # output inverter
    mnx = sized_device(canvas, sizes, "MNX", "pad_nmos", 32.0)
    mpx = sized_device(canvas, sizes, "MPX", "pad_pmos", 32.0)
    canvas.join_gates(mpx, mnx)
    latch_wiring(canvas, sizes, core, [mpx.gate])

    # X: output inverter drains
    x_x = mnx.drains[0]
    canvas.pin("X", x_x, mpx.drain_via_y - 0.25, mnx.drain_via_y + 0.25, 1, "output",
               vias=(mpx.drain_via_y, mnx.drain_via_y))
    canvas.rail_ports(2)
    return None


def iso_lo_x1(canvas, sizes):
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)

    def device(name, row, x, **options):
        return sized_device(canvas, sizes, name, row, x, **options)

    def pair(left, right, row, x, **options):
        return series_pair(canvas, sizes, left, right, row, x, **options)

    # nand: ISO_N gates on the left, A gates on the right, MNI at the bottom of the stack
    iso_x, stack_x, a_x, inverter_x = 4.0, 5.5, 8.0, 10.0
    stack = pair("MNI", "MNA", "core_nmos", stack_x, series=True)
    pull_ups = pair("MPI", "MPA", "core_pmos", stack_x, split=True)
    canvas.join_gates(stack, pull_ups, 0)
    canvas.join_gates(stack, pull_ups, 1)

    # output inverter
    mnx = device("MNX", "core_nmos", inverter_x)
    mpx = device("MPX", "core_pmos", inverter_x)
    canvas.join_gates(mnx, mpx)

    # ISO_N and A: pins, tracks and the gate columns
    pin_low, pin_high = stack.drain_via_y - 0.25, pull_ups.drain_via_y + 0.25
    for net, x, (gate_x, gate_y), index in (("ISO_N", iso_x, stack.gates[0], 1), ("A", a_x, stack.gates[1], 0)):
        canvas.bridge(gate_x, gate_y, core0)
        canvas.track_segment(core0, x, gate_x)
        canvas.pin(net, x, pin_low, pin_high, index, "input", vias=(core0,))

    # X_N: stack and pull-up drains to the inverter gates
    canvas.drain_to(stack, core1)
    canvas.drain_to(pull_ups, core1)
    gate_x, gate_y = mpx.gate
    canvas.bridge(gate_x, gate_y, core1)
    canvas.track_segment(core1, min(pull_ups.drains), gate_x)

    # X: inverter drains, the PMOS ones joined on Metal1 between the diffusion and the gate bar. Metal2
    # there would merge with the pin and leave its port uncovered in the LEF.
    x_x = mnx.drains[0]
    row = canvas.row("core_pmos")
    low, high = row["gate_pad"] + 0.03, row["gate_pad"] + 0.03 + STRIP
    for x in mpx.drains:
        canvas.rect("m1", x - STRIP / 2, low, x + STRIP / 2, row["edge"] - mpx.width + 0.1)
    canvas.rect("m1", min(mpx.drains) - STRIP / 2, low, max(mpx.drains) + STRIP / 2, high)
    canvas.pin("X", x_x, mnx.drain_via_y - 0.25, mpx.drain_via_y + 0.25, 2, "output",
               vias=(mnx.drain_via_y, mpx.drain_via_y))
    canvas.rail_ports(3)
    return None


def lsdn_x1(canvas, sizes):
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)

    def device(name, row, x, **options):
        return sized_device(canvas, sizes, name, row, x, **options)

    # core-side tier: thick-oxide receiving inverter in the window, thin output inverter beside it
    mn0 = device("MN0", "window_nmos", 8.0)
    mp0 = device("MP0", "window_pmos", 8.0)
    canvas.join_gates(mn0, mp0)
    mn1 = device("MN1", "core_nmos", 20.0)
    mp1 = device("MP1", "core_pmos", 20.0)
    canvas.join_gates(mn1, mp1)

    # A: pin to the receiving gates
    a_x = 4.0
    canvas.bridge(mn0.gate[0], mn0.gate[1], core0)
    canvas.track_segment(core0, a_x, mn0.gate[0])
    canvas.pin("A", a_x, core0 - 0.3, core1 + 0.3, 0, "input", vias=(core0,))

    # A_N: receiving drains to the output gates
    canvas.drain_to(mn0, core1)
    canvas.drain_to(mp0, core1)
    canvas.bridge(mn1.gate[0], mn1.gate[1], core1)
    canvas.track_segment(core1, min(mn0.drains + mp0.drains), mn1.gate[0])

    # X: output drains
    canvas.drain_to(mn1, core0)
    canvas.drain_to(mp1, core0)
    canvas.track_segment(core0, min(mn1.drains + mp1.drains), max(mn1.drains + mp1.drains))
    x_x = mn1.drains[0]
    canvas.pin("X", x_x, core0 - 0.3, mp1.drain_via_y + 0.25, 1, "output", vias=(mp1.drain_via_y, core0))
    canvas.rail_ports(2)

    # the window reaches WINDOW_MARGIN past the receiving gate pads and diffusions
    thick = [mn0, mp0]
    left = min(min(item.span[0], item.gate[0] - GATE_PAD / 2) for item in thick) - WINDOW_MARGIN
    right = max(item.span[1] for item in thick) + WINDOW_MARGIN
    return left, right


# Metal2 runs of lsup_en_x1 across the pad-side PMOS row: EN from the foot to
# its pin, and X between the drains of the series pull-ups. Each run meets its
# pin at the pin's lower edge, because the abstract keeps only those shapes of
# a pin that lie within its port.
ENABLE_RUN = 2.0
OUTPUT_RUN = 1.75


def lsup_en_x1(canvas, sizes):
    pad1 = canvas.track("pad", 1)

    # pull-downs, each on its foot
    core = latch(canvas, sizes, rail=False)
    mne1 = sized_device(canvas, sizes, "MNE1", "pad_nmos", 11.0)
    mne2 = sized_device(canvas, sizes, "MNE2", "pad_nmos", 14.5)

    # hold, enable inverter, and the NOR with N1 at the top of each series pull-up
    mnh = sized_device(canvas, sizes, "MNH", "pad_nmos", 23.6, gate_side="right")
    mni = sized_device(canvas, sizes, "MNI", "pad_nmos", 27.5)
    mpi = sized_device(canvas, sizes, "MPI", "pad_pmos", 27.5)
    canvas.join_gates(mpi, mni)
    chains = sorted(int(name[3:]) for name in sizes if name.startswith("MPX"))
    if not chains or any(f"MPG{chain}" not in sizes for chain in chains):
        raise ValueError(f"{canvas.name}: every MPXn of the NOR needs its MPGn")
    mnx = sized_device(canvas, sizes, "MNX", "pad_nmos", 32.0)
    mng = sized_device(canvas, sizes, "MNG", "pad_nmos", 34.0, gate_side="right")
    pairs = [series_pair(canvas, sizes, f"MPX{chain}", f"MPG{chain}", "pad_pmos", 32.0 + 4.5 * index)
             for index, chain in enumerate(chains)]
    canvas.join_gates(pairs[0], mnx)

    latch_wiring(canvas, sizes, core, [pair.gates[0] for pair in pairs])
    mn1, mn2 = core["MN1"], core["MN2"]

    # feet: MN1 sources to MNE1 drains, MN2 sources to MNE2 drains
    foot_y = canvas.row("pad_nmos")["edge"] - 0.25
    canvas.run(foot_y, mn1.sources + mne1.drains)
    canvas.run(foot_y, mne2.drains + mn2.sources)

    # N2 on to the hold device
    canvas.drain_to(mnh, pad1)
    canvas.track_segment(pad1, core["pair2"].gates[1][0], mnh.drains[0])

    # EN: pin, foot gates, enable inverter gates
    en_x = mni.gate[0]
    for mne in (mne1, mne2):
        canvas.via1(*mne.gate)
        canvas.metal2(mne.gate[0], mne.gate[1], ENABLE_RUN)
    canvas.run(ENABLE_RUN, [], mne1.gate[0], en_x)
    canvas.pin("EN", en_x, ENABLE_RUN + METAL2 / 2, mni.gate[1] + 0.25, 1, "input", vias=(mpi.gate[1], mni.gate[1]))

    # EN_N: enable inverter drains, hold gate, NOR gates
    canvas.drain_to(mni, pad1)
    canvas.drain_to(mpi, pad1)
    canvas.bridge(mnh.gate[0], mnh.gate[1], pad1)
    canvas.bridge(mng.gate[0], mng.gate[1], pad1)
    for pair in pairs:
        pad_x, pad_y = pair.gates[1]
        canvas.via1(pad_x, pad_y)
        canvas.via1(pad_x, pad1)
        canvas.metal2(pad_x, pad_y, pad1)
    canvas.track_segment(pad1, mnh.gate[0], pairs[-1].gates[1][0])

    # X: NOR drains, with the pin between the two runs and clear of the first pair's inner strip
    x_x = mnx.drains[0]
    canvas.run(OUTPUT_RUN, [pair.drains[0] for pair in pairs], start=x_x)
    canvas.run(mnx.drain_via_y, mnx.drains + mng.drains)
    canvas.pin("X", x_x, OUTPUT_RUN + METAL2 / 2, mnx.drain_via_y - METAL2 / 2, 2, "output")
    canvas.rail_ports(3)
    return None


def fill_pitch(canvas, sizes):
    canvas.rail_ports(0)
    return None


CELLS = {"lsup_x1": lsup_x1, "lsup_en_x1": lsup_en_x1, "lsdn_x1": lsdn_x1, "fill_pitch": fill_pitch,
         "iso_lo_x1": iso_lo_x1}


def draw(name, frame, sizes=sizing.BUILT):
    canvas = Canvas(name, frame)
    canvas.lines += [
        "drc off",
        "snap internal",
        "load " + name,
    ]
    canvas.frame_shapes()
    window = CELLS[name](canvas, sizing.load(name, sizes) if name in sizing.CELLS else {})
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
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--sizes", default=str(sizing.BUILT))
    args = parser.parse_args(argv)
    frame = frame_template.load()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            print(f"kite_shift.layout: no cell {name}", file=sys.stderr)
            return 2
        (out / f"{name}.tcl").write_text(script(name, frame, args.sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
