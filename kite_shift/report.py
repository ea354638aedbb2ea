import argparse
import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import cells, handcalc, sizing
from kite_shift import template as frame_template
from kite_shift.cells import up_shifter
from kite_shift.corners import cores

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kite_shift.toml"
WORK = ROOT / "build" / "report"
OUT = ROOT / "build" / "doc" / "hand_analysis.md"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
LIMIT = 0.20
TIMEOUT = 900

BENCH_FIGURES = {
    "vtc": ("lsup_x1_inverter_vil_v", "lsup_x1_inverter_vm_v", "lsup_x1_inverter_vih_v",
            "lsup_x1_vil_v", "lsup_x1_vih_v", "lsup_x1_nml_v", "lsup_x1_nmh_v", "lsup_x1_dc_vih_v",
            "lsup_en_x1_nml_v", "lsup_en_x1_nmh_v",
            "iso_lo_x1_vil_v", "iso_lo_x1_vm_v", "iso_lo_x1_vih_v", "iso_lo_x1_nml_v", "iso_lo_x1_nmh_v",
            "iso_lo_x1_nand_vil_v", "iso_lo_x1_nand_vm_v", "iso_lo_x1_nand_vih_v",
            "iso_hi_x1_vil_v", "iso_hi_x1_vm_v", "iso_hi_x1_vih_v", "iso_hi_x1_nml_v", "iso_hi_x1_nmh_v",
            "iso_hi_x1_nor_vil_v", "iso_hi_x1_nor_vm_v", "iso_hi_x1_nor_vih_v",
            "lsdn_x1_vil_v", "lsdn_x1_vm_v", "lsdn_x1_vih_v", "lsdn_x1_nml_v", "lsdn_x1_nmh_v",
            "lsdn_x1_stage_vil_v", "lsdn_x1_stage_vm_v", "lsdn_x1_stage_vih_v",
            "lsdn_x4_vil_v", "lsdn_x4_vm_v", "lsdn_x4_vih_v", "lsdn_x4_nml_v", "lsdn_x4_nmh_v",
            "lsdn_x4_stage_vil_v", "lsdn_x4_stage_vm_v", "lsdn_x4_stage_vih_v"),
    "fight": ("lsup_x1_vmin_v", "lsup_x1_delay_ns", "lsup_en_x1_vmin_v", "lsup_en_x1_delay_ns",
              "lsup_x4_vmin_v", "lsup_x4_delay_ns", "lsup_x4_rise_ns", "lsup_x4_fall_ns",
              "lsup_x4_rise_transition_ns", "lsup_x4_fall_transition_ns"),
    "isolation": ("iso_latch_x1_stage_vil_v", "iso_latch_x1_stage_vm_v", "iso_latch_x1_stage_vih_v"),
}


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    hand: float
    simulated: float

    @property
    def difference(self):
        if self.simulated == 0:
            return math.inf
        return (self.hand - self.simulated) / abs(self.simulated)

    @property
    def flagged(self):
        return abs(self.difference) > LIMIT


