import math

from kite_shift import handcalc
from kite_shift.cells.isolation_gate import gated_inverter
from kite_shift.sizing import (ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, device_of, input_inverter,
                               output_inverter, stack_ratio)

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
