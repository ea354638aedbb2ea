import argparse
import concurrent.futures
import sys
from dataclasses import dataclass
from pathlib import Path

from kite_shift import cells, characterise, liberty_reader, views
from kite_shift.corners import cores

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crosscheck"
LIB_DIR = ROOT / "build" / "lib"

# toggle periods, of which the first settles the latch and goes unaveraged
PERIOD_NS = 40.0
PERIODS = 5
SETTLING = 4
STEP_NS = 0.01

ENERGY_BOUND = 0.10
ENERGY_FLOOR_PJ = 0.002
TRANSITION_BOUND = 0.05
BETWEEN_BOUND = 0.05

# corner that sets max_capacitance
SLOW = "slow"

# rounding of a printed figure
PRINTED = 1e-4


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
    # side inputs at their levels
    levels = {}
    for term in (term.strip() for term in when.split("&") if term.strip()):
        levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return all(levels.get(name, level) == level for name, level in side)


def cycle_energy(view, arc, supply, corner, leakage, load_pf, entry, side=(), period_ns=PERIOD_NS):
    energy = next((e for e in view.energies
                   if e.supply == supply and e.pin == arc.pin and e.related_pin == arc.related_pin), None)
    if energy is None:
        raise CrosscheckError(f"{view.name}: no internal power of {arc.pin} on {supply} from {arc.related_pin}")
    total = energy.rise.at(entry) + energy.fall.at(entry)

    # states the toggling input visits
    states = [item.power_nw for item in leakage if item.supply == supply and holds(item.when, side)]
    if not states:
        raise CrosscheckError(f"{view.name}: no leakage on {supply}")
    total += sum(states) / len(states) * period_ns * 1e-3 * 1e-3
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


def toggle_period_ns(table_arc, entry):
    # half a period holds the slower delay and four of the slower transitions
    figures = [table_arc.tables[kind].at(entry) for kind in ("cell_rise", "cell_fall")]
    edges = [table_arc.tables[kind].at(entry) for kind in ("rise_transition", "fall_transition")]
    return max(PERIOD_NS, 2 * (max(figures) + SETTLING * max(edges)))


def toggle_step_ns(load_pf, edge_ns):
    # keep a step limit, since without one ngspice stops at the second rising edge with a time step too small,
    # and keep it off exactly 10 ps, which stops ngspice the same way
    return max(characterise.load_step_ns(load_pf), edge_ns / characterise.EDGE_STEPS)


def table_edge_ns(table_arc, transition_ns, load_pf):
    return min(interpolated(table_arc.tables[kind], transition_ns, load_pf)
               for kind in ("rise_transition", "fall_transition"))


