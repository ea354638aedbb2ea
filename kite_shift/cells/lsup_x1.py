from kite_shift import report, sizing
from kite_shift import template as frame_template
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


FIGURES = {
    "vtc": ("lsup_x1_inverter_vil_v", "lsup_x1_inverter_vm_v", "lsup_x1_inverter_vih_v", "lsup_x1_vil_v",
            "lsup_x1_vih_v", "lsup_x1_nml_v", "lsup_x1_nmh_v", "lsup_x1_dc_vih_v"),
    "fight": ("lsup_x1_vmin_v", "lsup_x1_delay_ns"),
}

# release 1's comparison step
RELEASE_ONE_STEP_PS = 50

# review falls by scale and fingers
REVIEW_FALLS_NS = {(1, 2): 1.19, (3, 2): 0.68}
REVIEW_RUNS = {(1, 2): "With MNX doubled", (3, 2): "With the latch tripled and MNX doubled"}


def core_choice(table, supplies):
    rows = frame_template.load()["rows"]
    oxides = up_shifter.thick_oxides()
    chosen = up_shifter.choose_core(table, supplies, rows, oxides)
    release_one, corner, load_pf = up_shifter.RELEASE_ONE_FALL_NS, up_shifter.EDGE_CORNER, up_shifter.EDGE_LOAD_PF
    wanted = up_shifter.KIT_FALL_NS / release_one
    lines = []
    review = " ".join(f"{REVIEW_RUNS[key]} it fell in {fall:g} ns, {fall / release_one:.2f} of its "
                      f"time, against {up_shifter.fall_share(table, supplies, rows, *key, oxides):.2f} by hand."
                      for key, fall in REVIEW_FALLS_NS.items())
    for scale in up_shifter.LATCH_SCALES:
        for fingers in range(1, up_shifter.OUTPUT_NMOS_MOST + 1):
            devices = up_shifter.core(table, supplies, rows, scale, fingers)
            fall, rise = up_shifter.core_edges(table, supplies, corner, devices, load_pf, oxides)
            share = up_shifter.fall_share(table, supplies, rows, scale, fingers, oxides)
            mark = "chosen" if (scale, fingers) == chosen else ""
            lines.append((f"{scale}", f"{fingers}", f"{fall * 1e9:.3f}", f"{rise * 1e9:.3f}", f"{share:.3f}", mark))
    text = [
        "### Latch and output stage",
        "",
        "The falling edge of X waits for three steps. MN2 pulls N2 down from IOVDD less one PMOS threshold, where "
        "the diode leaves it, until MP1 conducts. The diode current then charges N1 up to the switching threshold of "
        "the output inverter, and MNX discharges the load. The rising edge waits for MN1 to pull N1 down to that "
        "threshold and for MPX to charge the load. Each step is a charge over a level-1 current, with the gate "
        "capacitance from the oxide thickness and overlap length of the kit's model cards of sg13_hv_nmos and "
        "sg13_hv_pmos. A wider latch charges N1 with more current, and its own gates add less than the fixed load "
        "of the output stage. A wider MNX discharges the load faster and lowers the threshold that N1 must reach, "
        "but its gate loads N1.",
        "",
        "The model leaves out the wiring, the junctions and the coupling of N1 to N2, and it gives about half of the "
        "extracted delay. The choice therefore rests on the ratio of two hand figures. In release 1's run of "
        f"`make compare`, whose time step reached {RELEASE_ONE_STEP_PS:g} ps, release 1's lsup_x1 fell in "
        f"{release_one} ns at {corner} with {load_pf * 1000:g} fF after extraction and the kit's sg13g2_LevelUp in "
        f"{up_shifter.KIT_FALL_NS} ns. The present Comparison with the kit's cells runs another time step and gives "
        "the kit's cell a figure of its own. The core is the narrowest latch, and within it the fewest output "
        f"fingers, whose hand fall is at most {wanted:.3f} of release 1's. The table gives the hand delays at "
        f"{corner} with {load_pf * 1000:g} fF.",
        "",
        "The finding of the Design review on the output inverter gives two review runs on the extracted release 1 "
        f"cell, with its devices repeated in the netlist. {review}",
        "",
    ]
    return text + report.markdown_table(("Latch width, times release 1", "MNX fingers", "Fall hand (ns)",
                                         "Rise hand (ns)", "Fall, share of release 1", "Choice"), lines)


