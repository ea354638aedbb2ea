import math
from dataclasses import replace

from kite_shift import handcalc, report, sizing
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


FIGURES = {"isolation": ("iso_latch_x1_stage_vil_v", "iso_latch_x1_stage_vm_v", "iso_latch_x1_stage_vih_v")}

COMPARED = ("stage_vil", "stage_vm", "stage_vih")


def hand_figures(table, supplies, sizes, corner, current):
    size = {name: Size(**entry) for name, entry in sizes.items()}
    stage = latch_input_voltages(table, supplies, corner, size)
    down, up = latch_input_points(table, supplies, corner, size, stage.vm)
    rising, falling = latch_fight(table, supplies, corner, size)
    loop = inverter_voltages(table, supplies, corner, size["MNL"], size["MPL"])
    droop_low, droop_high = keeper_droop(table, supplies, corner, size, current)
    flat = {name: {device: replace(entry, lam=0.0) for device, entry in devices.items()}
            for name, devices in table.items()}
    stiff = latch_input_voltages(flat, supplies, corner, size)
    return {
        "stage_vil": stage.vil, "stage_vm": stage.vm, "stage_vih": stage.vih,
        "nmos_source": down.sources[1], "pmos_source": up.sources[1],
        "nmos_shift": down.thresholds[1] - down.thresholds[0], "pmos_shift": up.thresholds[1] - up.thresholds[0],
        "fight_rising": rising, "fight_falling": falling, "loop_vil": loop.vil, "loop_vih": loop.vih,
        "droop_low": droop_low, "droop_high": droop_high, "flat_span": stiff.vih - stiff.vil,
    }


def simulated_figures(figures):
    return {key: figures[f"iso_latch_x1_{key}_v"] for key in COMPARED}


