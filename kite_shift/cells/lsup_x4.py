import math

from kite_shift import cells, report, sizing
from kite_shift import template as frame_template
from kite_shift.cells.up_shifter import core_sizes, latch, latch_wiring
from kite_shift.layout import METAL2, diffusion_length, finger_pitch, sized_device
from kite_shift.sizing import SizingError, spec_limit, tapered_buffer

# the padres pin of sg13g2_IOPadAnalog with its bond pad and package
PAD_LOAD_PF = 15.0

# The core may grow this far to the right, and the middle and last stages are
# sized for the room beyond it, wherever the core ends today.
CORE_REACH = 36.0

# Each gap runs from diffusion to diffusion across the next stage's gate pad,
# and next to the core it also clears the gate pads on the right of MN2 and MD2.
STAGE_GAP = 1.0
CORE_GAP = 2.0
SIDE_CLEARANCE = 2.0

STAGES = (("MNX", "MNB", "MNO", "pad_nmos"), ("MPX", "MPB", "MPO", "pad_pmos"))


def room(width, length=sizing.THICK_LENGTH):
    # fingers for the middle and last stages
    free = width - SIDE_CLEARANCE - CORE_REACH - 2 * STAGE_GAP - 2 * diffusion_length(0, length)
    return math.floor(free / finger_pitch(length) + 1e-9)


def delay_budget(limits=sizing.LIMITS):
    # what lsup_x1's row leaves
    row = spec_limit("lsup_x4_fight_delay", "max", limits)
    core = spec_limit("lsup_x1_fight_delay", "max", limits)
    if not row > core:
        raise SizingError(f"the delay row of {row:g} ns leaves nothing after the core's {core:g} ns")
    return (row - core) * sizing.BUFFER_DELAY_SHARE


def transition_target():
    limit = next(pin.max_transition_ns for pin in cells.cell("lsup_x4").outputs)
    return limit / sizing.TRANSITION_MARGIN


def buffers(table, supplies, rows, width=None, limits=sizing.LIMITS):
    # middle and last stages
    width = frame_template.load().width if width is None else width
    core = core_sizes(table, supplies, rows)
    delay, transition = delay_budget(limits), transition_target()
    return {first: tapered_buffer(table, supplies, core[first], rows[row]["max_finger"], room(width), PAD_LOAD_PF,
                                  delay, transition)
            for first, _, _, row in STAGES}


def size(table, supplies, rows, width=None):
    sizes = dict(core_sizes(table, supplies, rows))
    found = buffers(table, supplies, rows, width)
    for first, middle, last, _ in STAGES:
        sizes[middle] = found[first].middle
    for first, middle, last, _ in STAGES:
        sizes[last] = found[first].last
    return sizes


def stage(canvas, sizes, names, x):
    # one inverter from x
    mn = sized_device(canvas, sizes, names[0], "pad_nmos", x)
    mp = sized_device(canvas, sizes, names[1], "pad_pmos", x)
    canvas.join_gates(mp, mn)
    return mn, mp


def draw(canvas, sizes):
    core = latch(canvas, sizes)
    pad0, pad1 = canvas.track("pad", 0), canvas.track("pad", 1)

    # stages left to right
    reach = max(device.span[1] for device in core.values())
    mnx, mpx = stage(canvas, sizes, ("MNX", "MPX"), reach + CORE_GAP)
    mnb, mpb = stage(canvas, sizes, ("MNB", "MPB"), max(mnx.span[1], mpx.span[1]) + STAGE_GAP)
    mno, mpo = stage(canvas, sizes, ("MNO", "MPO"), max(mnb.span[1], mpb.span[1]) + STAGE_GAP)
    end = max(mno.span[1], mpo.span[1])
    if end > canvas.frame.width - SIDE_CLEARANCE + 1e-9:
        raise ValueError(f"{canvas.name}: the last stage ends at {end:.2f} um, within {SIDE_CLEARANCE:g} um "
                         "of the side")
    latch_wiring(canvas, sizes, core, [mpx.gate])

    # B1 to the middle stage
    canvas.drain_to(mnx, pad1)
    canvas.drain_to(mpx, pad1)
    canvas.bridge(mnb.gate[0], mnb.gate[1], pad1)
    canvas.track_segment(pad1, min(mnx.drains + mpx.drains), mnb.gate[0])

    # B2 to the last stage
    canvas.drain_to(mnb, pad0)
    canvas.drain_to(mpb, pad0)
    canvas.bridge(mpo.gate[0], mpo.gate[1], pad0)
    canvas.track_segment(pad0, min(mnb.drains + mpb.drains), mpo.gate[0])

    # Make the pin the first strap between the two drain runs, meeting each at
    # its edge, because the abstract keeps only the shapes of a pin inside its port.
    if not set(mno.drains) <= set(mpo.drains):
        raise ValueError(f"{canvas.name}: MNO has a drain with no drain of MPO above it")
    canvas.run(mpo.drain_via_y, mpo.drains)
    canvas.run(mno.drain_via_y, mno.drains)
    for x in mno.drains[1:]:
        canvas.metal2(x, mpo.drain_via_y, mno.drain_via_y)
    canvas.pin("X", mno.drains[0], mpo.drain_via_y + METAL2 / 2, mno.drain_via_y - METAL2 / 2, 1, "output")
    canvas.rail_ports(2)
    return None


