import argparse
import concurrent.futures
import datetime
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kite_shift import corners, energy, netlist, samples
from kite_shift.corners import cores
from kite_shift.energy import GROUPS, HV_NMOS, HV_PMOS, Bench, EnergyError
from kite_shift.netlist import NetlistError, lone
from kite_shift.samples import SampleError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "study"
OUT = ROOT / "doc" / "upshifter_study.md"
KIT_CELL = "sg13g2_LevelUp"
CORE_CELL = "lsup_x1"
COMMAND = "python3.11 -m kite_shift.study"

THICK_LENGTH = 0.45
TRANSITION_NS = 0.1

# typ delays at 30 fF; a step limit of exactly 10 ps has stopped ngspice on lsup_x1, so it is 9 ps
DELAY_LOAD_PF = 0.03
DELAY_STEP_PS = 5
DELAY_MAX_STEP_PS = 9

# the fourth load of the library's grid, at which X keeps the library's transition limit at slow
GRID_LOAD_PF = 0.08
TRANSITION_LIMIT_NS = 2.0

# the fight of benches/fight.sp
FIGHT_LOAD_PF = 0.02
FOLLOW_NS = 20.0
VMIN_LOW = 0.45
VMIN_HIGH = 1.2
VMIN_STEPS = 8
NO_VMIN = 9.99
FIGHT_CORNERS = ("fight_cold", "fight_hot")
SAMPLE_CORNER = "fight_cold"
SAMPLE_COUNT = 30
SIGMAS = 3.72

# the aim against the kit's cell
VMIN_AIM_V = 0.69
MARGIN_AIM_V = 0.70


class StudyError(ValueError):
    pass


# changes to the extracted lsup_x1

def fingers(core, group):
    return core.where(*GROUPS[group])


def keep(core, group, count):
    found = fingers(core, group)
    if not 1 <= count <= len(found):
        raise StudyError(f"{group} has {len(found)} fingers, so {count} cannot be kept")
    core.remove(found[count:])


def inverter(core, name, source, target, nmos_um, pmos_um, pmos_length_um=THICK_LENGTH):
    core.add(lone(f"XN{name}", target, source, "VSS", "VSS", HV_NMOS, nmos_um, THICK_LENGTH))
    core.add(lone(f"XP{name}", target, source, "IOVDD", "IOVDD", HV_PMOS, pmos_um, pmos_length_um))


def delay_chain(core, stages, nmos_um=0.3, pmos_um=0.3, lengths=None):
    # X inverted by each stage in turn, on the nets xd1, xd2 and so on
    source, lengths = "X", lengths or {}
    for stage in range(1, stages + 1):
        inverter(core, f"D{stage}", source, f"xd{stage}", nmos_um, pmos_um, lengths.get(stage, THICK_LENGTH))
        source = f"xd{stage}"


def boost(core, node, opposite, delayed, width_um):
    # two pull-ups in series from IOVDD, the one at the rail gated by the opposite node
    middle = f"b{node}"
    core.add(lone(f"XB{node}A", middle, opposite, "IOVDD", "IOVDD", HV_PMOS, width_um, THICK_LENGTH))
    core.add(lone(f"XB{node}B", node, delayed, middle, "IOVDD", HV_PMOS, width_um, THICK_LENGTH))


def present(core):
    return None


def grid_output(core):
    core.set_width(fingers(core, "MPX"), 0.6)
    keep(core, "MNX", 2)


def delayed_boost(core):
    grid_output(core)
    keep(core, "MNX", 1)
    for group in ("MP1", "MD1", "MP2", "MD2"):
        keep(core, group, 1)

    # the second stage pulls up through a long channel, which holds the boost of N2 on for longer
    delay_chain(core, 2, lengths={2: 0.9})
    boost(core, "n1", "n2", "xd1", 1.0)
    boost(core, "n2", "n1", "xd2", 1.0)


def cut_pull_up(core):
    grid_output(core)
    delay_chain(core, 1)
    core.reconnect(fingers(core, "MP2"), "IOVDD", "c2")
    for finger in range(2):
        core.add(lone(f"XC2_{finger}", "c2", "xd1", "IOVDD", "IOVDD", HV_PMOS, 1.0, THICK_LENGTH))


def first_boost(core):
    keep(core, "MPX", 1)
    keep(core, "MNX", 2)
    delay_chain(core, 3)
    boost(core, "n1", "n2", "xd3", 1.0)
    boost(core, "n2", "n1", "xd2", 1.0)