def parse_figures(text, names, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{where}: {match.group(1)} is '{match.group(2)}', not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{where}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{where}: no figure {', '.join(missing)}")
    return found


def simulate(bench, corner, work=WORK):
    out = Path(work) / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ReportError(f"{' '.join(command)}: no result after {TIMEOUT} s") from None
    # signoff sim exits 1 while rows of cells not drawn yet stay unmeasured, so
    # only the figures of this cell decide
    if result.returncode not in (0, 1) or f"{bench} {corner}: ngspice" in result.stdout:
        raise ReportError(f"{' '.join(command)}: exit {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")
    log = out / "spec" / bench / corner / "run.log"
    if not log.exists():
        raise ReportError(f"{log}: signoff sim left no log")
    return parse_figures(log.read_text(errors="replace"), BENCH_FIGURES[bench], log)


def simulate_all(corners, work=WORK, jobs=None):
    jobs = jobs or cores()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {(bench, corner): pool.submit(simulate, bench, corner, work)
                   for corner in corners for bench in BENCH_FIGURES}
    figures = {corner: {} for corner in corners}
    for (bench, corner), future in futures.items():
        figures[corner].update(future.result())
    return figures


def hand_figures(table, supplies, sizes, corner):
    vdd = supplies[corner].vdd
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    inverter = sizing.inverter_voltages(table, supplies, corner, size["MN0"], size["MP0"])
    vmin = sizing.fight_vmin(table, supplies, corner, size["MN1"], size["MD1"])
    return {
        "inverter_vil": inverter.vil,
        "inverter_vm": inverter.vm,
        "inverter_vih": inverter.vih,
        "inverter_nml": inverter.nml,
        "inverter_nmh": inverter.nmh,
        "vmin": vmin,
        "cell_nml": inverter.vil,
        "cell_nmh": vdd - vmin,
        "plain_vmin": sizing.fight_vmin(table, supplies, corner, size["MN1"], size["MP1"], "plain"),
        "plain_ratio": sizing.fight_ratio(table, supplies, corner, "plain"),
        "diode_ratio": sizing.fight_ratio(table, supplies, corner, "diode"),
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


def enabled_hand_figures(table, supplies, sizes, core_sizes, corner):
    vdd = supplies[corner].vdd
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    core = {name: sizing.Size(**entry) for name, entry in core_sizes.items()}
    enabled = cells.module("lsup_en_x1")
    vmin = enabled.stack_fight_vmin(table, supplies, corner, size["MN1"], size["MNE1"], size["MD1"])
    chains = [name for name in size if name.startswith("MPX")]
    stack = sizing.Size("sg13_hv_pmos", sum(size[name].w_um for name in chains), sizing.THICK_LENGTH, len(chains))
    return {
        "en_vmin": vmin,
        "en_lone_vmin": sizing.fight_vmin(table, supplies, corner, size["MN1"], size["MD1"]),
        "en_cell_nml": sizing.inverter_voltages(table, supplies, corner, size["MN0"], size["MP0"]).vil,
        "en_cell_nmh": vdd - vmin,
        "en_gated_vm": enabled.gated_threshold(table, supplies, corner, size["MNX"], size["MNG"], stack, stack),
        "en_output_vm": up_shifter.output_threshold(table, supplies, corner, core["MNX"], core["MPX"]),
    }


def enabled_simulated_figures(figures):
    return {
        "en_vmin": figures["lsup_en_x1_vmin_v"],
        "en_cell_nml": figures["lsup_en_x1_nml_v"],
        "en_cell_nmh": figures["lsup_en_x1_nmh_v"],
    }


COMPARED = ("inverter_vil", "inverter_vm", "inverter_vih", "inverter_nml", "inverter_nmh", "vmin", "cell_nml", "cell_nmh",
            "en_vmin", "en_cell_nml", "en_cell_nmh")


def rows(hand, simulated, corners, compared=COMPARED):
    return [Row(corner, figure, hand[corner][figure], simulated[corner][figure])
            for corner in corners for figure in compared]


def isolation_hand_figures(table, supplies, sizes, corner):
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    nand, cell = cells.module("iso_lo_x1").nand_voltages(table, supplies, corner, size)
    vdd = supplies[corner].vdd
    point = sizing.stack_point(table, supplies, corner, nand.vm)
    return {
        "nand_vil": nand.vil, "nand_vm": nand.vm, "nand_vih": nand.vih,
        "vil": cell.vil, "vm": cell.vm, "vih": cell.vih, "nml": cell.vil, "nmh": vdd - cell.vih,
        "stack_source": point.sources[1], "stack_shift": point.thresholds[1] - point.thresholds[0],
    }


def isolation_simulated_figures(figures):
    return {key: figures[f"iso_lo_x1_{key}_v"]
            for key in ("nand_vil", "nand_vm", "nand_vih", "vil", "vm", "vih", "nml", "nmh")}


ISOLATION_COMPARED = ("nand_vil", "nand_vm", "nand_vih", "vil", "vm", "vih", "nml", "nmh")

PMOS_STACK = "sg13_lv_pmos"


def clamp_high_hand_figures(table, supplies, sizes, corner):
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    nor, cell = cells.module("iso_hi_x1").nor_voltages(table, supplies, corner, size)
    vdd = supplies[corner].vdd
    point = sizing.stack_point(table, supplies, corner, nor.vm, model=PMOS_STACK)
    return {
        "nor_vil": nor.vil, "nor_vm": nor.vm, "nor_vih": nor.vih,
        "vil": cell.vil, "vm": cell.vm, "vih": cell.vih, "nml": cell.vil, "nmh": vdd - cell.vih,
        "stack_drop": point.sources[1], "stack_shift": point.thresholds[1] - point.thresholds[0],
    }


def clamp_high_simulated_figures(figures):
    return {key: figures[f"iso_hi_x1_{key}_v"] for key in CLAMP_HIGH_COMPARED}


CLAMP_HIGH_COMPARED = ("nor_vil", "nor_vm", "nor_vih", "vil", "vm", "vih", "nml", "nmh")


def worst(rows_):
    if not rows_:
        raise ReportError("no rows to compare")
    return max(rows_, key=lambda row: abs(row.difference))


def _count(fingers):
    return "one finger" if fingers == 1 else f"{fingers} fingers"


def _volts(value):
    return f"{value:.3f}"


def _differences(compared):
    flagged = [row for row in compared if row.flagged]
    if not flagged:
        largest = worst(compared)
        return [f"No hand figure differs from the simulation by more than {LIMIT:.0%}. The largest difference is "
                f"{largest.difference:+.1%}, for {largest.figure} at {largest.corner}."]
    return [f"These figures differ from the simulation by more than {LIMIT:.0%}.", ""] + _table(
        ("Corner", "Figure", "Hand", "Simulated", "Difference"),
        [(row.corner, row.figure, _volts(row.hand), _volts(row.simulated), f"{row.difference:+.0%}")
         for row in flagged])


def _sizes_table(size):
    return _table(("Device", "Model", "W (um)", "L (um)", "Fingers"),
                  [(name, s.model, f"{s.w_um:g}", f"{s.l_um:g}", str(s.fingers)) for name, s in size.items()])


def _table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


# release 1's run of the kit comparison stepped at no more than this
RELEASE_ONE_STEP_PS = 50

# falls of review runs on the extracted release 1 cell, by latch scale and MNX fingers
REVIEW_FALLS_NS = {(1, 2): 1.19, (3, 2): 0.68}
REVIEW_RUNS = {(1, 2): "With MNX doubled", (3, 2): "With the latch tripled and MNX doubled"}


def core_choice(table, supplies):
    core = up_shifter
    rows = frame_template.load()["rows"]
    oxides = core.thick_oxides()
    chosen = core.choose_core(table, supplies, rows, oxides)
    wanted = core.KIT_FALL_NS / core.RELEASE_ONE_FALL_NS
    lines = []
    review = " ".join(f"{REVIEW_RUNS[key]} it fell in {fall:g} ns, {fall / core.RELEASE_ONE_FALL_NS:.2f} of its "
                      f"time, against {core.fall_share(table, supplies, rows, *key, oxides):.2f} by hand."
                      for key, fall in REVIEW_FALLS_NS.items())
    for scale in core.LATCH_SCALES:
        for fingers in range(1, core.OUTPUT_NMOS_MOST + 1):
            devices = core.core(table, supplies, rows, scale, fingers)
            fall, rise = core.core_edges(table, supplies, core.EDGE_CORNER, devices, core.EDGE_LOAD_PF, oxides)
            share = core.fall_share(table, supplies, rows, scale, fingers, oxides)
            mark = "chosen" if (scale, fingers) == chosen else ""
            lines.append((f"{scale}", f"{fingers}", f"{fall * 1e9:.3f}", f"{rise * 1e9:.3f}", f"{share:.3f}", mark))
    text = [
        "### Latch and output stage",
        "",
        "The falling edge of X waits for three steps. MN2 pulls N2 down from IOVDD less one PMOS threshold, where "
        "the diode leaves it, until MP1 conducts. The diode current then charges N1 up to the switching threshold of "
        "the output inverter, and MNX discharges the load. The rising edge waits for MN1 to pull N1 down to that "
        "threshold and for MPX to charge the load. Each step is a charge over a level-1 current, with the gate "
        "capacitance from the oxide thickness and overlap length of the kit's model cards of sg13_hv_nmos and "
        "sg13_hv_pmos. A wider latch charges N1 with more current, and its own gates add less than the fixed load "
        "of the output stage. A wider MNX discharges the load faster and lowers the threshold that N1 must reach, "
        "but its gate loads N1.",
        "",
        "The model leaves out the wiring, the junctions and the coupling of N1 to N2, and it gives about half of the "
        "extracted delay. The choice therefore rests on the ratio of two hand figures. In release 1's run of "
        f"`make compare`, whose time step reached {RELEASE_ONE_STEP_PS:g} ps, release 1's lsup_x1 fell in "
        f"{core.RELEASE_ONE_FALL_NS} ns at {core.EDGE_CORNER} with {core.EDGE_LOAD_PF * 1000:g} fF after extraction "
        f"and the kit's sg13g2_LevelUp in {core.KIT_FALL_NS} ns. The present Comparison with the kit's cells runs "
        "another time step and gives the kit's cell a figure of its own. The core is the narrowest latch, and within "
        f"it the fewest output fingers, whose hand fall is at most {wanted:.3f} of release 1's. The table gives the "
        f"hand delays at {core.EDGE_CORNER} with {core.EDGE_LOAD_PF * 1000:g} fF.",
        "",
        "The finding of the Design review on the output inverter gives two review runs on the extracted release 1 "
        f"cell, with its devices repeated in the netlist. {review}",
        "",
    ]
    return text + _table(("Latch width, times release 1", "MNX fingers", "Fall hand (ns)", "Rise hand (ns)",
                          "Fall, share of release 1", "Choice"), lines)


def render(table, supplies, sizes, hand, simulated, figures, corners, isolation=()):
    compared = rows(hand, simulated, corners)
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    text = [
        "# Hand analysis",
        "",
        "This file is generated by kite_shift.report (`make report`). The hand figures come from kite_shift.handcalc "
        "and kite_shift.sizing with the level-1 table in handcalc/level1.toml. The simulated figures come from "
        "`signoff sim signoff/kite_shift.toml vtc`, `signoff sim signoff/kite_shift.toml fight` and "
        "`signoff sim signoff/kite_shift.toml isolation` at each corner, "
        "run by the same command on build/extracted/CELL.spice, the netlists that `signoff extract` writes from the "
        "layouts committed with this file.",
        "",
        "## lsup_x1",
        "",
        "### Circuit and sizes",
        "",
        "An inverter at VDD gives A_N. The pull-downs MN1 and MN2, driven by A and A_N, fight the cross-coupled "
        "pull-ups MP1 and MP2 at IOVDD. Each pull-up has a diode-connected sg13_hv_pmos (MD1, MD2) in series between "
        "it and the switched node. An inverter at IOVDD buffers N1 to X.",
        "",
    ]
    text += _sizes_table(size)
    text += [
        "",
        f"The input inverter takes the KR that puts its switching threshold at VDD/2 at the {sizing.INPUT_CORNER} "
        f"corner (section 6.4 of Ayers, Digital Integrated Circuits, second edition), which is KR = "
        f"{sizing.inverter_ratio(table, supplies):.3f}. The pull-down is the narrowest whole number of fingers that "
        f"flips the latch at VDD = {sizing.FIGHT_TARGET} V at both fight corners. The trip point is N1 at IOVDD less "
        f"one PMOS threshold less {sizing.DIODE_OVERDRIVE} V, where the diode conducts with that overdrive and MP2 "
        "turns on. The latch is that of release 1, with 0.5 um pull-ups, widened as a whole by the factor that the "
        "falling edge asks for, so the ratio of pull-down to pull-up and the hand minimum VDD stay as they were. The "
        "output PMOS has two fingers of the row's width.",
        "",
        "### Choice of the pull-up",
        "",
        "A plain latch must sink the current of MP1 at full gate drive, while the diode limits the pull-up to a device "
        "just above its threshold at the trip point. The table gives the W/L ratio of pull-down to pull-up that each "
        f"needs at VDD = {sizing.FIGHT_TARGET} V, and the minimum VDD of a plain latch with the same devices.",
        "",
    ]
    text += _table(("Corner", "Ratio, plain latch", "Ratio, diode-limited", "Minimum VDD, plain latch (V)",
                    "Minimum VDD, diode-limited (V)"),
                   [(c, f"{hand[c]['plain_ratio']:.1f}", f"{hand[c]['diode_ratio']:.2f}",
                     _volts(hand[c]["plain_vmin"]), _volts(hand[c]["vmin"])) for c in corners])
    pull_up = size["MP1"]
    plain_width = max(hand[c]["plain_ratio"] for c in corners) * pull_up.ratio * size["MN1"].l_um
    text += [
        "",
        f"With the same pull-ups, a plain latch would need {plain_width:.0f} um of pull-down to flip at "
        f"{sizing.FIGHT_TARGET} V at every corner, against {size['MN1'].w_um:g} um for the diode-limited one, and "
        "its drain capacitance would slow both edges. lsup_x1 therefore uses the diode-limited pull-up.",
        "",
    ]
    text += core_choice(table, supplies)
    text += [
        "",
        "### Input inverter",
        "",
        "The critical voltages of the inverter from A to A_N, from the regime equations against the DC transfer "
        "curve of the extracted cell. NML is VIL and NMH is VDD less VIH.",
        "",
    ]
    names = (("inverter_vil", "VIL"), ("inverter_vm", "VM"), ("inverter_vih", "VIH"),
             ("inverter_nml", "NML"), ("inverter_nmh", "NMH"))
    text += _table(("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names),
                   [(c, f"{supplies[c].vdd:g}") + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}"
                                                       for key, _ in names) for c in corners])
    text += [
        "",
        "### Fight and noise margins of the cell",
        "",
        "The minimum VDD is the hand figure at which MN1 sinks the diode current at the trip point, against the "
        "lowest VDD at which X follows A both ways within 20 ns. The cell's NMH is VDD less its transient VIH, whose "
        "hand figure is the minimum VDD of the fight, because A drives MN1 directly. The hand NML is the VIL of the "
        "input inverter.",
        "",
    ]
    names = (("vmin", "Minimum VDD"), ("cell_nml", "NML"), ("cell_nmh", "NMH"))
    text += _table(("Corner",) + tuple(f"{label} hand / sim (V)" for _, label in names) + ("Delay sim (ns)",),
                   [(c,) + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}" for key, _ in names)
                    + (f"{figures[c]['lsup_x1_delay_ns']:.2f}",) for c in corners])
    text += [
        "",
        "### DC and transient VIH",
        "",
        "A DC sweep of A lets the latch flip through leakage, at a level that a 20 ns edge would not flip. The two "
        "figures are printed side by side by the vtc bench, and only the transient one is judged.",
        "",
    ]
    text += _table(("Corner", "DC VIH (V)", "Transient VIH (V)"),
                   [(c, _volts(figures[c]["lsup_x1_dc_vih_v"]), _volts(figures[c]["lsup_x1_vih_v"])) for c in corners])
    text += [
        "",
        "## lsup_en_x1",
        "",
        "lsup_en_x1 takes the input inverter, pull-downs, diodes and pull-ups of lsup_x1 at lsup_x1's sizes. Each "
        "pull-down stands on a foot, MNE1 and MNE2, whose gate is EN, so that with EN low neither A nor A_N can pull "
        "a latch node, whatever VDD does. A hold device MNH, driven by EN_N from an inverter at IOVDD, then pulls N2 "
        "low and so holds N1 high. X is the NOR of N1 and EN_N, whose NMOS pulls X low whenever EN is low.",
        "",
        f"The foot is the narrowest whole number of fingers that keeps the hand minimum VDD of the stack within "
        f"{cells.module('lsup_en_x1').FOOT_BUDGET * 1000:g} mV of lsup_x1's lone pull-down at every corner. The data device stands above "
        "the foot, so its source rises by the foot's drop and its threshold by the body effect of that drop, and the "
        "series stack solver of kite_shift.handcalc gives both. Each pull-down has a foot of its own, because with a "
        "shared one an A between the rails would open MN1 and MN2 together and join N1 through them to N2, which "
        "the hold device pulls low.",
        "",
        "Each series pull-up of the NOR has N1 on its upper device, whose source is at IOVDD and which therefore has "
        "no body effect, and EN_N on the device next to X, which is on while the cell is enabled. The NOR takes the "
        "number of series pull-ups, and their width in steps of 50 nm, that puts the switching threshold for N1 "
        "nearest that of lsup_x1's output inverter at the worst corner, both solved as gates with the NAND solver, measured down from IOVDD. With "
        "N1 next to X instead, the drop across the upper device would raise N1's threshold through the body effect "
        "of the sg13_hv_pmos, whose coefficient is large, and lower the NOR's switching threshold.",
        "",
    ]
    text += _table(("Corner", "Minimum VDD, lone pull-down hand (V)", "Minimum VDD, stack hand / sim (V)",
                    "NML hand / sim (V)", "NMH hand / sim (V)", "Delay sim (ns)", "VM of N1, NOR / lsup_x1 (V)"),
                   [(c, _volts(hand[c]["en_lone_vmin"]), f"{_volts(hand[c]['en_vmin'])} / {_volts(simulated[c]['en_vmin'])}",
                     f"{_volts(hand[c]['en_cell_nml'])} / {_volts(simulated[c]['en_cell_nml'])}",
                     f"{_volts(hand[c]['en_cell_nmh'])} / {_volts(simulated[c]['en_cell_nmh'])}",
                     f"{figures[c]['lsup_en_x1_delay_ns']:.2f}",
                     f"{_volts(hand[c]['en_gated_vm'])} / {_volts(hand[c]['en_output_vm'])}") for c in corners])
    text += [
        "",
        "The switching thresholds of the output stages are hand figures only. No bench sweeps N1, and the fight and "
        "vtc benches judge the stage through the delay and the noise margins of the whole cell.",
        "",
        "### Differences of lsup_x1 and lsup_en_x1",
        "",
    ]
    text += _differences(compared)
    if all(hand[c][key] < simulated[c][key] for c in corners for key in ("vmin", "en_vmin")):
        text += [
            "",
            "The hand minimum VDD balances the currents at the trip point. It leaves out the time that MN1 needs to "
            "discharge N1 and MP2 needs to charge N2 within the 20 ns of the bench, so it lies below the simulated "
            "figure of both cells at every corner.",
        ]
    text += isolation
    text += [
        "",
        "## The book's three-input NAND",
        "",
        "The same solver gives the switching thresholds of Figure 6.46 of the book. They are printed for context and "
        "judge nothing.",
        "",
        "```",
        handcalc.nand3_report().rstrip(),
        "```",
        "",
    ]
    return "\n".join(text)


