import math

from kite_shift import handcalc, report, sizing
from kite_shift.cells.isolation_gate import gated_inverter
from kite_shift.sizing import (ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, device_of, input_inverter,
                               output_inverter, stack_point, stack_ratio)


def isolation_nand(table, supplies, rows):
    # full-finger pull-ups, stack for the KR
    width = rows["core_pmos"]["max_finger"]
    pmos = Size("sg13_lv_pmos", width, THIN_LENGTH, 1)
    kr, share = stack_ratio(table, supplies)
    corner = table[ISOLATION_CORNER]
    stack = kr * corner["sg13_lv_pmos"].kp * pmos.ratio / (share * corner["sg13_lv_nmos"].kp) * THIN_LENGTH
    stack = math.ceil(stack * 100 - 1e-6) / 100
    if stack > rows["core_nmos"]["max_finger"] + 1e-9:
        raise SizingError(f"the stack needs {stack:.3g} um, more than one finger of the core NMOS row")
    return Size("sg13_lv_nmos", stack, THIN_LENGTH, 1), pmos


def nand_stages(table, supplies, corner, sizes):
    vdd = supplies[corner].vdd
    nand = handcalc.NandGate(
        pull_up=(device_of(table, corner, sizes["MPI"]), device_of(table, corner, sizes["MPA"])),
        pull_down=(device_of(table, corner, sizes["MNI"]), device_of(table, corner, sizes["MNA"])),
        vdd=vdd)
    return nand, output_inverter(table, corner, sizes, vdd)


def nand_voltages(table, supplies, corner, sizes):
    # NAND alone and whole cell, ISO_N high
    nand, inverter = nand_stages(table, supplies, corner, sizes)
    vdd = supplies[corner].vdd

    def gate(vin):
        return nand.output([vdd, vin])

    def cell(vin):
        return inverter.output([gate(vin)])

    return (handcalc.transfer_points(gate, vdd, inverting=True),
            handcalc.transfer_points(cell, vdd, inverting=False))


def size(table, supplies, rows):
    nmos, pmos = isolation_nand(table, supplies, rows)
    mnx, mpx = input_inverter(table, supplies, rows)
    return {"MNA": nmos, "MNI": nmos, "MPA": pmos, "MPI": pmos, "MNX": mnx, "MPX": mpx}


def draw(canvas, sizes):
    return gated_inverter(canvas, sizes, "ISO_N", "core_nmos")


FIGURES = {"vtc": ("iso_lo_x1_vil_v", "iso_lo_x1_vm_v", "iso_lo_x1_vih_v", "iso_lo_x1_nml_v", "iso_lo_x1_nmh_v",
                   "iso_lo_x1_nand_vil_v", "iso_lo_x1_nand_vm_v", "iso_lo_x1_nand_vih_v")}

COMPARED = ("nand_vil", "nand_vm", "nand_vih", "vil", "vm", "vih", "nml", "nmh")


def hand_figures(table, supplies, sizes, corner):
    size = {name: Size(**entry) for name, entry in sizes.items()}
    nand, cell = nand_voltages(table, supplies, corner, size)
    vdd = supplies[corner].vdd
    point = stack_point(table, supplies, corner, nand.vm)
    return {
        "nand_vil": nand.vil, "nand_vm": nand.vm, "nand_vih": nand.vih,
        "vil": cell.vil, "vm": cell.vm, "vih": cell.vih, "nml": cell.vil, "nmh": vdd - cell.vih,
        "stack_source": point.sources[1], "stack_shift": point.thresholds[1] - point.thresholds[0],
    }


def simulated_figures(figures):
    return {key: figures[f"iso_lo_x1_{key}_v"] for key in COMPARED}


def render(table, supplies, sizes, hand, simulated, corners):
    compared = report.compared_rows(hand, simulated, corners, COMPARED)
    size = {name: Size(**entry) for name, entry in sizes.items()}
    volts = report.volts
    kr, share = stack_ratio(table, supplies)
    corner = ISOLATION_CORNER
    vdd = supplies[corner].vdd
    point = stack_point(table, supplies, corner)
    text = [
        "",
        "## iso_lo_x1",
        "",
        "### Circuit and sizes",
        "",
        "A two-input NAND at VDD drives an inverter at VDD to X. In the NAND's series stack the data device MNA, "
        "gated by A, sits above the enable device MNI, gated by ISO_N, and the pull-ups MPA and MPI are in parallel. "
        "All devices are thin-oxide and sit in the core-side tier.",
        "",
    ]
    text += report.sizes_table(size)
    text += [
        "",
        f"The NAND's switching threshold for A, with ISO_N high, is set to VDD/2 at the {corner} corner. At "
        f"vin = vout = {vdd / 2:g} V the solver for series stacks puts the source of MNA "
        f"{point.sources[1] * 1000:.1f} mV above ground, which raises its threshold by the body effect from "
        f"{point.thresholds[0]:.4f} V to {point.thresholds[1]:.4f} V. With that threshold, equation 6.28 of Ayers, "
        f"Digital Integrated Circuits, second edition, gives KR = {kr:.3f}. The stack carries the current of one "
        f"device at that threshold with {share:.3f} of its transconductance, because MNI stays deep in the linear "
        "region. The pull-ups take the full finger of the core PMOS row, and the stack takes the width that gives "
        "this KR, rounded up to 10 nm. The output inverter is the input inverter of lsup_x1, whose KR puts its own "
        "threshold at VDD/2.",
        "",
        "### Transfer curves",
        "",
        "The hand curves come from the NandGate of kite_shift.handcalc for the NAND and from a one-input NandGate "
        "for the inverter, both with channel-length modulation, and the critical voltages are read from them "
        "numerically. The simulated ones come from the DC sweep of A in the vtc bench, with ISO_N at VDD. The "
        "NAND's VM is where its output equals its input and its VIL and VIH are where its gain is -1. The cell's VM "
        "is where X crosses VDD/2 and its VIL and VIH are where its gain is +1. NML is VIL and NMH is VDD less VIH.",
        "",
    ]
    names = (("nand_vil", "VIL"), ("nand_vm", "VM"), ("nand_vih", "VIH"))
    text += ["The NAND, from A to X_N:", ""]
    text += report.markdown_table(
        ("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names)
        + ("Rise of MNA's threshold at VM (mV)",),
        [(c, f"{supplies[c].vdd:g}") + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}"
                                            for key, _ in names)
         + (f"{hand[c]['stack_shift'] * 1000:.1f}",) for c in corners])
    names = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"), ("nml", "NML"), ("nmh", "NMH"))
    text += ["", "The cell, from A to X:", ""]
    text += report.markdown_table(
        ("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names),
        [(c, f"{supplies[c].vdd:g}") + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}"
                                            for key, _ in names) for c in corners])
    text += ["", "### Differences", ""]
    text += report.differences(compared)
    return text


def section(table, supplies, rows, figures, corners):
    sizes = sizing.load("iso_lo_x1")
    hand = {c: hand_figures(table, supplies, sizes, c) for c in corners}
    simulated = {c: simulated_figures(figures[c]) for c in corners}
    return render(table, supplies, sizes, hand, simulated, corners)
