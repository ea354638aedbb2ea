from pathlib import Path

import pytest

from kite_shift import cells, characterise, crosscheck, liberty_reader
from kite_shift.characterise import Corner
from kite_shift.crosscheck import Comparison, CrosscheckError
from kite_shift.liberty_reader import Arc, CellView, Energy, Entry, Leakage, Library, Pin, Table

CASES = Path(__file__).parent / "cases"
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0)
ENTRY = Entry(0, 1)


def table(rise):
    return Table((0.1,), (0.01, 0.03), ((0.0, rise),), "probe")


def view(energies=None):
    energies = energies if energies is not None else (
        Energy("X", "A", "IOVDD", table(0.3), table(0.6)),
        Energy("X", "A", "VDD", table(0.01), table(0.02)),
    )
    pins = {"A": Pin("A", "input", "VDD", "", 0.02), "X": Pin("X", "output", "IOVDD", "A", 0.0)}
    leakages = (Leakage("!A", "IOVDD", 1.0), Leakage("A", "IOVDD", 3.0),
                Leakage("!A", "VDD", 0.5), Leakage("A", "VDD", 0.5))
    return CellView("probe", 907.2, {}, pins, (Arc("X", "A", {}),), energies, leakages)


# energy per cycle

def test_cycle_energy_of_output_supply():
    # 0.3 + 0.6 pJ of edges, 2 nW for 40 ns, 0.03 pF at 3.3 V squared
    energy = crosscheck.cycle_energy(view(), view().arcs[0], "IOVDD", TYP, view().leakages, 0.03, ENTRY)
    assert energy == pytest.approx(0.3 + 0.6 + 2.0 * 40e-6 + 0.03 * 3.3 ** 2)


def test_cycle_energy_of_input_supply_has_no_load():
    energy = crosscheck.cycle_energy(view(), view().arcs[0], "VDD", TYP, view().leakages, 0.03, ENTRY)
    assert energy == pytest.approx(0.01 + 0.02 + 0.5 * 40e-6)


def test_cycle_energy_without_internal_power_fails():
    with pytest.raises(CrosscheckError, match="no internal power of X on IOVDD"):
        crosscheck.cycle_energy(view(()), view().arcs[0], "IOVDD", TYP, view().leakages, 0.03, ENTRY)


def test_cycle_energy_without_leakage_fails():
    with pytest.raises(CrosscheckError, match="no leakage on VDD"):
        crosscheck.cycle_energy(view(), view().arcs[0], "VDD", TYP, (), 0.03, ENTRY)


# comparison bounds

def test_energy_just_inside_bound_holds():
    assert Comparison("energy", "typ", 1.099, 1.0, 0.10).held
    assert Comparison("energy", "typ", 0.901, 1.0, 0.10).held


def test_energy_just_past_bound_misses():
    assert not Comparison("energy", "typ", 1.101, 1.0, 0.10).held
    assert not Comparison("energy", "typ", 0.899, 1.0, 0.10).held


def test_floor_covers_small_energies():
    assert Comparison("energy", "typ", 0.0215, 0.020, 0.05, 0.002).held
    assert not Comparison("energy", "typ", 0.0225, 0.020, 0.05, 0.002).held


def test_factor_of_two_misses():
    assert not Comparison("energy", "typ", 2.0, 1.0, 0.10).held
    assert not Comparison("energy", "typ", 0.5, 1.0, 0.10).held


# max_capacitance reading

def test_max_capacitance_read_from_library():
    assert crosscheck.max_capacitance(CASES / "crosscheck_max_capacitance.lib", "lsup_x1", "X") == pytest.approx(0.2)


def test_max_capacitance_of_missing_pin_fails():
    with pytest.raises(CrosscheckError, match="no pin Y of lsup_x1"):
        crosscheck.max_capacitance(CASES / "crosscheck_max_capacitance.lib", "lsup_x1", "Y")


def test_garbled_library_fails():
    with pytest.raises(liberty_reader.ReaderError):
        crosscheck.max_capacitance(CASES / "views_garbled.lib", "lsup_x1", "X")


