import math

from kite_shift import handcalc, report, sizing
from kite_shift.cells.isolation_gate import gated_inverter
from kite_shift.sizing import (INPUT_CORNER, ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, device_of,
                               input_inverter, output_inverter, stack_point, stack_ratio)

# narrowest finger whose drain via stays inside its Metal1 strip
NARROWEST_NMOS = 0.40

# One output NMOS finger, about the output stage of the kit's sg13g2_or2_1,
# keeps the energy per cycle near that gate's.
OUTPUT_FINGERS = 1


def isolation_nor(table, supplies, rows):
    # The stack takes the full finger of the core PMOS row, so that MPI and MPA
    # share one diffusion with N1 inside it.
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


def nor_stages(table, supplies, corner, sizes):
    # Measured down from VDD the NOR is a NAND whose series pull-down is the PMOS
    # stack, with MPI and the bodies at the rail.
    vdd = supplies[corner].vdd
    nor = handcalc.NandGate(
        pull_up=(device_of(table, corner, sizes["MNI"]), device_of(table, corner, sizes["MNA"])),
        pull_down=(device_of(table, corner, sizes["MPI"]), device_of(table, corner, sizes["MPA"])),
        vdd=vdd)
    return nor, output_inverter(table, corner, sizes, vdd)


def nor_voltages(table, supplies, corner, sizes):
    # NOR alone and whole cell, ISO low
    nor, inverter = nor_stages(table, supplies, corner, sizes)
    vdd = supplies[corner].vdd

    def gate(vin):
        return vdd - nor.output([vdd, vdd - vin])

    def cell(vin):
        return inverter.output([gate(vin)])

    return (handcalc.transfer_points(gate, vdd, inverting=True),
            handcalc.transfer_points(cell, vdd, inverting=False))


def size(table, supplies, rows):
    nmos, pmos = isolation_nor(table, supplies, rows)
    mnx, mpx = input_inverter(table, supplies, rows, fingers=OUTPUT_FINGERS)
    return {"MPI": pmos, "MPA": pmos, "MNA": nmos, "MNI": nmos, "MNX": mnx, "MPX": mpx}


def draw(canvas, sizes):
    # the NAND's rows exchanged
    return gated_inverter(canvas, sizes, "ISO", "core_pmos")


FIGURES = {"vtc": ("iso_hi_x1_vil_v", "iso_hi_x1_vm_v", "iso_hi_x1_vih_v", "iso_hi_x1_nml_v", "iso_hi_x1_nmh_v",
                   "iso_hi_x1_nor_vil_v", "iso_hi_x1_nor_vm_v", "iso_hi_x1_nor_vih_v")}

COMPARED = ("nor_vil", "nor_vm", "nor_vih", "vil", "vm", "vih", "nml", "nmh")
PMOS_STACK = "sg13_lv_pmos"


def hand_figures(table, supplies, sizes, corner):
    size = {name: Size(**entry) for name, entry in sizes.items()}
    nor, cell = nor_voltages(table, supplies, corner, size)
    vdd = supplies[corner].vdd
    point = stack_point(table, supplies, corner, nor.vm, model=PMOS_STACK)
    return {
        "nor_vil": nor.vil, "nor_vm": nor.vm, "nor_vih": nor.vih,
        "vil": cell.vil, "vm": cell.vm, "vih": cell.vih, "nml": cell.vil, "nmh": vdd - cell.vih,
        "stack_drop": point.sources[1], "stack_shift": point.thresholds[1] - point.thresholds[0],
    }


def simulated_figures(figures):
    return {key: figures[f"iso_hi_x1_{key}_v"] for key in COMPARED}


