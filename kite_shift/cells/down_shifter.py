from kite_shift import sizing
from kite_shift.layout import GATE_PAD, WINDOW_MARGIN, sized_device
from kite_shift.sizing import RECEIVER_CORNER, THICK_LENGTH, Size, SizingError, receiver_voltages

RECEIVER_MOST_FINGERS = 24

# narrowest finger whose drain via stays inside its Metal1 strip
RECEIVER_NMOS_WIDTH = 0.40

RECEIVER_X = 8.0


def receiver(table, supplies, rows, corner=RECEIVER_CORNER):
    if RECEIVER_NMOS_WIDTH > rows["window_nmos"]["max_finger"] + 1e-9:
        raise SizingError(f"the receiver's NMOS finger of {RECEIVER_NMOS_WIDTH} um is wider than row window_nmos")
    finger = rows["window_pmos"]["max_finger"]
    nmos = Size("sg13_hv_nmos", RECEIVER_NMOS_WIDTH, THICK_LENGTH, 1)

    def margin(count):
        pmos = Size("sg13_hv_pmos", round(count * finger, 3), THICK_LENGTH, count)
        return pmos, receiver_voltages(table, supplies, corner, nmos, pmos).nml

    pmos, nml = margin(1)
    for count in range(2, RECEIVER_MOST_FINGERS + 1):
        wider, larger = margin(count)
        if larger - nml < sizing.RECEIVER_STEP:
            return nmos, pmos
        pmos, nml = wider, larger
    raise SizingError(f"the receiver's NML at {corner} still gains {sizing.RECEIVER_STEP * 1000:g} mV per finger "
                      f"at {RECEIVER_MOST_FINGERS} fingers")


def draw_stages(canvas, sizes, output_x):
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)

    def device(name, row, x, **options):
        return sized_device(canvas, sizes, name, row, x, **options)

    # receiving inverter in the window, output inverter beside it
    mn0 = device("MN0", "window_nmos", RECEIVER_X)
    mp0 = device("MP0", "window_pmos", RECEIVER_X)
    canvas.join_gates(mn0, mp0)
    mn1 = device("MN1", "core_nmos", output_x)
    mp1 = device("MP1", "core_pmos", output_x)
    canvas.join_gates(mn1, mp1)

    # A to the receiving gates
    a_x = 4.0
    canvas.bridge(mn0.gate[0], mn0.gate[1], core0)
    canvas.track_segment(core0, a_x, mn0.gate[0])
    canvas.pin("A", a_x, core0 - 0.3, core1 + 0.3, 0, "input", vias=(core0,))

    # A_N to the output gates
    canvas.drain_to(mn0, core1)
    canvas.drain_to(mp0, core1)
    canvas.bridge(mn1.gate[0], mn1.gate[1], core1)
    canvas.track_segment(core1, min(mn0.drains + mp0.drains), mn1.gate[0])

    # X from the output drains
    canvas.drain_to(mn1, core0)
    canvas.drain_to(mp1, core0)
    canvas.track_segment(core0, min(mn1.drains + mp1.drains), max(mn1.drains + mp1.drains))
    x_x = mn1.drains[0]
    canvas.pin("X", x_x, core0 - 0.3, mp1.drain_via_y + 0.25, 1, "output", vias=(mp1.drain_via_y, core0))
    canvas.rail_ports(2)

    # window around the receiving devices
    thick = [mn0, mp0]
    left = min(min(item.span[0], item.gate[0] - GATE_PAD / 2) for item in thick) - WINDOW_MARGIN
    right = max(item.span[1] for item in thick) + WINDOW_MARGIN
    return left, right
