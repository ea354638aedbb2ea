from kite_shift import cards, handcalc
from kite_shift.layout import METAL2, VIA, pair_gates, pull_up_pair, sized_device
from kite_shift.sizing import (OUTPUT_NMOS_WIDTH, OUTPUT_PMOS_FINGERS, PULL_UP_WIDTH, THICK_LENGTH, Size, SizingError,
                               corner_table, diode_current, fight_ratio, fight_vmin, fingers_for, input_inverter,
                               inverter_voltages, pull_down, pull_down_current, scaled, sized)

LATCH_SCALES = (1, 2, 3, 4)
OUTPUT_NMOS_MOST = 3
EDGE_CORNER = "typ"
EDGE_LOAD_PF = 0.03

# The hand delay reads about half the extracted one, so the core is chosen by
# a ratio of hand delays scaled to these two extracted falls.
RELEASE_ONE_FALL_NS = 1.385
KIT_FALL_NS = 0.694


def output_threshold(table, supplies, corner, nmos, pmos):
    # Solve the output inverter as a one-input gate, so that it carries the same
    # channel-length modulation as the gated stage of lsup_en_x1.
    n, p = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    vddio = supplies[corner].vddio
    gate = handcalc.NandGate(pull_up=(sized(n, nmos),), pull_down=(sized(p, pmos),), vdd=vddio)
    return vddio - gate.threshold((0,))


def core_edges(table, supplies, corner, sizes, load_pf, oxides):
    # Hand delays of X in seconds, from gate capacitance alone. N1 and N2 sit a
    # PMOS threshold below IOVDD while high, because the diode drops it.
    nmos, pmos = corner_table(table, corner)["sg13_hv_nmos"], table[corner]["sg13_hv_pmos"]
    if corner not in supplies:
        raise SizingError(f"the limits have no corner {corner}")
    vdd, vddio = supplies[corner].vdd, supplies[corner].vddio
    gate_n, gate_p = oxides["sg13_hv_nmos"].gate, oxides["sg13_hv_pmos"].gate
    pull_down, pull_up, mnx, mpx = sizes["MN1"], sizes["MD1"], sizes["MNX"], sizes["MPX"]

    latch = 2 * gate_p(pull_up.w_um, pull_up.l_um)
    node_n1 = latch + gate_n(mnx.w_um, mnx.l_um) + gate_p(mpx.w_um, mpx.l_um)
    load = load_pf * 1e-12
    high = vddio - pmos.vt0
    threshold = output_threshold(table, supplies, corner, mnx, mpx)
    if not 0 < threshold < high:
        raise SizingError(f"the output threshold {threshold:.3f} V at {corner} lies outside the swing of N1")

    sink = pull_down_current(nmos, vdd, high) * pull_down.ratio - diode_current(pmos) * pull_up.ratio
    if sink <= 0:
        raise SizingError(f"the pull-down does not overcome the diode at {corner}")
    diode = pmos.kp / 2 * pull_up.ratio

    # On a falling A, MN2 pulls N2 to half its level, the diode current charges
    # N1 to the output threshold and MNX discharges the load.
    fall = (latch * high / 2 / sink
            + node_n1 / diode * (1 / (high - threshold) - 1 / high)
            + load * vddio / 2 / (nmos.kp / 2 * mnx.ratio * (high - nmos.vt0) ** 2))

    # On a rising A, MN1 pulls N1 to the output threshold and MPX charges the load.
    rise = (node_n1 * (high - threshold) / sink
            + load * vddio / 2 / (pmos.kp / 2 * mpx.ratio * (vddio - pmos.vt0) ** 2))
    return fall, rise


def core(table, supplies, rows, scale, output_fingers):
    # release 1's latch widened at its pull-down to pull-up ratio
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
    # narrowest latch, then fewest output fingers
    wanted = KIT_FALL_NS / RELEASE_ONE_FALL_NS
    for scale in LATCH_SCALES:
        for output_fingers in range(1, OUTPUT_NMOS_MOST + 1):
            if fall_share(table, supplies, rows, scale, output_fingers, oxides) <= wanted:
                return scale, output_fingers
    raise SizingError(f"no latch of up to {LATCH_SCALES[-1]} times release 1's with up to {OUTPUT_NMOS_MOST} "
                      f"output fingers cuts the hand fall to {wanted:.3f} of release 1's")


