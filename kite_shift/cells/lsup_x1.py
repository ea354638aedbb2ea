from kite_shift import cards
from kite_shift.layout import METAL2, VIA, pair_gates, pull_up_pair, sized_device
from kite_shift.sizing import (OUTPUT_NMOS_WIDTH, OUTPUT_PMOS_FINGERS, PULL_UP_WIDTH, THICK_LENGTH, Size, SizingError,
                               core_edges, fingers_for, input_inverter, pull_down, scaled)

LATCH_SCALES = (1, 2, 3, 4)
OUTPUT_NMOS_MOST = 3
EDGE_CORNER = "typ"
EDGE_LOAD_PF = 0.03

# The hand delay leaves out wiring and the coupling of N1 to N2, so it reads
# about half the extracted figure. The core is therefore chosen by the ratio of
# two hand figures. In release 1's run of the kit comparison, whose time step
# reached 50 ps, release 1's sizes fell in 1.385 ns at typ with 30 fF after
# extraction and the kit's sg13g2_LevelUp in 0.694 ns.
RELEASE_ONE_FALL_NS = 1.385
KIT_FALL_NS = 0.694


def core(table, supplies, rows, scale, output_fingers):
    # the release 1 latch widened at the same pull-down to pull-up ratio
    mn = scaled(pull_down(table, supplies, rows), scale)
    width = PULL_UP_WIDTH * scale
    mp = Size("sg13_hv_pmos", width, THICK_LENGTH, fingers_for(width, rows["pad_pmos"]["max_finger"]))
    return {
        "MN1": mn,
        "MN2": mn,
        "MP1": mp,
        "MP2": mp,
        "MD1": mp,
        "MD2": mp,
        "MNX": Size("sg13_hv_nmos", round(output_fingers * OUTPUT_NMOS_WIDTH, 3), THICK_LENGTH, output_fingers),
        "MPX": Size("sg13_hv_pmos", round(OUTPUT_PMOS_FINGERS * rows["pad_pmos"]["max_finger"], 3), THICK_LENGTH,
                    OUTPUT_PMOS_FINGERS),
    }


def fall_share(table, supplies, rows, scale, output_fingers, oxides):
    def fall(sizes):
        return core_edges(table, supplies, EDGE_CORNER, sizes, EDGE_LOAD_PF, oxides)[0]

    return fall(core(table, supplies, rows, scale, output_fingers)) / fall(core(table, supplies, rows, 1, 1))


def choose_core(table, supplies, rows, oxides):
    # the narrowest latch, then the fewest output fingers, that cut the fall enough
    wanted = KIT_FALL_NS / RELEASE_ONE_FALL_NS
    for scale in LATCH_SCALES:
        for output_fingers in range(1, OUTPUT_NMOS_MOST + 1):
            if fall_share(table, supplies, rows, scale, output_fingers, oxides) <= wanted:
                return scale, output_fingers
    raise SizingError(f"no latch of up to {LATCH_SCALES[-1]} times release 1's with up to {OUTPUT_NMOS_MOST} "
                      f"output fingers cuts the hand fall to {wanted:.3f} of release 1's")


def thick_oxides():
    return {device: cards.oxide(device) for device in ("sg13_hv_nmos", "sg13_hv_pmos")}


def size(table, supplies, rows):
    mn0, mp0 = input_inverter(table, supplies, rows)
    scale, output_fingers = choose_core(table, supplies, rows, thick_oxides())
    return {"MN0": mn0, "MP0": mp0, **core(table, supplies, rows, scale, output_fingers)}


# clearance between neighbouring devices of a row, gate pads included
DEVICE_GAP = 0.8
PAD_REACH = 0.6

# two vias of one net on a track closer than this share one
SHARED_VIA = 0.7


def latch(canvas, sizes, rail=True, left=8.0, between=None):
    # Each pull-up pair sits above its pull-down, so that N1 and N2 stay short.
    # A device named by between goes into the NMOS row between the pull-downs.
    mn1 = sized_device(canvas, sizes, "MN1", "pad_nmos", left, rail=rail)
    pair1 = pull_up_pair(canvas, sizes, "MP1", "MD1", "pad_pmos", left)
    devices = {"MN1": mn1, "pair1": pair1}
    x = mn1.span[1] + DEVICE_GAP
    if between:
        middle = sized_device(canvas, sizes, between, "pad_nmos", x + PAD_REACH)
        devices[between] = middle
        x = middle.span[1] + DEVICE_GAP
    mn2 = sized_device(canvas, sizes, "MN2", "pad_nmos", x, gate_side="right", rail=rail)
    pair2 = pull_up_pair(canvas, sizes, "MP2", "MD2", "pad_pmos",
                         max(mn2.span[0], pair1.span[1] + 2 * PAD_REACH + DEVICE_GAP))
    devices.update({"MN2": mn2, "pair2": pair2})
    return devices


