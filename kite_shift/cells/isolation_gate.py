from kite_shift.layout import STRIP, series_pair, sized_device


def gated_inverter(canvas, sizes, enable, series_row):
    # A two-input gate with its series pair in series_row, and an output inverter.
    # The enable gates lie on the left and the A gates on the right of both pairs.
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)
    enable_x, gate_x, a_x, inverter_x = 4.0, 5.5, 8.0, 10.0
    nmos, pmos = (series_pair(canvas, sizes, f"M{kind}I", f"M{kind}A", row, gate_x,
                              **({"series": True} if row == series_row else {"split": True}))
                  for kind, row in (("N", "core_nmos"), ("P", "core_pmos")))
    canvas.join_gates(nmos, pmos, 0)
    canvas.join_gates(nmos, pmos, 1)

    # output inverter
    mnx = sized_device(canvas, sizes, "MNX", "core_nmos", inverter_x)
    mpx = sized_device(canvas, sizes, "MPX", "core_pmos", inverter_x)
    canvas.join_gates(mnx, mpx)

    # enable and A pins
    pin_low, pin_high = nmos.drain_via_y - 0.25, pmos.drain_via_y + 0.25
    for net, x, (column_x, column_y), index in ((enable, enable_x, nmos.gates[0], 1), ("A", a_x, nmos.gates[1], 0)):
        canvas.bridge(column_x, column_y, core0)
        canvas.track_segment(core0, x, column_x)
        canvas.pin(net, x, pin_low, pin_high, index, "input", vias=(core0,))

    # X_N to the inverter
    canvas.drain_to(nmos, core1)
    canvas.drain_to(pmos, core1)
    column_x, column_y = mpx.gate
    canvas.bridge(column_x, column_y, core1)
    canvas.track_segment(core1, min(nmos.drains + pmos.drains), column_x)

    # Join the PMOS drains on Metal1 between the diffusion and the gate bar, because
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