def render_isolation(table, supplies, sizes, hand, simulated, corners):
    compared = rows(hand, simulated, corners, ISOLATION_COMPARED)
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    kr, share = sizing.stack_ratio(table, supplies)
    corner = sizing.ISOLATION_CORNER
    vdd = supplies[corner].vdd
    point = sizing.stack_point(table, supplies, corner)
    text = [
        "",
        "## iso_lo_x1",
        "",
        "### Circuit and sizes",
        "",
        "A two-input NAND at VDD drives an inverter at VDD to X. In the NAND's series stack the data device MNA, "
        "gated by A, sits above the enable device MNI, gated by ISO_N, and the pull-ups MPA and MPI are in parallel. "
        "All devices are thin-oxide and sit in the core-side tier.",
        "",
    ]
    text += _sizes_table(size)
    text += [
        "",
        f"The NAND's switching threshold for A, with ISO_N high, is set to VDD/2 at the {corner} corner. At "
        f"vin = vout = {vdd / 2:g} V the solver for series stacks puts the source of MNA {point.sources[1] * 1000:.1f} mV "
        f"above ground, which raises its threshold by the body effect from {point.thresholds[0]:.4f} V to "
        f"{point.thresholds[1]:.4f} V. With that threshold, equation 6.28 of Ayers, Digital Integrated Circuits, second "
        f"edition, gives KR = {kr:.3f}. The stack carries the current of one device at that threshold with "
        f"{share:.3f} of its transconductance, because MNI stays deep in the linear region. The pull-ups take the full "
        "finger of the core PMOS row, and the stack takes the width that gives this KR, rounded up to 10 nm. The "
        "output inverter is the input inverter of lsup_x1, whose KR puts its own threshold at VDD/2.",
        "",
        "### Transfer curves",
        "",
        "The hand curves come from the NandGate of kite_shift.handcalc for the NAND and from a one-input NandGate "
        "for the inverter, both with channel-length modulation, and the critical voltages are read from them "
        "numerically. The simulated ones come from the DC sweep of A in the vtc bench, with ISO_N at VDD. The "
        "NAND's VM is where its output equals its input and its VIL and VIH are where its gain is -1. The cell's VM "
        "is where X crosses VDD/2 and its VIL and VIH are where its gain is +1. NML is VIL and NMH is VDD less VIH.",
        "",
    ]
    names = (("nand_vil", "VIL"), ("nand_vm", "VM"), ("nand_vih", "VIH"))
    text += ["The NAND, from A to X_N:", ""]
    text += _table(("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names)
                   + ("Rise of MNA's threshold at VM (mV)",),
                   [(c, f"{supplies[c].vdd:g}") + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}"
                                                       for key, _ in names)
                    + (f"{hand[c]['stack_shift'] * 1000:.1f}",) for c in corners])
    names = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"), ("nml", "NML"), ("nmh", "NMH"))
    text += ["", "The cell, from A to X:", ""]
    text += _table(("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names),
                   [(c, f"{supplies[c].vdd:g}") + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}"
                                                       for key, _ in names) for c in corners])
    text += ["", "### Differences", ""]
    text += _differences(compared)
    return text


