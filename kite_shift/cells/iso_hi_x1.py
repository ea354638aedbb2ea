import math

from kite_shift.cells.iso_lo_x1 import gated_inverter
from kite_shift.sizing import ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, input_inverter, stack_ratio

# narrowest finger whose drain via stays inside its Metal1 strip
NARROWEST_NMOS = 0.40

# The output inverter has one NMOS finger, about the output stage of the kit's
# sg13g2_or2_1. Two fingers, as iso_lo_x1 has, draw about 1.6 times that gate's
# energy per cycle.
OUTPUT_FINGERS = 1


def isolation_nor(table, supplies, rows):
    # The stack takes the full finger of the core PMOS row, so that MPI and MPA share
    # one diffusion with N1 inside it, and the pull-downs take the width that gives
    # the wanted KR.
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


def size(table, supplies, rows):
    nmos, pmos = isolation_nor(table, supplies, rows)
    mnx, mpx = input_inverter(table, supplies, rows, fingers=OUTPUT_FINGERS)
    return {"MPI": pmos, "MPA": pmos, "MNA": nmos, "MNI": nmos, "MNX": mnx, "MPX": mpx}


def draw(canvas, sizes):
    # the NOR is the NAND of iso_lo_x1 with the rows of its pairs exchanged
    return gated_inverter(canvas, sizes, "ISO", "core_pmos")
