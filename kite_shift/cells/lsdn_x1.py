import dataclasses

from kite_shift import handcalc, report, sizing
from kite_shift.cells import down_shifter
from kite_shift.sizing import input_inverter

OUTPUT_X = 20.0


def size(table, supplies, rows):
    mn0, mp0 = down_shifter.receiver(table, supplies, rows)
    mn1, mp1 = input_inverter(table, supplies, rows)
    return {"MN0": mn0, "MP0": mp0, "MN1": mn1, "MP1": mp1}


def draw(canvas, sizes):
    return down_shifter.draw_stages(canvas, sizes, OUTPUT_X)


FIGURES = {"vtc": ("lsdn_x1_vil_v", "lsdn_x1_vm_v", "lsdn_x1_vih_v", "lsdn_x1_nml_v", "lsdn_x1_nmh_v",
                   "lsdn_x1_stage_vil_v", "lsdn_x1_stage_vm_v", "lsdn_x1_stage_vih_v")}

# finger counts shown past the chosen one
STEPS_BEYOND = 2


def finger_steps(table, supplies, rows, size):
    # NML per PMOS finger count
    nmos, chosen = size["MN0"], size["MP0"]
    finger = rows["window_pmos"]["max_finger"]
    steps, before = [], None
    for count in range(1, chosen.fingers + STEPS_BEYOND + 1):
        pmos = sizing.Size(chosen.model, round(count * finger, 3), chosen.l_um, count)
        nml = sizing.receiver_voltages(table, supplies, sizing.RECEIVER_CORNER, nmos, pmos).nml
        kr = sizing.receiver_ratio(table, sizing.RECEIVER_CORNER, nmos, pmos)
        steps.append((count, pmos.w_um, kr, nml, None if before is None else nml - before))
        before = nml
    return steps


def render(table, supplies, sizes, rows, figures, corners):
    size = down_shifter.devices(sizes)
    hand, cutoff = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    simulated = {c: down_shifter.simulated_figures(figures[c], "lsdn_x1") for c in corners}
    slow = sizing.RECEIVER_CORNER
    volts = report.volts
    text = [
        "",
        "## lsdn_x1",
        "",
        "The hand figures of this part come from kite_shift.handcalc and kite_shift.sizing with the same level-1 "
        "table. The simulated figures come from the same `signoff sim signoff/kite_shift.toml vtc` runs, on "
        "build/extracted/lsdn_x1.spice.",
        "",
        "### Circuit and sizes",
        "",
        "A thick-oxide inverter supplied from VDD receives A, which swings from 0 to IOVDD, and gives A_N. A "
        "thin-oxide inverter at VDD restores the edge and drives X. MN0 and MP0 sit in the ThickGateOx window of the "
        "core-side tier, MP0 in the VDD NWell with its body at VDD.",
        "",
    ]
    text += report.sizes_table(size)
    text += [
        "",
        "### Well of the receiving PMOS",
        "",
        "MP0 has its source at VDD. In the IOVDD NWell its body would sit IOVDD - VDD above the source, and the body "
        "effect (Ayers, Digital Integrated Circuits, second edition, section 4.3) would raise its threshold to about "
        "VDD or above it. The table gives the threshold in each well and the level-1 current of MP0 with A at 0 V "
        "and A_N at 0 V, which charges A_N when A falls. In the VDD NWell the threshold is VT0.",
        "",
    ]
    lines, off = [], []
    for c in corners:
        vdd, vddio = supplies[c].vdd, supplies[c].vddio
        device = dataclasses.replace(table[c]["sg13_hv_pmos"], w=size["MP0"].w_um, l=size["MP0"].l_um)
        currents = [device.current(vdd, vdd, body - vdd) * 1e6 for body in (vdd, vddio)]
        if currents[1] == 0:
            off.append(c)
        lines.append((c, f"{vdd:g}", f"{vddio:g}",
                      volts(sizing.receiver_threshold(table, supplies, c, "VDD")),
                      volts(sizing.receiver_threshold(table, supplies, c, "IOVDD")),
                      f"{currents[0]:.1f}", f"{currents[1]:.2f}"))
    text += report.markdown_table(("Corner", "VDD (V)", "IOVDD (V)", "\\|VTP\\| in the VDD NWell (V)",
                                   "\\|VTP\\| in the IOVDD NWell (V)", "MP0 current in the VDD NWell (uA)",
                                   "MP0 current in the IOVDD NWell (uA)"), lines)
    text += [
        "",
        f"In the IOVDD NWell MP0 would stay in cutoff at {report.listed(off)}, and A_N would rise there only through "
        "subthreshold current. The finding of the Design review on this well gives 16.7 nA in place of 32.6 uA at ss "
        "and 125 C with the kit's models.",
    ]
    text += [
        "",
        "### Switching threshold",
        "",
        "VM of a CMOS inverter lies between VTN and VDD - |VTP| for any KR (section 6.4), so VM = IOVDD/2, which "
        "would balance the two noise margins, is out of reach of one stage supplied from VDD. kite_shift.handcalc "
        "refuses it at every corner. The receiving inverter is therefore sized for the largest NML at the slow "
        "corner, and its NMH stays large because A reaches IOVDD.",
        "",
    ]
    lines = []
    for c in corners:
        vtn = table[c]["sg13_hv_nmos"].vt0
        vtp = sizing.receiver_threshold(table, supplies, c)
        try:
            handcalc.ratio_for_threshold(supplies[c].vddio / 2, supplies[c].vdd, vtn, vtp)
            verdict = "reached"
        except handcalc.CutoffError:
            verdict = "no input at which both devices conduct"
        except handcalc.HandcalcError:
            verdict = "no KR"
        lines.append((c, volts(supplies[c].vddio / 2), volts(vtn), volts(supplies[c].vdd - vtp), verdict))
    text += report.markdown_table(("Corner", "IOVDD/2 (V)", "VTN (V)", "VDD - \\|VTP\\| (V)", "KR for VM = IOVDD/2"),
                                  lines)
    steps = finger_steps(table, supplies, rows, size)
    text += [
        "",
        "### Width of the receiving PMOS",
        "",
        f"MN0 is one finger of {size['MN0'].w_um:g} um, the narrowest whose drain via stays inside its Metal1 strip. "
        f"As MP0 widens, KR falls and the NML at the {slow} corner rises towards VDD - |VTP|, by less with each "
        f"finger. MP0 takes fingers of {rows['window_pmos']['max_finger']:g} um, the widest that the window leaves in "
        f"row core_pmos, while one more finger still gains {sizing.RECEIVER_STEP * 1000:g} mV.",
        "",
    ]
    text += report.markdown_table(
        ("Fingers", "W (um)", "KR", f"NML at {slow} (V)", "Gain of the last finger (mV)"),
        [(("**" + str(count) + "**") if count == size["MP0"].fingers else str(count), f"{width:g}",
          f"{kr:.3f}", f"{nml:.4f}", "" if gain is None else f"{gain * 1000:.2f}")
         for count, width, kr, nml, gain in steps])
    text += down_shifter.comparison("lsdn_x1", table, supplies, hand, cutoff, simulated, figures, corners)
    return text


def section(table, supplies, rows, figures, corners):
    return render(table, supplies, sizing.load("lsdn_x1"), rows, figures, corners)
