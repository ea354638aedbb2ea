from kite_shift.cells import down_shifter
from kite_shift.sizing import input_inverter

OUTPUT_X = 20.0


def size(table, supplies, rows):
    mn0, mp0 = down_shifter.receiver(table, supplies, rows)
    mn1, mp1 = input_inverter(table, supplies, rows)
    return {"MN0": mn0, "MP0": mp0, "MN1": mn1, "MP1": mp1}


def draw(canvas, sizes):
    return down_shifter.draw_stages(canvas, sizes, OUTPUT_X)
