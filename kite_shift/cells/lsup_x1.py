from kite_shift.cells import up_shifter
from kite_shift.cells.up_shifter import latch, latch_end, latch_wiring
from kite_shift.layout import METAL2, sized_device


def size(table, supplies, rows):
    return up_shifter.core_sizes(table, supplies, rows)


def draw(canvas, sizes):
    core = latch(canvas, sizes)

    # output inverter
    mnx = sized_device(canvas, sizes, "MNX", "pad_nmos", latch_end(core))
    mpx = sized_device(canvas, sizes, "MPX", "pad_pmos", latch_end(core))
    canvas.join_gates(mpx, mnx)
    latch_wiring(canvas, sizes, core, [mpx.gate])

    # X from the output drains
    x_x = mnx.drains[0]
    canvas.run(mnx.drain_via_y, mnx.drains)
    canvas.pin("X", x_x, mpx.drain_via_y - 0.25, mnx.drain_via_y - METAL2 / 2, 1, "output",
               vias=(mpx.drain_via_y,))
    canvas.rail_ports(2)
    return None