FIGURES = {"fight": ("lsup_x4_vmin_v", "lsup_x4_delay_ns", "lsup_x4_rise_ns", "lsup_x4_fall_ns",
                     "lsup_x4_rise_transition_ns", "lsup_x4_fall_transition_ns", "lsup_x1_vmin_v")}

EDGES = (("rise", "MPO"), ("fall", "MNO"))
COMPARED = ("rise_transition", "fall_transition")


def hand_figures(table, supplies, sizes, corner):
    # last stage alone, gate stepped
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    vddio = supplies[corner].vddio
    load = PAD_LOAD_PF * 1e-12
    figures = {}
    for edge, name in EDGES:
        device = sizing.device_of(table, corner, size[name])
        figures[f"{edge}_delay"] = sizing.swing_time(device, vddio, load, vddio, vddio / 2) * 1e9
        figures[f"{edge}_transition"] = sizing.swing_time(
            device, vddio, load, sizing.TRANSITION_HIGH * vddio, sizing.TRANSITION_LOW * vddio) * 1e9
    return figures


def simulated_figures(figures):
    return {
        "rise_delay": figures["lsup_x4_rise_ns"], "fall_delay": figures["lsup_x4_fall_ns"],
        "rise_transition": figures["lsup_x4_rise_transition_ns"],
        "fall_transition": figures["lsup_x4_fall_transition_ns"],
        "vmin": figures["lsup_x4_vmin_v"], "core_vmin": figures["lsup_x1_vmin_v"],
    }


