import math

from kite_shift import handcalc, report, sizing
from kite_shift.cells import up_shifter
from kite_shift.cells.up_shifter import DEVICE_GAP, PAD_REACH, core_sizes, latch, latch_wiring, output_threshold
from kite_shift.layout import METAL2, series_pair, sized_device
from kite_shift.sizing import (THICK_LENGTH, Size, SizingError, corner_table, diode_current, fight_vmin, matched_pmos,
                               sized, trip_level)

# The foot under each pull-down may raise the hand minimum VDD of the fight by
# this much over lsup_x1's at any corner.
FOOT_BUDGET = 0.005
MOST_FINGERS = 8
VOLTAGE_STEP = 1e-5

ENABLE_CORNER = "typ"


def stack_fight_vmin(table, supplies, corner, pull_down, foot_size, pull_up):
    # The data device sits above the foot, so its source rises with the foot's drop
    # and its threshold with the body effect.
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    up = diode_current(pmos) * pull_up.ratio
    drain = trip_level(pmos, vddio, "diode")
    stack = (sized(nmos, foot_size), sized(nmos, pull_down))

    def flips(vdd):
        return handcalc.series_stack(stack, (vddio, vdd), drain).current >= up

    low, high = nmos.vt0, vddio
    if not flips(high):
        raise SizingError(f"the pull-down stack does not flip the latch at {corner} even with VDD at IOVDD")
    while high - low > VOLTAGE_STEP:
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def gated_threshold(table, supplies, corner, nmos, gating_nmos, top, bottom, n1_on_top=True):
    # Measured down from IOVDD the NOR is a NAND whose series pull-down is the
    # PMOS stack, so a device at the top of the stack has no body effect.
    n, p = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    gate = handcalc.NandGate(pull_up=(sized(n, nmos), sized(n, gating_nmos)),
                             pull_down=(sized(p, top), sized(p, bottom)), vdd=vddio)
    return vddio - gate.threshold((0,) if n1_on_top else (1,))


def foot(table, supplies, rows, pull_down, pull_up, corners=handcalc.CORNERS):
    finger = rows["pad_nmos"]["max_finger"]
    lone = {corner: fight_vmin(table, supplies, corner, pull_down, pull_up) for corner in corners}
    for count in range(1, MOST_FINGERS + 1):
        size = Size("sg13_hv_nmos", round(count * finger, 3), THICK_LENGTH, count)
        rise = {corner: stack_fight_vmin(table, supplies, corner, pull_down, size, pull_up) - lone[corner]
                for corner in corners}
        if all(value <= FOOT_BUDGET for value in rise.values()):
            return size
    raise SizingError(f"no foot of up to {MOST_FINGERS} fingers keeps the minimum VDD within "
                      f"{FOOT_BUDGET * 1000:g} mV of the lone pull-down")


def enable_inverter(table, supplies, rows, corner=ENABLE_CORNER):
    # EN threshold at IOVDD/2
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    if corner not in supplies:
        raise SizingError(f"the limits have no corner {corner}")
    vddio = supplies[corner].vddio
    kr = handcalc.ratio_for_threshold(vddio / 2, vddio, nmos.vt0, pmos.vt0)
    mni = Size("sg13_hv_nmos", rows["pad_nmos"]["max_finger"], THICK_LENGTH, 1)
    return mni, matched_pmos("sg13_hv_pmos", mni, kr, nmos.kp, pmos.kp, rows["pad_pmos"]["max_finger"])


# NOR pull-up finger widths
FINGER_STEP = 0.05
NARROWEST_FINGER = 0.5


def gated_pull_up(table, supplies, rows, nmos, pmos, corners=handcalc.CORNERS):
    # Step the finger width as well as the count, because whole fingers of the
    # row's width step the threshold by about 0.1 V once MNX has three fingers.
    widest = rows["pad_pmos"]["max_finger"]
    steps = int(round((widest - NARROWEST_FINGER) / FINGER_STEP))
    widths = [round(widest - step * FINGER_STEP, 3) for step in range(steps + 1)]
    wanted = {corner: output_threshold(table, supplies, corner, nmos, pmos) for corner in corners}
    best, distance = None, math.inf
    for count in range(1, MOST_FINGERS + 1):
        for finger in widths:
            size = Size("sg13_hv_pmos", round(count * finger, 3), THICK_LENGTH, count)
            worst = max(abs(gated_threshold(table, supplies, corner, nmos, nmos, size, size) - wanted[corner])
                        for corner in corners)
            if worst < distance:
                best, distance = size, worst
    return best


