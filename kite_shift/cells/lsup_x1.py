from kite_shift.layout import series_pair, sized_device
from kite_shift.sizing import (OUTPUT_NMOS_WIDTH, OUTPUT_PMOS_FINGERS, PULL_UP_WIDTH, THICK_LENGTH, Size,
                               input_inverter, pull_down)


def size(table, supplies, rows):
    mn0, mp0 = input_inverter(table, supplies, rows)
    mn = pull_down(table, supplies, rows)
    mp = Size("sg13_hv_pmos", PULL_UP_WIDTH, THICK_LENGTH, 1)
    return {
        "MN0": mn0,
        "MP0": mp0,
        "MN1": mn,
        "MN2": mn,
        "MP1": mp,
        "MP2": mp,
        "MD1": mp,
        "MD2": mp,
        "MNX": Size("sg13_hv_nmos", OUTPUT_NMOS_WIDTH, THICK_LENGTH, 1),
        "MPX": Size("sg13_hv_pmos", round(OUTPUT_PMOS_FINGERS * rows["pad_pmos"]["max_finger"], 3), THICK_LENGTH,
                    OUTPUT_PMOS_FINGERS),
    }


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


def draw(canvas, sizes):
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
