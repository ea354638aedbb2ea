import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import handcalc, sizing
from kite_shift import template as frame_template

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
            "lsup_en_x1_nml_v", "lsup_en_x1_nmh_v"),
    "fight": ("lsup_x1_vmin_v", "lsup_x1_delay_ns", "lsup_en_x1_vmin_v", "lsup_en_x1_delay_ns"),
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
    jobs = jobs or os.cpu_count() or 1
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
    vmin = sizing.stack_fight_vmin(table, supplies, corner, size["MN1"], size["MNE1"], size["MD1"])
    chains = [name for name in size if name.startswith("MPX")]
    stack = sizing.Size("sg13_hv_pmos", sum(size[name].w_um for name in chains), sizing.THICK_LENGTH, len(chains))
    return {
        "en_vmin": vmin,
        "en_lone_vmin": sizing.fight_vmin(table, supplies, corner, size["MN1"], size["MD1"]),
        "en_cell_nml": sizing.inverter_voltages(table, supplies, corner, size["MN0"], size["MP0"]).vil,
        "en_cell_nmh": vdd - vmin,
        "en_gated_vm": sizing.gated_threshold(table, supplies, corner, size["MNX"], size["MNG"], stack, stack),
        "en_output_vm": sizing.output_threshold(table, supplies, corner, core["MNX"], core["MPX"]),
    }


def enabled_simulated_figures(figures):
    return {
        "en_vmin": figures["lsup_en_x1_vmin_v"],
        "en_cell_nml": figures["lsup_en_x1_nml_v"],
        "en_cell_nmh": figures["lsup_en_x1_nmh_v"],
    }


COMPARED = ("inverter_vil", "inverter_vm", "inverter_vih", "inverter_nml", "inverter_nmh", "vmin", "cell_nml", "cell_nmh",
            "en_vmin", "en_cell_nml", "en_cell_nmh")


def rows(hand, simulated, corners):
    return [Row(corner, figure, hand[corner][figure], simulated[corner][figure])
            for corner in corners for figure in COMPARED]


def worst(rows_):
    if not rows_:
        raise ReportError("no rows to compare")
    return max(rows_, key=lambda row: abs(row.difference))


def _volts(value):
    return f"{value:.3f}"


def _table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def render(table, supplies, sizes, hand, simulated, figures, corners):
    compared = rows(hand, simulated, corners)
    largest = worst(compared)
    flagged = [row for row in compared if row.flagged]
    size = {name: sizing.Size(**entry) for name, entry in sizes.items()}
    text = [
        "# Hand analysis of lsup_x1 and lsup_en_x1",
        "",
        "This file is generated by kite_shift.report (`make report`). The hand figures come from kite_shift.handcalc "
        "and kite_shift.sizing with the level-1 table in handcalc/level1.toml. The simulated figures come from "
        "`signoff sim signoff/kite_shift.toml vtc` and `signoff sim signoff/kite_shift.toml fight` at each corner, "
        "run by the same command on build/extracted/lsup_x1.spice and build/extracted/lsup_en_x1.spice, the netlists "
        "that `signoff extract` writes from the layouts committed with this file.",
        "",
        "## Circuit and sizes",
        "",
        "An inverter at VDD gives A_N. The pull-downs MN1 and MN2, driven by A and A_N, fight the cross-coupled "
        "pull-ups MP1 and MP2 at IOVDD. Each pull-up has a diode-connected sg13_hv_pmos (MD1, MD2) in series between "
        "it and the switched node. An inverter at IOVDD buffers N1 to X.",
        "",
    ]
    text += _table(("Device", "Model", "W (um)", "L (um)", "Fingers"),
                   [(name, s.model, f"{s.w_um:g}", f"{s.l_um:g}", str(s.fingers)) for name, s in size.items()])
    text += [
        "",
        f"The input inverter takes the KR that puts its switching threshold at VDD/2 at the {sizing.INPUT_CORNER} "
        f"corner (section 6.4 of Ayers, Digital Integrated Circuits, second edition), which is KR = "
        f"{sizing.inverter_ratio(table, supplies):.3f}. The pull-down is the narrowest whole number of fingers that "
        f"flips the latch at VDD = {sizing.FIGHT_TARGET} V at both fight corners. The trip point is N1 at IOVDD less "
        f"one PMOS threshold less {sizing.DIODE_OVERDRIVE} V, where the diode conducts with that overdrive and MP2 "
        "turns on. The pull-ups, diodes and output inverter have fixed sizes.",
        "",
        "## Choice of the pull-up",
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
        "## Input inverter",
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
        "## Fight and noise margins of the cell",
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
        "## DC and transient VIH",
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
        f"{sizing.FOOT_BUDGET * 1000:g} mV of lsup_x1's lone pull-down at every corner. The data device stands above "
        "the foot, so its source rises by the foot's drop and its threshold by the body effect of that drop, and the "
        "series stack solver of kite_shift.handcalc gives both. Each pull-down has a foot of its own, because with a "
        "shared one an A between the rails would open MN1 and MN2 together and join N1 through them to N2, which "
        "the hold device pulls low.",
        "",
        "Each series pull-up of the NOR has N1 on its upper device, whose source is at IOVDD and which therefore has "
        "no body effect, and EN_N on the device next to X, which is on while the cell is enabled. Each device takes "
        "the whole number of fingers that puts the switching threshold for N1 nearest that of lsup_x1's output "
        "inverter at the worst corner, both solved as gates with the NAND solver, measured down from IOVDD. With "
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
        "## Differences",
        "",
    ]
    if flagged:
        text += [f"These figures differ from the simulation by more than {LIMIT:.0%}."]
        text += [""] + _table(("Corner", "Figure", "Hand", "Simulated", "Difference"),
                              [(row.corner, row.figure, _volts(row.hand), _volts(row.simulated),
                                f"{row.difference:+.0%}") for row in flagged])
    else:
        text += [f"No hand figure differs from the simulation by more than {LIMIT:.0%}. The largest difference is "
                 f"{largest.difference:+.1%}, for {largest.figure} at {largest.corner}."]
    if all(hand[c][key] < simulated[c][key] for c in corners for key in ("vmin", "en_vmin")):
        text += [
            "",
            "The hand minimum VDD balances the currents at the trip point. It leaves out the time that MN1 needs to "
            "discharge N1 and MP2 needs to charge N2 within the 20 ns of the bench, so it lies below the simulated "
            "figure of both cells at every corner.",
        ]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.report")
    parser.add_argument("--table", default=str(sizing.TABLE))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="benches side by side")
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
        text = render(table, supplies, sizes, hand, simulated, figures, corners)
    except (ReportError, handcalc.HandcalcError, sizing.SizingError, frame_template.TemplateError) as error:
        print(f"kite_shift.report: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
