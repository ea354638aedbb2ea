import math

from kite_shift import handcalc
from kite_shift.cells.up_shifter import DEVICE_GAP, PAD_REACH, core_sizes, latch, latch_wiring, output_threshold
from kite_shift.layout import METAL2, series_pair, sized_device
from kite_shift.sizing import (THICK_LENGTH, Size, SizingError, corner_table, diode_current, fight_vmin, matched_pmos,
                               sized, trip_level)

# The foot under each pull-down may raise the hand minimum VDD of the fight by
# this much over lsup_x1's at any corner.
FOOT_BUDGET = 0.005
MOST_FINGERS = 8
VOLTAGE_STEP = 1e-5

ENABLE_CORNER = "typ"


def stack_fight_vmin(table, supplies, corner, pull_down, foot_size, pull_up):
    # The data device sits above the foot, so its source rises with the foot's drop
    # and its threshold with the body effect.
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    up = diode_current(pmos) * pull_up.ratio
    drain = trip_level(pmos, vddio, "diode")
    stack = (sized(nmos, foot_size), sized(nmos, pull_down))

    def flips(vdd):
        return handcalc.series_stack(stack, (vddio, vdd), drain).current >= up

    low, high = nmos.vt0, vddio
    if not flips(high):
        raise SizingError(f"the pull-down stack does not flip the latch at {corner} even with VDD at IOVDD")
    while high - low > VOLTAGE_STEP:
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def gated_threshold(table, supplies, corner, nmos, gating_nmos, top, bottom, n1_on_top=True):
    # Measured down from IOVDD the NOR is a NAND whose series pull-down is the
    # PMOS stack, so a device at the top of the stack has no body effect.
    n, p = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    gate = handcalc.NandGate(pull_up=(sized(n, nmos), sized(n, gating_nmos)),
                             pull_down=(sized(p, top), sized(p, bottom)), vdd=vddio)
    return vddio - gate.threshold((0,) if n1_on_top else (1,))


def foot(table, supplies, rows, pull_down, pull_up, corners=handcalc.CORNERS):
    finger = rows["pad_nmos"]["max_finger"]
    lone = {corner: fight_vmin(table, supplies, corner, pull_down, pull_up) for corner in corners}
    for count in range(1, MOST_FINGERS + 1):
        size = Size("sg13_hv_nmos", round(count * finger, 3), THICK_LENGTH, count)
        rise = {corner: stack_fight_vmin(table, supplies, corner, pull_down, size, pull_up) - lone[corner]
                for corner in corners}
        if all(value <= FOOT_BUDGET for value in rise.values()):
            return size
    raise SizingError(f"no foot of up to {MOST_FINGERS} fingers keeps the minimum VDD within "
                      f"{FOOT_BUDGET * 1000:g} mV of the lone pull-down")


def enable_inverter(table, supplies, rows, corner=ENABLE_CORNER):
    # EN threshold at IOVDD/2
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    if corner not in supplies:
        raise SizingError(f"the limits have no corner {corner}")
    vddio = supplies[corner].vddio
    kr = handcalc.ratio_for_threshold(vddio / 2, vddio, nmos.vt0, pmos.vt0)
    mni = Size("sg13_hv_nmos", rows["pad_nmos"]["max_finger"], THICK_LENGTH, 1)
    return mni, matched_pmos("sg13_hv_pmos", mni, kr, nmos.kp, pmos.kp, rows["pad_pmos"]["max_finger"])


# NOR pull-up finger widths
FINGER_STEP = 0.05
NARROWEST_FINGER = 0.5


def gated_pull_up(table, supplies, rows, nmos, pmos, corners=handcalc.CORNERS):
    # Step the finger width as well as the count, because whole fingers of the
    # row's width step the threshold by about 0.1 V once MNX has three fingers.
    widest = rows["pad_pmos"]["max_finger"]
    steps = int(round((widest - NARROWEST_FINGER) / FINGER_STEP))
    widths = [round(widest - step * FINGER_STEP, 3) for step in range(steps + 1)]
    wanted = {corner: output_threshold(table, supplies, corner, nmos, pmos) for corner in corners}
    best, distance = None, math.inf
    for count in range(1, MOST_FINGERS + 1):
        for finger in widths:
            size = Size("sg13_hv_pmos", round(count * finger, 3), THICK_LENGTH, count)
            worst = max(abs(gated_threshold(table, supplies, corner, nmos, nmos, size, size) - wanted[corner])
                        for corner in corners)
            if worst < distance:
                best, distance = size, worst
    return best


def hold_ratio(table, supplies, corner, device, pull_up):
    # hold device against the diode
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    drain = trip_level(pmos, vddio, "diode")
    return sized(nmos, device).current(vddio, drain) / (diode_current(pmos) * pull_up.ratio)


def hold(table, supplies, rows, pull_up, corners=handcalc.CORNERS):
    size = Size("sg13_hv_nmos", rows["pad_nmos"]["max_finger"], THICK_LENGTH, 1)
    for corner in corners:
        if hold_ratio(table, supplies, corner, size, pull_up) <= 1:
            raise SizingError(f"the hold device does not overcome the diode current at {corner}")
    return size