def render(table, supplies, sizes, hand, simulated, figures, corners):
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    volts = report.volts
    text = [
        "",
        "## lsup_x1",
        "",
        "### Circuit and sizes",
        "",
        "An inverter at VDD gives A_N. The pull-downs MN1 and MN2, driven by A and A_N, fight the cross-coupled "
        "pull-ups MP1 and MP2 at IOVDD. Each pull-up has a diode-connected sg13_hv_pmos (MD1, MD2) in series between "
        "it and the switched node. An inverter at IOVDD buffers N1 to X.",
        "",
    ]
    text += report.sizes_table(size)
    text += [
        "",
        f"The input inverter takes the KR that puts its switching threshold at VDD/2 at the {sizing.INPUT_CORNER} "
        f"corner (section 6.4 of Ayers, Digital Integrated Circuits, second edition), which is KR = "
        f"{sizing.inverter_ratio(table, supplies):.3f}. The pull-down is the narrowest whole number of fingers that "
        f"flips the latch at VDD = {sizing.FIGHT_TARGET} V at both fight corners. The trip point is N1 at IOVDD less "
        f"one PMOS threshold less {sizing.DIODE_OVERDRIVE} V, where the diode conducts with that overdrive and MP2 "
        "turns on. The latch is that of release 1, with 0.5 um pull-ups, widened as a whole by the factor that the "
        "falling edge asks for, so the ratio of pull-down to pull-up and the hand minimum VDD stay as they were. The "
        "output PMOS has two fingers of the row's width.",
        "",
        "### Choice of the pull-up",
        "",
        "A plain latch must sink the current of MP1 at full gate drive, while the diode limits the pull-up to a device "
        "just above its threshold at the trip point. The table gives the W/L ratio of pull-down to pull-up that each "
        f"needs at VDD = {sizing.FIGHT_TARGET} V, and the minimum VDD of a plain latch with the same devices.",
        "",
    ]
    text += report.markdown_table(("Corner", "Ratio, plain latch", "Ratio, diode-limited",
                                   "Minimum VDD, plain latch (V)", "Minimum VDD, diode-limited (V)"),
                                  [(c, f"{hand[c]['plain_ratio']:.1f}", f"{hand[c]['diode_ratio']:.2f}",
                                    volts(hand[c]["plain_vmin"]), volts(hand[c]["vmin"])) for c in corners])
    pull_up = size["MP1"]
    plain_width = max(hand[c]["plain_ratio"] for c in corners) * pull_up.ratio * size["MN1"].l_um
    text += [
        "",
        f"With the same pull-ups, a plain latch would need {plain_width:.0f} um of pull-down to flip at "
        f"{sizing.FIGHT_TARGET} V at every corner, against {size['MN1'].w_um:g} um for the diode-limited one, and "
        "its drain capacitance would slow both edges. lsup_x1 therefore uses the diode-limited pull-up.",
        "",
    ]
    text += core_choice(table, supplies)
    text += [
        "",
        "### Input inverter",
        "",
        "The critical voltages of the inverter from A to A_N, from the regime equations against the DC transfer "
        "curve of the extracted cell. NML is VIL and NMH is VDD less VIH.",
        "",
    ]
    names = (("inverter_vil", "VIL"), ("inverter_vm", "VM"), ("inverter_vih", "VIH"),
             ("inverter_nml", "NML"), ("inverter_nmh", "NMH"))
    text += report.markdown_table(
        ("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names),
        [(c, f"{supplies[c].vdd:g}") + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}"
                                            for key, _ in names) for c in corners])
    text += [
        "",
        "### Fight and noise margins of the cell",
        "",
        "The minimum VDD is the hand figure at which MN1 sinks the diode current at the trip point, against the "
        "lowest VDD at which X follows A both ways within 20 ns. The cell's NMH is VDD less its transient VIH, whose "
        "hand figure is the minimum VDD of the fight, because A drives MN1 directly. The hand NML is the VIL of the "
        "input inverter.",
        "",
    ]
    names = (("vmin", "Minimum VDD"), ("cell_nml", "NML"), ("cell_nmh", "NMH"))
    text += report.markdown_table(
        ("Corner",) + tuple(f"{label} hand / sim (V)" for _, label in names) + ("Delay sim (ns)",),
        [(c,) + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}" for key, _ in names)
         + (f"{figures[c]['lsup_x1_delay_ns']:.2f}",) for c in corners])
    text += [
        "",
        "### DC and transient VIH",
        "",
        "A DC sweep of A lets the latch flip through leakage, at a level that a 20 ns edge would not flip. The two "
        "figures are printed side by side by the vtc bench, and only the transient one is judged.",
        "",
    ]
    text += report.markdown_table(("Corner", "DC VIH (V)", "Transient VIH (V)"),
                                  [(c, volts(figures[c]["lsup_x1_dc_vih_v"]), volts(figures[c]["lsup_x1_vih_v"]))
                                   for c in corners])
    return text


def section(table, supplies, rows, figures, corners):
    sizes = sizing.load("lsup_x1")
    hand = {c: up_shifter.hand_figures(table, supplies, sizes, c) for c in corners}
    simulated = {c: up_shifter.simulated_figures(figures[c], supplies[c].vdd) for c in corners}
    return render(table, supplies, sizes, hand, simulated, figures, corners)