def render_clamp_high(table, supplies, sizes, frame_rows, hand, simulated, corners):
    compared = rows(hand, simulated, corners, CLAMP_HIGH_COMPARED)
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    kr, share = sizing.stack_ratio(table, supplies, model=PMOS_STACK)
    corner = sizing.ISOLATION_CORNER
    vdd = supplies[corner].vdd
    point = sizing.stack_point(table, supplies, corner, model=PMOS_STACK)
    devices = table[corner]
    full = kr * devices["sg13_lv_nmos"].kp * frame_rows["core_nmos"]["max_finger"] / (share * devices[PMOS_STACK].kp)
    text = [
        "",
        "## iso_hi_x1",
        "",
        "### Circuit and sizes",
        "",
        "A two-input NOR at VDD drives an inverter at VDD to X. In the NOR's series stack the enable device MPI, "
        "gated by ISO, sits next to VDD and the data device MPA, gated by A, below it. The pull-downs MNA and MNI "
        "are in parallel. All devices are thin-oxide and sit in the core-side tier.",
        "",
    ]
    text += _sizes_table(size)
    text += [
        "",
        f"The NOR's switching threshold for A, with ISO low, is set to VDD/2 at the {corner} corner. Measured down "
        "from VDD, the PMOS stack is a series stack of the same form as the NMOS stack of iso_lo_x1. At "
        f"vin = vout = {vdd / 2:g} V the solver for series stacks puts the source of MPA "
        f"{point.sources[1] * 1000:.1f} mV below VDD, and the body effect raises the magnitude of its threshold from "
        f"{point.thresholds[0]:.4f} V to {point.thresholds[1]:.4f} V. With that threshold, equation 6.28 of Ayers, "
        f"Digital Integrated Circuits, second edition, gives KR = {kr:.3f} for the stack against one pull-down. "
        f"The stack carries the current of one device at that threshold with {share:.3f} of its transconductance, "
        "because MPI stays deep in the linear region.",
        "",
        "The stack takes the full finger of the core PMOS row, so that MPI and MPA share one diffusion with N1 "
        "inside it, and the pull-downs take the width that gives this KR, rounded up to 10 nm. Pull-downs of the "
        f"full core NMOS finger, as the pull-ups of iso_lo_x1 are, would need {full:.2f} um in each stack device, "
        "more than one finger of the core PMOS row.",
        "",
        f"The output inverter has {_count(size['MNX'].fingers)} of the core NMOS row in MNX and the MPX that puts "
        f"its switching threshold at VDD/2 at the {sizing.INPUT_CORNER} corner. Its drive is about that of the "
        "output stage of the kit's sg13g2_or2_1, so that the cell draws about the energy per cycle of that gate, "
        "as the Comparison with the kit's cells shows.",
        "",
        "### Transfer curves",
        "",
        "The hand curves come from the NandGate of kite_shift.handcalc, solved measured down from VDD, where the "
        "NOR is a NAND whose series pull-down is the PMOS stack with its bodies at the rail, and from a one-input "
        "NandGate for the inverter. Both carry channel-length modulation, and the critical voltages are read from "
        "them numerically. The simulated ones come from the DC sweep of A in the vtc bench, with ISO at VSS. The "
        "NOR's VM is where its output equals its input and its VIL and VIH are where its gain is -1. The cell's VM "
        "is where X crosses VDD/2 and its VIL and VIH are where its gain is +1. NML is VIL and NMH is VDD less VIH.",
        "",
    ]
    names = (("nor_vil", "VIL"), ("nor_vm", "VM"), ("nor_vih", "VIH"))
    text += ["The NOR, from A to X_N:", ""]
    text += _table(("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names)
                   + ("Drop of N1 below VDD at VM (mV)", "Rise of MPA's \\|VTP\\| at VM (mV)"),
                   [(c, f"{supplies[c].vdd:g}") + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}"
                                                       for key, _ in names)
                    + (f"{hand[c]['stack_drop'] * 1000:.1f}", f"{hand[c]['stack_shift'] * 1000:.1f}")
                    for c in corners])
    names = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"), ("nml", "NML"), ("nmh", "NMH"))
    text += ["", "The cell, from A to X:", ""]
    text += _table(("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names),
                   [(c, f"{supplies[c].vdd:g}") + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}"
                                                       for key, _ in names) for c in corners])
    text += ["", "### Differences", ""]
    text += _differences(compared)
    if all(hand[c]["nor_vih"] < simulated[c]["nor_vih"] for c in corners):
        text += [
            "",
            "The hand VIH of the NOR lies below the simulated one at every corner. Near VIH the PMOS stack is close "
            "to cutoff, where the kit's sg13_lv_pmos still conducts below its fitted threshold and level 1 carries "
            "no current. The simulated X_N therefore falls more slowly there and reaches a gain of -1 at a higher "
            "input.",
        ]
    drop = max(hand[c]["stack_drop"] for c in corners)
    shift = max(hand[c]["stack_shift"] for c in corners)
    text += [
        "",
        f"The body effect raises the threshold of MPA by at most {shift * 1000:.1f} mV at VM, because MPI drops at "
        f"most {drop * 1000:.1f} mV there and the body-effect coefficient of sg13_lv_pmos is small. The place of "
        "the enable device at the top of the stack therefore costs the NOR little in its threshold, and the "
        "differences above come from the level-1 fit rather than from the stack.",
    ]
    return text


