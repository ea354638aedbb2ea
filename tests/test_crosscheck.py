from pathlib import Path

import pytest

from kite_shift import cells, characterise, crosscheck, views
from kite_shift.characterise import Corner
from kite_shift.crosscheck import Comparison, CrosscheckError

CASES = Path(__file__).parent / "cases"
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0)
ENTRY = views.Entry(0, 1)


def table(rise):
    return views.Table((0.1,), (0.01, 0.03), ((0.0, rise),), "probe")


def view(energies=None):
    energies = energies if energies is not None else (
        views.Energy("X", "A", "IOVDD", table(0.3), table(0.6)),
        views.Energy("X", "A", "VDD", table(0.01), table(0.02)),
    )
    pins = {"A": views.Pin("A", "input", "VDD", "", 0.02), "X": views.Pin("X", "output", "IOVDD", "A", 0.0)}
    leakages = (views.Leakage("!A", "IOVDD", 1.0), views.Leakage("A", "IOVDD", 3.0),
                views.Leakage("!A", "VDD", 0.5), views.Leakage("A", "VDD", 0.5))
    return views.CellView("probe", 907.2, {}, pins, (views.Arc("X", "A", {}),), energies, leakages)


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


# bounds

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


# max_capacitance

def test_max_capacitance_read_from_library():
    assert crosscheck.max_capacitance(CASES / "crosscheck_max_capacitance.lib", "lsup_x1", "X") == pytest.approx(0.2)


def test_max_capacitance_of_missing_pin_fails():
    with pytest.raises(CrosscheckError, match="no pin Y of lsup_x1"):
        crosscheck.max_capacitance(CASES / "crosscheck_max_capacitance.lib", "lsup_x1", "Y")


def test_garbled_library_fails():
    with pytest.raises(views.ViewsError):
        crosscheck.max_capacitance(CASES / "views_garbled.lib", "lsup_x1", "X")


def test_missing_libraries_fail(tmp_path, capsys):
    assert crosscheck.main(["lsup_x1", "--lib-dir", str(tmp_path)]) == 1
    assert "kite_shift.crosscheck" in capsys.readouterr().err


# two inputs

GATED = cells.cell("lsup_en_x1")


def gated_view(order=1):
    energies = (
        views.Energy("X", "A", "IOVDD", table(0.3), table(0.6)),
        views.Energy("X", "EN", "IOVDD", table(0.2), table(0.1)),
    )[::order]
    pins = {"A": views.Pin("A", "input", "VDD", "", 0.02), "EN": views.Pin("EN", "input", "IOVDD", "", 0.02),
            "X": views.Pin("X", "output", "IOVDD", "A & EN", 0.0)}
    leakages = (views.Leakage("!A & !EN", "IOVDD", 1.0), views.Leakage("!A & EN", "IOVDD", 5.0),
                views.Leakage("A & !EN", "IOVDD", 2.0), views.Leakage("A & EN", "IOVDD", 7.0))
    arcs = (views.Arc("X", "A", {}), views.Arc("X", "EN", {}))
    return views.CellView("probe", 907.2, {}, pins, arcs, energies, leakages)


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_energy_takes_the_arc_of_its_own_input(order):
    # A: 0.9 pJ of edges and 6 nW, the mean of the states with EN high; EN: 0.3 pJ and 4.5 nW with A high
    probe = gated_view(order)
    by_a = crosscheck.cycle_energy(probe, views.Arc("X", "A", {}), "IOVDD", TYP, probe.leakages, 0.0, ENTRY,
                                   (("EN", 1),))
    by_en = crosscheck.cycle_energy(probe, views.Arc("X", "EN", {}), "IOVDD", TYP, probe.leakages, 0.0, ENTRY,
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
        crosscheck.cycle_energy(probe, views.Arc("X", "A", {}), "IOVDD", TYP, probe.leakages[:1], 0.0, ENTRY,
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
    lone = views.CellView("probe", 907.2, {}, probe.pins, probe.arcs[:1], probe.energies, probe.leakages)
    with pytest.raises(CrosscheckError, match="no arc EN to X"):
        crosscheck.library_arc(lone, characterise.arcs_of(GATED)[1])


# iso_latch_x1

LATCH = cells.Cell("iso_latch_x1", "isolation", (
    cells.Pin("A", "input", "VDD"), cells.Pin("ISO_N", "input", "VDD"), cells.Pin("X", "output", "VDD", function="IQ")),
    about="latching isolation cell in the VDD domain", latch=cells.Latch("A", "ISO_N"))


def latch_view():
    energies = (views.Energy("X", "A", "VDD", table(0.02), table(0.03)),
                views.Energy("X", "ISO_N", "VDD", table(0.5), table(0.7)))
    pins = {"A": views.Pin("A", "input", "VDD", "", 0.002), "ISO_N": views.Pin("ISO_N", "input", "VDD", "", 0.003),
            "X": views.Pin("X", "output", "VDD", "IQ", 0.0)}
    leakages = tuple(views.Leakage(when, "VDD", power) for when, power in (
        ("!A & !ISO_N & !X", 9.0), ("!A & !ISO_N & X", 9.0), ("!A & ISO_N & !X", 0.2),
        ("A & !ISO_N & !X", 9.0), ("A & !ISO_N & X", 9.0), ("A & ISO_N & X", 0.4)))
    arcs = (views.Arc("X", "A", {}), views.Arc("X", "ISO_N", {}, "rising_edge"))
    return views.CellView("iso_latch_x1", 907.2, {}, pins, arcs, energies, leakages)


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

    def simulate(descriptor, corner, netlist, transition, load, arc, work):
        simulated.append(arc.label)
        return {"VDD": 0.0945}, {"rise": 0.1, "fall": 0.1}

    monkeypatch.setattr(crosscheck, "simulate", simulate)
    rise = views.Table((0.02, 0.1), (0.01, 0.03), ((0.0, 0.0), (0.0, 0.0)), "probe")
    probe = views.CellView(probe.name, probe.area_um2, {}, probe.pins,
                           (views.Arc("X", "A", {"cell_rise": rise}), probe.arcs[1]),
                           (views.Energy("X", "A", "VDD", table(0.02), table(0.03)),), probe.leakages)
    library = views.Library("probe", Path("probe.lib"), {}, {}, {"iso_latch_x1": probe})
    found = crosscheck.energy_comparisons("iso_latch_x1", {"typ": library}, [TYP], "netlist.spice",
                                          entry=views.Entry(0, 1), descriptor=LATCH)
    assert simulated == ["A to X"]
    assert [(item.figure, item.held) for item in found] == [("iso_latch_x1 A to X energy per cycle from VDD, pJ", True)]
    assert found[0].library == pytest.approx(0.05 + 0.3 * 40e-6 + 0.03 * 1.2 ** 2)
