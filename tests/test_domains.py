from pathlib import Path

import pytest

from kite_shift import domains
from kite_shift.domains import DomainError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CELLS = CASES / "domains_cells.lib"
PORTS = ROOT / "blocks" / "strip" / "ports.toml"


def check(netlist, libs=(CELLS,), ports=PORTS):
    return domains.check(CASES / netlist, list(libs), ports)


# nets

def test_legal_chain_passes():
    judged, mismatches = check("domains_legal.v")
    assert mismatches == []
    assert sorted(judged) == ["a_core", "x_pad"]


def test_up_shifter_output_on_core_input_fails():
    _, mismatches = check("domains_up_to_core.v")
    assert mismatches == ["net up_x: driven in IOVDD by up/X, reaches iso/A (VDD)"]


@pytest.mark.parametrize("netlist", ["domains_loads_wrong_last.v", "domains_loads_wrong_first.v"])
def test_one_wrong_load_among_several_is_named_alone(netlist):
    _, mismatches = check(netlist)
    assert mismatches == ["net up_x: driven in IOVDD by up/X, reaches iso/A (VDD)"]


def test_drivers_in_two_domains_are_listed_by_domain():
    _, mismatches = check("domains_two_drivers.v")
    assert mismatches == ["net x_pad joins IOVDD at port x_pad, up/X and VDD at down/X"]


def test_chain_through_both_shifters_passes():
    judged, mismatches = check("domains_chain.v")
    assert mismatches == []
    assert len(judged["up_x"]) == 2


def test_assignment_joins_nets():
    _, mismatches = check("domains_assign.v")
    assert mismatches == ["net x_pad: driven in IOVDD by up/X, reaches port y_core (VDD)"]


def test_output_port_takes_its_domain_from_the_table():
    _, mismatches = check("domains_port_in_core.v")
    assert mismatches == ["net x_core: driven in IOVDD by up/X, reaches port x_core (VDD)"]


def test_bus_bits_are_nets_of_their_own():
    judged, mismatches = check("domains_bus.v")
    assert mismatches == []
    assert sorted(judged) == ["a_core[0]", "a_core[1]", "x_pad[0]"]
    assert len(judged["x_pad[0]"]) == 3


def test_supply_nets_are_left_to_the_rails():
    judged, mismatches = check("domains_supplies.v")
    assert mismatches == []
    assert sorted(judged) == ["a_core", "x_pad"]


def test_strip_source_passes_with_committed_liberty():
    libraries = sorted((ROOT / "lib").glob("*.lib"))
    judged, mismatches = domains.check(ROOT / "blocks" / "strip" / "strip.v", libraries, PORTS)
    assert mismatches == []
    assert judged


# inputs that cannot be judged

def test_missing_liberty_fails():
    with pytest.raises(DomainError, match="no such Liberty"):
        check("domains_legal.v", libs=[CASES / "domains_none.lib"])


def test_no_liberty_fails():
    with pytest.raises(DomainError, match="no Liberty given"):
        check("domains_legal.v", libs=[])


def test_cell_without_liberty_fails():
    with pytest.raises(DomainError, match="no Liberty describes spare_x1"):
        check("domains_undescribed_cell.v", libs=[ROOT / "lib" / "kite_shift_typ_1p20V_3p30V_25C.lib"])


def test_pin_without_related_power_pin_fails():
    with pytest.raises(DomainError, match="lsdn_x1/A has no related_power_pin"):
        check("domains_chain.v", libs=[CASES / "domains_unrelated.lib"])


def test_garbled_liberty_fails():
    with pytest.raises(DomainError, match="file ends"):
        check("domains_legal.v", libs=[CASES / "domains_garbled.lib"])


@pytest.mark.parametrize("libs", [("domains_cells.lib", "domains_disagrees.lib"),
                                  ("domains_disagrees.lib", "domains_cells.lib")])
def test_libraries_that_disagree_fail(libs):
    with pytest.raises(DomainError, match="describe the pins of lsup_x1 differently"):
        check("domains_legal.v", libs=[CASES / name for name in libs])


def test_garbled_netlist_fails():
    with pytest.raises(DomainError, match=r"domains_garbled.v:7: '\.' where"):
        check("domains_garbled.v")


def test_missing_netlist_fails():
    with pytest.raises(DomainError, match="no such netlist"):
        check("domains_none.v")


def test_netlist_without_instance_fails():
    with pytest.raises(DomainError, match="holds no instance"):
        check("domains_empty.v")


def test_constant_on_a_pin_fails():
    with pytest.raises(DomainError, match="constant 1'b0 has no domain"):
        check("domains_constant.v")


def test_signal_pin_on_a_supply_fails():
    with pytest.raises(DomainError, match="net VDD joins a supply pin to up/A"):
        check("domains_supply_tie.v")


def test_port_missing_from_the_table_fails():
    with pytest.raises(DomainError, match="port x_out matches no row"):
        check("domains_unknown_port.v")


def test_port_without_a_table_fails():
    with pytest.raises(DomainError, match="port a_core matches no row"):
        check("domains_legal.v", ports=None)


def test_port_in_two_domains_of_the_table_fails():
    with pytest.raises(DomainError, match="port a_core matches rows of the port domain table in IOVDD and VDD"):
        check("domains_legal.v", ports=CASES / "domains_ports_overlap.toml")


def test_garbled_port_table_fails():
    with pytest.raises(DomainError, match="not TOML"):
        check("domains_legal.v", ports=CASES / "domains_ports_garbled.toml")


# command

def test_command_passes_legal_netlist(capsys):
    code = domains.main([str(CASES / "domains_legal.v"), "--lib", str(CELLS), "--ports", str(PORTS)])
    assert code == 0
    assert capsys.readouterr().out.splitlines()[-1] == "domains: PASS, 2 nets with 4 ends, each net in one domain"


def test_command_fails_on_mismatch(capsys):
    code = domains.main([str(CASES / "domains_up_to_core.v"), "--lib", str(CELLS), "--ports", str(PORTS)])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1] == "domains: FAIL, 1 of 3 nets join two domains"


def test_command_fails_when_it_cannot_run(capsys):
    code = domains.main([str(CASES / "domains_garbled.v"), "--lib", str(CELLS), "--ports", str(PORTS)])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1] == "domains: FAIL, the check could not run"