def size(table, supplies, rows):
    core = core_sizes(table, supplies, rows)
    sizes = {name: core[name] for name in ("MN0", "MP0", "MN1", "MN2", "MP1", "MP2", "MD1", "MD2")}

    # Give each pull-down its own foot, because with a shared one an A between the
    # rails would join N1 through MN1 and MN2 to N2, which the hold device pulls low.
    sizes["MNE1"] = sizes["MNE2"] = foot(table, supplies, rows, core["MN1"], core["MD1"])

    sizes["MNH"] = hold(table, supplies, rows, core["MD1"])
    sizes["MNI"], sizes["MPI"] = enable_inverter(table, supplies, rows)

    # one NOR pair per finger
    stack = gated_pull_up(table, supplies, rows, core["MNX"], core["MPX"])
    unit = Size("sg13_hv_pmos", round(stack.w_um / stack.fingers, 3), THICK_LENGTH, 1)
    sizes["MNX"] = core["MNX"]
    sizes["MNG"] = core["MNX"]
    for chain in range(1, stack.fingers + 1):
        sizes[f"MPX{chain}"] = unit
        sizes[f"MPG{chain}"] = unit
    return sizes


# Each Metal2 run across the pad-side PMOS row meets its pin at the pin's lower
# edge, because the abstract keeps only the shapes of a pin inside its port.
ENABLE_RUN = 1.27
OUTPUT_RUN = 1.75


def draw(canvas, sizes):
    pad1 = canvas.track("pad", 1)

    def after(device, gate_right=False):
        return device.span[1] + (PAD_REACH if gate_right else 0.0) + PAD_REACH + DEVICE_GAP

    # pull-downs beside their feet
    mne1 = sized_device(canvas, sizes, "MNE1", "pad_nmos", 8.0)
    core = latch(canvas, sizes, rail=False, left=after(mne1), between="MNE2")
    mn1, mn2 = core["MN1"], core["MN2"]
    mne2 = core["MNE2"]

    # hold, enable inverter and NOR
    mnh = sized_device(canvas, sizes, "MNH", "pad_nmos", after(mn2, gate_right=True), gate_side="right")
    mni = sized_device(canvas, sizes, "MNI", "pad_nmos", after(mnh, gate_right=True))
    mpi = sized_device(canvas, sizes, "MPI", "pad_pmos", mni.span[0])
    canvas.join_gates(mpi, mni)
    chains = sorted(int(name[3:]) for name in sizes if name.startswith("MPX"))
    if not chains or any(f"MPG{chain}" not in sizes for chain in chains):
        raise ValueError(f"{canvas.name}: every MPXn of the NOR needs its MPGn")
    output = max(after(mni), after(mpi))
    mnx = sized_device(canvas, sizes, "MNX", "pad_nmos", output)
    mng = sized_device(canvas, sizes, "MNG", "pad_nmos", mnx.span[1] + DEVICE_GAP, gate_side="right")
    pairs = []
    for chain in chains:
        pairs.append(series_pair(canvas, sizes, f"MPX{chain}", f"MPG{chain}", "pad_pmos",
                                 pairs[-1].span[1] + 2 * PAD_REACH + DEVICE_GAP if pairs else output))
    canvas.join_gates(pairs[0], mnx)

    latch_wiring(canvas, sizes, core, [pair.gates[0] for pair in pairs])

    # feet to the pull-downs
    foot_y = canvas.row("pad_nmos")["edge"] - 0.25
    canvas.run(foot_y, mne1.drains + mn1.sources)
    canvas.run(foot_y, mne2.drains + mn2.sources)

    # N2 to the hold device
    canvas.drain_to(mnh, pad1)
    canvas.track_segment(pad1, max(mn2.drains), mnh.drains[0])

    # EN to its gates
    en_x = mni.gate[0]
    for mne in (mne1, mne2):
        canvas.via1(*mne.gate)
        canvas.metal2(mne.gate[0], mne.gate[1], ENABLE_RUN)
    canvas.run(ENABLE_RUN, [], mne1.gate[0], en_x)
    canvas.pin("EN", en_x, ENABLE_RUN + METAL2 / 2, mni.gate[1] + 0.25, 1, "input", vias=(mpi.gate[1], mni.gate[1]))

    # EN_N to its gates
    canvas.drain_to(mni, pad1)
    canvas.drain_to(mpi, pad1)
    canvas.bridge(mnh.gate[0], mnh.gate[1], pad1)
    canvas.bridge(mng.gate[0], mng.gate[1], pad1)
    for pair in pairs:
        pad_x, pad_y = pair.gates[1]
        canvas.via1(pad_x, pad_y)
        canvas.via1(pad_x, pad1)
        canvas.metal2(pad_x, pad_y, pad1)
    canvas.track_segment(pad1, mnh.gate[0], max(pairs[-1].gates[1][0], mng.gate[0]))

    # X between the two runs
    x_x = mnx.drains[0]
    canvas.run(OUTPUT_RUN, [pair.drains[0] for pair in pairs], start=x_x)
    canvas.run(mnx.drain_via_y, mnx.drains + mng.drains)
    canvas.pin("X", x_x, OUTPUT_RUN + METAL2 / 2, mnx.drain_via_y - METAL2 / 2, 2, "output")
    canvas.rail_ports(3)
    return None
