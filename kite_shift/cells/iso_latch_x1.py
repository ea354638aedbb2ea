import math
from dataclasses import replace

from kite_shift import handcalc
from kite_shift.layout import series_pair, sized_device
from kite_shift.sizing import (ISOLATION_CORNER, THIN_LENGTH, Size, SizingError, corner_table, inverter_voltages,
                               matched_inverter, spec_limit)

# narrowest finger whose drain via stays inside its Metal1 strip
NARROW_FINGER = 0.40

KEEPER_STEP = 0.01
KEEPER_LONGEST = 1.0

# The margin covers the level-1 error in the critical voltages and the
# threshold mismatch of the narrow keeper devices.
FIGHT_MARGIN = 0.10

# The keeper carries every current that leaks at S while it holds, and all of it
# is drawn from VDD, so the VDD current row bounds it.
LEAKAGE_ROW = "iso_latch_x1_float_iddq"

LATCH_INPUT = (("MNA", "MNE"), ("MPA", "MPE"))
LATCH_KEEPER = (("MNK", "MNH"), ("MPK", "MPH"))


def stack_current(devices, gates, top):
    # a stack with a device in cutoff carries nothing
    try:
        return handcalc.series_stack(devices, gates, top).current
    except handcalc.CutoffError:
        return 0.0


def balance(pull_down, down_gates, pull_up, up_gates, vdd):
    # The pull-up is solved upside down from VDD, so its gate voltages are given
    # below VDD and its bodies sit at VDD.
    def surplus(v):
        return stack_current(pull_up, up_gates, vdd - v) - stack_current(pull_down, down_gates, v)

    low, high = 0.0, vdd
    above, below = surplus(low), surplus(high)
    if above == 0 and below == 0:
        raise handcalc.CutoffError("the node floats: pull-up and pull-down both stay in cutoff")
    if above <= 0:
        return low
    if below >= 0:
        return high

    # Regula falsi with the Illinois step keeps the bracket and needs about a
    # quarter of the stack solutions of a bisection.
    side = 0
    while high - low > handcalc.VOLTAGE_TOLERANCE:
        middle = (low * below - high * above) / (below - above)
        if not low < middle < high:
            middle = (low + high) / 2
        value = surplus(middle)
        if value == 0:
            return middle
        if value > 0:
            low, above = middle, value
            below = below / 2 if side < 0 else below
            side = -1
        else:
            high, below = middle, value
            above = above / 2 if side > 0 else above
            side = 1
    return (low + high) / 2


def latch_stack(table, corner, sizes, names):
    # devices from the rail inwards
    devices = corner_table(table, corner)
    missing = [name for name in names if name not in sizes]
    if missing:
        raise SizingError(f"the latch has no device {', '.join(missing)}")
    return tuple(replace(devices[sizes[name].model], w=sizes[name].w_um, l=sizes[name].l_um) for name in names)


def latch_supply(supplies, corner):
    if corner not in supplies:
        raise SizingError(f"the limits have no corner {corner}")
    return supplies[corner].vdd


def latch_input_level(table, supplies, corner, sizes, vin):
    # S with ISO_N high
    vdd = latch_supply(supplies, corner)
    pull_down, pull_up = (latch_stack(table, corner, sizes, names) for names in LATCH_INPUT)
    return balance(pull_down, (vin, vdd), pull_up, (vdd - vin, vdd), vdd)


def latch_input_voltages(table, supplies, corner, sizes):
    vdd = latch_supply(supplies, corner)
    return handcalc.transfer_points(lambda vin: latch_input_level(table, supplies, corner, sizes, vin), vdd,
                                    inverting=True)


def latch_input_points(table, supplies, corner, sizes, vm):
    # both stacks at VM
    vdd = latch_supply(supplies, corner)
    pull_down, pull_up = (latch_stack(table, corner, sizes, names) for names in LATCH_INPUT)
    return (handcalc.series_stack(pull_down, (vm, vdd), vm),
            handcalc.series_stack(pull_up, (vdd - vm, vdd), vdd - vm))


