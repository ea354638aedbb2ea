from kite_shift import handcalc, report, sizing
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


VOLTAGES = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"), ("nml", "NML"), ("nmh", "NMH"))


def devices(sizes):
    return {name: Size(**entry) for name, entry in sizes.items()}


def hand_figures(table, supplies, sizes, corner):
    size = devices(sizes)
    voltages = receiver_voltages(table, supplies, corner, size["MN0"], size["MP0"])
    return {"vil": voltages.vil, "vm": voltages.vm, "vih": voltages.vih, "nml": voltages.nml, "nmh": voltages.nmh}


def hand_figures_all(table, supplies, sizes, corners):
    # cutoff corners keep their error
    hand, cutoff = {}, {}
    for corner in corners:
        try:
            hand[corner] = hand_figures(table, supplies, sizes, corner)
        except handcalc.CutoffError as error:
            cutoff[corner] = str(error)
    return hand, cutoff


def simulated_figures(figures, cell):
    return {key: figures[f"{cell}_{key}_v"] for key, _ in VOLTAGES}


def compared_rows(hand, simulated, corners):
    return [report.Row(corner, figure, hand[corner][figure], simulated[corner][figure])
            for corner in corners if corner in hand for figure, _ in VOLTAGES]


def comparison(cell, table, supplies, hand, cutoff, simulated, figures, corners):
    compared = compared_rows(hand, simulated, corners)
    volts = report.volts
    text = [
        "",
        "### Critical voltages against the extracted cell",
        "",
        "The hand figures are those of the receiving inverter, from the regime equations with KR of MN0 and MP0. The "
        "simulated figures come from the DC transfer curve of X with A swept from 0 to IOVDD, VIL and VIH at the "
        "points of unity gain and VM where X crosses VDD/2. A comes from an IOVDD driver, so NML is VIL and NMH is "
        "IOVDD less VIH.",
        "",
    ]
    lines = []
    for c in corners:
        if c in hand:
            entries = tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}" for key, _ in VOLTAGES)
        else:
            entries = tuple(f"cutoff / {volts(simulated[c][key])}" for key, _ in VOLTAGES)
        lines.append((c, f"{supplies[c].vdd:g}", f"{supplies[c].vddio:g}") + entries)
    text += report.markdown_table(
        ("Corner", "VDD (V)", "IOVDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in VOLTAGES), lines)
    text += [
        "",
        "The receiving inverter alone, from the DC curve of A_N in the same runs, against the same hand figures:",
        "",
    ]
    names = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"))
    lines = []
    for c in corners:
        stage = {key: figures[c][f"{cell}_stage_{key}_v"] for key, _ in names}
        lines.append((c,) + tuple(f"{'cutoff' if c not in hand else volts(hand[c][key])} / {volts(stage[key])}"
                                  for key, _ in names))
    text += report.markdown_table(("Corner",) + tuple(f"{label} hand / sim (V)" for _, label in names), lines)
    text += ["", "### Differences", ""]
    for c, error in cutoff.items():
        text += [
            f"At {c} the level-1 solver finds no hand figure: {error}. The fitted thresholds of sg13_hv_nmos and "
            f"sg13_hv_pmos sum to {table[c]['sg13_hv_nmos'].vt0 + table[c]['sg13_hv_pmos'].vt0:.3f} V, above VDD = "
            f"{supplies[c].vdd:g} V, so the level-1 curve has a dead band in which neither device conducts. The "
            "extracted cell still switches there, through the subthreshold conduction that level 1 leaves out, and "
            "its figures in the table are the measured ones.",
            "",
        ]
    text += report.differences(compared)
    low = [row for row in compared if row.figure == "vil"]
    if low and all(row.hand < row.simulated for row in low):
        text += [
            "",
            "The hand VIL lies below the simulated one at every corner with a hand figure. Level 1 keeps VM below "
            "VDD - |VTP| of the fit, while the kit's sg13_hv_pmos still conducts below its fitted threshold, and the "
            "restoring inverter puts the unity-gain point of the cell a little above that of the receiving stage.",
        ]
    return text