# iso_latch_x1

LATCH = "iso_latch_x1"
LATCH_COMPARED = ("stage_vil", "stage_vm", "stage_vih")


def latch_current():
    # the keeper holds against the bound of the row on the VDD current while the cell holds
    return sizing.spec_limit(cells.module(LATCH).LEAKAGE_ROW, "max") * 1e-9


def latch_hand_figures(table, supplies, sizes, corner, current):
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    stage = cells.module(LATCH).latch_input_voltages(table, supplies, corner, size)
    down, up = cells.module(LATCH).latch_input_points(table, supplies, corner, size, stage.vm)
    rising, falling = cells.module(LATCH).latch_fight(table, supplies, corner, size)
    loop = sizing.inverter_voltages(table, supplies, corner, size["MNL"], size["MPL"])
    droop_low, droop_high = cells.module(LATCH).keeper_droop(table, supplies, corner, size, current)
    flat = {name: {device: dataclasses.replace(entry, lam=0.0) for device, entry in devices.items()}
            for name, devices in table.items()}
    stiff = cells.module(LATCH).latch_input_voltages(flat, supplies, corner, size)
    return {
        "stage_vil": stage.vil, "stage_vm": stage.vm, "stage_vih": stage.vih,
        "nmos_source": down.sources[1], "pmos_source": up.sources[1],
        "nmos_shift": down.thresholds[1] - down.thresholds[0], "pmos_shift": up.thresholds[1] - up.thresholds[0],
        "fight_rising": rising, "fight_falling": falling, "loop_vil": loop.vil, "loop_vih": loop.vih,
        "droop_low": droop_low, "droop_high": droop_high, "flat_span": stiff.vih - stiff.vil,
    }


def latch_simulated_figures(figures):
    return {key: figures[f"{LATCH}_{key}_v"] for key in LATCH_COMPARED}