def toggle_deck(descriptor, corner, netlist, ports, transition_ns, load_pf, arc, period_ns=PERIOD_NS, edge_ns=0.0):
    ramp = characterise.full_ramp_ns(transition_ns) * 1e-9
    period = period_ns * 1e-9
    pin = next(pin for pin in descriptor.inputs if pin.name == arc.related)
    output = next(pin for pin in descriptor.outputs if pin.name == arc.pin)
    high = corner.supply(pin.power)
    start, stop = period, PERIODS * period
    lines = characterise.header(f"{descriptor.name} toggling at {corner.name}", corner, netlist,
                                 characterise.environment()["PDK_ROOT"])
    lines += characterise.supply_sources(descriptor, corner)
    lines.append(f"vinput {pin.name} 0 pwl({toggle_points(high, ramp, period)})")
    for name, level in arc.side:
        lines.append(f"vside_{name} {name} 0 "
                     f"{characterise.number(level * characterise.pin_swing(descriptor, corner, name))}")
    lines += [
        f"xcell {' '.join(ports)} {descriptor.name}",
        f"cload {output.name} 0 {characterise.number(load_pf * 1e-12)}",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        f"tran {characterise.number(STEP_NS * 1e-9)} {characterise.number(stop)} 0 "
        f"{characterise.number(toggle_step_ns(load_pf, edge_ns) * 1e-9)}",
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


def simulate(descriptor, corner, netlist, transition_ns, load_pf, arc, work=WORK, period_ns=PERIOD_NS, edge_ns=0.0):
    ports = characterise.netlist_ports(netlist, descriptor.name)
    lines, names = toggle_deck(descriptor, corner, netlist, ports, transition_ns, load_pf, arc, period_ns, edge_ns)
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


def energy_entry(descriptor, table, entry=views.ENTRY):
    # a cell with loads of its own is built for its largest one
    if descriptor.loads_pf is None:
        return entry
    return liberty_reader.Entry(entry.transition, len(table.loads) - 1)


def energy_comparisons(name, libraries, corners, netlist, work=WORK, entry=views.ENTRY, descriptor=None):
    descriptor = descriptor or cells.cell(name)
    found = []
    for corner in corners:
        view = libraries[corner.name].cells[name]
        for arc in toggled_arcs(descriptor):
            table_arc = library_arc(view, arc)
            point = energy_entry(descriptor, table_arc.tables["cell_rise"], entry)
            transition, load = table_arc.tables["cell_rise"].condition(point)
            period = toggle_period_ns(table_arc, point)
            energies, _ = simulate(descriptor, corner, netlist, transition, load, arc, work, period,
                                   table_edge_ns(table_arc, transition, load))
            for supply, energy in energies.items():
                library = cycle_energy(view, table_arc, supply, corner, view.leakages, load, point, arc.side,
                                       period)
                found.append(Comparison(f"{name} {arc.label} energy per cycle from {supply}, pJ", corner.name,
                                        library, energy, ENERGY_BOUND, ENERGY_FLOOR_PJ))
    return found


def output_pin(library_path, cell, pin):
    tree = liberty_reader.parse(Path(library_path).read_text(), str(library_path))
    for group in tree.children("cell"):
        if group.name == cell:
            for item in group.children("pin"):
                if item.name == pin:
                    return tree, item
    raise CrosscheckError(f"{library_path}: no pin {pin} of {cell}")


def max_capacitance(library_path, cell, pin):
    _, item = output_pin(library_path, cell, pin)
    return item.number("max_capacitance")


def max_transition(library_path, cell, pin):
    tree, item = output_pin(library_path, cell, pin)
    if "max_transition" in item.attributes:
        return item.number("max_transition")
    return tree.number("default_max_transition")


def interpolated(table, transition, load):
    # bilinear in input transition and load, as OpenSTA reads a table inside its grid
    def bracket(axis, value, what):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise CrosscheckError(f"{table.place}: {what} {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
        if len(axis) == 1:
            return 0, 0, 0.0
        high = next((index for index, point in enumerate(axis) if point >= value), len(axis) - 1)
        high = max(high, 1)
        low = high - 1
        return low, high, (value - axis[low]) / (axis[high] - axis[low])

    row, next_row, across = bracket(table.transitions, transition, "input transition")
    column, next_column, along = bracket(table.loads, load, "load")
    values = table.values

    def along_load(index):
        return values[index][column] + along * (values[index][next_column] - values[index][column])

    return along_load(row) + across * (along_load(next_row) - along_load(row))


def binding_transition(table_arc, load, limit):
    # binding input transition
    worst = None
    for transition in table_arc.tables["rise_transition"].transitions:
        edge = max(interpolated(table_arc.tables[kind], transition, load) for kind in ("rise_transition",
                                                                                       "fall_transition"))
        if worst is None or edge > worst[0]:
            worst = (edge, transition)
    if worst[0] > limit * (1 + PRINTED):
        raise CrosscheckError(f"{table_arc.tables['rise_transition'].place}: {worst[0]:g} ns at max_capacitance "
                              f"{load:g} pF is past the limit of {limit:g} ns")
    return worst[1]


def load_comparisons(name, libraries, corners, netlist, work=WORK, descriptor=None):
    # every corner at the slow max_capacitance and the input transition that binds at slow
    descriptor = descriptor or cells.cell(name)
    if SLOW not in libraries:
        raise CrosscheckError(f"{name}: no {SLOW} Liberty, whose transitions set max_capacitance")
    slow = libraries[SLOW]
    found = []
    for arc in toggled_arcs(descriptor):
        limit = max_capacitance(slow.path, name, arc.pin)
        for corner in corners:
            library = libraries[corner.name]
            stated = max_capacitance(library.path, name, arc.pin)
            if abs(stated - limit) > PRINTED * limit:
                raise CrosscheckError(f"{name} at {corner.name}: max_capacitance {stated:g} pF differs from "
                                      f"{limit:g} pF at {SLOW}")
            loads = library_arc(library.cells[name], arc).tables["rise_transition"].loads
            if limit > loads[-1] * (1 + PRINTED):
                raise CrosscheckError(f"{name} at {corner.name}: max_capacitance {limit:g} pF lies past the largest "
                                      f"load of the tables, {loads[-1]:g} pF")
        transition = binding_transition(library_arc(slow.cells[name], arc), limit,
                                        max_transition(slow.path, name, arc.pin))
        for corner in corners:
            table_arc = library_arc(libraries[corner.name].cells[name], arc)
            table = table_arc.tables["rise_transition"]
            slowest = liberty_reader.Entry(len(table.transitions) - 1, len(table.loads) - 1)
            _, simulated = simulate(descriptor, corner, netlist, transition, limit, arc, work,
                                    toggle_period_ns(table_arc, slowest), table_edge_ns(table_arc, transition, limit))
            for edge in ("rise", "fall"):
                figure = interpolated(table_arc.tables[f"{edge}_transition"], transition, limit)
                found.append(Comparison(f"{name} {arc.label} {edge} transition at {transition:g} ns and "
                                        f"max_capacitance, ns", corner.name, figure, simulated[edge],
                                        TRANSITION_BOUND))
    return found


# loads between grid points

def midpoints(loads):
    return [(low + high) / 2 for low, high in zip(loads, loads[1:])]


def between_figures(descriptor, corner, output, figures, loads, where):
    swing = characterise.pin_swing(descriptor, corner, output)
    rails = {"rise": swing, "fall": 0.0}
    found = []
    for column, load in enumerate(loads):
        point = f"0_{column}"
        place = f"{where} at {load:g} pF"
        for edge in ("rise", "fall"):
            characterise.check_settled(figures[f"end_{edge}_{point}"], rails[edge], swing, f"{place}, {edge}")
            edge_ns = figures[f"transition_{edge}_{point}"] * 1e9
            if edge_ns <= 0:
                raise CrosscheckError(f"{place}: {edge} transition of {edge_ns:g} ns")
            found.append((load, edge, figures[f"delay_{edge}_{point}"] * 1e9, edge_ns))
    return found


def between_comparisons(name, libraries, corners, netlist, work=WORK, descriptor=None):
    descriptor = descriptor or cells.cell(name)
    if descriptor.loads_pf is None:
        return []
    loads = midpoints(characterise.check_grid(descriptor.loads_pf, f"{name} loads_pf"))
    if not loads:
        raise CrosscheckError(f"{name}: a grid of one load has no points between its loads")
    transition = characterise.INDEX_1_NS[len(characterise.INDEX_1_NS) // 2]
    ports = characterise.netlist_ports(netlist, descriptor.name)
    pdk_root = characterise.environment()["PDK_ROOT"]
    found = []
    for corner in corners:
        view = libraries[corner.name].cells[name]
        for arc in characterise.arcs_of(descriptor):
            table_arc = library_arc(view, arc)
            make = characterise.enable_deck if arc.timing_type == "rising_edge" else characterise.arc_deck
            deck = make(descriptor, corner, arc, netlist, ports, pdk_root, [transition], loads)
            deck = BetweenDeck(deck.cell, deck.corner, deck.text, deck.names, deck.arc)
            figures, _ = characterise.run_deck(deck, work)
            where = f"{name} {arc.label} at {corner.name}"
            for load, edge, delay, edge_ns in between_figures(descriptor, corner, arc.pin, figures, loads, where):
                for kind, simulated in ((f"cell_{edge}", delay), (f"{edge}_transition", edge_ns)):
                    table = interpolated(table_arc.tables[kind], transition, load)
                    found.append(Comparison(f"{name} {arc.label} {kind} at {transition:g} ns and {load:g} pF, ns",
                                            corner.name, table, simulated, BETWEEN_BOUND))
    return found


class BetweenDeck(characterise.Deck):
    @property
    def folder_name(self):
        return f"{self.cell}_{self.arc.related}_{self.arc.pin}_between"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kite_shift.crosscheck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib-dir", default=str(LIB_DIR))
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"kite_shift.crosscheck: --jobs {args.jobs} is not a positive count", file=sys.stderr)
        return 2
    try:
        corners = list(characterise.load_corners().values())
        libraries = views.load_libraries(Path(args.lib_dir), views.liberty_corners())

        # one cell and corner a worker, since the checks of a cell at one corner share its deck folders
        def cell_comparisons(name, corner):
            netlist = ROOT / "build" / "extracted" / f"{name}.spice"
            return (energy_comparisons(name, libraries, [corner], netlist)
                    + load_comparisons(name, libraries, [corner], netlist)
                    + between_comparisons(name, libraries, [corner], netlist))

        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            futures = [pool.submit(cell_comparisons, name, corner) for name in args.cells for corner in corners]
            comparisons = [item for future in futures for item in future.result()]
    except (CrosscheckError, characterise.CharacteriseError, views.ViewsError, liberty_reader.ReaderError,
            KeyError) as error:
        print(f"kite_shift.crosscheck: {error}", file=sys.stderr)
        return 1
    for name in args.cells:
        if cells.cell(name).loads_pf is None:
            print(f"crosscheck: {name} has the library grid, so no loads of its own lie between the tables' points")
    failed = 0
    for item in comparisons:
        verdict = "held" if item.held else "MISSED"
        failed += not item.held
        print(f"crosscheck: {item.figure} at {item.corner}: Liberty {item.library:.4f}, "
              f"second simulation {item.simulated:.4f}, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