def render(table, supplies, sizes, frame_rows, hand, simulated, corners):
    compared = report.compared_rows(hand, simulated, corners, COMPARED)
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    volts, nanoseconds = report.volts, report.nanoseconds
    found = buffers(table, supplies, frame_rows)
    delay, transition = delay_budget(), transition_target()
    row = spec_limit("lsup_x4_fight_delay", "max")
    core = spec_limit("lsup_x1_fight_delay", "max")
    deciding = {"transition" if entry.need.transition_um >= entry.need.delay_um else "delay"
                for entry in found.values()}
    text = [
        "",
        "## lsup_x4",
        "",
        "### Circuit and sizes",
        "",
        "lsup_x4 takes the input inverter, pull-downs, diodes and pull-ups of lsup_x1 at lsup_x1's sizes, and a "
        "buffer of three inverters at IOVDD from N1 to X. The first is lsup_x1's output inverter, MNX and MPX, so "
        "that N1 carries the load it carries in lsup_x1. The middle stage MNB and MPB drives the last stage MNO and "
        "MPO, which drives X. X drives the padres pin of sg13g2_IOPadAnalog, whose bond pad and package make a "
        f"load of {PAD_LOAD_PF:g} pF.",
        "",
    ]
    text += report.sizes_table(size)
    text += [
        "",
        "### Last stage",
        "",
        f"The last stage is sized for the pad's load. Each of its devices takes the larger of two widths. The first "
        f"brings X through half of IOVDD within {delay:g} ns at both fight corners, which is "
        f"{sizing.BUFFER_DELAY_SHARE:.0%} of what the {row:g} ns of the lsup_x4_fight_delay row leaves after the "
        f"{core:g} ns of the lsup_x1_fight_delay row, the bound on the core and its output inverter. The rest "
        "covers the middle stage and the edge at the last stage's gate, which the hand delay leaves out. The second "
        f"keeps the transition of X from 10 % to 90 % at the {sizing.TRANSITION_CORNER} corner within "
        f"{transition:.1f} ns, the {transition * sizing.TRANSITION_MARGIN:g} ns limit of X divided by "
        f"{sizing.TRANSITION_MARGIN:g}, so that the load at "
        "which the transition reaches its limit lies well above the pad's. Both come from the level-1 current of one "
        "device whose gate is stepped to IOVDD, integrated over the swing of X, and the swing time falls as 1/W.",
        "",
    ]
    text += report.markdown_table(
        ("Device", "Width for the delay (um)", "Corner of the delay", "Width for the transition (um)", "Fingers",
         "Middle stage fingers"),
        [(last, f"{found[first].need.delay_um:.2f}", found[first].need.delay_corner,
          f"{found[first].need.transition_um:.2f}", str(size[last].fingers), str(size[middle].fingers))
         for first, middle, last, _ in STAGES])
    text += [
        "",
        (f"The {deciding.pop()} decides both devices. " if len(deciding) == 1 else
         "The delay decides one device and the transition the other. ")
        + "The middle stage takes the whole fingers of the geometric mean of the first and last stages' widths. The "
        "core may grow to the right as far as "
        f"{CORE_REACH:g} um, and the row beyond it leaves {room(frame_template.load().width)} fingers of "
        f"{frame_rows['pad_nmos']['max_finger']:g} um for the middle and last stages of each polarity together.",
        "",
        "### Delay and transition on the pad's load",
        "",
        "The hand figures are those of the last stage alone. The simulated ones come from the fight bench on the "
        f"extracted cell, with {PAD_LOAD_PF:g} pF on X and a 100 ps edge on A. X rises through MPO and falls "
        "through MNO. The simulated delay runs from A and holds the core and the first two stages as well.",
        "",
    ]
    text += report.markdown_table(
        ("Corner", "Rise delay hand / sim (ns)", "Fall delay hand / sim (ns)", "Rise transition hand / sim (ns)",
         "Fall transition hand / sim (ns)"),
        [(c,) + tuple(f"{nanoseconds(hand[c][key])} / {nanoseconds(simulated[c][key])}"
                      for key in ("rise_delay", "fall_delay", "rise_transition", "fall_transition"))
         for c in corners])
    text += [
        "",
        "The minimum VDD of lsup_x4 in the fight bench, with the pad's load on X, beside that of lsup_x1:",
        "",
    ]
    text += report.markdown_table(("Corner", "lsup_x4 (V)", "lsup_x1 (V)"),
                                  [(c, volts(simulated[c]["vmin"]), volts(simulated[c]["core_vmin"]))
                                   for c in corners])
    text += ["", "### Differences", ""]
    text += report.differences(compared)
    text += transition_reasons(table, supplies, size, compared)
    rest = {c: max(simulated[c][f"{edge}_delay"] - hand[c][f"{edge}_delay"] for edge, _ in EDGES)
            for c in corners}
    worst = max(rest, key=rest.get)
    text += [
        "",
        "Only the transitions are compared. The delay of the whole cell exceeds the last stage's hand delay by at "
        f"most {rest[worst]:.2f} ns, at {worst}, which the core, the first two stages and the level-1 fit of the "
        "last stage share.",
    ]
    return text


def transition_reasons(table, supplies, size, compared):
    # reasons for flagged transitions
    text = []
    devices = dict(EDGES)
    sizing_corner = sizing.TRANSITION_CORNER
    listed = report.listed
    for figure in COMPARED:
        flagged = [row for row in compared if row.flagged and row.figure == figure]
        if not flagged:
            continue
        edge = figure.split("_")[0]
        model = size[devices[edge]].model
        at = sorted({row.corner for row in flagged}, key=[row.corner for row in compared].index)
        lambdas = listed(f"{table[c][model].lam:.2f} 1/V at {c}" for c in at)
        gains = listed(f"{1 + table[c][model].lam * supplies[c].vddio:.2f} at {c}" for c in at)
        home = table[sizing_corner][model].lam
        within = next(row for row in compared if row.corner == sizing_corner and row.figure == figure)
        text += [
            "",
            f"The hand {edge} transition is short at {listed(at)}. The fit gives {model} a lambda of {lambdas}, "
            f"against {home:.2f} 1/V at {sizing_corner}, so level 1 multiplies the saturated current at the start of "
            f"the edge, with IOVDD on the drain, by {gains}, against "
            f"{1 + home * supplies[sizing_corner].vddio:.2f}. The kit's device loses current at full gate drive to "
            "mobility reduction and velocity saturation instead, which the fit near threshold leaves out. The "
            f"buffer is sized at {sizing_corner}, where the hand {edge} transition lies within "
            f"{abs(within.difference):.1%} of the simulated one.",
        ]
    return text


def section(table, supplies, rows, figures, corners):
    sizes = sizing.load("lsup_x4")
    hand = {c: hand_figures(table, supplies, sizes, c) for c in corners}
    simulated = {c: simulated_figures(figures[c]) for c in corners}
    return render(table, supplies, sizes, rows, hand, simulated, corners)