def hold_ratio(table, supplies, corner, device, pull_up):
    # hold device against the diode
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    drain = trip_level(pmos, vddio, "diode")
    return sized(nmos, device).current(vddio, drain) / (diode_current(pmos) * pull_up.ratio)


def hold(table, supplies, rows, pull_up, corners=handcalc.CORNERS):
    size = Size("sg13_hv_nmos", rows["pad_nmos"]["max_finger"], THICK_LENGTH, 1)
    for corner in corners:
        if hold_ratio(table, supplies, corner, size, pull_up) <= 1:
            raise SizingError(f"the hold device does not overcome the diode current at {corner}")
    return size


def size(table, supplies, rows):
    core = core_sizes(table, supplies, rows)
    sizes = {name: core[name] for name in ("MN0", "MP0", "MN1", "MN2", "MP1", "MP2", "MD1", "MD2")}

    # Give each pull-down its own foot, because with a shared one an A between the
    # rails would join N1 through MN1 and MN2 to N2, which the hold device pulls low.
    sizes["MNE1"] = sizes["MNE2"] = foot(table, supplies, rows, core["MN1"], core["MD1"])

    sizes["MNH"] = hold(table, supplies, rows, core["MD1"])
    sizes["MNI"], sizes["MPI"] = enable_inverter(table, supplies, rows)

    # one NOR pair per finger
    stack = gated_pull_up(table, supplies, rows, core["MNX"], core["MPX"])
    unit = Size("sg13_hv_pmos", round(stack.w_um / stack.fingers, 3), THICK_LENGTH, 1)
    sizes["MNX"] = core["MNX"]
    sizes["MNG"] = core["MNX"]
    for chain in range(1, stack.fingers + 1):
        sizes[f"MPX{chain}"] = unit
        sizes[f"MPG{chain}"] = unit
    return sizes


# Each Metal2 run across the pad-side PMOS row meets its pin at the pin's lower
# edge, because the abstract keeps only the shapes of a pin inside its port.
ENABLE_RUN = 1.27
OUTPUT_RUN = 1.75