def test_missing_libraries_fail(tmp_path, capsys):
    assert crosscheck.main(["lsup_x1", "--lib-dir", str(tmp_path)]) == 1
    assert "kite_shift.crosscheck" in capsys.readouterr().err


# two inputs

GATED = cells.cell("lsup_en_x1")


def gated_view(order=1):
    energies = (
        Energy("X", "A", "IOVDD", table(0.3), table(0.6)),
        Energy("X", "EN", "IOVDD", table(0.2), table(0.1)),
    )[::order]
    pins = {"A": Pin("A", "input", "VDD", "", 0.02), "EN": Pin("EN", "input", "IOVDD", "", 0.02),
            "X": Pin("X", "output", "IOVDD", "A & EN", 0.0)}
    leakages = (Leakage("!A & !EN", "IOVDD", 1.0), Leakage("!A & EN", "IOVDD", 5.0),
                Leakage("A & !EN", "IOVDD", 2.0), Leakage("A & EN", "IOVDD", 7.0))
    arcs = (Arc("X", "A", {}), Arc("X", "EN", {}))
    return CellView("probe", 907.2, {}, pins, arcs, energies, leakages)


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_energy_takes_the_arc_of_its_own_input(order):
    # A takes 0.9 pJ and 6 nW, the mean of the states with EN high, and EN takes 0.3 pJ and 4.5 nW with A high
    probe = gated_view(order)
    by_a = crosscheck.cycle_energy(probe, Arc("X", "A", {}), "IOVDD", TYP, probe.leakages, 0.0, ENTRY,
                                   (("EN", 1),))
    by_en = crosscheck.cycle_energy(probe, Arc("X", "EN", {}), "IOVDD", TYP, probe.leakages, 0.0, ENTRY,
                                    (("A", 1),))
    assert by_a == pytest.approx(0.9 + 6.0 * 40e-6)
    assert by_en == pytest.approx(0.3 + 4.5 * 40e-6)


def test_leakage_states_that_hold_the_side_input():
    assert crosscheck.holds("!A & EN", (("EN", 1),))
    assert not crosscheck.holds("A & !EN", (("EN", 1),))
    assert crosscheck.holds("A", (("EN", 1),))
    assert crosscheck.holds("", ())


def test_side_state_without_leakage_fails():
    probe = gated_view()
    with pytest.raises(CrosscheckError, match="no leakage on IOVDD"):
        crosscheck.cycle_energy(probe, Arc("X", "A", {}), "IOVDD", TYP, probe.leakages[:1], 0.0, ENTRY,
                                (("EN", 1),))


def test_toggle_deck_holds_the_other_input_at_its_enabling_level():
    ports = ["A", "EN", "X", "VDD", "IOVDD", "VSS"]
    by_a, by_en = characterise.arcs_of(GATED)
    lines, _ = crosscheck.toggle_deck(GATED, TYP, "netlist.spice", ports, 0.1, 0.03, by_a)
    assert any(line.startswith("vinput A 0 pwl(") and " 1.2 " in line for line in lines)
    assert "vside_EN EN 0 3.3" in lines
    lines, _ = crosscheck.toggle_deck(GATED, TYP, "netlist.spice", ports, 0.1, 0.03, by_en)
    assert any(line.startswith("vinput EN 0 pwl(") and " 3.3 " in line for line in lines)
    assert "vside_A A 0 1.2" in lines


def test_arc_missing_from_the_library_fails():
    probe = gated_view()
    lone = CellView("probe", 907.2, {}, probe.pins, probe.arcs[:1], probe.energies, probe.leakages)
    with pytest.raises(CrosscheckError, match="no arc EN to X"):
        crosscheck.library_arc(lone, characterise.arcs_of(GATED)[1])


# latching isolation cell

LATCH = cells.Cell("iso_latch_x1", "isolation", (
    cells.Pin("A", "input", "VDD"), cells.Pin("ISO_N", "input", "VDD"), cells.Pin("X", "output", "VDD", function="IQ")),
    about="latching isolation cell in the VDD domain", latch=cells.Latch("A", "ISO_N"))


