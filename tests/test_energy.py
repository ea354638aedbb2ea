import math
from dataclasses import replace
from pathlib import Path

import pytest

from kite_shift import energy, handcalc, netlist
from kite_shift.cards import Oxide
from kite_shift.corners import Corner
from kite_shift.energy import Bench, EnergyError, Entry, Junction, Split, Supplies

CASES = Path(__file__).parent / "cases"
CORE = CASES / "energy_core.spice"
TYPICAL = Supplies(1.2, 3.3)
TYP = Corner("typ", "tt", 1.2, 3.3, 25.0)
NONE = Junction((0.0, 0.7, 0.3), (0.0, 0.7, 0.3), (0.0, 0.7, 0.3))


def core():
    return netlist.read(CORE, "core")


def table():
    return handcalc.load_table()


def oxides(cox=0.0, overlap=0.0):
    return {model: Oxide(cox, overlap) for model in netlist.MODELS}


def junctions(junction=NONE):
    return {model: junction for model in netlist.MODELS}


def analyse(subckt=None, levels=None, supplies=TYPICAL, gates=None, junction=None, load_f=0.02e-12):
    return energy.Core(subckt or core(), levels or table(), "typ", supplies, gates or oxides(4.7e-3, 3e-10),
                       junction or junctions(), load_f)


# contention window

def test_window_and_charge_of_constant_currents():
    # 10 fF carried over 2 V by 20 uA takes 1 ns, while 10 uA passes 10 fC
    window, charge = energy.integrate(10e-15, 0.0, 2.0, lambda level: 10e-6, lambda level: 20e-6)
    assert window == pytest.approx(1e-9)
    assert charge == pytest.approx(10e-15)


def test_window_of_a_node_that_nothing_drives_fails():
    with pytest.raises(EnergyError, match="nothing drives"):
        energy.integrate(10e-15, 0.0, 2.0, lambda level: 1e-6, lambda level: 20e-6 if level < 1.5 else 0.0)


def test_window_of_no_capacitance_fails():
    with pytest.raises(EnergyError, match="node capacitance"):
        energy.integrate(0.0, 0.0, 2.0, lambda level: 1e-6, lambda level: 1e-6)


def test_window_of_no_steps_fails():
    with pytest.raises(EnergyError, match="0 steps"):
        energy.integrate(1e-15, 0.0, 2.0, lambda level: 1e-6, lambda level: 1e-6, steps=0)


# node charges

def test_wiring_to_a_rail_and_to_the_opposite_node():
    # with no gate or junction capacitance, N2 draws 1 fF over its swing and the 2.7 fF to N1 over both swings
    found = analyse(gates=oxides())
    top = 3.3 - table()["typ"]["sg13_hv_pmos"].vt0
    assert found.node_charge("n2") == pytest.approx(1e-15 * top + 2.7e-15 * 2 * top)


def test_gate_counts_where_its_channel_is_inverted():
    # MN2's channel forms over the part of A_N's swing above its threshold, and no wiring or overlap is left
    subckt = core()
    subckt.others = []
    found = analyse(subckt, gates=oxides(cox=1e-3))
    levels = table()["typ"]
    mn2 = 6 * 1e-6 * 0.45e-6 * (1.2 - levels["sg13_hv_nmos"].vt0)
    mp0 = 4 * 0.55e-6 * 0.13e-6 * 0.0
    mn0_drain = 0.0
    assert found.node_charge("a_n") == pytest.approx(1e-3 * (mn2 + mp0 + mn0_drain))


def test_junction_charge_of_one_bottom_plate():
    # a constant 1 mF/m2 with no grading over 1 um2 and 3 V holds 3 fC
    flat = Junction((1e-3, 1.0, 0.0), (0.0, 1.0, 0.0), (0.0, 1.0, 0.0))
    assert flat.charge(1e-12, 0.0, 0.0, 3.0) == pytest.approx(3e-15)


def test_junction_forward_biased_past_its_built_in_voltage_fails():
    with pytest.raises(EnergyError, match="built-in"):
        Junction((1e-3, 0.7, 0.5), (0.0, 0.7, 0.5), (0.0, 0.7, 0.5)).charge(1e-12, 0.0, 0.0, -0.71)


def test_node_without_any_capacitance_fails():
    subckt = core()
    subckt.others = []
    with pytest.raises(EnergyError, match="node a_n has no capacitance"):
        analyse(subckt, gates=oxides()).node_charge("a_n")


def test_device_without_its_diffusion_area_fails():
    subckt = core()
    subckt.devices[0] = replace(subckt.devices[0], params=tuple(
        (key, value) for key, value in subckt.devices[0].params if key != "ad"))
    with pytest.raises(netlist.NetlistError, match="has no ad"):
        analyse(subckt).analyse()


def test_missing_gate_capacitance_fails():
    gates = oxides()
    del gates["sg13_hv_pmos"]
    with pytest.raises(EnergyError, match="gate capacitances has no sg13_hv_pmos"):
        analyse(gates=gates)