def render_latch(table, supplies, sizes, hand, simulated, corners, current):
    compared = rows(hand, simulated, corners, LATCH_COMPARED)
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    cell = cells.module(LATCH)
    corner = sizing.ISOLATION_CORNER
    vdd = supplies[corner].vdd
    down, up = cells.module(LATCH).latch_input_points(table, supplies, corner, size, vdd / 2)
    text = [
        "",
        f"## {LATCH}",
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
    text += _sizes_table(size)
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
        f"Metal1 strip, and takes the shortest length, in steps of {cell.KEEPER_STEP * 1000:g} nm, that the input "
        "stage overwrites at every corner. If A moves just before ISO_N falls, both stages conduct for a moment, the "
        "input stage towards the new level and the keeper towards the old one. With every gate of both fully on, "
        "the level of S at which their currents balance must lie beyond the unity-gain point of the loop inverter "
        f"by {cell.FIGHT_MARGIN:g} V, so that the loop inverter reads the new level. While the cell holds, the keeper "
        f"supplies or sinks all the leakage at S, which the VDD current of the cell bounds, so it must carry the "
        f"{cell.LEAKAGE_ROW} bound of {current * 1e9:g} nA with S inside the loop inverter's noise margins.",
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
    text += _table(("Corner", "VDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in names)
                   + ("Rise of MNE's threshold at VM (mV)", "Rise of MPE's threshold at VM (mV)"),
                   [(c, f"{supplies[c].vdd:g}") + tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}"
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
    text += _table(("Corner", "S rising against the keeper / loop VIH (V)", "S falling against the keeper / "
                    "loop VIL (V)", "Droop of a low S (mV)", "Droop of a high S (mV)"),
                   [(c, f"{_volts(hand[c]['fight_rising'])} / {_volts(hand[c]['loop_vih'])}",
                     f"{_volts(hand[c]['fight_falling'])} / {_volts(hand[c]['loop_vil'])}",
                     f"{hand[c]['droop_low'] * 1000:.2f}", f"{hand[c]['droop_high'] * 1000:.2f}") for c in corners])
    text += ["", "### Differences", ""]
    text += _differences(compared)
    text += latch_reasons(table, supplies, hand, simulated, corners)
    return text


def latch_reasons(table, supplies, hand, simulated, corners):
    offset = max(abs(hand[c]["stage_vm"] - simulated[c]["stage_vm"]) for c in corners)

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
    text += _table(("Corner", "Hand (V)", "Hand without channel-length modulation (V)", "Simulated (V)"),
                   [(c, _volts(span(hand[c])), _volts(hand[c]["flat_span"]), _volts(span(simulated[c])))
                    for c in corners])
    nearer = [c for c in wider
              if abs(hand[c]["flat_span"] - span(simulated[c])) < span(hand[c]) - span(simulated[c])]
    rest = [c for c in wider if c not in nearer]
    if wider:
        text += ["", f"At {_listed(wider)} the hand curve switches over a wider span than the extracted cell."]
    if nearer:
        text[-1] += (f" At {_listed(nearer)} the span without channel-length modulation comes nearer to the simulated "
                     "one, so there the lambda of level 1, fitted to a lone device in saturation, gives the stacked "
                     "devices more output conductance near VM than the kit's models do.")
    if rest:
        text[-1] += (f" At {_listed(rest)} the spans differ by less than the part that channel-length modulation "
                     "adds to the hand span, so the fitted lambda is about right there.")
    if narrower:
        room = ", ".join(
            f"{supplies[c].vdd - table[c]['sg13_lv_nmos'].vt0 - table[c]['sg13_lv_pmos'].vt0:.3f} V at {c}"
            for c in narrower)
        text += [
            "",
            f"At {_listed(narrower)} the hand curve switches over a narrower span. VDD less VTN and |VTP| leaves "
            f"{room}, so both devices of each stack are barely on at VM. The square law of level 1, with no current "
            "below threshold, then turns more sharply than the kit's devices, which still conduct below threshold.",
        ]
    return text


# lsup_x4

BUFFER = "lsup_x4"
BUFFER_EDGES = (("rise", "MPO"), ("fall", "MNO"))
BUFFER_COMPARED = ("rise_transition", "fall_transition")


def buffer_hand_figures(table, supplies, sizes, corner):
    # the last stage alone, its gate stepped, on the pad's load
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    vddio = supplies[corner].vddio
    load = cells.module(BUFFER).PAD_LOAD_PF * 1e-12
    figures = {}
    for edge, name in BUFFER_EDGES:
        device = sizing.device_of(table, corner, size[name])
        figures[f"{edge}_delay"] = sizing.swing_time(device, vddio, load, vddio, vddio / 2) * 1e9
        figures[f"{edge}_transition"] = sizing.swing_time(
            device, vddio, load, sizing.TRANSITION_HIGH * vddio, sizing.TRANSITION_LOW * vddio) * 1e9
    return figures


def buffer_simulated_figures(figures):
    return {
        "rise_delay": figures[f"{BUFFER}_rise_ns"], "fall_delay": figures[f"{BUFFER}_fall_ns"],
        "rise_transition": figures[f"{BUFFER}_rise_transition_ns"],
        "fall_transition": figures[f"{BUFFER}_fall_transition_ns"],
        "vmin": figures[f"{BUFFER}_vmin_v"], "core_vmin": figures["lsup_x1_vmin_v"],
    }


def _nanoseconds(value):
    return f"{value:.2f}"


def render_buffer(table, supplies, sizes, frame_rows, hand, simulated, corners):
    compared = rows(hand, simulated, corners, BUFFER_COMPARED)
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    cell = cells.module(BUFFER)
    found = cell.buffers(table, supplies, frame_rows)
    delay, transition = cell.delay_budget(), cell.transition_target()
    row = sizing.spec_limit("lsup_x4_fight_delay", "max")
    core = sizing.spec_limit("lsup_x1_fight_delay", "max")
    deciding = {"transition" if entry.need.transition_um >= entry.need.delay_um else "delay"
                for entry in found.values()}
    text = [
        "",
        f"## {BUFFER}",
        "",
        "### Circuit and sizes",
        "",
        "lsup_x4 takes the input inverter, pull-downs, diodes and pull-ups of lsup_x1 at lsup_x1's sizes, and a "
        "buffer of three inverters at IOVDD from N1 to X. The first is lsup_x1's output inverter, MNX and MPX, so "
        "that N1 carries the load it carries in lsup_x1. The middle stage MNB and MPB drives the last stage MNO and "
        "MPO, which drives X. X drives the padres pin of sg13g2_IOPadAnalog, whose bond pad and package make a "
        f"load of {cell.PAD_LOAD_PF:g} pF.",
        "",
    ]
    text += _sizes_table(size)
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
    text += _table(("Device", "Width for the delay (um)", "Corner of the delay", "Width for the transition (um)",
                    "Fingers", "Middle stage fingers"),
                   [(last, f"{found[first].need.delay_um:.2f}", found[first].need.delay_corner,
                     f"{found[first].need.transition_um:.2f}", str(size[last].fingers), str(size[middle].fingers))
                    for first, middle, last, _ in cell.STAGES])
    text += [
        "",
        (f"The {deciding.pop()} decides both devices. " if len(deciding) == 1 else
         "The delay decides one device and the transition the other. ")
        + "The middle stage takes the whole fingers of the geometric mean of the first and last stages' widths. The "
        "core may grow to the right as far as "
        f"{cell.CORE_REACH:g} um, and the row beyond it leaves {cell.room(frame_template.load().width)} fingers of "
        f"{frame_rows['pad_nmos']['max_finger']:g} um for the middle and last stages of each polarity together.",
        "",
        "### Delay and transition on the pad's load",
        "",
        "The hand figures are those of the last stage alone. The simulated ones come from the fight bench on the "
        f"extracted cell, with {cell.PAD_LOAD_PF:g} pF on X and a 100 ps edge on A. X rises through MPO and falls "
        "through MNO. The simulated delay runs from A and holds the core and the first two stages as well.",
        "",
    ]
    text += _table(("Corner", "Rise delay hand / sim (ns)", "Fall delay hand / sim (ns)",
                    "Rise transition hand / sim (ns)", "Fall transition hand / sim (ns)"),
                   [(c,) + tuple(f"{_nanoseconds(hand[c][key])} / {_nanoseconds(simulated[c][key])}"
                                 for key in ("rise_delay", "fall_delay", "rise_transition", "fall_transition"))
                    for c in corners])
    text += [
        "",
        "The minimum VDD of lsup_x4 in the fight bench, with the pad's load on X, beside that of lsup_x1:",
        "",
    ]
    text += _table(("Corner", "lsup_x4 (V)", "lsup_x1 (V)"),
                   [(c, _volts(simulated[c]["vmin"]), _volts(simulated[c]["core_vmin"])) for c in corners])
    text += ["", "### Differences", ""]
    text += _differences(compared)
    text += _buffer_reasons(table, supplies, size, compared)
    rest = {c: max(simulated[c][f"{edge}_delay"] - hand[c][f"{edge}_delay"] for edge, _ in BUFFER_EDGES)
            for c in corners}
    worst = max(rest, key=rest.get)
    text += [
        "",
        "Only the transitions are compared. The delay of the whole cell exceeds the last stage's hand delay by at "
        f"most {rest[worst]:.2f} ns, at {worst}, which the core, the first two stages and the level-1 fit of the "
        "last stage share.",
    ]
    return text



def _buffer_reasons(table, supplies, size, compared):
    # a flagged transition against the channel-length modulation of its device's fit
    text = []
    devices = dict(BUFFER_EDGES)
    sizing_corner = sizing.TRANSITION_CORNER
    for figure in BUFFER_COMPARED:
        flagged = [row for row in compared if row.flagged and row.figure == figure]
        if not flagged:
            continue
        edge = figure.split("_")[0]
        model = size[devices[edge]].model
        at = sorted({row.corner for row in flagged}, key=[row.corner for row in compared].index)
        lambdas = _listed(f"{table[c][model].lam:.2f} 1/V at {c}" for c in at)
        gains = _listed(f"{1 + table[c][model].lam * supplies[c].vddio:.2f} at {c}" for c in at)
        home = table[sizing_corner][model].lam
        within = next(row for row in compared if row.corner == sizing_corner and row.figure == figure)
        text += [
            "",
            f"The hand {edge} transition is short at {_listed(at)}. The fit gives {model} a lambda of {lambdas}, "
            f"against {home:.2f} 1/V at {sizing_corner}, so level 1 multiplies the saturated current at the start of "
            f"the edge, with IOVDD on the drain, by {gains}, against "
            f"{1 + home * supplies[sizing_corner].vddio:.2f}. The kit's device loses current at full gate drive to "
            "mobility reduction and velocity saturation instead, which the fit near threshold leaves out. The "
            f"buffer is sized at {sizing_corner}, where the hand {edge} transition lies within "
            f"{abs(within.difference):.1%} of the simulated one.",
        ]
    return text


# lsdn_x1

DOWN_FIGURES = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"), ("nml", "NML"), ("nmh", "NMH"))
DOWN_BEYOND = 2


def down_sizes(sizes):
    return {name: sizing.Size(**entry) for name, entry in sizes.items()}


def down_hand(table, supplies, sizes, corner):
    size = down_sizes(sizes)
    voltages = sizing.receiver_voltages(table, supplies, corner, size["MN0"], size["MP0"])
    return {"vil": voltages.vil, "vm": voltages.vm, "vih": voltages.vih, "nml": voltages.nml, "nmh": voltages.nmh}


def down_hand_all(table, supplies, sizes, corners):
    # a corner whose thresholds leave no input at which both devices conduct keeps its error
    hand, cutoff = {}, {}
    for corner in corners:
        try:
            hand[corner] = down_hand(table, supplies, sizes, corner)
        except handcalc.CutoffError as error:
            cutoff[corner] = str(error)
    return hand, cutoff


def down_simulated(figures, cell="lsdn_x1"):
    return {key: figures[f"{cell}_{key}_v"] for key, _ in DOWN_FIGURES}


def down_rows(hand, simulated, corners):
    return [Row(corner, figure, hand[corner][figure], simulated[corner][figure])
            for corner in corners if corner in hand for figure, _ in DOWN_FIGURES]


def down_steps(table, supplies, rows, size):
    # the receiver's NML at the sizing corner for each PMOS finger count, a few past the chosen one
    nmos, chosen = size["MN0"], size["MP0"]
    finger = rows["window_pmos"]["max_finger"]
    steps, before = [], None
    for count in range(1, chosen.fingers + DOWN_BEYOND + 1):
        pmos = sizing.Size(chosen.model, round(count * finger, 3), chosen.l_um, count)
        nml = sizing.receiver_voltages(table, supplies, sizing.RECEIVER_CORNER, nmos, pmos).nml
        kr = sizing.receiver_ratio(table, sizing.RECEIVER_CORNER, nmos, pmos)
        steps.append((count, pmos.w_um, kr, nml, None if before is None else nml - before))
        before = nml
    return steps


def _listed(names):
    names = list(names)
    if not names:
        return "no corner"
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def down_comparison(cell, table, supplies, hand, cutoff, simulated, figures, corners):
    compared = down_rows(hand, simulated, corners)
    text = [
        "",
        "### Critical voltages against the extracted cell",
        "",
        "The hand figures are those of the receiving inverter, from the regime equations with KR of MN0 and MP0. The "
        "simulated figures come from the DC transfer curve of X with A swept from 0 to IOVDD, VIL and VIH at the "
        "points of unity gain and VM where X crosses VDD/2. A comes from an IOVDD driver, so NML is VIL and NMH is "
        "IOVDD less VIH.",
        "",
    ]
    lines = []
    for c in corners:
        if c in hand:
            cells = tuple(f"{_volts(hand[c][key])} / {_volts(simulated[c][key])}" for key, _ in DOWN_FIGURES)
        else:
            cells = tuple(f"cutoff / {_volts(simulated[c][key])}" for key, _ in DOWN_FIGURES)
        lines.append((c, f"{supplies[c].vdd:g}", f"{supplies[c].vddio:g}") + cells)
    text += _table(("Corner", "VDD (V)", "IOVDD (V)") + tuple(f"{label} hand / sim (V)" for _, label in DOWN_FIGURES),
                   lines)
    text += [
        "",
        "The receiving inverter alone, from the DC curve of A_N in the same runs, against the same hand figures:",
        "",
    ]
    names = (("vil", "VIL"), ("vm", "VM"), ("vih", "VIH"))
    lines = []
    for c in corners:
        stage = {key: figures[c][f"{cell}_stage_{key}_v"] for key, _ in names}
        lines.append((c,) + tuple(f"{'cutoff' if c not in hand else _volts(hand[c][key])} / {_volts(stage[key])}"
                                  for key, _ in names))
    text += _table(("Corner",) + tuple(f"{label} hand / sim (V)" for _, label in names), lines)
    text += ["", "### Differences", ""]
    for c, error in cutoff.items():
        text += [
            f"At {c} the level-1 solver finds no hand figure: {error}. The fitted thresholds of sg13_hv_nmos and "
            f"sg13_hv_pmos sum to {table[c]['sg13_hv_nmos'].vt0 + table[c]['sg13_hv_pmos'].vt0:.3f} V, above VDD = "
            f"{supplies[c].vdd:g} V, so the level-1 curve has a dead band in which neither device conducts. The "
            "extracted cell still switches there, through the subthreshold conduction that level 1 leaves out, and "
            "its figures in the table are the measured ones.",
            "",
        ]
    text += _differences(compared)
    low = [row for row in compared if row.figure == "vil"]
    if low and all(row.hand < row.simulated for row in low):
        text += [
            "",
            "The hand VIL lies below the simulated one at every corner with a hand figure. Level 1 keeps VM below "
            "VDD - |VTP| of the fit, while the kit's sg13_hv_pmos still conducts below its fitted threshold, and the "
            "restoring inverter puts the unity-gain point of the cell a little above that of the receiving stage.",
        ]
    return text


def render_down(table, supplies, sizes, rows, figures, corners):
    size = down_sizes(sizes)
    hand, cutoff = down_hand_all(table, supplies, sizes, corners)
    simulated = {c: down_simulated(figures[c]) for c in corners}
    slow = sizing.RECEIVER_CORNER
    text = [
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
    text += _sizes_table(size)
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
                      _volts(sizing.receiver_threshold(table, supplies, c, "VDD")),
                      _volts(sizing.receiver_threshold(table, supplies, c, "IOVDD")),
                      f"{currents[0]:.1f}", f"{currents[1]:.2f}"))
    text += _table(("Corner", "VDD (V)", "IOVDD (V)", "\\|VTP\\| in the VDD NWell (V)",
                    "\\|VTP\\| in the IOVDD NWell (V)", "MP0 current in the VDD NWell (uA)",
                    "MP0 current in the IOVDD NWell (uA)"), lines)
    text += [
        "",
        f"In the IOVDD NWell MP0 would stay in cutoff at {_listed(off)}, and A_N would rise there only through "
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
        lines.append((c, _volts(supplies[c].vddio / 2), _volts(vtn), _volts(supplies[c].vdd - vtp), verdict))
    text += _table(("Corner", "IOVDD/2 (V)", "VTN (V)", "VDD - \\|VTP\\| (V)", "KR for VM = IOVDD/2"), lines)
    steps = down_steps(table, supplies, rows, size)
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
    text += _table(("Fingers", "W (um)", "KR", f"NML at {slow} (V)", "Gain of the last finger (mV)"),
                   [(("**" + str(count) + "**") if count == size["MP0"].fingers else str(count), f"{width:g}",
                     f"{kr:.3f}", f"{nml:.4f}", "" if gain is None else f"{gain * 1000:.2f}")
                    for count, width, kr, nml, gain in steps])
    text += down_comparison("lsdn_x1", table, supplies, hand, cutoff, simulated, figures, corners)
    text += [""]
    return "\n".join(text)


# lsdn_x4

OUTPUT_GATE = ("MN1", "MP1")


def gate_width(size):
    return sum(size[name].w_um for name in OUTPUT_GATE)


def receiver_currents(table, supplies, corner, size):
    # MP0 charging A_N with A at 0 V, and MN0 discharging it with A at IOVDD, both with A_N at VDD/2
    devices = sizing.corner_table(table, corner)
    vdd, vddio = supplies[corner].vdd, supplies[corner].vddio
    pmos = dataclasses.replace(devices["sg13_hv_pmos"], w=size["MP0"].w_um, l=size["MP0"].l_um)
    nmos = dataclasses.replace(devices["sg13_hv_nmos"], w=size["MN0"].w_um, l=size["MN0"].l_um)
    return pmos.current(vdd, vdd / 2), nmos.current(vddio, vdd / 2)


def render_down_x4(table, supplies, sizes, single_sizes, figures, corners):
    size, single = down_sizes(sizes), down_sizes(single_sizes)
    hand, cutoff = down_hand_all(table, supplies, sizes, corners)
    simulated = {c: down_simulated(figures[c], "lsdn_x4") for c in corners}
    copies = size["MP0"].fingers // single["MP0"].fingers
    kr_single = sizing.receiver_ratio(table, sizing.RECEIVER_CORNER, single["MN0"], single["MP0"])
    kr = sizing.receiver_ratio(table, sizing.RECEIVER_CORNER, size["MN0"], size["MP0"])
    load = gate_width(size) / gate_width(single)
    text = [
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
    text += _sizes_table(size)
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
    text += _table(("Corner", "MP0 current (uA)", "MN0 current (uA)", "MP0 per um of gate, lsdn_x1 (uA/um)",
                    "MP0 per um of gate, lsdn_x1's stage in lsdn_x4 (uA/um)", "MP0 per um of gate, lsdn_x4 (uA/um)"),
                   lines)
    text += [
        "",
        f"Kept at lsdn_x1's size, the receiving stage would charge {load:.2f} times the gate on the same current, and "
        f"each edge of A_N would take about that much longer. The stage is therefore lsdn_x1's repeated {copies} "
        f"times. Its KR at the {sizing.RECEIVER_CORNER} corner is {kr:.3f}, against {kr_single:.3f} in lsdn_x1, so "
        "its critical voltages are those of lsdn_x1, and its current per um of the gate it drives stays that of "
        f"lsdn_x1. The cost is {copies} times the gate capacitance on A, which the driver in the IOVDD domain "
        f"carries, and a window that holds {size['MP0'].fingers} fingers of MP0.",
    ]
    text += down_comparison("lsdn_x4", table, supplies, hand, cutoff, simulated, figures, corners)
    text += [
        "",
        "The DC transfer curves of the two down-shifters, from the same runs:",
        "",
    ]
    text += _table(("Corner", "VM lsdn_x1 / lsdn_x4 (V)", "NML lsdn_x1 / lsdn_x4 (V)", "NMH lsdn_x1 / lsdn_x4 (V)"),
                   [(c,) + tuple(f"{_volts(figures[c][f'lsdn_x1_{key}_v'])} / {_volts(figures[c][f'lsdn_x4_{key}_v'])}"
                                 for key in ("vm", "nml", "nmh")) for c in corners])
    text += [""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.report")
    parser.add_argument("--table", default=str(sizing.TABLE))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None, help="signoff sim runs side by side, one per core by default")
    args = parser.parse_args(argv)
    try:
        table = handcalc.load_table(args.table)
        supplies = sizing.load_supplies()
        sizes = sizing.load("lsup_x1")
        enabled = sizing.load("lsup_en_x1")
        corners = list(supplies)
        figures = simulate_all(corners, jobs=args.jobs)
        hand = {c: {**hand_figures(table, supplies, sizes, c), **enabled_hand_figures(table, supplies, enabled, sizes, c)}
                for c in corners}
        simulated = {c: {**simulated_figures(figures[c], supplies[c].vdd), **enabled_simulated_figures(figures[c])}
                     for c in corners}
        isolation_sizes = sizing.load("iso_lo_x1")
        isolation = render_isolation(
            table, supplies, isolation_sizes,
            {c: isolation_hand_figures(table, supplies, isolation_sizes, c) for c in corners},
            {c: isolation_simulated_figures(figures[c]) for c in corners}, corners)
        frame = frame_template.load()
        rows = {**frame["rows"], **frame_template.window_rows(frame)}
        clamp_high_sizes = sizing.load("iso_hi_x1")
        clamp_high = render_clamp_high(
            table, supplies, clamp_high_sizes, rows,
            {c: clamp_high_hand_figures(table, supplies, clamp_high_sizes, c) for c in corners},
            {c: clamp_high_simulated_figures(figures[c]) for c in corners}, corners)
        latch_sizes = sizing.load(LATCH)
        current = latch_current()
        latch = render_latch(
            table, supplies, latch_sizes,
            {c: latch_hand_figures(table, supplies, latch_sizes, c, current) for c in corners},
            {c: latch_simulated_figures(figures[c]) for c in corners}, corners, current)
        buffer_sizes = sizing.load(BUFFER)
        buffer = render_buffer(
            table, supplies, buffer_sizes, rows,
            {c: buffer_hand_figures(table, supplies, buffer_sizes, c) for c in corners},
            {c: buffer_simulated_figures(figures[c]) for c in corners}, corners)
        down = render_down(table, supplies, sizing.load("lsdn_x1"), rows, figures, corners)
        down_x4 = render_down_x4(table, supplies, sizing.load("lsdn_x4"), sizing.load("lsdn_x1"), figures, corners)
        text = render(table, supplies, sizes, hand, simulated, figures, corners,
                      isolation + clamp_high + latch + buffer + ["", down.rstrip(), "", down_x4.rstrip()])
    except (ReportError, handcalc.HandcalcError, sizing.SizingError, frame_template.TemplateError) as error:
        print(f"kite_shift.report: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
