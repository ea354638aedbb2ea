import math

from kite_shift import handcalc
from kite_shift.layout import series_pair, sized_device
from kite_shift.sizing import (ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, inverter_voltages, keeper_droop,
                               latch_fight, latch_input_points, latch_supply, matched_inverter, spec_limit)

# narrowest finger whose drain via stays inside its Metal1 strip
NARROW_FINGER = 0.40

KEEPER_STEP = 0.01
KEEPER_LONGEST = 1.0

# The fight level of S clears the loop inverter's unity-gain point by this much,
# which covers the difference between the level-1 and the simulated critical
# voltages and the threshold mismatch of the narrow keeper devices.
FIGHT_MARGIN = 0.10

# The keeper supplies or sinks every current that leaks at S, and each such
# current is drawn from VDD, so the bound of this row is the current that the
# keeper must carry while it holds.
LEAKAGE_ROW = "iso_latch_x1_float_iddq"


def input_stage(table, supplies, rows, corner=ISOLATION_CORNER):
    # The PMOS stack takes the full finger of its row. Equal devices in series carry
    # a current in proportion to their width, so one trial stack gives the NMOS width
    # that balances the two stacks at vin = vout = VDD/2.
    pmos = Size("sg13_lv_pmos", rows["core_pmos"]["max_finger"], THIN_LENGTH, 1)
    trial = Size("sg13_lv_nmos", rows["core_nmos"]["max_finger"], THIN_LENGTH, 1)
    sizes = {"MNA": trial, "MNE": trial, "MPA": pmos, "MPE": pmos}
    down, up = latch_input_points(table, supplies, corner, sizes, latch_supply(supplies, corner) / 2)
    width = math.ceil(trial.w_um * up.current / down.current * 100 - 1e-6) / 100
    if width > rows["core_nmos"]["max_finger"] + 1e-9:
        raise SizingError(f"the input stage needs {width:.3g} um of NMOS, more than one finger of the core NMOS row")
    return Size("sg13_lv_nmos", width, THIN_LENGTH, 1), pmos


def inverter(table, supplies, rows, nmos_width):
    return matched_inverter(table, supplies, rows, Size("sg13_lv_nmos", nmos_width, THIN_LENGTH, 1))


def overwrites(table, supplies, corner, sizes, margin=FIGHT_MARGIN):
    # input stage against the keeper
    rising, falling = latch_fight(table, supplies, corner, sizes)
    loop = inverter_voltages(table, supplies, corner, sizes["MNL"], sizes["MPL"])
    return rising >= loop.vih + margin and falling <= loop.vil - margin


def keeper(table, supplies, sizes, corners=handcalc.CORNERS):
    # shortest keeper that loses every fight
    steps = round((KEEPER_LONGEST - THIN_LENGTH) / KEEPER_STEP)
    for step in range(steps + 1):
        length = round(THIN_LENGTH + step * KEEPER_STEP, 3)
        nmos = Size("sg13_lv_nmos", NARROW_FINGER, length, 1)
        pmos = Size("sg13_lv_pmos", NARROW_FINGER, length, 1)
        trial = dict(sizes, MNK=nmos, MNH=nmos, MPK=pmos, MPH=pmos)
        if all(overwrites(table, supplies, corner, trial) for corner in corners):
            return nmos, pmos
    raise SizingError(f"no keeper of up to {KEEPER_LONGEST} um lets the input stage overwrite it at every corner")


def holds(table, supplies, sizes, current, corners=handcalc.CORNERS):
    # S within the loop's noise margins
    for corner in corners:
        low, high = keeper_droop(table, supplies, corner, sizes, current)
        loop = inverter_voltages(table, supplies, corner, sizes["MNL"], sizes["MPL"])
        if low > loop.nml or high > loop.nmh:
            raise SizingError(f"the keeper lets S move {max(low, high) * 1000:.3g} mV at {corner} while it "
                              f"carries {current * 1e9:.4g} nA, past the loop inverter's noise margin")


def size(table, supplies, rows):
    mna, mpa = input_stage(table, supplies, rows)
    mnl, mpl = inverter(table, supplies, rows, NARROW_FINGER)
    sizes = {"MNA": mna, "MNE": mna, "MPA": mpa, "MPE": mpa, "MNL": mnl, "MPL": mpl}
    mnk, mpk = keeper(table, supplies, sizes)
    sizes.update(MNK=mnk, MNH=mnk, MPK=mpk, MPH=mpk)
    holds(table, supplies, sizes, spec_limit(LEAKAGE_ROW, "max") * 1e-9)
    mni, mpi = inverter(table, supplies, rows, rows["core_nmos"]["max_finger"])
    order = ("MNA", "MNE", "MPA", "MPE", "MNK", "MNH", "MPK", "MPH", "MNL", "MPL")
    return {**{name: sizes[name] for name in order}, "MNI": mni, "MPI": mpi, "MNX": mni, "MPX": mpi}


ISO_N_X = 3.0
ENABLE_X = 4.5
INPUT_X = 7.0
KEEPER_X = 10.4

