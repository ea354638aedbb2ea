import math
import shutil
from pathlib import Path

import pytest

from kite_shift import netlist, samples, study
from kite_shift.corners import Corner
from kite_shift.energy import Split
from kite_shift.samples import Sample
from kite_shift.study import Result, StudyError

CORE = Path(__file__).parent / "cases" / "energy_core.spice"
FIGHT = Corner("fight_cold", "sf", 1.08, 3.6, -40.0)


def result(name="b", energy_fj=840.0, rise=0.39, fall=0.62, vmin=0.64, margins=(0.64, 0.65, 0.66), failed=0):
    design = study.Design(name, name, Path("probe.spice"), "probe", ("A", "X", "VDD", "IOVDD", "VSS"), "A", "X",
                          "VSS", {"input": ("VDD", "VDD"), "latch": ("IOVDD", "IOVDD")})
    split = Split({("latch", "rise"): energy_fj / 2, ("latch", "fall"): energy_fj / 2},
                  {("latch", "rise"): 1.0, ("latch", "fall"): 2.0, ("input", "rise"): 5.0, ("input", "fall"): 5.0})
    found = [Sample(index, index, {"vmin_v": value}) for index, value in enumerate(margins)]
    found += [Sample(len(found) + index, 0, failure="stalled") for index in range(failed)]
    return Result(design, split, {"rise_ns": rise, "fall_ns": fall}, {"rising_ns": 1.8, "falling_ns": 0.9},
                  {"fight_cold": vmin, "fight_hot": vmin - 0.1}, tuple(found))


KIT = result("kit", 854.0, 0.61, 0.69, 0.99, (0.98, 0.99, 1.0))


def extracted(tmp_path):
    shutil.copy(CORE, tmp_path / f"{study.CORE_CELL}.spice")
    text = (tmp_path / f"{study.CORE_CELL}.spice").read_text().replace("core", study.CORE_CELL)
    (tmp_path / f"{study.CORE_CELL}.spice").write_text(text)
    return tmp_path


# the aim

def test_option_within_every_bound_meets_the_aim():
    assert study.verdict(result(), KIT).met


@pytest.mark.parametrize("changes, part", [
    ({"energy_fj": 854.001}, "energy"), ({"rise": 0.611}, "delay"), ({"fall": 0.691}, "delay"),
    ({"vmin": 0.6901}, "fight"), ({"margins": (0.69, 0.70, 0.71)}, "fight")])
def test_aim_just_past_each_bound(changes, part):
    found = study.verdict(result(**changes), KIT)
    assert not getattr(found, part)


def test_aim_at_each_bound():
    found = study.verdict(result(energy_fj=854.0, rise=0.61, fall=0.69, vmin=0.69), KIT)
    assert found.met


def test_failed_sample_leaves_no_margin():
    found = result(failed=1)
    assert found.spread is None and math.isinf(found.margin_v)
    assert not study.verdict(found, KIT).fight


def test_best_puts_the_fight_before_the_delay_and_energy():
    fights = result("fights", energy_fj=900.0, fall=0.75)
    fast = result("fast", energy_fj=800.0, vmin=0.70)
    for order in ((fights, fast), (fast, fights)):
        assert study.best(list(order), KIT).design.name == "fights"


def test_best_puts_the_delay_before_the_energy():
    quick = result("quick", energy_fj=900.0)
    frugal = result("frugal", energy_fj=800.0, fall=0.70)
    for order in ((quick, frugal), (frugal, quick)):
        assert study.best(list(order), KIT).design.name == "quick"


def test_best_of_equals_draws_the_least_energy():
    for order in ((result("more", energy_fj=850.0), result("less", energy_fj=840.0)),
                  (result("less", energy_fj=840.0), result("more", energy_fj=850.0))):
        assert study.best(list(order), KIT).design.name == "less"


def test_best_of_nothing_fails():
    with pytest.raises(StudyError, match="no option"):
        study.best([], KIT)


def test_tail_counts_the_iovdd_branches_only():
    assert result().tail_na("fall") == 2.0


# options on a core with lsup_x1's nets and fingers

@pytest.mark.parametrize("option", study.OPTIONS, ids=lambda option: option.name)
def test_every_option_applies_to_the_core(tmp_path, option):
    design = study.core_design(option, extracted(tmp_path), tmp_path / "work")
    assert "IOVDD_OUT" in design.ports
    assert ("delay" in design.branches) == (option.name in ("b", "c", "d"))


def test_delayed_boost_narrows_the_latch_and_adds_two_boosts(tmp_path):
    option = next(option for option in study.OPTIONS if option.name == "b")
    design = study.core_design(option, extracted(tmp_path), tmp_path / "work")
    core = netlist.read(design.netlist, design.cell)
    assert len(core.where("sg13_hv_pmos", "n2", ("IOVDD", "p1"))) == 1
    assert len(core.where("sg13_hv_nmos", "n1", ("X", "VSS"))) == 1
    assert [device.gate for device in core.where("sg13_hv_pmos", "xd1", ("bn1", "n1"))] == ["xd1"]
    assert {netlist.width_um(device) for device in core.where("sg13_hv_pmos", "n1", ("IOVDD_OUT", "X"))} == {0.6}


def test_keeping_more_fingers_than_drawn_fails(tmp_path):
    core = netlist.read(extracted(tmp_path) / f"{study.CORE_CELL}.spice", study.CORE_CELL)
    with pytest.raises(StudyError, match="MPX has 2 fingers, so 3"):
        study.keep(core, "MPX", 3)


def test_kit_cell_without_its_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="signoff extract"):
        study.kit_design(tmp_path, tmp_path / "work")


# decks

def test_sample_deck_holds_the_seed_and_the_mismatch_sections(tmp_path):
    design = study.core_design(study.OPTIONS[0], extracted(tmp_path), tmp_path / "work")
    text, names = study.fight_deck(design, FIGHT, "/opt/pdk", mismatch=True)
    assert samples.deck_for(text, 91005).count(".option seed=91005") == 1
    assert text.count("mos_sf_mismatch") == 2
    assert names == ["vmin_v"]


def test_nominal_deck_has_no_seed(tmp_path):
    design = study.core_design(study.OPTIONS[0], extracted(tmp_path), tmp_path / "work")
    text, _ = study.fight_deck(design, FIGHT, "/opt/pdk")
    assert ".option seed" not in text and text.count("mos_sf\n") == 2


def test_instance_wires_every_branch_port_to_its_rail(tmp_path):
    design = study.core_design(study.OPTIONS[2], extracted(tmp_path), tmp_path / "work")
    assert study.instance(design) == f"xdut data output vdd iovdd 0 iovdd iovdd {design.cell}"
