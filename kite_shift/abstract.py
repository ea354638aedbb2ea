import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kite_shift import layout
from kite_shift import template as frame_template

LAYERS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5"}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
NUMBER = r"(-?\d+(?:\.\d+)?)"
RECT = re.compile(rf"RECT {NUMBER} {NUMBER} {NUMBER} {NUMBER} ;$")
LAYER = re.compile(r"LAYER (\S+) ;$")
EPSILON = 1e-4


class AbstractError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    attributes: list = field(default_factory=list)
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    head: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)
    tail: list = field(default_factory=list)


def _shape(line, layer, number):
    match = RECT.match(line)
    if not match:
        raise AbstractError(f"line {number}: cannot read '{line}'")
    if layer is None:
        raise AbstractError(f"line {number}: RECT before any LAYER")
    x1, y1, x2, y2 = (float(value) for value in match.groups())
    if not (x1 < x2 and y1 < y2):
        raise AbstractError(f"line {number}: empty RECT")
    return layer, (x1, y1, x2, y2)


def parse(text):
    macro = Macro()
    state, pin, layer = "head", None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        # obsolete since LEF 5.6, and OpenROAD warns on it
        if line == "NOWIREEXTENSIONATPIN ON ;":
            continue

        if state in ("head", "tail"):
            if state == "head" and line.startswith("PIN "):
                pin = Pin(line.split()[1])
                state = "pin"
            elif state == "head" and line == "OBS":
                state, layer = "obs", None
            elif line.startswith(("PIN ", "OBS")):
                raise AbstractError(f"line {number}: '{line}' after the macro's end")
            elif state == "head" and line.startswith("END "):
                macro.tail.append(raw)
                state = "tail"
            else:
                (macro.head if state == "head" else macro.tail).append(raw)
        elif state == "pin":
            if line == "PORT":
                state, layer = "port", None
            elif line == f"END {pin.name}":
                if not pin.shapes:
                    raise AbstractError(f"line {number}: pin {pin.name} has no shape")
                macro.pins.append(pin)
                state = "head"
            elif line.startswith(("DIRECTION", "USE", "SHAPE", "ANTENNA")):
                pin.attributes.append(line)
            else:
                raise AbstractError(f"line {number}: cannot read '{line}' in pin {pin.name}")
        elif line == "END":
            state = "pin" if state == "port" else "tail"
        elif LAYER.match(line):
            layer = LAYER.match(line).group(1)
        else:
            shape = _shape(line, layer, number)
            (pin.shapes if state == "port" else macro.obstructions).append(shape)
    if state != "tail" or not any(line.strip().startswith("END LIBRARY") for line in macro.tail):
        raise AbstractError("the LEF ends before END LIBRARY")
    return macro


def _inside(box, port):
    return (box[0] >= port[0] - EPSILON and box[1] >= port[1] - EPSILON
            and box[2] <= port[2] + EPSILON and box[3] <= port[3] + EPSILON)


def covered(boxes, port):
    # A port computed in floating point may lie a rounding error off the edges
    # that Magic writes, so edges within EPSILON count as one.
    xs = sorted({port[0], port[2]} | {x for box in boxes for x in (box[0], box[2])
                                       if port[0] + EPSILON < x < port[2] - EPSILON})
    ys = sorted({port[1], port[3]} | {y for box in boxes for y in (box[1], box[3])
                                       if port[1] + EPSILON < y < port[3] - EPSILON})
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            middle = ((x1 + x2) / 2, (y1 + y2) / 2)
            if not any(b[0] - EPSILON <= middle[0] <= b[2] + EPSILON and b[1] - EPSILON <= middle[1] <= b[3] + EPSILON
                       for b in boxes):
                return False
    return True


def cut(macro, ports):
    names = {pin.name for pin in macro.pins}
    for net in ports:
        if net not in names:
            raise AbstractError(f"port {net} has no PIN in the LEF")
    moved = []
    for pin in macro.pins:
        boxes = [(LAYERS.get(layer, layer), box) for layer, box in ports.get(pin.name, [])]
        if not boxes:
            raise AbstractError(f"PIN {pin.name} has no labelled port")
        kept = []
        for layer, box in pin.shapes:
            if any(layer == port_layer and _inside(box, port) for port_layer, port in boxes):
                kept.append((layer, box))
            else:
                moved.append((layer, box))
        for port_layer, port in boxes:
            inner = [box for layer, box in kept if layer == port_layer and _inside(box, port)]
            if not covered(inner, port):
                raise AbstractError(f"PIN {pin.name}: {port_layer} does not cover its port {port}")
        pin.shapes = kept
    macro.obstructions = macro.obstructions + moved
    return macro


def _grouped(shapes, indent):
    lines = []
    layers = sorted({layer for layer, _ in shapes}, key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))
    for layer in layers:
        lines.append(f"{indent}LAYER {layer} ;")
        for box in sorted({box for shape_layer, box in shapes if shape_layer == layer}, key=lambda b: (b[1], b[0], b[3], b[2])):
            lines.append(f"{indent}  RECT {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f} ;")
    return lines


def write(macro, header):
    lines = [header] + macro.head
    for pin in macro.pins:
        lines.append(f"  PIN {pin.name}")
        lines += [f"    {attribute}" for attribute in pin.attributes]
        lines.append("    PORT")
        lines += _grouped(pin.shapes, "      ")
        lines.append("    END")
        lines.append(f"  END {pin.name}")
    if macro.obstructions:
        lines.append("  OBS")
        lines += _grouped(macro.obstructions, "      ")
        lines.append("  END")
    return "\n".join(lines + macro.tail) + "\n"


def ports_by_net(name, frame, sizes=layout.sizing.BUILT):
    ports = {}
    for net, layer, box in layout.ports(name, frame, sizes):
        ports.setdefault(net, []).append((layer, box))
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.abstract")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--sizes", default=str(layout.sizing.BUILT))
    args = parser.parse_args(argv)
    path = Path(args.lef)
    header = (f"# generated by Magic from build/layout/{args.cell}.tcl, which kite_shift.layout writes, "
              "with each pin cut to its labelled port by kite_shift.abstract")
    try:
        macro = parse(path.read_text())
        text = write(cut(macro, ports_by_net(args.cell, frame_template.load(), args.sizes)), header)
    except (ValueError, OSError, KeyError) as error:
        print(f"kite_shift.abstract: {path}: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
