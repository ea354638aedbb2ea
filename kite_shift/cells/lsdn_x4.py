from kite_shift.cells import lsdn_x1
from kite_shift.sizing import INPUT_FINGERS, input_inverter, scaled

DRIVE = 4

# The receiving stage is lsdn_x1's repeated DRIVE times. With lsdn_x1's stage
# alone, A_N would carry four times the gate load on the same currents, and the
# falling X of the cell would come later than lsdn_x1's at any load up to
# several hundred fF.
RECEIVER_COPIES = DRIVE

OUTPUT_X = 40.0


def receiver(table, supplies, rows, copies=RECEIVER_COPIES):
    nmos, pmos = lsdn_x1.receiver(table, supplies, rows)
    return scaled(nmos, copies), scaled(pmos, copies)


def output_inverter(table, supplies, rows):
    return input_inverter(table, supplies, rows, fingers=DRIVE * INPUT_FINGERS)


def size(table, supplies, rows):
    mn0, mp0 = receiver(table, supplies, rows)
    mn1, mp1 = output_inverter(table, supplies, rows)
    return {"MN0": mn0, "MP0": mp0, "MN1": mn1, "MP1": mp1}


def draw(canvas, sizes):
    return lsdn_x1.draw(canvas, sizes, output_x=OUTPUT_X)