def latch_end(core):
    # the first x to the right of the core that another device's gate pad may take
    return max(core["MN2"].span[1], core["pair2"].span[1]) + PAD_REACH + DEVICE_GAP


def latch_wiring(canvas, sizes, core, n1_gates):
    # Draws the rest of the core: diodes, input inverter, N1 on to the gate pads
    # of the output stage, N2, A with its pin and A_N. The output stage is drawn
    # between latch and latch_wiring.
    pad0, pad1 = canvas.track("pad", 0), canvas.track("pad", 1)
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)
    mn1, pair1, mn2, pair2 = core["MN1"], core["pair1"], core["MN2"], core["pair2"]
    canvas.diode(pair1)
    canvas.diode(pair2)

    # core-side tier: input inverter
    mn0 = sized_device(canvas, sizes, "MN0", "core_nmos", 40.0)
    mp0 = sized_device(canvas, sizes, "MP0", "core_pmos", 40.0)
    canvas.join_gates(mn0, mp0)

    # N1: MN1, MD1 drain and gate, gate of MP2, on to the output stage
    pull_up1, diodes1 = pair_gates(pair1)
    pull_up2, diodes2 = pair_gates(pair2)
    canvas.drain_to(mn1, pad0)
    n1 = diodes1 + [pull_up2] + list(n1_gates)
    for gate_x, gate_y in n1:
        canvas.bridge(gate_x, gate_y, pad0)
    canvas.track_segment(pad0, min(x for x, _ in n1), max(x for x, _ in n1))

    # N2: MN2, MD2 drain and gate, gate of MP1
    canvas.drain_to(mn2, pad1)
    n2 = [pull_up1] + diodes2
    for pad_x, pad_y in n2:
        canvas.via1(pad_x, pad_y)
        near = [x for x in mn2.drains if abs(x - pad_x) < SHARED_VIA]
        if near:
            # a drain of MN2 lands on the track beside this pad, so the pad joins its via
            canvas.rect("m2", min(pad_x, near[0]) - METAL2 / 2, pad_y - VIA / 2 - 0.05,
                        max(pad_x, near[0]) + METAL2 / 2, pad1 + VIA / 2 + 0.05)
            continue
        canvas.via1(pad_x, pad1)
        canvas.metal2(pad_x, pad_y, pad1)
    canvas.track_segment(pad1, min(x for x, _ in n2), max([x for x, _ in n2] + mn2.drains))

    # A: pin, MN1 gate, input inverter gate
    a_x = 4.0
    canvas.bridge(mn1.gate[0], mn1.gate[1], pad1)
    canvas.track_segment(pad1, a_x, mn1.gate[0])
    canvas.bridge(mn0.gate[0], mn0.gate[1], core0)
    canvas.track_segment(core0, a_x, mn0.gate[0])
    canvas.pin("A", a_x, pad1 - 0.3, core0 + 0.3, 0, "input", vias=(pad1, core0))

    # A_N: input inverter to MN2 gate
    canvas.drain_to(mn0, core1)
    canvas.drain_to(mp0, core1)
    an_x = mn2.gate[0]
    canvas.track_segment(core1, an_x, max(mn0.drains + mp0.drains))
    canvas.via1(an_x, core1)
    canvas.gate_to(mn2, core1)


def draw(canvas, sizes):
    core = latch(canvas, sizes)

    # output inverter
    mnx = sized_device(canvas, sizes, "MNX", "pad_nmos", latch_end(core))
    mpx = sized_device(canvas, sizes, "MPX", "pad_pmos", latch_end(core))
    canvas.join_gates(mpx, mnx)
    latch_wiring(canvas, sizes, core, [mpx.gate])

    # X: output inverter drains, the pin ending where the run along the NMOS drains begins
    x_x = mnx.drains[0]
    canvas.run(mnx.drain_via_y, mnx.drains)
    canvas.pin("X", x_x, mpx.drain_via_y - 0.25, mnx.drain_via_y - METAL2 / 2, 1, "output",
               vias=(mpx.drain_via_y,))
    canvas.rail_ports(2)
    return None
