import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kite_shift import cells, characterise, corners, crosscheck
from kite_shift.corners import cores
from kite_shift.crosscheck import PERIOD_NS, PERIODS, STEP_NS
from kite_shift.reading import lef_size

number = characterise.number

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "compare"
OUT = ROOT / "build" / "doc" / "kit_comparison.md"
KIT_CONFIG = "signoff/kit_cells.toml"
IO_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
IO_SPICE = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
STDCELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

TRANSITION_NS = 0.1
LOAD_PF = 0.03
FOLLOW_NS = 20.0
VMIN_LOW = 0.45
VMIN_HIGH = 1.2
VMIN_STEPS = 8


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Dut:
    name: str
    netlist: Path
    ports: tuple
    supplies: dict
    data: str
    output: str
    side: dict = field(default_factory=dict)
    input_supply: str = "VDD"
    output_supply: str = "VDD"
    area_um2: float = 0.0
    source: str = ""

    def port_of(self, supply):
        found = [port for port, name in self.supplies.items() if name == supply]
        return found[0] if found else None


@dataclass(frozen=True)
class Figures:
    rise_ns: float
    fall_ns: float
    energy_pj: dict
    leakage_nw: float


def subckt_ports(path, name):
    return tuple(characterise.netlist_ports(path, name))


# devices under test

def side_levels(descriptor):
    # side input rails
    inputs = descriptor.inputs
    if not inputs or not descriptor.outputs:
        raise CompareError(f"{descriptor.name} has no signal path to compare")
    data, output = inputs[0], descriptor.outputs[0]
    arc = next((arc for arc in characterise.arcs_of(descriptor)
                if arc.pin == output.name and arc.related == data.name), None)
    if arc is None:
        raise CompareError(f"{descriptor.name}: {data.name} never reaches {output.name}")
    pins = {pin.name: pin for pin in inputs}
    return {name: pins[name].power if level else pins[name].ground for name, level in arc.side}


def ours(name, extracted=ROOT / "build" / "extracted"):
    descriptor = cells.cell(name)
    netlist = Path(extracted) / f"{name}.spice"
    side = side_levels(descriptor)
    inputs = descriptor.inputs
    return Dut(
        name, netlist, subckt_ports(netlist, name), {supply: supply for supply in descriptor.supplies},
        inputs[0].name, descriptor.outputs[0].name, side,
        inputs[0].power, descriptor.outputs[0].power,
        characterise.area_um2(ROOT / "build" / "lef" / f"{name}.lef", name),
        "extracted by signoff extract",
    )


