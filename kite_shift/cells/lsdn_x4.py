from kite_shift.cells import down_shifter
from kite_shift.sizing import INPUT_FINGERS, input_inverter, scaled

DRIVE = 4

# Repeat lsdn_x1's receiving stage DRIVE times, because on its own it would
# charge four times the gate load on the same currents and delay the falling X.
RECEIVER_COPIES = DRIVE

OUTPUT_X = 40.0


def receiver(table, supplies, rows, copies=RECEIVER_COPIES):
    nmos, pmos = down_shifter.receiver(table, supplies, rows)
    return scaled(nmos, copies), scaled(pmos, copies)


def output_inverter(table, supplies, rows):
    return input_inverter(table, supplies, rows, fingers=DRIVE * INPUT_FINGERS)


def size(table, supplies, rows):
    mn0, mp0 = receiver(table, supplies, rows)
    mn1, mp1 = output_inverter(table, supplies, rows)
    return {"MN0": mn0, "MP0": mp0, "MN1": mn1, "MP1": mp1}


def draw(canvas, sizes):
    return down_shifter.draw_stages(canvas, sizes, OUTPUT_X)
