import math

from kite_shift import cells, sizing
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