def draw(canvas, sizes):
    pad1 = canvas.track("pad", 1)

    def after(device, gate_right=False):
        return device.span[1] + (PAD_REACH if gate_right else 0.0) + PAD_REACH + DEVICE_GAP

    # pull-downs beside their feet
    mne1 = sized_device(canvas, sizes, "MNE1", "pad_nmos", 8.0)
    core = latch(canvas, sizes, rail=False, left=after(mne1), between="MNE2")
    mn1, mn2 = core["MN1"], core["MN2"]
    mne2 = core["MNE2"]

    # hold, enable inverter and NOR
    mnh = sized_device(canvas, sizes, "MNH", "pad_nmos", after(mn2, gate_right=True), gate_side="right")
    mni = sized_device(canvas, sizes, "MNI", "pad_nmos", after(mnh, gate_right=True))
    mpi = sized_device(canvas, sizes, "MPI", "pad_pmos", mni.span[0])
    canvas.join_gates(mpi, mni)
    chains = sorted(int(name[3:]) for name in sizes if name.startswith("MPX"))
    if not chains or any(f"MPG{chain}" not in sizes for chain in chains):
        raise ValueError(f"{canvas.name}: every MPXn of the NOR needs its MPGn")
    output = max(after(mni), after(mpi))
    mnx = sized_device(canvas, sizes, "MNX", "pad_nmos", output)
    mng = sized_device(canvas, sizes, "MNG", "pad_nmos", mnx.span[1] + DEVICE_GAP, gate_side="right")
    pairs = []
    for chain in chains:
        pairs.append(series_pair(canvas, sizes, f"MPX{chain}", f"MPG{chain}", "pad_pmos",
                                 pairs[-1].span[1] + 2 * PAD_REACH + DEVICE_GAP if pairs else output))
    canvas.join_gates(pairs[0], mnx)

    latch_wiring(canvas, sizes, core, [pair.gates[0] for pair in pairs])

    # feet to the pull-downs
    foot_y = canvas.row("pad_nmos")["edge"] - 0.25
    canvas.run(foot_y, mne1.drains + mn1.sources)
    canvas.run(foot_y, mne2.drains + mn2.sources)

    # N2 to the hold device
    canvas.drain_to(mnh, pad1)
    canvas.track_segment(pad1, max(mn2.drains), mnh.drains[0])

    # EN to its gates
    en_x = mni.gate[0]
    for mne in (mne1, mne2):
        canvas.via1(*mne.gate)
        canvas.metal2(mne.gate[0], mne.gate[1], ENABLE_RUN)
    canvas.run(ENABLE_RUN, [], mne1.gate[0], en_x)
    canvas.pin("EN", en_x, ENABLE_RUN + METAL2 / 2, mni.gate[1] + 0.25, 1, "input", vias=(mpi.gate[1], mni.gate[1]))

    # EN_N to its gates
    canvas.drain_to(mni, pad1)
    canvas.drain_to(mpi, pad1)
    canvas.bridge(mnh.gate[0], mnh.gate[1], pad1)
    canvas.bridge(mng.gate[0], mng.gate[1], pad1)
    for pair in pairs:
        pad_x, pad_y = pair.gates[1]
        canvas.via1(pad_x, pad_y)
        canvas.via1(pad_x, pad1)
        canvas.metal2(pad_x, pad_y, pad1)
    canvas.track_segment(pad1, mnh.gate[0], max(pairs[-1].gates[1][0], mng.gate[0]))

    # X between the two runs
    x_x = mnx.drains[0]
    canvas.run(OUTPUT_RUN, [pair.drains[0] for pair in pairs], start=x_x)
    canvas.run(mnx.drain_via_y, mnx.drains + mng.drains)
    canvas.pin("X", x_x, OUTPUT_RUN + METAL2 / 2, mnx.drain_via_y - METAL2 / 2, 2, "output")
    canvas.rail_ports(3)
    return None


FIGURES = {
    "vtc": ("lsup_x1_inverter_vil_v", "lsup_x1_inverter_vm_v", "lsup_x1_inverter_vih_v", "lsup_x1_nml_v",
            "lsup_x1_nmh_v", "lsup_en_x1_nml_v", "lsup_en_x1_nmh_v"),
    "fight": ("lsup_x1_vmin_v", "lsup_en_x1_vmin_v", "lsup_en_x1_delay_ns"),
}

COMPARED = up_shifter.COMPARED + ("en_vmin", "en_cell_nml", "en_cell_nmh")


def hand_figures(table, supplies, sizes, core_entries, corner):
    vdd = supplies[corner].vdd
    size = {name: Size(**entry) for name, entry in sizes.items()}
    core = {name: Size(**entry) for name, entry in core_entries.items()}
    vmin = stack_fight_vmin(table, supplies, corner, size["MN1"], size["MNE1"], size["MD1"])
    chains = [name for name in size if name.startswith("MPX")]
    stack = Size("sg13_hv_pmos", sum(size[name].w_um for name in chains), THICK_LENGTH, len(chains))
    return {
        "en_vmin": vmin,
        "en_lone_vmin": fight_vmin(table, supplies, corner, size["MN1"], size["MD1"]),
        "en_cell_nml": sizing.inverter_voltages(table, supplies, corner, size["MN0"], size["MP0"]).vil,
        "en_cell_nmh": vdd - vmin,
        "en_gated_vm": gated_threshold(table, supplies, corner, size["MNX"], size["MNG"], stack, stack),
        "en_output_vm": output_threshold(table, supplies, corner, core["MNX"], core["MPX"]),
    }


def simulated_figures(figures):
    return {
        "en_vmin": figures["lsup_en_x1_vmin_v"],
        "en_cell_nml": figures["lsup_en_x1_nml_v"],
        "en_cell_nmh": figures["lsup_en_x1_nmh_v"],
    }


