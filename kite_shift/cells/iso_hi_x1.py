import math

from kite_shift.layout import STRIP, series_pair, sized_device
from kite_shift.sizing import ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, input_inverter, stack_ratio

# narrowest finger whose drain via stays inside its Metal1 strip
NARROWEST_NMOS = 0.40

# The output inverter has one NMOS finger, about the output stage of the kit's
# sg13g2_or2_1. Two fingers, as iso_lo_x1 has, draw about 1.6 times that gate's
# energy per cycle.
OUTPUT_FINGERS = 1


def isolation_nor(table, supplies, rows):
    # The stack takes the full finger of the core PMOS row, so that MPI and MPA share
    # one diffusion with N1 inside it, and the pull-downs take the width that gives
    # the wanted KR.
    pmos = Size("sg13_lv_pmos", rows["core_pmos"]["max_finger"], THIN_LENGTH, 1)
    kr, share = stack_ratio(table, supplies, model="sg13_lv_pmos")
    corner = table[ISOLATION_CORNER]
    width = share * corner["sg13_lv_pmos"].kp * pmos.ratio / (kr * corner["sg13_lv_nmos"].kp) * THIN_LENGTH
    width = math.ceil(width * 100 - 1e-6) / 100
    if width < NARROWEST_NMOS - 1e-9:
        raise SizingError(f"the pull-downs need {width:.3g} um, less than the narrowest finger of "
                          f"{NARROWEST_NMOS} um")
    if width > rows["core_nmos"]["max_finger"] + 1e-9:
        raise SizingError(f"the pull-downs need {width:.3g} um, more than one finger of the core NMOS row")
    return Size("sg13_lv_nmos", width, THIN_LENGTH, 1), pmos


def size(table, supplies, rows):
    nmos, pmos = isolation_nor(table, supplies, rows)
    mnx, mpx = input_inverter(table, supplies, rows, fingers=OUTPUT_FINGERS)
    return {"MPI": pmos, "MPA": pmos, "MNA": nmos, "MNI": nmos, "MNX": mnx, "MPX": mpx}


def draw(canvas, sizes):
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)

    def device(name, row, x, **options):
        return sized_device(canvas, sizes, name, row, x, **options)

    def pair(left, right, row, x, **options):
        return series_pair(canvas, sizes, left, right, row, x, **options)

    # nor: ISO gates on the left, A gates on the right, MPI at the top of the stack next to VDD
    iso_x, nor_x, a_x, inverter_x = 4.0, 5.5, 8.0, 10.0
    pull_downs = pair("MNI", "MNA", "core_nmos", nor_x, split=True)
    stack = pair("MPI", "MPA", "core_pmos", nor_x, series=True)
    canvas.join_gates(pull_downs, stack, 0)
    canvas.join_gates(pull_downs, stack, 1)

    # output inverter
    mnx = device("MNX", "core_nmos", inverter_x)
    mpx = device("MPX", "core_pmos", inverter_x)
    canvas.join_gates(mnx, mpx)

    # ISO and A: pins, tracks and the gate columns
    pin_low, pin_high = pull_downs.drain_via_y - 0.25, stack.drain_via_y + 0.25
    for net, x, (gate_x, gate_y), index in (("ISO", iso_x, pull_downs.gates[0], 1),
                                            ("A", a_x, pull_downs.gates[1], 0)):
        canvas.bridge(gate_x, gate_y, core0)
        canvas.track_segment(core0, x, gate_x)
        canvas.pin(net, x, pin_low, pin_high, index, "input", vias=(core0,))

    # X_N: pull-down and stack drains to the inverter gates
    canvas.drain_to(pull_downs, core1)
    canvas.drain_to(stack, core1)
    gate_x, gate_y = mpx.gate
    canvas.bridge(gate_x, gate_y, core1)
    canvas.track_segment(core1, min(pull_downs.drains + stack.drains), gate_x)

    # X: inverter drains. The PMOS drains meet on Metal1 between the diffusion and the gate bar, because
    # Metal2 there would merge with the pin and leave its port uncovered in the LEF.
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