def render(table, supplies, sizes, hand, simulated, corners, current):
    compared = report.compared_rows(hand, simulated, corners, COMPARED)
    size = {name: Size(**entry) for name, entry in sizes.items()}
    volts = report.volts
    corner = ISOLATION_CORNER
    vdd = supplies[corner].vdd
    down, up = latch_input_points(table, supplies, corner, size, vdd / 2)
    text = [
        "",
        "## iso_latch_x1",
        "",
        "### Circuit and sizes",
        "",
        "A clocked inverter at VDD drives the storage node S from A while ISO_N is high. Its series pull-down holds "
        "MNA, gated by A, next to VSS and MNE, gated by ISO_N, next to S. Its series pull-up holds MPA, gated by A, "
        "next to VDD and MPE, gated by ISO, next to S. The enable inverter MNI and MPI gives ISO from ISO_N. The loop "
        "inverter MNL and MPL gives S_N, and the keeper, a second clocked inverter with S_N on MNK and MPK next to "
        "the rails and ISO and ISO_N on MNH and MPH next to S, closes the loop while ISO_N is low. The output "
        "inverter MNX and MPX drives X from S. All devices are thin-oxide and sit in the core-side tier.",
        "",
    ]
    text += report.sizes_table(size)
    text += [
        "",
        f"The input stage's switching threshold for A, with ISO_N high, is set to VDD/2 at the {corner} corner. Its "
        "pull-up takes the full finger of the core PMOS row. At vin = vout = "
        f"{vdd / 2:g} V the solver for series stacks puts the source of MNE {down.sources[1] * 1000:.1f} mV above "
        f"ground and that of MPE {up.sources[1] * 1000:.1f} mV below VDD. MNE and MPE, with their gates at the rails, "
        f"drop only {(vdd / 2 - down.sources[1]) * 1000:.0f} mV and {(vdd / 2 - up.sources[1]) * 1000:.0f} mV while "
        "MNA and MPA set the current, and the body effect raises their thresholds by "
        f"{(down.thresholds[1] - down.thresholds[0]) * 1000:.1f} mV and "
        f"{(up.thresholds[1] - up.thresholds[0]) * 1000:.1f} mV (section 4.3 of Ayers, Digital Integrated Circuits, "
        "second edition). Equal devices in series carry a current in proportion to their width, so the pull-down "
        "takes the width at which the two stacks carry one current there, rounded up to 10 nm. The enable and output "
        "inverters take one full finger of the core NMOS row and the loop inverter one narrow finger, each with the "
        "PMOS whose KR puts its threshold at VDD/2.",
        "",
        f"The keeper is made of {size['MNK'].w_um:g} um fingers, the narrowest whose drain via stays inside its "
        f"Metal1 strip, and takes the shortest length, in steps of {KEEPER_STEP * 1000:g} nm, that the input "
        "stage overwrites at every corner. If A moves just before ISO_N falls, both stages conduct for a moment, the "
        "input stage towards the new level and the keeper towards the old one. With every gate of both fully on, "
        "the level of S at which their currents balance must lie beyond the unity-gain point of the loop inverter "
        f"by {FIGHT_MARGIN:g} V, so that the loop inverter reads the new level. While the cell holds, the keeper "
        f"supplies or sinks all the leakage at S, which the VDD current of the cell bounds, so it must carry the "
        f"{LEAKAGE_ROW} bound of {current * 1e9:g} nA with S inside the loop inverter's noise margins.",
        "",
        "### Input stage",
        "",
        "The hand curve comes from the series stack solver of kite_shift.handcalc, which balances the pull-down "
        "against the pull-up solved from VDD down, with channel-length modulation and the body effect of MNE and "
        "MPE. The simulated curve is S of the extracted cell in the DC sweep of A in the isolation bench, with ISO_N "
        "at VDD, so that the keeper is open. VM is where S equals A, and VIL and VIH are where the gain is -1.",
        "",
    ]
    names = (("stage_vil", "VIL"), ("stage_vm", "VM"), ("stage_vih", "VIH"))
    text += report.markdown_table(
        ("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names)
        + ("Rise of MNE's threshold at VM (mV)", "Rise of MPE's threshold at VM (mV)"),
        [(c, f"{supplies[c].vdd:g}") + tuple(f"{volts(hand[c][key])} / {volts(simulated[c][key])}"
                                            for key, _ in names)
         + (f"{hand[c]['nmos_shift'] * 1000:.1f}", f"{hand[c]['pmos_shift'] * 1000:.1f}")
         for c in corners])
    text += [
        "",
        "### Keeper",
        "",
        "The fight levels of S against the loop inverter's unity-gain points, and the distance of S from its rail "
        f"at which the keeper carries {current * 1e9:g} nA. These are hand figures, and the isolation bench "
        "judges the hold of the extracted cell itself.",
        "",
    ]
    text += report.markdown_table(
        ("Corner", "S rising against the keeper / loop VIH (V)", "S falling against the keeper / loop VIL (V)",
         "Droop of a low S (mV)", "Droop of a high S (mV)"),
        [(c, f"{volts(hand[c]['fight_rising'])} / {volts(hand[c]['loop_vih'])}",
          f"{volts(hand[c]['fight_falling'])} / {volts(hand[c]['loop_vil'])}",
          f"{hand[c]['droop_low'] * 1000:.2f}", f"{hand[c]['droop_high'] * 1000:.2f}") for c in corners])
    text += ["", "### Differences", ""]
    text += report.differences(compared)
    text += reasons(table, supplies, hand, simulated, corners)
    return text


def reasons(table, supplies, hand, simulated, corners):
    offset = max(abs(hand[c]["stage_vm"] - simulated[c]["stage_vm"]) for c in corners)
    listed = report.listed
    volts = report.volts

    def span(figures):
        return figures["stage_vih"] - figures["stage_vil"]

    wider = [c for c in corners if span(hand[c]) > span(simulated[c])]
    narrower = [c for c in corners if c not in wider]
    text = [
        "",
        f"The hand VM lies within {offset * 1000:.0f} mV of the simulated one at every corner. VIL and VIH lie where "
        "the gain reaches -1, so they depend on the slope of the curve about VM as well, which the output "
        "conductance of the stacks sets. The table gives the span from VIL to VIH, by hand with the fitted lambda "
        "and with none, and simulated.",
        "",
    ]
    text += report.markdown_table(("Corner", "Hand (V)", "Hand without channel-length modulation (V)", "Simulated (V)"),
                                  [(c, volts(span(hand[c])), volts(hand[c]["flat_span"]), volts(span(simulated[c])))
                                   for c in corners])
    nearer = [c for c in wider
              if abs(hand[c]["flat_span"] - span(simulated[c])) < span(hand[c]) - span(simulated[c])]
    rest = [c for c in wider if c not in nearer]
    if wider:
        text += ["", f"At {listed(wider)} the hand curve switches over a wider span than the extracted cell."]
    if nearer:
        text[-1] += (f" At {listed(nearer)} the span without channel-length modulation comes nearer to the simulated "
                     "one, so there the lambda of level 1, fitted to a lone device in saturation, gives the stacked "
                     "devices more output conductance near VM than the kit's models do.")
    if rest:
        text[-1] += (f" At {listed(rest)} the spans differ by less than the part that channel-length modulation "
                     "adds to the hand span, so the fitted lambda is about right there.")
    if narrower:
        room = ", ".join(
            f"{supplies[c].vdd - table[c]['sg13_lv_nmos'].vt0 - table[c]['sg13_lv_pmos'].vt0:.3f} V at {c}"
            for c in narrower)
        text += [
            "",
            f"At {listed(narrower)} the hand curve switches over a narrower span. VDD less VTN and |VTP| leaves "
            f"{room}, so both devices of each stack are barely on at VM. The square law of level 1, with no current "
            "below threshold, then turns more sharply than the kit's devices, which still conduct below threshold.",
        ]
    return text


def section(table, supplies, rows, figures, corners):
    sizes = sizing.load("iso_latch_x1")
    current = leakage_bound()
    hand = {c: hand_figures(table, supplies, sizes, c, current) for c in corners}
    simulated = {c: simulated_figures(figures[c]) for c in corners}
    return render(table, supplies, sizes, hand, simulated, corners, current)