@dataclass(frozen=True)
class Option:
    name: str
    change: object
    title: str
    text: str


OPTIONS = (
    Option("present", present, "lsup_x1 as built",
           "The extracted lsup_x1 unchanged, with MPX of two 1 um fingers and MNX of three."),
    Option("a", grid_output, "output stage for the load grid",
           "MPX keeps its two fingers, narrowed to 0.6 um each, because one finger of 1 um leaves X slower than "
           f"the library's {TRANSITION_LIMIT_NS:g} ns at slow with {GRID_LOAD_PF * 1000:g} fF, as option d shows. "
           "MNX keeps two of its three fingers, which leaves the switching threshold of the output stage no higher "
           "than before."),
    Option("b", delayed_boost, "delayed boost",
           "The output stage of option a with MNX at one finger, and each pull-up and diode at one finger of "
           "0.75 um. A boost of two 1 um sg13_hv_pmos in series from IOVDD sits on each latch node. The boost of "
           "N1 is gated by N2 and by X through one inverter, the boost of N2 by N1 and by X through two. Both "
           "inverters are 0.3 um NMOS and PMOS, and the PMOS of the second has a 0.9 um channel."),
    Option("c", cut_pull_up, "cut-off pull-up",
           "The output stage of option a, and two 1 um sg13_hv_pmos between IOVDD and MP2, gated by X through one "
           "inverter of 0.3 um devices. The pull-up of N2 is cut once MN2 has pulled N2 down and X has fallen."),
    Option("d", first_boost, "delayed boost, first trial",
           "MPX at one finger and MNX at two, with the latch unchanged. The boosts are those of option b, with the "
           "boost of N1 gated by X through three 0.3 um inverters and that of N2 through two."),
)


@dataclass(frozen=True)
class Design:
    name: str
    title: str
    netlist: Path
    cell: str
    ports: tuple
    data: str
    output: str
    ground: str
    branches: dict

    def bench(self):
        return Bench(self.netlist, self.cell, self.ports, self.data, self.output, self.ground, self.branches)


def core_design(option, extracted=EXTRACTED, work=WORK):
    try:
        core = netlist.read(Path(extracted) / f"{CORE_CELL}.spice", CORE_CELL)
        option.change(core)
        branches = energy.split_branches(core)
    except (NetlistError, EnergyError) as error:
        raise StudyError(f"option {option.name}: {error}") from None
    core.name = f"{CORE_CELL}_{option.name}"
    path = Path(work) / "netlists" / f"{core.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {CORE_CELL} with option {option.name} of the study, written by kite_shift.study\n"
                    + core.text())
    return Design(option.name, option.title, path, core.name, tuple(core.ports), "A", "X", "VSS", branches)


def kit_design(extracted=EXTRACTED, work=WORK):
    try:
        cell = netlist.read(Path(extracted) / f"{KIT_CELL}.spice", KIT_CELL)
        cell.split_supply(cell.where(HV_PMOS, "lvld_n", ("iovdd", "o")), "iovdd", "iovdd_out")
    except NetlistError as error:
        raise StudyError(f"{error}; signoff extract signoff/kit_cells.toml {KIT_CELL} writes the netlist") from None
    path = Path(work) / "netlists" / f"{KIT_CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {KIT_CELL} with its output stage on a supply of its own, written by kite_shift.study\n"
                    + cell.text())
    branches = {"input": ("vdd", "VDD"), "latch": ("iovdd", "IOVDD"), "output": ("iovdd_out", "IOVDD")}
    return Design("kit", KIT_CELL, path, KIT_CELL, tuple(cell.ports), "i", "o", "vss", branches)


# decks

def instance(design):
    nets = {design.data.lower(): "data", design.output.lower(): "output", design.ground.lower(): "0"}
    nets.update({port.lower(): rail.lower() for port, rail in design.branches.values()})
    return f"xdut {' '.join(nets[port.lower()] for port in design.ports)} {design.cell}"


def header(design, corner, what, libraries):
    return [f"* kite_shift.study {what} of {design.cell} at {corner.name}", *libraries, f".temp {corner.temp:g}",
            f".include {Path(design.netlist).resolve()}"]


