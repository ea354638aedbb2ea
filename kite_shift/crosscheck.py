import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import cells, characterise, views

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crosscheck"
LIB_DIR = ROOT / "build" / "lib"

# A toggling input runs for this many periods; the first one settles the latch
# and the rest are averaged.
PERIOD_NS = 40.0
PERIODS = 5
STEP_NS = 0.01

# Without a step limit ngspice stops with a time step too small at the second
# rising edge of the input.
MAX_STEP_NS = 0.05

ENERGY_BOUND = 0.10
ENERGY_FLOOR_PJ = 0.002
TRANSITION_BOUND = 0.05


class CrosscheckError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    figure: str
    corner: str
    library: float
    simulated: float
    bound: float
    floor: float = 0.0

    @property
    def difference(self):
        return self.library - self.simulated

    @property
    def held(self):
        return abs(self.difference) <= max(self.bound * abs(self.simulated), self.floor)


def holds(when, side):
    # whether a leakage state keeps every side input at its level
    levels = {}
    for term in (term.strip() for term in when.split("&") if term.strip()):
        levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return all(levels.get(name, level) == level for name, level in side)


def cycle_energy(view, arc, supply, corner, leakage, load_pf, entry, side=()):
    energy = next((e for e in view.energies
                   if e.supply == supply and e.pin == arc.pin and e.related_pin == arc.related_pin), None)
    if energy is None:
        raise CrosscheckError(f"{view.name}: no internal power of {arc.pin} on {supply} from {arc.related_pin}")
    total = energy.rise.at(entry) + energy.fall.at(entry)

    # the toggling input visits the states with the side inputs at their levels
    states = [item.power_nw for item in leakage if item.supply == supply and holds(item.when, side)]
    if not states:
        raise CrosscheckError(f"{view.name}: no leakage on {supply}")
    total += sum(states) / len(states) * PERIOD_NS * 1e-3 * 1e-3
    if supply == view.pins[arc.pin].related_power_pin:
        total += load_pf * corner.supply(supply) ** 2
    return total


def toggle_points(high, ramp, period=PERIOD_NS * 1e-9, periods=PERIODS):
    number = characterise.number
    points = ["0 0"]
    for cycle in range(periods):
        rise = cycle * period + period / 4
        fall = rise + period / 2
        points += [f"{number(rise)} 0", f"{number(rise + ramp)} {number(high)}",
                   f"{number(fall)} {number(high)}", f"{number(fall + ramp)} 0"]
    return " ".join(points)


def toggle_deck(descriptor, corner, netlist, ports, transition_ns, load_pf, arc):
    ramp = characterise.full_ramp_ns(transition_ns) * 1e-9
    period = PERIOD_NS * 1e-9
    pin = next(pin for pin in descriptor.inputs if pin.name == arc.related)
    output = next(pin for pin in descriptor.outputs if pin.name == arc.pin)
    high = corner.supply(pin.power)
    start, stop = period, PERIODS * period
    lines = characterise.header(f"{descriptor.name} toggling at {corner.name}", corner, netlist,
                                 characterise.environment()["PDK_ROOT"])
    lines += characterise.supply_sources(descriptor, corner)
    lines.append(f"vinput {pin.name} 0 pwl({toggle_points(high, ramp)})")
    for name, level in arc.side:
        lines.append(f"vside_{name} {name} 0 "
                     f"{characterise.number(level * characterise.pin_swing(descriptor, corner, name))}")
    lines += [
        f"xcell {' '.join(ports)} {descriptor.name}",
        f"cload {output.name} 0 {characterise.number(load_pf * 1e-12)}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        f"tran {characterise.number(STEP_NS * 1e-9)} {characterise.number(stop)} 0 {characterise.number(MAX_STEP_NS * 1e-9)}",
    ]
    low = characterise.THRESHOLDS["slew_lower_pct"] / 100 * corner.supply(output.power)
    upper = characterise.THRESHOLDS["slew_upper_pct"] / 100 * corner.supply(output.power)
    lines += [
        f"meas tran rise trig v({output.name}) val={characterise.number(low)} rise=2 "
        f"targ v({output.name}) val={characterise.number(upper)} rise=2",
        f"meas tran fall trig v({output.name}) val={characterise.number(upper)} fall=2 "
        f"targ v({output.name}) val={characterise.number(low)} fall=2",
        "echo \"transition_rise = $&rise\"",
        "echo \"transition_fall = $&fall\"",
    ]
    names = ["transition_rise", "transition_fall"]
    for supply in characterise.power_pins(descriptor, corner):
        lines += [
            f"meas tran charge_{supply} integ i(vsupply_{supply}) from={characterise.number(start)} "
            f"to={characterise.number(stop)}",
            f"echo \"cycle_{supply} = $&charge_{supply}\"",
        ]
        names.append(f"cycle_{supply}")
    lines += [".endc", ".end", ""]
    return lines, names