def latch_fight(table, supplies, corner, sizes):
    # S rising, the input's PMOS against the keeper's NMOS, and S falling, with
    # every gate of both stages fully on
    vdd = latch_supply(supplies, corner)
    input_down, input_up = (latch_stack(table, corner, sizes, names) for names in LATCH_INPUT)
    keeper_down, keeper_up = (latch_stack(table, corner, sizes, names) for names in LATCH_KEEPER)
    on = (vdd, vdd)
    return balance(keeper_down, on, input_up, on, vdd), balance(input_down, on, keeper_up, on, vdd)


def keeper_droop(table, supplies, corner, sizes, current):
    # S droop at that current
    vdd = latch_supply(supplies, corner)
    droops = []
    for names in LATCH_KEEPER:
        stack = latch_stack(table, corner, sizes, names)
        on = (vdd, vdd)
        if stack_current(stack, on, vdd) < current:
            raise SizingError(f"the keeper {'-'.join(names)} carries less than {current * 1e9:.4g} nA at {corner}")
        low, high = 0.0, vdd
        while high - low > handcalc.VOLTAGE_TOLERANCE:
            middle = (low + high) / 2
            if stack_current(stack, on, middle) >= current:
                high = middle
            else:
                low = middle
        droops.append(high)
    return tuple(droops)


def leakage_bound():
    return spec_limit(LEAKAGE_ROW, "max") * 1e-9


def input_stage(table, supplies, rows, corner=ISOLATION_CORNER):
    # Equal devices in series carry a current in proportion to their width, so one
    # trial stack gives the NMOS width that balances the two at VDD/2.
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
    holds(table, supplies, sizes, leakage_bound())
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

    # input clocked inverter
    input_down = pair("MNA", "MNE", "core_nmos", INPUT_X)
    input_up = pair("MPA", "MPE", "core_pmos", INPUT_X)
    canvas.join_gates(input_down, input_up, 0)

    # keeper, S_N outside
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

    # A on the input gate pad
    gate_x, gate_y = input_down.gates[0]
    canvas.pin("A", gate_x, PIN_LOW, PIN_HIGH, 0, "input", vias=(gate_y,))

    # ISO_N to its gates
    canvas.bridge(*mni.gate, core0)
    canvas.bridge(*input_down.gates[1], core0)
    canvas.track_segment(core0, ISO_N_X, input_down.gates[1][0])
    canvas.pin("ISO_N", ISO_N_X, PIN_LOW, PIN_HIGH, 1, "input", vias=(core0,))
    for gate_x, gate_y in (mpi.gate, keeper_up.gates[1]):
        canvas.via1(gate_x, gate_y)
        canvas.metal2(gate_x, gate_y, OVER_RAIL)
    canvas.run(OVER_RAIL, [], mpi.gate[0], keeper_up.gates[1][0])

    # ISO to MPE and MNH
    canvas.drain_to(mni, core1)
    canvas.drain_to(mpi, core1)
    canvas.bridge(*input_up.gates[1], core1)
    gate_x, gate_y = keeper_down.gates[1]
    jumper(gate_x, gate_y, core1)
    canvas.track_segment(core1, mni.drains[0], gate_x)

    # S on one Metal2 run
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

    # S_N to the keeper
    canvas.drain_to(mnl, core0)
    canvas.drain_to(mpl, core0)
    canvas.bridge(*keeper_down.gates[0], core0)
    jumper(keeper_up.gates[0][0], keeper_up.gates[0][1], core0)
    canvas.track_segment(core0, keeper_up.gates[0][0], mnl.drains[0])

    # X from the output drains
    canvas.pin("X", mnx.drains[0], mnx.drain_via_y - 0.25, mpx.drain_via_y + 0.25, 2, "output",
               vias=(mnx.drain_via_y, mpx.drain_via_y))
    canvas.rail_ports(3)
    return None