# The keeper's PMOS pair stands this far left of its NMOS pair, so that the
# Metal2 jumpers to their inner gates, which carry ISO_N and ISO, pass each other.
KEEPER_SHIFT = 0.6

LOOP_GAP = 1.0
OUTPUT_GAP = 1.7
PIN_LOW = 7.0
PIN_HIGH = 10.2

# ISO_N runs to MPH on Metal2 over the VDD rail, where no other Metal2 lies
OVER_RAIL = 10.9


def draw(canvas, sizes):
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)

    def device(name, row, x, **options):
        return sized_device(canvas, sizes, name, row, x, **options)

    def pair(outer, inner, row, x):
        return series_pair(canvas, sizes, outer, inner, row, x)

    def jumper(x, y1, y2):
        canvas.via1(x, y1)
        canvas.via1(x, y2)
        canvas.metal2(x, y1, y2)

    # isolation enable inverter
    mni = device("MNI", "core_nmos", ENABLE_X)
    mpi = device("MPI", "core_pmos", ENABLE_X)
    canvas.join_gates(mni, mpi)

    # input clocked inverter, A on the outer devices and ISO_N and ISO on the inner ones
    input_down = pair("MNA", "MNE", "core_nmos", INPUT_X)
    input_up = pair("MPA", "MPE", "core_pmos", INPUT_X)
    canvas.join_gates(input_down, input_up, 0)

    # keeper, S_N on the outer devices
    keeper_down = pair("MNK", "MNH", "core_nmos", KEEPER_X)
    keeper_up = pair("MPK", "MPH", "core_pmos", KEEPER_X - KEEPER_SHIFT)

    # loop and output inverters
    loop_x = keeper_down.gates[1][0] + LOOP_GAP
    mnl = device("MNL", "core_nmos", loop_x)
    mpl = device("MPL", "core_pmos", loop_x)
    canvas.join_gates(mnl, mpl)
    output_x = loop_x + OUTPUT_GAP
    mnx = device("MNX", "core_nmos", output_x)
    mpx = device("MPX", "core_pmos", output_x)
    canvas.join_gates(mnx, mpx)

    # A: pin on the gate pad of the input stage's NMOS
    gate_x, gate_y = input_down.gates[0]
    canvas.pin("A", gate_x, PIN_LOW, PIN_HIGH, 0, "input", vias=(gate_y,))

    # ISO_N: pin, enable inverter and MNE on track core0, and MPH over the VDD rail
    canvas.bridge(*mni.gate, core0)
    canvas.bridge(*input_down.gates[1], core0)
    canvas.track_segment(core0, ISO_N_X, input_down.gates[1][0])
    canvas.pin("ISO_N", ISO_N_X, PIN_LOW, PIN_HIGH, 1, "input", vias=(core0,))
    for gate_x, gate_y in (mpi.gate, keeper_up.gates[1]):
        canvas.via1(gate_x, gate_y)
        canvas.metal2(gate_x, gate_y, OVER_RAIL)
    canvas.run(OVER_RAIL, [], mpi.gate[0], keeper_up.gates[1][0])

    # ISO: enable inverter drains, MPE and MNH on track core1
    canvas.drain_to(mni, core1)
    canvas.drain_to(mpi, core1)
    canvas.bridge(*input_up.gates[1], core1)
    gate_x, gate_y = keeper_down.gates[1]
    jumper(gate_x, gate_y, core1)
    canvas.track_segment(core1, mni.drains[0], gate_x)

    # S: a Metal2 run at the keeper's drain via joins the NMOS drains and reaches on
    # to the loop inverter's gate, and a branch climbs to each PMOS drain
    run_y = keeper_down.drain_via_y
    canvas.run(run_y, [input_down.drains[0], keeper_down.drains[0]], end=mnl.gate[0])
    for up in (input_up, keeper_up):
        canvas.via1(up.drains[0], up.drain_via_y)
        canvas.metal2(up.drains[0], run_y, up.drain_via_y)
    canvas.via1(*mnl.gate)
    canvas.metal2(mnl.gate[0], run_y, mnl.gate[1])
    canvas.bridge(*mpl.gate, core1)
    canvas.bridge(*mpx.gate, core1)
    canvas.track_segment(core1, mpl.gate[0], mpx.gate[0])

    # S_N: loop inverter drains to the keeper's outer gates on track core0
    canvas.drain_to(mnl, core0)
    canvas.drain_to(mpl, core0)
    canvas.bridge(*keeper_down.gates[0], core0)
    jumper(keeper_up.gates[0][0], keeper_up.gates[0][1], core0)
    canvas.track_segment(core0, keeper_up.gates[0][0], mnl.drains[0])

    # X: output inverter drains
    canvas.pin("X", mnx.drains[0], mnx.drain_via_y - 0.25, mpx.drain_via_y + 0.25, 2, "output",
               vias=(mnx.drain_via_y, mpx.drain_via_y))
    canvas.rail_ports(3)
    return None