def render(table, supplies, sizes, frame_rows, hand, simulated, corners):
    compared = report.compared_rows(hand, simulated, corners, COMPARED)
    size = {name: Size(**entry) for name, entry in sizes.items()}
    volts = report.volts
    kr, share = stack_ratio(table, supplies, model=PMOS_STACK)
    corner = ISOLATION_CORNER
    vdd = supplies[corner].vdd
    point = stack_point(table, supplies, corner, model=PMOS_STACK)
    devices = table[corner]
    full = kr * devices["sg13_lv_nmos"].kp * frame_rows["core_nmos"]["max_finger"] / (share * devices[PMOS_STACK].kp)
    text = [
        "",
        "## iso_hi_x1",
        "",
        "### Circuit and sizes",
        "",
        "A two-input NOR at VDD drives an inverter at VDD to X. In the NOR's series stack the enable device MPI, "
        "gated by ISO, sits next to VDD and the data device MPA, gated by A, below it. The pull-downs MNA and MNI "
        "are in parallel. All devices are thin-oxide and sit in the core-side tier.",
        "",
    ]
    text += report.sizes_table(size)
    text += [
        "",
        f"The NOR's switching threshold for A, with ISO low, is set to VDD/2 at the {corner} corner. Measured down "
        "from VDD, the PMOS stack is a series stack of the same form as the NMOS stack of iso_lo_x1. At "
        f"vin = vout = {vdd / 2:g} V the solver for series stacks puts the source of MPA "
        f"{point.sources[1] * 1000:.1f} mV below VDD, and the body effect raises the magnitude of its threshold from "
        f"{point.thresholds[0]:.4f} V to {point.thresholds[1]:.4f} V. With that threshold, equation 6.28 of Ayers, "
        f"Digital Integrated Circuits, second edition, gives KR = {kr:.3f} for the stack against one pull-down. "
        f"The stack carries the current of one device at that threshold with {share:.3f} of its transconductance, "
        "because MPI stays deep in the linear region.",
        "",
        "The stack takes the full finger of the core PMOS row, so that MPI and MPA share one diffusion with N1 "
        "inside it, and the pull-downs take the width that gives this KR, rounded up to 10 nm. Pull-downs of the "
        f"full core NMOS finger, as the pull-ups of iso_lo_x1 are, would need {full:.2f} um in each stack device, "
        "more than one finger of the core PMOS row.",
        "",
        f"The output inverter has {report.finger_count(size['MNX'].fingers)} of the core NMOS row in MNX and the MPX "
        f"that puts its switching threshold at VDD/2 at the {INPUT_CORNER} corner. Its drive is about that of the "
        "output stage of the kit's sg13g2_or2_1, so that the cell draws about the energy per cycle of that gate, "
        "as the Comparison with the kit's cells shows.",
        "",
        "### Transfer curves",
        "",
        "The hand curves come from the NandGate of kite_shift.handcalc, solved measured down from VDD, where the "
        "NOR is a NAND whose series pull-down is the PMOS stack with its bodies at the rail, and from a one-input "
        "NandGate for the inverter. Both carry channel-length modulation, and the critical voltages are read from "
        "them numerically. The simulated ones come from the DC sweep of A in the vtc bench, with ISO at VSS. The "
        "NOR's VM is where its output equals its input and its VIL and VIH are where its gain is -1. The cell's VM "
        "is where X crosses VDD/2 and its VIL and VIH are where its gain is +1. NML is VIL and NMH is VDD less VIH.",
        "",
    ]
    names = (("nor_vil", "VIL"), ("nor_vm", "VM"), ("nor_vih", "VIH"))
    text += ["The NOR, from A to X_N:", ""]
    text += report.markdown_table(
        ("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names)
        + ("Drop of N1 below VDD at VM (mV)", "Rise of MPA's \\|VTP\\| at VM (mV)"),
        [(c, f"{supplies[c].vdd:g}") + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}"
                                            for key, _ in names)
         + (f"{hand[c]['stack_drop'] * 1000:.1f}", f"{hand[c]['stack_shift'] * 1000:.1f}")
         for c in corners])
    names = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"), ("nml", "NML"), ("nmh", "NMH"))
    text += ["", "The cell, from A to X:", ""]
    text += report.markdown_table(
        ("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names),
        [(c, f"{supplies[c].vdd:g}") + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}"
                                            for key, _ in names) for c in corners])
    text += ["", "### Differences", ""]
    text += report.differences(compared)
    if all(hand[c]["nor_vih"] < simulated[c]["nor_vih"] for c in corners):
        text += [
            "",
            "The hand VIH of the NOR lies below the simulated one at every corner. Near VIH the PMOS stack is close "
            "to cutoff, where the kit's sg13_lv_pmos still conducts below its fitted threshold and level 1 carries "
            "no current. The simulated X_N therefore falls more slowly there and reaches a gain of -1 at a higher "
            "input.",
        ]
    drop = max(hand[c]["stack_drop"] for c in corners)
    shift = max(hand[c]["stack_shift"] for c in corners)
    text += [
        "",
        f"The body effect raises the threshold of MPA by at most {shift * 1000:.1f} mV at VM, because MPI drops at "
        f"most {drop * 1000:.1f} mV there and the body-effect coefficient of sg13_lv_pmos is small. The place of "
        "the enable device at the top of the stack therefore costs the NOR little in its threshold, and the "
        "differences above come from the level-1 fit rather than from the stack.",
    ]
    return text


def section(table, supplies, rows, figures, corners):
    sizes = sizing.load("iso_hi_x1")
    hand = {c: hand_figures(table, supplies, sizes, c) for c in corners}
    simulated = {c: simulated_figures(figures[c]) for c in corners}
    return render(table, supplies, sizes, rows, hand, simulated, corners)
