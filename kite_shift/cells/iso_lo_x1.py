import math

from kite_shift.layout import STRIP, series_pair, sized_device
from kite_shift.sizing import ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, input_inverter, stack_ratio


def isolation_nand(table, supplies, rows):
    # the pull-ups take the full finger of their row, and the stack the width that gives the wanted KR
    width = rows["core_pmos"]["max_finger"]
    pmos = Size("sg13_lv_pmos", width, THIN_LENGTH, 1)
    kr, share = stack_ratio(table, supplies)
    corner = table[ISOLATION_CORNER]
    stack = kr * corner["sg13_lv_pmos"].kp * pmos.ratio / (share * corner["sg13_lv_nmos"].kp) * THIN_LENGTH
    stack = math.ceil(stack * 100 - 1e-6) / 100
    if stack > rows["core_nmos"]["max_finger"] + 1e-9:
        raise SizingError(f"the stack needs {stack:.3g} um, more than one finger of the core NMOS row")
    return Size("sg13_lv_nmos", stack, THIN_LENGTH, 1), pmos


def size(table, supplies, rows):
    nmos, pmos = isolation_nand(table, supplies, rows)
    mnx, mpx = input_inverter(table, supplies, rows)
    return {"MNA": nmos, "MNI": nmos, "MPA": pmos, "MPI": pmos, "MNX": mnx, "MPX": mpx}


def draw(canvas, sizes):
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