def latch_view():
    energies = (Energy("X", "A", "VDD", table(0.02), table(0.03)),
                Energy("X", "ISO_N", "VDD", table(0.5), table(0.7)))
    pins = {"A": Pin("A", "input", "VDD", "", 0.002), "ISO_N": Pin("ISO_N", "input", "VDD", "", 0.003),
            "X": Pin("X", "output", "VDD", "IQ", 0.0)}
    leakages = tuple(Leakage(when, "VDD", power) for when, power in (
        ("!A & !ISO_N & !X", 9.0), ("!A & !ISO_N & X", 9.0), ("!A & ISO_N & !X", 0.2),
        ("A & !ISO_N & !X", 9.0), ("A & !ISO_N & X", 9.0), ("A & ISO_N & X", 0.4)))
    arcs = (Arc("X", "A", {}), Arc("X", "ISO_N", {}, "rising_edge"))
    return CellView("iso_latch_x1", 907.2, {}, pins, arcs, energies, leakages)


def test_latch_toggles_its_transparent_arc_only():
    assert crosscheck.toggled_arcs(LATCH) == [characterise.Arc("X", "A", "positive_unate", (("ISO_N", 1),))]


def test_transparent_energy_takes_the_open_states_only():
    # 0.05 pJ of edges, the mean of 0.2 and 0.4 nW for 40 ns, 30 fF at 1.2 V squared
    probe = latch_view()
    energy = crosscheck.cycle_energy(probe, probe.arcs[0], "VDD", TYP, probe.leakages, 0.03, ENTRY, (("ISO_N", 1),))
    assert energy == pytest.approx(0.05 + 0.3 * 40e-6 + 0.03 * 1.2 ** 2)


def test_toggle_deck_holds_the_latch_open():
    arc = crosscheck.toggled_arcs(LATCH)[0]
    lines, names = crosscheck.toggle_deck(LATCH, TYP, "netlist.spice", ["A", "ISO_N", "X", "VDD", "IOVDD", "VSS"],
                                          0.1, 0.03, arc)
    assert "vside_ISO_N ISO_N 0 1.2" in lines
    assert any(line.startswith("vinput A 0 pwl(") for line in lines)
    assert "cycle_VDD" in names


def test_latch_energy_is_compared_for_the_transparent_arc(monkeypatch):
    probe = latch_view()
    simulated = []

    def simulate(descriptor, corner, netlist, transition, load, arc, work, period, edge):
        simulated.append(arc.label)
        return {"VDD": 0.0945}, {"rise": 0.1, "fall": 0.1}

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    rise = Table((0.02, 0.1), (0.01, 0.03), ((0.0, 0.0), (0.0, 0.0)), "probe")
    probe = CellView(probe.name, probe.area_um2, {}, probe.pins,
                           (Arc("X", "A", {kind: rise for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                                           "fall_transition")}), probe.arcs[1]),
                           (Energy("X", "A", "VDD", table(0.02), table(0.03)),), probe.leakages)
    library = Library("probe", Path("probe.lib"), {}, {}, {"iso_latch_x1": probe})
    found = crosscheck.energy_comparisons("iso_latch_x1", {"typ": library}, [TYP], "netlist.spice",
                                          entry=Entry(0, 1), descriptor=LATCH)
    assert simulated == ["A to X"]
    assert [(item.figure, item.held) for item in found] == [("iso_latch_x1 A to X energy per cycle from VDD, pJ", True)]
    assert found[0].library == pytest.approx(0.05 + 0.3 * 40e-6 + 0.03 * 1.2 ** 2)


# toggling period and load

def timing_tables(delay, transition, fall=None):
    fall = fall or (delay, transition)
    grid = (0.1,), (0.03,)
    return {"cell_rise": Table(*grid, ((delay,),), "probe"),
            "cell_fall": Table(*grid, ((fall[0],),), "probe"),
            "rise_transition": Table(*grid, ((transition,),), "probe"),
            "fall_transition": Table(*grid, ((fall[1],),), "probe")}