def level_down_inverters(pdk_root, out):
    # take only the two inverters of the kit's LevelDown, without parasitics, since its netlist also holds the
    # pad's secondary protection
    text = (Path(pdk_root) / IO_SPICE).read_text()
    match = re.search(r"^\.subckt sg13g2_LevelDown .*?^\.ends", text, re.M | re.S)
    if not match:
        raise CompareError(f"{IO_SPICE}: no .subckt sg13g2_LevelDown")
    devices = [line for line in match.group(0).splitlines() if re.match(r"X[np]_(hv|lv)inv\s", line)]
    if len(devices) != 4:
        raise CompareError(f"{IO_SPICE}: sg13g2_LevelDown has {len(devices)} inverter devices, not 4")
    lines = ["* inverters of the kit's sg13g2_LevelDown, read from its netlist by kite_shift.compare",
             ".subckt sg13g2_LevelDown_inverters vdd vss padres core", *devices, ".ends", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def gds_area(pdk_root, cell):
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        raise CompareError("PYTHON_EXE is not set, so KLayout cannot read the kit's GDS")
    script = ("import sys, klayout.db as db\nlayout = db.Layout(); layout.read(sys.argv[1])\n"
              "cell = layout.cell(sys.argv[2])\nbox = cell.dbbox()\nprint(box.width() * box.height())\n")
    result = subprocess.run([python, "-c", script, str(Path(pdk_root) / IO_GDS), cell],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise CompareError(f"KLayout could not read {cell}: {result.stderr[-300:]}")
    return float(result.stdout.strip())


def lef_area(pdk_root, cell):
    width, height = lef_size(Path(pdk_root) / STDCELL_LEF, cell, CompareError)
    return width * height


def kit_duts(pdk_root, work=WORK, extracted=ROOT / "build" / "extracted"):
    level_up = Path(extracted) / "sg13g2_LevelUp.spice"
    and2 = Path(extracted) / "sg13g2_and2_1.spice"
    or2 = Path(extracted) / "sg13g2_or2_1.spice"
    level_down = level_down_inverters(pdk_root, Path(work) / "sg13g2_LevelDown_inverters.spice")
    return {
        "sg13g2_LevelUp": Dut(
            "sg13g2_LevelUp", level_up, subckt_ports(level_up, "sg13g2_LevelUp"),
            {"vdd": "VDD", "iovdd": "IOVDD", "vss": "VSS"}, "i", "o", {}, "VDD", "IOVDD",
            gds_area(pdk_root, "sg13g2_LevelUp"), "extracted by signoff extract from the kit's IO layout"),
        "sg13g2_LevelDown": Dut(
            "sg13g2_LevelDown_inverters", level_down, ("vdd", "vss", "padres", "core"),
            {"vdd": "VDD", "vss": "VSS"}, "padres", "core", {}, "IOVDD", "VDD",
            gds_area(pdk_root, "sg13g2_LevelDown"),
            "its two inverters from the kit's netlist, no parasitics; the area is the whole cell's, protection included"),
        "sg13g2_and2_1": Dut(
            "sg13g2_and2_1", and2, subckt_ports(and2, "sg13g2_and2_1"),
            {"VDD": "VDD", "VSS": "VSS"}, "A", "X", {"B": "VDD"}, "VDD", "VDD",
            lef_area(pdk_root, "sg13g2_and2_1"), "extracted by signoff extract from the kit's layout"),
        "sg13g2_or2_1": Dut(
            "sg13g2_or2_1", or2, subckt_ports(or2, "sg13g2_or2_1"),
            {"VDD": "VDD", "VSS": "VSS"}, "A", "X", {"B": "VSS"}, "VDD", "VDD",
            lef_area(pdk_root, "sg13g2_or2_1"), "extracted by signoff extract from the kit's layout"),
    }


# ngspice decks

def header(dut, corner, pdk_root):
    return characterise.header(f"{dut.name} beside the kit at {corner.name}", corner, dut.netlist, pdk_root)


def sources(dut, corner, vdd=None):
    vdd = corner.vdd if vdd is None else vdd
    volts = {"VDD": vdd, "IOVDD": corner.vddio, "VSS": 0.0}
    lines = [f"vsupply_{supply} {supply.lower()}_rail 0 {number(volts[supply])}" for supply in ("VDD", "IOVDD", "VSS")]
    for pin, supply in dut.side.items():
        lines.append(f"vside_{pin} side_{pin} 0 {number(volts[supply])}")
    return lines, volts


def instance(dut):
    nets = []
    for port in dut.ports:
        if port in dut.supplies:
            nets.append(f"{dut.supplies[port].lower()}_rail")
        elif port == dut.data:
            nets.append("data")
        elif port == dut.output:
            nets.append("output")
        elif port in dut.side:
            nets.append(f"side_{port}")
        else:
            raise CompareError(f"{dut.name}: port {port} has no role")
    return f"xdut {' '.join(nets)} {dut.name}"


def figures_deck(dut, corner, pdk_root):
    lines = header(dut, corner, pdk_root)
    supply_lines, volts = sources(dut, corner)
    high, swing = volts[dut.input_supply], volts[dut.output_supply]
    ramp = characterise.full_ramp_ns(TRANSITION_NS) * 1e-9
    period = PERIOD_NS * 1e-9
    lines += supply_lines + [
        ".param level = 0",
        f"vdata data 0 dc {{level * {number(high)}}} pwl({crosscheck.toggle_points(high, ramp)})",
        instance(dut),
        f"cload output 0 {number(LOAD_PF * 1e-12)}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        f"tran {number(STEP_NS * 1e-9)} {number(PERIODS * period)} 0 {number(characterise.load_step_ns(LOAD_PF) * 1e-9)}",
        f"meas tran m_rise trig v(data) val={number(high / 2)} rise=2 targ v(output) val={number(swing / 2)} rise=2",
        f"meas tran m_fall trig v(data) val={number(high / 2)} fall=2 targ v(output) val={number(swing / 2)} fall=2",
        "echo \"rise = $&m_rise\"",
        "echo \"fall = $&m_fall\"",
    ]
    names = ["rise", "fall"]
    for supply in ("VDD", "IOVDD"):
        if dut.port_of(supply) is None:
            continue
        lines += [f"meas tran m_charge_{supply} integ i(vsupply_{supply}) from={number(period)} "
                  f"to={number(PERIODS * period)}",
                  f"echo \"charge_{supply} = $&m_charge_{supply}\""]
        names.append(f"charge_{supply}")
    for state in (0, 1):
        lines += [f"alterparam level = {state}", "reset", "op"]
        for supply in ("VDD", "IOVDD"):
            if dut.port_of(supply) is not None:
                lines += [f"let leak_{state}_{supply} = abs(i(vsupply_{supply})) * {number(volts[supply])}",
                          f"echo \"leak_{state}_{supply} = $&leak_{state}_{supply}\""]
                names.append(f"leak_{state}_{supply}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def follows_deck(dut, corner, vdd, pdk_root):
    lines = header(dut, corner, pdk_root)
    supply_lines, volts = sources(dut, corner, vdd)
    swing = volts[dut.output_supply]
    lines += supply_lines + [
        f"vdata data 0 pulse(0 {number(vdd)} 5n 100p 100p 25n 50n)",
        instance(dut),
        "cload output 0 20f",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "tran 20p 55n",
        f"meas tran m_after_rise find v(output) at={number(5e-9 + FOLLOW_NS * 1e-9)}",
        f"meas tran m_after_fall find v(output) at={number(30e-9 + FOLLOW_NS * 1e-9)}",
        "echo \"after_rise = $&m_after_rise\"",
        "echo \"after_fall = $&m_after_fall\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ["after_rise", "after_fall"], swing


# running the decks

class CompareDeck(characterise.Deck):
    @property
    def label(self):
        return self.arc

    @property
    def folder_name(self):
        return f"{self.cell}_{self.arc}"


def run(text, names, dut, corner, label, work=WORK):
    deck = CompareDeck(dut.name, corner, text, tuple(names), label)
    figures, _ = characterise.run_deck(deck, work)
    return figures


def figures(dut, corner, pdk_root, work=WORK):
    text, names = figures_deck(dut, corner, pdk_root)
    found = run(text, names, dut, corner, "beside the kit", work)
    volts = {"VDD": corner.vdd, "IOVDD": corner.vddio}
    energy, leakage = {}, 0.0
    for supply in ("VDD", "IOVDD"):
        if f"charge_{supply}" not in found:
            continue
        leak = (found[f"leak_0_{supply}"] + found[f"leak_1_{supply}"]) / 2
        leakage += leak
        cycle = -found[f"charge_{supply}"] * volts[supply] / (PERIODS - 1) - leak * PERIOD_NS * 1e-9
        if supply == dut.output_supply:
            cycle -= LOAD_PF * 1e-12 * volts[supply] ** 2
        energy[supply] = cycle * 1e12
    return Figures(found["rise"] * 1e9, found["fall"] * 1e9, energy, leakage * 1e9)


def follows(dut, corner, vdd, pdk_root, work=WORK):
    text, names, swing = follows_deck(dut, corner, vdd, pdk_root)
    found = run(text, names, dut, corner, f"vmin_{vdd:.4f}", work)
    return found["after_rise"] > 0.9 * swing and found["after_fall"] < 0.1 * swing


def minimum_vdd(dut, corner, pdk_root, work=WORK, probe=follows):
    low, high = VMIN_LOW, VMIN_HIGH
    if not probe(dut, corner, high, pdk_root, work):
        return math.inf
    for _ in range(VMIN_STEPS):
        middle = (low + high) / 2
        if probe(dut, corner, middle, pdk_root, work):
            high = middle
        else:
            low = middle
    return high


# comparison report

# isolation aim over the kit gate
ISOLATION_AIM = 0.10

# minimum VDD aim of an up-shifter
SHIFTER_VMIN_AIM_V = 0.712


def counterparts(names=None):
    if names is None:
        return {name: entry.counterpart for name, entry in cells.CELLS.items() if entry.counterpart}
    found = {}
    for name in names:
        entry = cells.cell(name)
        if not entry.counterpart:
            raise CompareError(f"{name} has no kit counterpart in its registry entry")
        found[name] = entry.counterpart
    return found


@dataclass(frozen=True)
class Ratios:
    rise: float
    fall: float
    energy: float

    @property
    def worst(self):
        return max(("rise delay", self.rise), ("fall delay", self.fall), ("energy", self.energy),
                   key=lambda item: item[1])

    @property
    def met(self):
        return self.worst[1] <= 1 + ISOLATION_AIM


def ratios(mine, theirs):
    kit_energy = sum(theirs.energy_pj.values())
    if theirs.rise_ns <= 0 or theirs.fall_ns <= 0 or kit_energy <= 0:
        raise CompareError(f"the kit cell's rise {theirs.rise_ns} ns, fall {theirs.fall_ns} ns or energy "
                           f"{kit_energy} pJ is not positive, so no ratio can be taken")
    return Ratios(mine.rise_ns / theirs.rise_ns, mine.fall_ns / theirs.fall_ns,
                  sum(mine.energy_pj.values()) / kit_energy)


def measure(pairs, pdk_root, work=WORK, jobs=None):
    every = corners.load()
    liberty = [corner for corner in every.values() if corner.libs]
    fight = [every[name] for name in ("fight_cold", "fight_hot")]
    kit = kit_duts(pdk_root, work)
    duts = {}
    for ours_name, kit_name in pairs.items():
        duts[ours_name] = ours(ours_name)
        duts[kit_name] = kit[kit_name]
    jobs = jobs or cores()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        table = {(name, corner.name): pool.submit(figures, dut, corner, pdk_root, work)
                 for name, dut in duts.items() for corner in liberty}
        vmin = {(name, corner.name): pool.submit(minimum_vdd, dut, corner, pdk_root, work)
                for name, dut in duts.items() if dut.input_supply == "VDD" and dut.output_supply == "IOVDD"
                for corner in fight}
    return duts, {key: future.result() for key, future in table.items()}, \
        {key: future.result() for key, future in vmin.items()}, liberty, fight


def _energy(value):
    # a supply that only touches a well draws noise of either sign
    return f"{value:.4f}" if abs(value) >= 5e-5 else "0"


def _cell(value, digits=3):
    return "no" if math.isinf(value) else f"{value:.{digits}g}"


def shifter_lines(pairs, table, vmin, typ, fight):
    shifters = [(ours_name, kit_name) for ours_name, kit_name in pairs.items() if cells.cell(ours_name).shifter == "LH"]
    if not shifters:
        return []
    lines = ["", f"The library aims for each up-shifter at a fall delay no longer than its kit cell's at {typ.name}, "
                 f"with its minimum VDD at {fight.name} no higher than {SHIFTER_VMIN_AIM_V:g} V, release 1's "
                 "figure with 10 mV to spare."]
    for ours_name, kit_name in shifters:
        if (ours_name, fight.name) not in vmin:
            raise CompareError(f"no minimum VDD of {ours_name} at {fight.name}")
        fall = ratios(table[ours_name, typ.name], table[kit_name, typ.name]).fall
        lowest = vmin[ours_name, fight.name]
        verdict = "meets" if fall <= 1 and lowest <= SHIFTER_VMIN_AIM_V else "misses"
        lines.append(f"{ours_name} {verdict} the aim. It falls in {fall:.3f} of the time of {kit_name} and follows "
                     f"down to {_cell(lowest)} V.")
    return lines


def aim_lines(pairs, table, typ):
    isolation = [(ours_name, kit_name) for ours_name, kit_name in pairs.items()
                 if cells.cell(ours_name).kind == "isolation"]
    if not isolation:
        return []
    lines = ["", f"The library aims for each isolation cell at no more than {ISOLATION_AIM * 100:g} % above its kit gate "
                 f"in rise delay, fall delay and energy per cycle at {typ.name}."]
    for ours_name, kit_name in isolation:
        found = ratios(table[ours_name, typ.name], table[kit_name, typ.name])
        figure, ratio = found.worst
        verdict = "meets" if found.met else "misses"
        lines.append(f"{ours_name} {verdict} the aim against {kit_name}. Its largest ratio is {ratio:.3f}, for "
                     f"{figure}.")
    return lines


def render(pairs, duts, table, vmin, liberty, fight):
    lines = [
        "# Comparison with the kit's cells",
        "",
        "This file is generated by kite_shift.compare (`make compare`), which simulates each kite cell and the kit "
        "cell beside it with ngspice on the corners of the specification. The kite cells are the netlists that "
        "`signoff extract` writes from the layouts committed with this file, and every figure below comes from the "
        "one run of `make compare` that wrote it. How each kit cell was taken is stated in the first table.",
        "",
        "Delays run from 50 % of the input swing to 50 % of the output swing, with an input transition of "
        f"{TRANSITION_NS:g} ns (10 % to 90 %) and a load of {LOAD_PF * 1000:g} fF, on the second of "
        f"{PERIODS} input cycles of {PERIOD_NS:g} ns. The energy of a supply is what one rising and one falling "
        "output draw from it together, less its leakage over the cycle and, on the supply that charges the load, "
        "less the load's C V^2. Leakage is the mean over both input states of the power that VDD and IOVDD draw at "
        "the DC operating point. The area of a kite cell is its whole frame, one pad slot of the kit's IO library.",
        "",
        "The Liberty of the kite cells, which their datasheets quote, is made by another method. kite_shift.characterise "
        "simulates one input pulse from the DC operating point at each point of its grid, with a time window of its "
        "own for each load, and takes the energy of each edge on its own. Its delays and energies at this input "
        "transition and load therefore differ from the ones below.",
        "",
        "| Kite cell | Kit cell | Kit cell taken as | Area, kite (um2) | Area, kit (um2) |",
        "|---|---|---|---|---|",
    ]
    for ours_name, kit_name in pairs.items():
        kit = duts[kit_name]
        lines.append(f"| {ours_name} | {kit_name} | {kit.source} | {duts[ours_name].area_um2:.1f} | "
                     f"{kit.area_um2:.1f} |")
    typ = liberty[0]
    lines += ["", "## Summary", ""]
    for ours_name, kit_name in pairs.items():
        found = ratios(table[ours_name, typ.name], table[kit_name, typ.name])
        sentence = (f"At {typ.name}, {ours_name} rises in {found.rise:.2f} and falls in {found.fall:.2f} of the "
                    f"time of {kit_name}, and draws {found.energy:.2f} times its energy per cycle.")
        if (ours_name, fight[0].name) in vmin:
            sentence += (f" At {fight[0].name} it follows down to {_cell(vmin[ours_name, fight[0].name])} V of VDD, "
                         f"against {_cell(vmin[kit_name, fight[0].name])} V.")
        lines.append(sentence)
    lines += shifter_lines(pairs, table, vmin, typ, fight[0])
    lines += aim_lines(pairs, table, typ)
    for corner in liberty:
        lines += ["", f"## {corner.name}", "",
                  f"Process {corner.process}, VDD {corner.vdd:.2f} V, IOVDD {corner.vddio:.2f} V, {corner.temp:g} C.",
                  "",
                  "| Cell | Rise delay (ns) | Fall delay (ns) | Energy from VDD (pJ) | Energy from IOVDD (pJ) | "
                  "Leakage (nW) |",
                  "|---|---|---|---|---|---|"]
        for ours_name, kit_name in pairs.items():
            for name in (ours_name, kit_name):
                item = table[name, corner.name]
                energy = [_energy(item.energy_pj[supply]) if supply in item.energy_pj else "" for supply in
                          ("VDD", "IOVDD")]
                lines.append(f"| {name} | {item.rise_ns:.3f} | {item.fall_ns:.3f} | {energy[0]} | {energy[1]} | "
                             f"{item.leakage_nw:.3g} |")
    shifters = [(ours_name, kit_name) for ours_name, kit_name in pairs.items() if (ours_name, fight[0].name) in vmin]
    if shifters:
        lines += ["", "## Minimum VDD of the up-shifters", "",
                  f"The lowest VDD, found by bisection in {VMIN_STEPS} steps between {VMIN_LOW:g} and {VMIN_HIGH:g} V, "
                  f"at which the output follows the input both ways within {FOLLOW_NS:g} ns, with IOVDD at the corner "
                  "and 20 fF of load. A cell that does not follow at the upper end reads no.", "",
                  "| Cell | " + " | ".join(f"{corner.name} (V)" for corner in fight) + " |",
                  "|---|" + "---|" * len(fight)]
        for ours_name, kit_name in shifters:
            for name in (ours_name, kit_name):
                lines.append(f"| {name} | " + " | ".join(_cell(vmin[name, corner.name]) for corner in fight) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.compare")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side, one per core by default")
    args = parser.parse_args(argv)
    try:
        pairs = counterparts(args.cells or None)
        pdk_root = corners.environment()["PDK_ROOT"]
        duts, table, vmin, liberty, fight = measure(pairs, pdk_root, jobs=args.jobs)
        text = render(pairs, duts, table, vmin, liberty, fight)
    except (CompareError, characterise.CharacteriseError, KeyError, OSError) as error:
        print(f"kite_shift.compare: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