def thick_oxides():
    return {device: cards.oxide(device) for device in ("sg13_hv_nmos", "sg13_hv_pmos")}


def core_sizes(table, supplies, rows):
    mn0, mp0 = input_inverter(table, supplies, rows)
    scale, output_fingers = choose_core(table, supplies, rows, thick_oxides())
    return {"MN0": mn0, "MP0": mp0, **core(table, supplies, rows, scale, output_fingers)}


# clearance between neighbouring devices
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
    # first free gate pad position
    return max(core["MN2"].span[1], core["pair2"].span[1]) + PAD_REACH + DEVICE_GAP


def latch_wiring(canvas, sizes, core, n1_gates):
    # Draw the output stage between latch and latch_wiring, because N1 runs on
    # to the gate pads that it has placed.
    pad0, pad1 = canvas.track("pad", 0), canvas.track("pad", 1)
    core0, core1 = canvas.track("core", 0), canvas.track("core", 1)
    mn1, pair1, mn2, pair2 = core["MN1"], core["pair1"], core["MN2"], core["pair2"]
    canvas.diode(pair1)
    canvas.diode(pair2)

    # input inverter
    mn0 = sized_device(canvas, sizes, "MN0", "core_nmos", 40.0)
    mp0 = sized_device(canvas, sizes, "MP0", "core_pmos", 40.0)
    canvas.join_gates(mn0, mp0)

    # N1 to the output stage
    pull_up1, diodes1 = pair_gates(pair1)
    pull_up2, diodes2 = pair_gates(pair2)
    canvas.drain_to(mn1, pad0)
    n1 = diodes1 + [pull_up2] + list(n1_gates)
    for gate_x, gate_y in n1:
        canvas.bridge(gate_x, gate_y, pad0)
    canvas.track_segment(pad0, min(x for x, _ in n1), max(x for x, _ in n1))

    # N2 to MP1 and MD2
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

    # A from its pin
    a_x = 4.0
    canvas.bridge(mn1.gate[0], mn1.gate[1], pad1)
    canvas.track_segment(pad1, a_x, mn1.gate[0])
    canvas.bridge(mn0.gate[0], mn0.gate[1], core0)
    canvas.track_segment(core0, a_x, mn0.gate[0])
    canvas.pin("A", a_x, pad1 - 0.3, core0 + 0.3, 0, "input", vias=(pad1, core0))

    # A_N to MN2
    canvas.drain_to(mn0, core1)
    canvas.drain_to(mp0, core1)
    an_x = mn2.gate[0]
    canvas.track_segment(core1, an_x, max(mn0.drains + mp0.drains))
    canvas.via1(an_x, core1)
    canvas.gate_to(mn2, core1)


COMPARED = ("inverter_vil", "inverter_vm", "inverter_vih", "inverter_nml", "inverter_nmh", "vmin", "cell_nml",
            "cell_nmh")


def hand_figures(table, supplies, sizes, corner):
    vdd = supplies[corner].vdd
    size = {name: Size(**entry) for name, entry in sizes.items()}
    inverter = inverter_voltages(table, supplies, corner, size["MN0"], size["MP0"])
    vmin = fight_vmin(table, supplies, corner, size["MN1"], size["MD1"])
    return {
        "inverter_vil": inverter.vil,
        "inverter_vm": inverter.vm,
        "inverter_vih": inverter.vih,
        "inverter_nml": inverter.nml,
        "inverter_nmh": inverter.nmh,
        "vmin": vmin,
        "cell_nml": inverter.vil,
        "cell_nmh": vdd - vmin,
        "plain_vmin": fight_vmin(table, supplies, corner, size["MN1"], size["MP1"], "plain"),
        "plain_ratio": fight_ratio(table, supplies, corner, "plain"),
        "diode_ratio": fight_ratio(table, supplies, corner, "diode"),
    }


def simulated_figures(figures, vdd):
    return {
        "inverter_vil": figures["lsup_x1_inverter_vil_v"],
        "inverter_vm": figures["lsup_x1_inverter_vm_v"],
        "inverter_vih": figures["lsup_x1_inverter_vih_v"],
        "inverter_nml": figures["lsup_x1_inverter_vil_v"],
        "inverter_nmh": vdd - figures["lsup_x1_inverter_vih_v"],
        "vmin": figures["lsup_x1_vmin_v"],
        "cell_nml": figures["lsup_x1_nml_v"],
        "cell_nmh": figures["lsup_x1_nmh_v"],
    }
