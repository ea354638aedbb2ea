import math

from kite_shift import handcalc
from kite_shift.cells.isolation_gate import gated_inverter
from kite_shift.sizing import (ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, device_of, input_inverter,
                               output_inverter, stack_ratio)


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