def test_missing_junction_capacitance_fails():
    found = junctions()
    del found["sg13_lv_nmos"]
    with pytest.raises(EnergyError, match="junction capacitances has no sg13_lv_nmos"):
        analyse(junction=found)


def test_missing_level1_entry_fails():
    levels = table()
    del levels["typ"]["sg13_hv_pmos"]
    with pytest.raises(EnergyError, match="level-1 table has no sg13_hv_pmos"):
        analyse(levels=levels)


def test_missing_level1_corner_fails():
    levels = table()
    del levels["typ"]
    with pytest.raises(EnergyError, match="no corner typ"):
        analyse(levels=levels)


def test_net_without_a_role_fails():
    subckt = core()
    subckt.others.append("Cw9 n1 spare 1e-15")
    with pytest.raises(EnergyError, match="nets spare have no role"):
        analyse(subckt)


def test_garbled_wiring_fails():
    subckt = core()
    subckt.others.append("Cw9 n1 VSS big")
    with pytest.raises(EnergyError, match="has the value 'big'"):
        analyse(subckt)


# bounds of the inputs

def test_iovdd_at_the_pmos_threshold_fails_and_just_above_runs():
    vtp = table()["typ"]["sg13_hv_pmos"].vt0
    with pytest.raises(EnergyError, match="does not exceed the PMOS threshold"):
        analyse(supplies=Supplies(1.2, vtp))
    assert analyse(supplies=Supplies(1.2, vtp + 1e-3)).top("n1") == pytest.approx(1e-3)


def test_vdd_at_zero_fails():
    with pytest.raises(EnergyError, match="supplies"):
        analyse(supplies=Supplies(0.0, 3.3))


def test_load_below_zero_fails_and_zero_runs():
    with pytest.raises(EnergyError, match="load"):
        analyse(load_f=-1e-18)
    assert analyse(load_f=0.0).node_charge("x") > 0


def test_weaker_pull_down_stops_higher_against_its_pull_up():
    # the diode passes nothing at the top of N1's swing, so even a weak MN1 pulls N1 part of the way
    levels = table()
    levels["typ"]["sg13_hv_nmos"] = replace(levels["typ"]["sg13_hv_nmos"], kp=1e-7)
    weak, strong = analyse(levels=levels), analyse()
    assert strong.fight_low() < weak.fight_low() < weak.top("n1")


def test_core_with_boosts_swings_to_the_rail():
    subckt = core()
    for node, opposite in (("n1", "n2"), ("n2", "n1")):
        subckt.add(netlist.lone(f"XB{node}A", f"b{node}", opposite, "IOVDD", "IOVDD", "sg13_hv_pmos", 1.0, 0.45))
        subckt.add(netlist.lone(f"XB{node}B", node, "X", f"b{node}", "IOVDD", "sg13_hv_pmos", 1.0, 0.45))
    plain, boosted = analyse().analyse(), analyse(subckt).analyse()
    assert analyse(subckt).top("n1") == 3.3
    assert boosted.window["fall"] < plain.window["fall"]
    assert boosted.contention["fall"] < plain.contention["fall"]


def test_output_branch_on_a_rising_a_holds_the_load():
    found = analyse().analyse()
    assert found.energy_fj["output", "rise"] > 0.02e-12 * 3.3 ** 2 * 1e15
    assert found.energy_fj["input", "rise"] == 0.0


# branch split of a simulation

STUB = """* branches drawing known charges, for the split test
.subckt stub A X VDD IOVDD IOVDD_OUT VSS
ra A VSS 1meg
rx X VSS 1meg
ilatch IOVDD VSS pwl(0 0 {rise}n 0 {rise_on}n 10u {rise_off}n 10u {rise_end}n 0)
ioutput IOVDD_OUT VSS pwl(0 0 {fall}n 0 {fall_on}n 20u {fall_off}n 20u {fall_end}n 0)
iinput VDD VSS dc 5n
.ends stub
"""


def stub(tmp_path):
    times = energy.edge_times()
    text = STUB.format(rise=times["rise"] + 1, rise_on=times["rise"] + 1.01, rise_off=times["rise"] + 2,
                       rise_end=times["rise"] + 2.01, fall=times["fall"] + 1, fall_on=times["fall"] + 1.01,
                       fall_off=times["fall"] + 2, fall_end=times["fall"] + 2.01)
    path = tmp_path / "stub.spice"
    path.write_text(text)
    return path


def stub_bench(path, order):
    branches = {"input": ("VDD", "VDD"), "latch": ("IOVDD", "IOVDD"), "output": ("IOVDD_OUT", "IOVDD")}
    return Bench(path, "stub", ("A", "X", "VDD", "IOVDD", "IOVDD_OUT", "VSS"), "A", "X", "VSS",
                 {name: branches[name] for name in order})