def render(hand, simulated, figures, corners):
    compared = report.compared_rows(hand, simulated, corners, COMPARED)
    volts = report.volts
    text = [
        "",
        "## lsup_en_x1",
        "",
        "lsup_en_x1 takes the input inverter, pull-downs, diodes and pull-ups of lsup_x1 at lsup_x1's sizes. Each "
        "pull-down stands on a foot, MNE1 and MNE2, whose gate is EN, so that with EN low neither A nor A_N can pull "
        "a latch node, whatever VDD does. A hold device MNH, driven by EN_N from an inverter at IOVDD, then pulls N2 "
        "low and so holds N1 high. X is the NOR of N1 and EN_N, whose NMOS pulls X low whenever EN is low.",
        "",
        f"The foot is the narrowest whole number of fingers that keeps the hand minimum VDD of the stack within "
        f"{FOOT_BUDGET * 1000:g} mV of lsup_x1's lone pull-down at every corner. The data device stands above "
        "the foot, so its source rises by the foot's drop and its threshold by the body effect of that drop, and the "
        "series stack solver of kite_shift.handcalc gives both. Each pull-down has a foot of its own, because with a "
        "shared one an A between the rails would open MN1 and MN2 together and join N1 through them to N2, which "
        "the hold device pulls low.",
        "",
        "Each series pull-up of the NOR has N1 on its upper device, whose source is at IOVDD and which therefore has "
        "no body effect, and EN_N on the device next to X, which is on while the cell is enabled. The NOR takes the "
        "number of series pull-ups, and their width in steps of 50 nm, that puts the switching threshold for N1 "
        "nearest that of lsup_x1's output inverter at the worst corner, both solved as gates with the NAND solver, "
        "measured down from IOVDD. With "
        "N1 next to X instead, the drop across the upper device would raise N1's threshold through the body effect "
        "of the sg13_hv_pmos, whose coefficient is large, and lower the NOR's switching threshold.",
        "",
    ]
    text += report.markdown_table(
        ("Corner", "Minimum VDD, lone pull-down hand (V)", "Minimum VDD, stack hand / sim (V)", "NML hand / sim (V)",
         "NMH hand / sim (V)", "Delay sim (ns)", "VM of N1, NOR / lsup_x1 (V)"),
        [(c, volts(hand[c]["en_lone_vmin"]), f"{volts(hand[c]['en_vmin'])} / {volts(simulated[c]['en_vmin'])}",
          f"{volts(hand[c]['en_cell_nml'])} / {volts(simulated[c]['en_cell_nml'])}",
          f"{volts(hand[c]['en_cell_nmh'])} / {volts(simulated[c]['en_cell_nmh'])}",
          f"{figures[c]['lsup_en_x1_delay_ns']:.2f}",
          f"{volts(hand[c]['en_gated_vm'])} / {volts(hand[c]['en_output_vm'])}") for c in corners])
    text += [
        "",
        "The switching thresholds of the output stages are hand figures only. No bench sweeps N1, and the fight and "
        "vtc benches judge the stage through the delay and the noise margins of the whole cell.",
        "",
        "### Differences of lsup_x1 and lsup_en_x1",
        "",
    ]
    text += report.differences(compared)
    if all(hand[c][key] < simulated[c][key] for c in corners for key in ("vmin", "en_vmin")):
        text += [
            "",
            "The hand minimum VDD balances the currents at the trip point. It leaves out the time that MN1 needs to "
            "discharge N1 and MP2 needs to charge N2 within the 20 ns of the bench, so it lies below the simulated "
            "figure of both cells at every corner.",
        ]
    return text


def section(table, supplies, rows, figures, corners):
    # the differences section compares lsup_x1 as well
    sizes, core = sizing.load("lsup_en_x1"), sizing.load("lsup_x1")
    hand = {c: {**up_shifter.hand_figures(table, supplies, core, c), **hand_figures(table, supplies, sizes, core, c)}
            for c in corners}
    simulated = {c: {**up_shifter.simulated_figures(figures[c], supplies[c].vdd), **simulated_figures(figures[c])}
                 for c in corners}
    return render(hand, simulated, figures, corners)