def test_fast_edges_keep_the_least_period():
    assert crosscheck.toggle_period_ns(Arc("X", "A", timing_tables(1.0, 2.0)), Entry(0, 0)) == 40.0


@pytest.mark.parametrize("order", [1, -1])
def test_period_holds_the_slower_delay_and_transition(order):
    # 10 ns of delay and four edges of 20 ns, twice
    slow, fast = ((10.0, 20.0), (2.0, 5.0))[::order]
    tables = timing_tables(*slow, fall=fast)
    assert crosscheck.toggle_period_ns(Arc("X", "A", tables), Entry(0, 0)) == pytest.approx(180.0)


def test_cycle_energy_counts_leakage_over_its_own_period():
    energy = crosscheck.cycle_energy(view(), view().arcs[0], "IOVDD", TYP, view().leakages, 0.03, ENTRY,
                                     period_ns=180.0)
    assert energy == pytest.approx(0.3 + 0.6 + 2.0 * 180e-6 + 0.03 * 3.3 ** 2)


OWN = cells.Cell("lsup_x1", "level_shifter", cells.cell("lsup_x1").pins, shifter="LH", loads_pf=(0.01, 0.03))


def test_energy_of_a_cell_with_loads_of_its_own_runs_at_its_largest_load(monkeypatch):
    runs = []

    def simulate(descriptor, corner, netlist, transition, load, arc, work, period, edge):
        runs.append((transition, load, period))
        return {"IOVDD": 1.0}, {"rise": 0.1, "fall": 0.1}

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    grid = (0.02, 0.1), (0.01, 0.03)
    tables = {kind: Table(*grid, ((0.1, 0.2), (0.3, 30.0)), "probe")
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    probe = CellView("lsup_x1", 907.2, {}, view().pins, (Arc("X", "A", tables),),
                           (Energy("X", "A", "IOVDD", tables["cell_rise"], tables["cell_rise"]),),
                           view().leakages)
    library = Library("probe", Path("probe.lib"), {}, {}, {"lsup_x1": probe})
    crosscheck.energy_comparisons("lsup_x1", {"typ": library}, [TYP], "netlist.spice", descriptor=OWN)
    crosscheck.energy_comparisons("lsup_x1", {"typ": library}, [TYP], "netlist.spice", entry=Entry(1, 0),
                                  descriptor=cells.cell("lsup_x1"))

    # 30 ns of delay and 30 ns of transition at 0.1 ns and 0.03 pF give 2 * (30 + 4 * 30) ns
    assert runs == [(0.1, 0.03, pytest.approx(300.0)), (0.1, 0.01, 40.0)]


# table interpolation

GRID = Table((0.1, 0.3, 1.0), (1.0, 3.0, 10.0), ((1.0, 2.0, 5.0), (2.0, 4.0, 9.0), (3.0, 6.0, 13.0)), "probe")


def test_interpolation_is_linear_in_load_on_a_row_of_the_grid():
    assert crosscheck.interpolated(GRID, 0.3, 2.0) == pytest.approx(3.0)
    assert crosscheck.interpolated(GRID, 0.3, 6.5) == pytest.approx(6.5)
    assert crosscheck.interpolated(GRID, 0.3, 10.0) == pytest.approx(9.0)


def test_interpolation_between_rows_and_columns_is_bilinear():
    # 2.0 at (0.1, 1.0), 4.0 at (0.3, 1.0), 3.0 at (0.1, 2.0) and 6.0 at (0.3, 2.0) around (0.2, 2.0) ... halfway
    assert crosscheck.interpolated(GRID, 0.2, 2.0) == pytest.approx((1.5 + 3.0) / 2)
    assert crosscheck.interpolated(GRID, 0.65, 3.0) == pytest.approx(5.0)


@pytest.mark.parametrize("transition, load", [(0.3, 0.5), (0.3, 10.5), (0.05, 2.0), (1.5, 2.0)])
def test_interpolation_outside_the_grid_fails(transition, load):
    with pytest.raises(CrosscheckError, match="lies outside"):
        crosscheck.interpolated(GRID, transition, load)


# transitions at max_capacitance

SLOW = Corner("slow", "ss", 1.08, 3.0, 125.0)
FAST = Corner("fast", "ff", 1.32, 3.6, -40.0)


# the slow case states 0.05 pF on a grid of 0.03 and 0.08 pF and a limit of 2 ns
def limit_library(rows, path=CASES / "crosscheck_limits.lib", loads=(0.03, 0.08), name="lsup_x1"):
    grid = (0.1, 2.0), loads
    tables = {"cell_rise": Table(*grid, ((0.5, 0.6), (1.0, 1.1)), "probe"),
              "cell_fall": Table(*grid, ((0.5, 0.6), (1.0, 1.1)), "probe"),
              "rise_transition": Table(*grid, rows, "probe"),
              "fall_transition": Table(*grid, ((0.4, 0.9), (0.4, 0.9)), "probe")}
    probe = CellView(name, 907.2, {}, view().pins, (Arc("X", "A", tables),), (), view().leakages)
    return Library("probe", path, {}, {}, {name: probe})


def stub_simulation(monkeypatch, rise, fall, edges=None):
    runs = []
    edges = [] if edges is None else edges

    def simulate(descriptor, corner, netlist, transition, load, arc, work, period, edge):
        runs.append((corner.name, transition, load))
        edges.append(edge)
        return {}, {"rise": rise, "fall": fall}

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_transition_is_simulated_where_it_binds(monkeypatch, order):
    # 1.6 to 2.6 ns crosses 2 ns at 0.05 pF, 0.5 to 1.0 ns stays below
    rows = ((0.5, 1.0), (1.6, 2.6))[::order]
    runs = stub_simulation(monkeypatch, 2.0, 0.6)
    found = crosscheck.load_comparisons("lsup_x1", {"slow": limit_library(rows)}, [SLOW], "netlist.spice")
    binding = (0.1, 2.0)[::order][1]
    assert runs == [("slow", binding, pytest.approx(0.05))]

    assert [(item.figure, item.library, item.held) for item in found] == [
        (f"lsup_x1 A to X rise transition at {binding:g} ns and max_capacitance, ns", pytest.approx(2.0), True),
        (f"lsup_x1 A to X fall transition at {binding:g} ns and max_capacitance, ns", pytest.approx(0.6), True)]


def test_toggle_steps_at_a_share_of_the_faster_edge_of_the_tables(monkeypatch):
    # at 2 ns and 0.05 pF the rise takes 2.0 ns and the fall 0.6 ns
    edges = []
    stub_simulation(monkeypatch, 2.0, 0.6, edges)
    crosscheck.load_comparisons("lsup_x1", {"slow": limit_library(((0.5, 1.0), (1.6, 2.6)))}, [SLOW], "netlist.spice")
    assert edges == [pytest.approx(0.6)]
    assert crosscheck.toggle_step_ns(0.05, 0.6) == pytest.approx(0.6 / characterise.EDGE_STEPS)
    assert crosscheck.toggle_step_ns(0.05, 0.06) == characterise.STEP_NS
    assert crosscheck.toggle_step_ns(30.0, 0.6) == pytest.approx(characterise.load_step_ns(30.0))


def test_table_past_the_limit_at_max_capacitance_fails(monkeypatch):
    stub_simulation(monkeypatch, 2.0, 0.6)
    with pytest.raises(CrosscheckError, match="2.04 ns at max_capacitance 0.05 pF is past the limit of 2 ns"):
        crosscheck.load_comparisons("lsup_x1", {"slow": limit_library(((0.5, 1.0), (1.64, 2.64)))}, [SLOW],
                                    "netlist.spice")


def test_simulated_transition_just_past_the_bound_misses(monkeypatch):
    stub_simulation(monkeypatch, 2.0 / 1.0501, 0.6 / 0.9499)
    found = crosscheck.load_comparisons("lsup_x1", {"slow": limit_library(((0.5, 1.0), (1.6, 2.6)))}, [SLOW],
                                        "netlist.spice")
    assert [item.held for item in found] == [False, False]


def test_max_capacitance_that_differs_between_corners_fails(monkeypatch):
    stub_simulation(monkeypatch, 2.0, 0.6)
    rows = ((0.5, 1.0), (1.6, 2.6))
    libraries = {"slow": limit_library(rows), "fast": limit_library(rows, CASES / "crosscheck_limits_fast.lib")}
    with pytest.raises(CrosscheckError, match="max_capacitance 0.06 pF differs from 0.05 pF at slow"):
        crosscheck.load_comparisons("lsup_x1", libraries, [SLOW, FAST], "netlist.spice")


def test_max_capacitance_past_the_grid_fails(monkeypatch):
    stub_simulation(monkeypatch, 2.0, 0.6)
    with pytest.raises(CrosscheckError, match="lies past the largest load of the tables, 0.04 pF"):
        crosscheck.load_comparisons("lsup_x1", {"slow": limit_library(((0.5, 1.0), (1.6, 2.6)), loads=(0.01, 0.04))},
                                    [SLOW], "netlist.spice")


def test_load_check_without_a_slow_library_fails():
    with pytest.raises(CrosscheckError, match="no slow Liberty"):
        crosscheck.load_comparisons("lsup_x1", {"typ": limit_library(((0.5, 1.0), (1.6, 2.6)))}, [TYP],
                                    "netlist.spice")


def test_pin_limit_comes_before_the_library_default():
    assert crosscheck.max_transition(CASES / "crosscheck_limits.lib", "lsup_x4", "X") == 20.0
    assert crosscheck.max_transition(CASES / "crosscheck_limits.lib", "lsup_x1", "X") == 2.0


# loads between grid points

BETWEEN = cells.Cell("lsup_x1", "level_shifter", cells.cell("lsup_x1").pins, shifter="LH", loads_pf=(1.0, 3.0))
RC = CASES / "characterise_rc.sp"


def between_library(delay=(1.0, 3.0), transition=(2.0, 6.0)):
    grid = characterise.INDEX_1_NS, BETWEEN.loads_pf
    rows = {"cell": tuple(delay for _ in grid[0]), "transition": tuple(transition for _ in grid[0])}
    tables = {"cell_rise": Table(*grid, rows["cell"], "probe"),
              "cell_fall": Table(*grid, rows["cell"], "probe"),
              "rise_transition": Table(*grid, rows["transition"], "probe"),
              "fall_transition": Table(*grid, rows["transition"], "probe")}
    probe = CellView("lsup_x1", 907.2, {}, view().pins, (Arc("X", "A", tables),), (), view().leakages)
    return {"typ": Library("probe", Path("probe.lib"), {}, {}, {"lsup_x1": probe})}


def between_output(delay, transition, end_rise=3.3, end_fall=0.0):
    lines = ["window_0 = 1e-08", "point = 0_0"]
    for edge in ("rise", "fall"):
        lines += [f"delay_{edge}_0_0 = {delay * 1e-9:.9e}", f"transition_{edge}_0_0 = {transition * 1e-9:.9e}",
                  f"charge_{edge}_IOVDD_0_0 = -1e-13", f"charge_{edge}_VDD_0_0 = -1e-15",
                  f"input_charge_{edge}_0_0 = 1e-15"]
    lines += [f"end_rise_0_0 = {end_rise}", f"end_fall_0_0 = {end_fall}", "step_0_0 = 5e-12"]
    return "\n".join(lines) + "\n"


def stub_run(monkeypatch, text, decks=None):
    def run_deck(deck, work):
        if decks is not None:
            decks.append(deck)
        return characterise.parse_output(text, deck.names, f"{deck.cell} {deck.label}"), 0.0

    monkeypatch.setattr(characterise, "run_deck", run_deck)


def test_between_points_run_at_the_middle_transition_and_each_midpoint(monkeypatch):
    decks = []
    stub_run(monkeypatch, between_output(2.0, 4.0), decks)
    found = crosscheck.between_comparisons("lsup_x1", between_library(), [TYP], RC, descriptor=BETWEEN)
    assert "alterparam ramp = 3.75e-10" in decks[0].text and "alterparam load = 2e-12" in decks[0].text
    assert [(item.figure, item.library, item.held) for item in found] == [
        ("lsup_x1 A to X cell_rise at 0.3 ns and 2 pF, ns", 2.0, True),
        ("lsup_x1 A to X rise_transition at 0.3 ns and 2 pF, ns", 4.0, True),
        ("lsup_x1 A to X cell_fall at 0.3 ns and 2 pF, ns", 2.0, True),
        ("lsup_x1 A to X fall_transition at 0.3 ns and 2 pF, ns", 4.0, True)]


@pytest.mark.parametrize("share, held", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_table_off_the_simulation_between_points(monkeypatch, share, held):
    # the table reads 2 ns of delay at 2 pF
    stub_run(monkeypatch, between_output(2.0 / share, 4.0))
    found = crosscheck.between_comparisons("lsup_x1", between_library(), [TYP], RC, descriptor=BETWEEN)
    assert [item.held for item in found if "cell_" in item.figure] == [held, held]
    assert all(item.held for item in found if "transition" in item.figure)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("delay_fall_0_0", "delay_fail_0_0"), "no delay_fall_0_0"),
    (lambda text: text.replace("transition_rise_0_0 = 4", "transition_rise_0_0 = 4.O"), "not a number"),
    (lambda text: text.replace("window_0 = 1e-08", "Error: measure m_window failed"), "ngspice says"),
    (lambda text: text.replace("end_fall_0_0 = 0.0", "end_fall_0_0 = 0.5"), "has not settled"),
])
def test_missing_or_garbled_simulation_between_points_fails(monkeypatch, change, message):
    stub_run(monkeypatch, change(between_output(2.0, 4.0)))
    with pytest.raises(characterise.CharacteriseError, match=message):
        crosscheck.between_comparisons("lsup_x1", between_library(), [TYP], RC, descriptor=BETWEEN)