@pytest.mark.parametrize("order", [("input", "latch", "output"), ("output", "latch", "input")])
def test_split_finds_each_branch_on_its_own_edge(tmp_path, order):
    found = energy.simulate_split(stub_bench(stub(tmp_path), order), TYP, [], tmp_path / "run")

    # 10 uA for 1 ns at 3.3 V after the rise, 20 uA after the fall, and 5 nA on VDD throughout
    assert found.energy_fj["latch", "rise"] == pytest.approx(10e-6 * 1e-9 * 3.3 * 1e15, rel=0.02)
    assert found.energy_fj["output", "fall"] == pytest.approx(20e-6 * 1e-9 * 3.3 * 1e15, rel=0.02)
    assert abs(found.energy_fj["latch", "fall"]) < 0.01
    assert abs(found.energy_fj["output", "rise"]) < 0.01
    assert found.energy_fj["input", "rise"] == pytest.approx(5e-9 * 50e-9 * 1.2 * 1e15, rel=0.02)
    assert found.tail_na["input", "fall"] == pytest.approx(5.0, rel=0.01)


def test_split_of_a_deck_that_fails_fails(tmp_path):
    bench = replace(stub_bench(stub(tmp_path), ("input", "latch", "output")), cell="other")
    with pytest.raises(EnergyError, match="ngspice says"):
        energy.simulate_split(bench, TYP, [], tmp_path / "run")


def test_port_without_a_role_fails(tmp_path):
    bench = stub_bench(stub(tmp_path), ("input", "latch"))
    with pytest.raises(EnergyError, match="iovdd_out have no role"):
        energy.split_deck(bench, TYP, [])


def test_port_with_two_roles_fails(tmp_path):
    bench = replace(stub_bench(stub(tmp_path), ("input", "latch", "output")), output="A")
    with pytest.raises(EnergyError, match="two roles"):
        energy.split_deck(bench, TYP, [])


def test_branch_on_an_unknown_rail_fails(tmp_path):
    bench = stub_bench(stub(tmp_path), ("input", "latch", "output"))
    bench = replace(bench, branches=dict(bench.branches, output=("IOVDD_OUT", "nokit")))
    with pytest.raises(EnergyError, match="not on one of"):
        energy.split_deck(bench, TYP, [])


def test_core_split_moves_the_output_stage():
    subckt = core()
    branches = energy.split_branches(subckt)
    assert branches == {"input": ("VDD", "VDD"), "latch": ("IOVDD", "IOVDD"), "output": ("IOVDD_OUT", "IOVDD")}


# hand beside simulation

def hand_and_split(hand, simulated):
    keys = [(branch, edge) for branch in ("latch", "output") for edge in energy.EDGES]
    zero = {key: 0.0 for key in keys}
    found = energy.Hand({}, {"rise": 0.0, "fall": 0.0}, {"rise": 0.0, "fall": 0.0}, {"rise": 0.0, "fall": 0.0},
                        {**zero, **hand}, ("latch", "output"))
    return found, Split({**zero, **simulated}, zero)


@pytest.mark.parametrize("ratio, held", [(1.4, True), (1.401, False), (1 / 1.4, True), (1 / 1.401, False)])
def test_bound_either_side(ratio, held):
    entry = Entry("latch", "rise", 100.0 * ratio, 100.0)
    assert entry.held is held


def test_small_entries_are_not_judged():
    entry = Entry("output", "fall", 19.0, 2.0)
    assert not entry.judged and entry.held
    assert Entry("output", "fall", 20.0, 2.0).judged


def test_swapped_edge_is_caught_where_the_bound_alone_misses_it():
    hand, split = hand_and_split({("latch", "rise"): 250.0, ("latch", "fall"): 210.0},
                                 {("latch", "rise"): 206.0, ("latch", "fall"): 268.0})
    assert all(entry.held for entry in energy.compare(hand, split))
    assert energy.orders(hand, split) == {"latch": False}
    assert not energy.agrees(hand, split)


def test_edges_within_the_order_share_are_not_ordered():
    hand, split = hand_and_split({("latch", "rise"): 250.0, ("latch", "fall"): 210.0},
                                 {("latch", "rise"): 240.0, ("latch", "fall"): 250.0})
    assert "latch" not in energy.orders(hand, split)


def test_factor_of_two_is_caught():
    hand, split = hand_and_split({("latch", "rise"): 412.0, ("latch", "fall"): 268.0},
                                 {("latch", "rise"): 206.0, ("latch", "fall"): 268.0})
    assert not energy.agrees(hand, split)


def test_branches_that_differ_fail():
    hand, split = hand_and_split({}, {})
    split = Split({key: value for key, value in split.energy_fj.items() if key[0] == "latch"}, {})
    with pytest.raises(EnergyError, match="branches"):
        energy.compare(hand, split)


def test_report_names_an_entry_outside_the_bound():
    hand, split = hand_and_split({("latch", "rise"): 412.0, ("latch", "fall"): 268.0,
                                  ("output", "rise"): 270.0},
                                 {("latch", "rise"): 206.0, ("latch", "fall"): 268.0, ("output", "rise"): 274.0})
    lines = energy.report_lines(hand, split, "lsup_x1", "typ")
    assert "| latch | rising | 412.0 | 206.0 | 2.00 | no |" in lines
    assert any("lies outside the bound, at 2.00" in line for line in lines)
    assert math.isclose(hand.total_fj, 950.0)