def pulse(high, delay_ns, width_ns, period_ns):
    ramp = TRANSITION_NS / 0.8
    return f"pulse(0 {high:g} {delay_ns:g}n {ramp:g}n {ramp:g}n {width_ns - ramp:g}n {period_ns:g}n)"


def edges_deck(design, corner, pdk_root, load_pf):
    # 50 % delays of both edges and the 10 % to 90 % transitions of X
    lines = header(design, corner, "edges", samples.corner_libraries(corner.process, pdk_root))
    low, high = 0.1 * corner.vddio, 0.9 * corner.vddio
    lines += [f"vvdd vdd 0 {corner.vdd:g}", f"viovdd iovdd 0 {corner.vddio:g}",
              f"vdata data 0 {pulse(corner.vdd, 5, 25, 50)}", instance(design), f"cload output 0 {load_pf:g}p",
              ".control",
              f"tran {DELAY_STEP_PS}p 55n 0 {DELAY_MAX_STEP_PS}p",
              f"meas tran rise trig v(data) val={corner.vdd / 2:g} rise=1 targ v(output) val={corner.vddio / 2:g} "
              "rise=1",
              f"meas tran fall trig v(data) val={corner.vdd / 2:g} fall=1 targ v(output) val={corner.vddio / 2:g} "
              "fall=1",
              f"meas tran rising trig v(output) val={low:g} rise=1 targ v(output) val={high:g} rise=1",
              f"meas tran falling trig v(output) val={high:g} fall=1 targ v(output) val={low:g} fall=1"]
    for name in ("rise", "fall", "rising", "falling"):
        lines += [f"let ns = {name} * 1e9", f"echo \"{name}_ns = $&ns\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), ["rise_ns", "fall_ns", "rising_ns", "falling_ns"]


def fight_deck(design, corner, pdk_root, mismatch=False):
    # lowest VDD at which X follows A both ways within 20 ns, by bisection inside one deck
    lines = header(design, corner, "fight", samples.corner_libraries(corner.process, pdk_root, mismatch))
    if mismatch:
        lines.append(f".option seed={samples.SEED}")
    lines += [f".param vtest = {VMIN_HIGH:g}", "vvdd vdd 0 {vtest}", f"viovdd iovdd 0 {corner.vddio:g}",
              "vdata data 0 pulse(0 {vtest} 5n 100p 100p 25n 50n)", instance(design),
              f"cload output 0 {FIGHT_LOAD_PF:g}p",
              ".control",
              f"set low = {VMIN_LOW:g}", f"set high = {VMIN_HIGH:g}", "set step = 0",
              f"while $step lt {VMIN_STEPS + 1}",
              "  if $step = 0", "    let middle = $high", "  else", "    let middle = ($low + $high) / 2", "  end",
              "  set probe = $&middle", "  alterparam vtest = $probe", "  reset",
              "  tran 20p 55n 0 200p",
              f"  meas tran after_rise find v(output) at={5 + FOLLOW_NS:g}n",
              f"  meas tran after_fall find v(output) at={30 + FOLLOW_NS:g}n",
              f"  let follows = (after_rise gt {0.9 * corner.vddio:g}) & (after_fall lt {0.1 * corner.vddio:g})",
              "  if $step = 0", "    if follows = 0", "      set low = $high", "    end",
              "  else", "    if follows", "      set high = $probe", "    else", "      set low = $probe", "    end",
              "  end",
              "  let next = $step + 1", "  set step = $&next",
              "end",
              "if $low = $high", f"  echo \"vmin_v = {NO_VMIN:g}\"", "else", "  echo \"vmin_v = $high\"", "end",
              ".endc", ".end", ""]
    return "\n".join(lines), ["vmin_v"]


# runs

@dataclass(frozen=True)
class Result:
    design: Design
    split: energy.Split
    delay: dict
    transition: dict
    vmin: dict
    samples: tuple

    @property
    def energy_fj(self):
        return self.split.total_fj

    def tail_na(self, edge):
        return self.split.rail_tail([branch for branch, (_, rail) in self.design.branches.items()
                                     if rail == "IOVDD"], edge)

    @property
    def transition_ns(self):
        return max(self.transition["rising_ns"], self.transition["falling_ns"])

    @property
    def failed(self):
        return sum(sample.failed for sample in self.samples)

    @property
    def spread(self):
        return None if self.failed else samples.spread(list(self.samples), "vmin_v")

    @property
    def margin_v(self):
        spread = self.spread
        return math.inf if spread is None else spread.bound(SIGMAS)


def nominal(text, names, folder):
    try:
        return samples.run_deck(text, names, folder)[0]
    except SampleError as error:
        raise StudyError(str(error)) from None


def measure(designs, pdk_root, work=WORK, jobs=None, count=SAMPLE_COUNT):
    every = corners.load(error=StudyError)
    typ, slow = every["typ"], every["slow"]
    with concurrent.futures.ThreadPoolExecutor(jobs or cores()) as pool:
        runs = {}
        for design in designs:
            folder = Path(work) / design.name
            text, names = fight_deck(design, every[SAMPLE_CORNER], pdk_root, mismatch=True)
            runs[design.name, "samples"] = [pool.submit(samples.run_sample, text, names, index, folder / "samples")
                                            for index in range(count)]
            runs[design.name, "split"] = pool.submit(
                energy.simulate_split, design.bench(), typ, samples.corner_libraries(typ.process, pdk_root),
                folder / "split")
            runs[design.name, "delay"] = pool.submit(nominal, *edges_deck(design, typ, pdk_root, DELAY_LOAD_PF),
                                                     folder / "delay")
            runs[design.name, "transition"] = pool.submit(
                nominal, *edges_deck(design, slow, pdk_root, GRID_LOAD_PF), folder / "transition")
            for name in FIGHT_CORNERS:
                runs[design.name, name] = pool.submit(nominal, *fight_deck(design, every[name], pdk_root),
                                                      folder / name)
        results = []
        for design in designs:
            try:
                split = runs[design.name, "split"].result()
            except EnergyError as error:
                raise StudyError(str(error)) from None
            results.append(Result(
                design, split, runs[design.name, "delay"].result(), runs[design.name, "transition"].result(),
                {name: runs[design.name, name].result()["vmin_v"] for name in FIGHT_CORNERS},
                tuple(future.result() for future in runs[design.name, "samples"])))
    return results


# the aim

@dataclass(frozen=True)
class Verdict:
    fight: bool
    delay: bool
    energy: bool

    @property
    def met(self):
        return self.fight and self.delay and self.energy


def verdict(result, kit):
    return Verdict(
        result.vmin["fight_cold"] <= VMIN_AIM_V and result.margin_v <= MARGIN_AIM_V,
        result.delay["rise_ns"] <= kit.delay["rise_ns"] and result.delay["fall_ns"] <= kit.delay["fall_ns"],
        result.energy_fj <= kit.energy_fj,
    )


def best(results, kit):
    # the fight first, then the delay, then the energy, and the least energy among equals
    if not results:
        raise StudyError("no option to choose from")

    def rank(result):
        found = verdict(result, kit)
        return (not found.fight, not found.delay, not found.energy, result.energy_fj)

    return min(results, key=rank)


# document

def margin_cell(value):
    return "no" if math.isinf(value) or value >= NO_VMIN else f"{value:.3f}"


def vmin_cell(value):
    return "does not follow" if value >= NO_VMIN else f"{value:.3f}"


DEVICE_NAMES = {"XBn1A": "MB1A", "XBn1B": "MB1B", "XBn2A": "MB2A", "XBn2B": "MB2B"}
NET_NAMES = {"a_n": "A_N", "iovdd_out": "IOVDD", "iovdd_delay": "IOVDD"}

# nets from the drain side of a device towards its source
DRAIN_FIRST = ("a_n", "n1", "n2", "x", "xd1", "xd2", "xd3", "p1", "p2", "bn1", "bn2", "c2", "vdd", "iovdd",
               "iovdd_out", "iovdd_delay", "vss")


def device_rows(design):
    # the devices of a core by their schematic names, each with its fingers summed
    core = netlist.read(design.netlist, design.cell)
    named = {}
    roles = dict(GROUPS, MN0=("sg13_lv_nmos", "A", ("a_n", "VSS")), MP0=("sg13_lv_pmos", "A", ("a_n", "VDD")))
    for role, (model, gate, ends) in roles.items():
        ends = tuple("IOVDD_OUT" if end == "IOVDD" and role == "MPX" else end for end in ends)
        named[role] = core.where(model, gate, ends)
    taken = {device.name for found in named.values() for device in found}
    for device in core.devices:
        if device.name in taken:
            continue
        stem = device.name.split("_")[0]
        role = DEVICE_NAMES.get(stem) or "M" + stem[1:]
        named.setdefault(role, []).append(device)
    rows = []
    for role, found in named.items():
        first = found[0]
        ends = sorted(first.ends, key=DRAIN_FIRST.index)
        width = sum(netlist.width_um(device) for device in found)
        length = netlist.metres(first.param("l"), "u", first.name)
        rows.append(f"| {role} | {first.model} | {net_name(ends[0])} | {net_name(first.gate)} | "
                    f"{net_name(ends[1])} | {net_name(first.body)} | {width:g} | {len(found)} | {length:g} |")
    return rows


def net_name(net):
    return NET_NAMES.get(net.lower(), net.upper())


def run_line(seconds, jobs):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if commit.returncode != 0:
        raise StudyError(f"git rev-parse failed: {commit.stderr.strip()}")
    state = " with uncommitted changes" if changed.stdout.strip() else ""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return (f"Every figure below comes from one run of `{COMMAND}` (`make study`) at commit {commit.stdout.strip()}{state} on "
            f"{date}, which took {seconds / 60:.1f} minutes on {jobs} cores.")


def render(results, kit, seconds, jobs):
    options = {option.name: option for option in OPTIONS}
    chosen = best(results, kit)
    lines = [
        "# Up-shifter study",
        "",
        "This file is generated by kite_shift.study. It compares options of the up-shifter core with "
        f"{CORE_CELL} as built and with the kit's {KIT_CELL}. " + run_line(seconds, jobs),
        "",
        "## Options",
        "",
        f"Each option changes a copy of the netlist that `signoff extract` wrote for {CORE_CELL}. Fingers are "
        "removed, narrowed or added there, and the wiring and its parasitics stay as drawn. An added device has the "
        "diffusion of a lone finger and no wiring of its own. The kit's cell is the netlist that "
        f"`signoff extract signoff/kit_cells.toml {KIT_CELL}` writes from the kit's IO layout.",
        "",
        "| Option | Name | Change |",
        "|---|---|---|",
    ]
    for result in results:
        option = options.get(result.design.name)
        if option:
            lines.append(f"| {option.name} | {option.title} | {option.text} |")
    lines += [
        "",
        "The boost widths, the inverter sizes and the finger counts of options b and d were chosen by hand from "
        "trial runs of these benches on the same netlist.",
        "",
        "## Results",
        "",
        f"The energy is what VDD and IOVDD deliver over one input cycle of {energy.PERIOD_NS:g} ns at typ with "
        f"{energy.LOAD_PF * 1000:g} fF on X and {TRANSITION_NS:g} ns input transitions, the load's C V^2 included. "
        f"The delays run from 50 % of A to 50 % of X at typ with {DELAY_LOAD_PF * 1000:g} fF. The transition is "
        f"the slower 10 % to 90 % edge of X at slow with {GRID_LOAD_PF * 1000:g} fF, against the library's limit "
        f"of {TRANSITION_LIMIT_NS:g} ns. The minimum VDD is the lowest at which X follows A both ways within "
        f"{FOLLOW_NS:g} ns with {FIGHT_LOAD_PF * 1000:g} fF, found by bisection in {VMIN_STEPS} steps between "
        f"{VMIN_LOW:g} and {VMIN_HIGH:g} V as the fight bench does. The IOVDD current is read "
        f"{energy.TAIL_NS:g} ns after each edge of A at typ.",
        "",
        "| Option | Energy (fJ) | Rise (ns) | Fall (ns) | Transition, slow (ns) | Minimum VDD, fight_cold (V) | "
        f"Minimum VDD, fight_hot (V) | Mean + {SIGMAS:g} sigma, fight_cold (V) | IOVDD after rise (nA) | "
        "IOVDD after fall (nA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results + [kit]:
        lines.append(
            f"| {result.design.title if result is kit else result.design.name} | {result.energy_fj:.0f} | "
            f"{result.delay['rise_ns']:.3f} | {result.delay['fall_ns']:.3f} | {result.transition_ns:.2f} | "
            f"{vmin_cell(result.vmin['fight_cold'])} | {vmin_cell(result.vmin['fight_hot'])} | "
            f"{margin_cell(result.margin_v)} | {result.tail_na('rise'):.3g} | {result.tail_na('fall'):.3g} |")

    lines += ["", "## Energy by branch", "",
              "Each branch has a supply of its own in this bench. The input branch is VDD. The latch branch feeds "
              "the pull-ups, the diodes and the boosts, the output branch feeds MPX and so the load, and the delay "
              "branch feeds the inverters that delay X. A figure below zero is charge that the rising A couples back "
              "into VDD through the input inverter.", "",
              "| Option | Input, A rising (fJ) | Input, A falling (fJ) | Latch, A rising (fJ) | Latch, A falling (fJ) "
              "| Output, A rising (fJ) | Output, A falling (fJ) | Delay, A rising (fJ) | Delay, A falling (fJ) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results + [kit]:
        cells = []
        for branch in energy.BRANCHES:
            for edge in energy.EDGES:
                value = result.split.energy_fj.get((branch, edge))
                cells.append("" if value is None else f"{value:.0f}")
        name = result.design.title if result is kit else result.design.name
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "## Mismatch", "",
              f"Each of {len(kit.samples)} samples at {SAMPLE_CORNER} is its own ngspice process with the kit's "
              f"mos_sf_mismatch sections and `.option seed` set to {samples.BASE_SEED} plus its index, so that "
              "every step of its search sees the same devices. A failed sample is counted and leaves the option "
              "without a margin.", "",
              "| Option | Mean (V) | Sigma (mV) | Worst sample (V) | Failed samples | "
              f"Mean + {SIGMAS:g} sigma (V) |",
              "|---|---|---|---|---|---|"]
    for result in results + [kit]:
        spread = result.spread
        name = result.design.title if result is kit else result.design.name
        if spread is None:
            lines.append(f"| {name} | | | | {result.failed} | no |")
        else:
            lines.append(f"| {name} | {spread.mean:.4f} | {spread.sigma * 1000:.1f} | {spread.worst:.4f} | 0 | "
                         f"{spread.bound(SIGMAS):.4f} |")

    found = verdict(chosen, kit)
    lines += ["", "## Choice", "",
              f"The aim is an energy per cycle no more than {KIT_CELL}'s, rise and fall delays no later than its, a "
              f"minimum VDD at fight_cold of at most {VMIN_AIM_V:.2f} V and a mean plus {SIGMAS:g} sigma of at most "
              f"{MARGIN_AIM_V:.2f} V. Where no option meets all four, the fight counts first, then the delay, then "
              "the energy.", ""]
    met = [result.design.name for result in results if verdict(result, kit).met]
    if met:
        lead = (f"Options {', '.join(met)} meet the aim, and option {chosen.design.name} draws the least energy "
                "among them." if len(met) > 1 else f"Option {chosen.design.name} alone meets the aim.")
        lines.append(f"{lead} It draws {chosen.energy_fj:.0f} fJ against "
                     f"{kit.energy_fj:.0f} fJ, rises in {chosen.delay['rise_ns']:.3f} ns against "
                     f"{kit.delay['rise_ns']:.3f} ns and falls in {chosen.delay['fall_ns']:.3f} ns against "
                     f"{kit.delay['fall_ns']:.3f} ns.")
    else:
        missed = [name for name, held in (("fight", found.fight), ("delay", found.delay), ("energy", found.energy))
                  if not held]
        lines.append(f"No option meets all four. Option {chosen.design.name} leads by that order and misses the "
                     f"aim in {', '.join(missed)}.")
    lines += ["", f"The devices of option {chosen.design.name} follow, by their names in the schematic of "
                  f"{CORE_CELL} and with new names for the added ones. W is the width of all fingers together.", "",
              "| Device | Model | Drain | Gate | Source | Body | W (um) | Fingers | L (um) |",
              "|---|---|---|---|---|---|---|---|---|", *device_rows(chosen.design)]
    return "\n".join(lines) + "\n", chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.study")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side, one per core by default")
    args = parser.parse_args(argv)
    start = time.monotonic()
    jobs = args.jobs or cores()
    try:
        pdk_root = corners.environment()["PDK_ROOT"]
        designs = [core_design(option) for option in OPTIONS] + [kit_design()]
        results = measure(designs, pdk_root, jobs=jobs)
        text, chosen = render(results[:-1], results[-1], time.monotonic() - start, jobs)
    except (StudyError, SampleError, OSError) as error:
        print(f"kite_shift.study: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"kite_shift.study: wrote {args.out}, option {chosen.design.name} chosen")
    return 0


if __name__ == "__main__":
    sys.exit(main())