def test_cell_on_the_library_grid_has_no_points_between():
    assert crosscheck.between_comparisons("lsup_x1", {}, [TYP], RC, descriptor=cells.cell("lsup_x1")) == []


def test_rc_stub_between_points(tmp_path):
    # the stub switches through 40 kohm up and 20 kohm down, so that a linear table holds between its points
    # and one that bows by 15 % at its middle load is 6 to 10 % off at the midpoints
    loads = (0.01, 0.02, 0.03)
    own = cells.Cell("lsup_x1", "level_shifter", cells.cell("lsup_x1").pins, shifter="LH", loads_pf=loads)
    grid = characterise.INDEX_1_NS, loads

    def library(bow):
        def rows(resistance, share):
            return tuple(tuple(share * resistance * load * 1e-3 * (bow if column == 1 else 1.0)
                               for column, load in enumerate(loads)) for _ in grid[0])
        tables = {"cell_rise": Table(*grid, rows(40e3, 0.6931), "probe"),
                  "cell_fall": Table(*grid, rows(20e3, 0.6931), "probe"),
                  "rise_transition": Table(*grid, rows(40e3, 2.1972), "probe"),
                  "fall_transition": Table(*grid, rows(20e3, 2.1972), "probe")}
        probe = CellView("lsup_x1", 907.2, {}, view().pins, (Arc("X", "A", tables),), (),
                               view().leakages)
        return {"typ": Library("probe", Path("probe.lib"), {}, {}, {"lsup_x1": probe})}

    found = crosscheck.between_comparisons("lsup_x1", library(1.0), [TYP], RC, tmp_path / "straight", own)
    assert len(found) == 8 and all(item.held for item in found)
    found = crosscheck.between_comparisons("lsup_x1", library(1.15), [TYP], RC, tmp_path / "bowed", own)
    assert len(found) == 8 and not any(item.held for item in found)


def test_no_workers_fails(capsys):
    assert crosscheck.main(["lsup_x1", "--jobs", "0"]) == 2
    assert "not a positive count" in capsys.readouterr().err