class ToggleDeck(characterise.Deck):
    @property
    def label(self):
        return f"{self.arc.related} toggling"

    @property
    def folder_name(self):
        return f"{self.cell}_{self.arc.related}_toggling"


def simulate(descriptor, corner, netlist, transition_ns, load_pf, arc, work=WORK):
    ports = characterise.netlist_ports(netlist, descriptor.name)
    lines, names = toggle_deck(descriptor, corner, netlist, ports, transition_ns, load_pf, arc)
    deck = ToggleDeck(descriptor.name, corner, "\n".join(lines), tuple(names), arc)
    figures, _ = characterise.run_deck(deck, work)
    energies = {name.removeprefix("cycle_"): -charge * corner.supply(name.removeprefix("cycle_")) * 1e12 / (PERIODS - 1)
                for name, charge in figures.items() if name.startswith("cycle_")}
    transitions = {edge: figures[f"transition_{edge}"] * 1e9 for edge in ("rise", "fall")}
    return energies, transitions


def library_arc(view, arc):
    found = next((item for item in view.arcs if (item.pin, item.related_pin) == (arc.pin, arc.related)), None)
    if found is None:
        raise CrosscheckError(f"{view.name}: the Liberty has no arc {arc.label}")
    return found


def toggled_arcs(descriptor):
    # the enable of a latch moves its output once and then no more, so only its transparent arc toggles
    return [arc for arc in characterise.arcs_of(descriptor) if arc.timing_type == "combinational"]


def energy_comparisons(name, libraries, corners, netlist, work=WORK, entry=views.ENTRY, descriptor=None):
    descriptor = descriptor or cells.cell(name)
    found = []
    for corner in corners:
        view = libraries[corner.name].cells[name]
        for arc in toggled_arcs(descriptor):
            table_arc = library_arc(view, arc)
            transition, load = table_arc.tables["cell_rise"].condition(entry)
            energies, _ = simulate(descriptor, corner, netlist, transition, load, arc, work)
            for supply, energy in energies.items():
                library = cycle_energy(view, table_arc, supply, corner, view.leakages, load, entry, arc.side)
                found.append(Comparison(f"{name} {arc.label} energy per cycle from {supply}, pJ", corner.name,
                                        library, energy, ENERGY_BOUND, ENERGY_FLOOR_PJ))
    return found


def max_capacitance(library_path, cell, pin):
    tree = views.parse(Path(library_path).read_text(), str(library_path))
    for group in tree.children("cell"):
        if group.name == cell:
            for item in group.children("pin"):
                if item.name == pin:
                    return item.number("max_capacitance")
    raise CrosscheckError(f"{library_path}: no pin {pin} of {cell}")


def load_comparisons(name, libraries, corners, netlist, work=WORK, descriptor=None):
    descriptor = descriptor or cells.cell(name)
    found = []
    for corner in corners:
        library = libraries[corner.name]
        view = library.cells[name]
        for arc in toggled_arcs(descriptor):
            table_arc = library_arc(view, arc)
            limit = max_capacitance(library.path, name, arc.pin)
            loads = table_arc.tables["rise_transition"].loads
            if abs(limit - loads[-1]) > 1e-9:
                raise CrosscheckError(f"{name} at {corner.name}: max_capacitance {limit:g} pF is not the largest "
                                      f"load of the tables, {loads[-1]:g} pF")
            transition = table_arc.tables["rise_transition"].transitions[0]
            _, simulated = simulate(descriptor, corner, netlist, transition, limit, arc, work)
            last = views.Entry(0, len(loads) - 1)
            for edge in ("rise", "fall"):
                table = table_arc.tables[f"{edge}_transition"].at(last)
                found.append(Comparison(f"{name} {arc.label} {edge} transition at max_capacitance, ns", corner.name,
                                        table, simulated[edge], TRANSITION_BOUND))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.crosscheck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    args = parser.parse_args(argv)
    try:
        corners = list(characterise.load_corners().values())
        libraries = views.load_libraries(Path(args.lib_dir), views.liberty_corners())
        comparisons = []
        for name in args.cells:
            netlist = ROOT / "build" / "extracted" / f"{name}.spice"
            comparisons += energy_comparisons(name, libraries, corners, netlist)
            comparisons += load_comparisons(name, libraries, corners, netlist)
    except (CrosscheckError, characterise.CharacteriseError, views.ViewsError, KeyError) as error:
        print(f"kite_shift.crosscheck: {error}", file=sys.stderr)
        return 1
    failed = 0
    for item in comparisons:
        verdict = "held" if item.held else "MISSED"
        failed += not item.held
        print(f"crosscheck: {item.figure} at {item.corner}: Liberty {item.library:.4f}, "
              f"second simulation {item.simulated:.4f}, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
