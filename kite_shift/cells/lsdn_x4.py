import dataclasses

from kite_shift import report, sizing
from kite_shift.cells import down_shifter
from kite_shift.sizing import INPUT_FINGERS, input_inverter, scaled

DRIVE = 4

# Repeat lsdn_x1's receiving stage DRIVE times, because on its own it would
# charge four times the gate load on the same currents and delay the falling X.
RECEIVER_COPIES = DRIVE

OUTPUT_X = 40.0


def receiver(table, supplies, rows, copies=RECEIVER_COPIES):
    nmos, pmos = down_shifter.receiver(table, supplies, rows)
    return scaled(nmos, copies), scaled(pmos, copies)


def output_inverter(table, supplies, rows):
    return input_inverter(table, supplies, rows, fingers=DRIVE * INPUT_FINGERS)


def size(table, supplies, rows):
    mn0, mp0 = receiver(table, supplies, rows)
    mn1, mp1 = output_inverter(table, supplies, rows)
    return {"MN0": mn0, "MP0": mp0, "MN1": mn1, "MP1": mp1}


def draw(canvas, sizes):
    return down_shifter.draw_stages(canvas, sizes, OUTPUT_X)


FIGURES = {"vtc": ("lsdn_x4_vil_v", "lsdn_x4_vm_v", "lsdn_x4_vih_v", "lsdn_x4_nml_v", "lsdn_x4_nmh_v",
                   "lsdn_x4_stage_vil_v", "lsdn_x4_stage_vm_v", "lsdn_x4_stage_vih_v", "lsdn_x1_vm_v", "lsdn_x1_nml_v",
                   "lsdn_x1_nmh_v")}

OUTPUT_GATE = ("MN1", "MP1")


def gate_width(size):
    return sum(size[name].w_um for name in OUTPUT_GATE)


def receiver_currents(table, supplies, corner, size):
    # MP0 and MN0 with A_N at VDD/2
    devices = sizing.corner_table(table, corner)
    vdd, vddio = supplies[corner].vdd, supplies[corner].vddio
    pmos = dataclasses.replace(devices["sg13_hv_pmos"], w=size["MP0"].w_um, l=size["MP0"].l_um)
    nmos = dataclasses.replace(devices["sg13_hv_nmos"], w=size["MN0"].w_um, l=size["MN0"].l_um)
    return pmos.current(vdd, vdd / 2), nmos.current(vddio, vdd / 2)


def render(table, supplies, sizes, single_sizes, figures, corners):
    size, single = down_shifter.devices(sizes), down_shifter.devices(single_sizes)
    hand, cutoff = down_shifter.hand_figures_all(table, supplies, sizes, corners)
    simulated = {c: down_shifter.simulated_figures(figures[c], "lsdn_x4") for c in corners}
    copies = size["MP0"].fingers // single["MP0"].fingers
    kr_single = sizing.receiver_ratio(table, sizing.RECEIVER_CORNER, single["MN0"], single["MP0"])
    kr = sizing.receiver_ratio(table, sizing.RECEIVER_CORNER, size["MN0"], size["MP0"])
    load = gate_width(size) / gate_width(single)
    volts = report.volts
    text = [
        "",
        "## lsdn_x4",
        "",
        "The hand figures of this part come from the same level-1 table, and the simulated ones from the same "
        "`signoff sim signoff/kite_shift.toml vtc` runs, on build/extracted/lsdn_x4.spice.",
        "",
        "### Circuit and sizes",
        "",
        "lsdn_x4 is lsdn_x1 with four times the drive. Its receiving inverter is lsdn_x1's repeated, in the "
        "ThickGateOx window of the core-side tier with MP0 in the VDD NWell, and its output inverter at VDD has "
        f"{size['MN1'].fingers} fingers in MN1 against {single['MN1'].fingers} in lsdn_x1, with the MP1 that puts its "
        f"switching threshold at VDD/2 at the {sizing.INPUT_CORNER} corner (KR = "
        f"{sizing.inverter_ratio(table, supplies):.3f}).",
        "",
    ]
    text += report.sizes_table(size)
    lines = []
    for c in corners:
        up, down = receiver_currents(table, supplies, c, size)
        single_up, _ = receiver_currents(table, supplies, c, single)
        lines.append((c, f"{up * 1e6:.1f}", f"{down * 1e6:.1f}",
                      f"{single_up * 1e6 / gate_width(single):.2f}", f"{single_up * 1e6 / gate_width(size):.2f}",
                      f"{up * 1e6 / gate_width(size):.2f}"))
    text += [
        "",
        "### Receiving stage",
        "",
        f"The gate of the output inverter, MN1 and MP1 together, is {gate_width(size):g} um wide against "
        f"{gate_width(single):g} um in lsdn_x1, {load:.2f} times as much. MP0 charges A_N with only VDD on its gate, "
        "while MN0 discharges it with IOVDD on its gate, so MP0 gives the slower edge of A_N and with it the falling "
        "edge of X. The table gives the level-1 current of each with A_N at VDD/2, and the current of MP0 per um of "
        "the output gate that it charges.",
        "",
    ]
    text += report.markdown_table(
        ("Corner", "MP0 current (uA)", "MN0 current (uA)", "MP0 per um of gate, lsdn_x1 (uA/um)",
         "MP0 per um of gate, lsdn_x1's stage in lsdn_x4 (uA/um)", "MP0 per um of gate, lsdn_x4 (uA/um)"), lines)
    text += [
        "",
        f"Kept at lsdn_x1's size, the receiving stage would charge {load:.2f} times the gate on the same current, and "
        f"each edge of A_N would take about that much longer. The stage is therefore lsdn_x1's repeated {copies} "
        f"times. Its KR at the {sizing.RECEIVER_CORNER} corner is {kr:.3f}, against {kr_single:.3f} in lsdn_x1, so "
        "its critical voltages are those of lsdn_x1, and its current per um of the gate it drives stays that of "
        f"lsdn_x1. The cost is {copies} times the gate capacitance on A, which the driver in the IOVDD domain "
        f"carries, and a window that holds {size['MP0'].fingers} fingers of MP0.",
    ]
    text += down_shifter.comparison("lsdn_x4", table, supplies, hand, cutoff, simulated, figures, corners)
    text += [
        "",
        "The DC transfer curves of the two down-shifters, from the same runs:",
        "",
    ]
    text += report.markdown_table(
        ("Corner", "VM lsdn_x1 / lsdn_x4 (V)", "NML lsdn_x1 / lsdn_x4 (V)", "NMH lsdn_x1 / lsdn_x4 (V)"),
        [(c,) + tuple(f"{volts(figures[c][f'lsdn_x1_{key}_v'])} / {volts(figures[c][f'lsdn_x4_{key}_v'])}"
                      for key in ("vm", "nml", "nmh")) for c in corners])
    return text


def section(table, supplies, rows, figures, corners):
    return render(table, supplies, sizing.load("lsdn_x4"), sizing.load("lsdn_x1"), figures, corners)
