from pathlib import Path

import pytest

from kite_shift import netlist
from kite_shift.netlist import NetlistError

CORE = Path(__file__).parent / "cases" / "energy_core.spice"


def core():
    return netlist.read(CORE, "core")


def test_devices_and_wiring_read():
    found = core()
    assert found.ports == ["A", "X", "VDD", "IOVDD", "VSS"]
    assert len(found.devices) == 31
    assert sum(line.startswith("Cw") for line in found.others) == 8


def test_device_found_by_gate_and_channel_in_any_case_and_order():
    assert len(core().where("sg13_hv_nmos", "N1", ("vss", "x"))) == 3


def test_device_that_is_not_there_fails():
    with pytest.raises(NetlistError, match="no sg13_hv_pmos with gate n2 between"):
        core().where("sg13_hv_pmos", "n2", ("IOVDD", "p2"))


def test_text_reads_back_the_same():
    found = core()
    again = netlist.parse(found.text(), "core")
    assert [device.line() for device in again.devices] == [device.line() for device in found.devices]
    assert again.others == found.others


def test_split_supply_moves_channel_ends_and_leaves_the_body():
    found = core()
    output = found.where("sg13_hv_pmos", "n1", ("IOVDD", "X"))
    found.split_supply(output, "IOVDD", "IOVDD_OUT")
    moved = found.where("sg13_hv_pmos", "n1", ("IOVDD_OUT", "X"))
    assert len(moved) == 2 and all(device.body == "IOVDD" for device in moved)
    assert found.ports[-1] == "IOVDD_OUT"


def test_split_onto_a_net_that_exists_fails():
    found = core()
    with pytest.raises(NetlistError, match="exists already"):
        found.split_supply(found.where("sg13_hv_pmos", "n1", ("IOVDD", "X")), "IOVDD", "p1")


def test_split_of_a_device_off_the_supply_fails():
    found = core()
    with pytest.raises(NetlistError, match="no channel end on IOVDD"):
        found.split_supply(found.where("sg13_hv_nmos", "n1", ("X", "VSS")), "IOVDD", "IOVDD_OUT")


def test_narrower_finger_keeps_the_diffusion_length():
    found = core()
    fingers = found.where("sg13_hv_pmos", "n1", ("IOVDD", "X"))
    found.set_width(fingers, 0.6)
    narrowed = found.where("sg13_hv_pmos", "n1", ("IOVDD", "X"))[0]
    assert netlist.width_um(narrowed) == 0.6
    assert netlist.metres(narrowed.param("ad"), "p", "probe") == pytest.approx(0.19 * 0.6)
    assert netlist.metres(narrowed.param("pd"), "u", "probe") == pytest.approx(0.6 + 2 * 0.19)


def test_removed_device_that_is_not_there_fails():
    found = core()
    device = found.devices[0]
    found.remove([device])
    with pytest.raises(NetlistError, match="no device X0"):
        found.remove([device])


def test_added_device_of_a_taken_name_fails():
    with pytest.raises(NetlistError, match="exists already"):
        core().add(netlist.lone("x3", "n1", "A", "VSS", "VSS", "sg13_hv_nmos", 1.0, 0.45))


def test_lone_device_of_no_width_fails():
    with pytest.raises(NetlistError, match="must be positive"):
        netlist.lone("XB", "n1", "n2", "IOVDD", "IOVDD", "sg13_hv_pmos", 0.0, 0.45)


def test_continuation_line_fails():
    with pytest.raises(NetlistError, match="continuation"):
        netlist.parse(".subckt core A\nX0 n1 A VSS VSS sg13_hv_nmos w=1u\n+ l=0.45u\n.ends\n", "core")


def test_subcircuit_without_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.parse(".subckt core A\nX0 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u\n", "core")


def test_instance_of_another_subcircuit_fails():
    with pytest.raises(NetlistError, match="not a device of the kit"):
        netlist.parse(".subckt core A\nX0 n1 A VSS VSS inner w=1u\n.ends\n", "core")


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="not key=value"):
        netlist.parse(".subckt core A\nX0 n1 A VSS VSS sg13_hv_nmos w=1u 0.45u\n.ends\n", "core")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .subckt other"):
        netlist.read(CORE, "other")
