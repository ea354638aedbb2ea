import pytest

from kite_shift import handcalc, sizing
from kite_shift import template as frame_template
from kite_shift.cards import Oxide
from kite_shift.cells import lsup_x1, up_shifter
from kite_shift.handcalc import Level1
from kite_shift.sizing import Size, SizingError, Supplies

OXIDES = {"sg13_hv_nmos": Oxide(cox=5e-3, overlap=0.0), "sg13_hv_pmos": Oxide(cox=5e-3, overlap=0.0)}
SUPPLIES = {name: Supplies(vdd=1.2, vddio=3.3) for name in ("typ", "fight_cold", "fight_hot")}
HV_NMOS = Level1(kp=60e-6, vt0=0.5, gamma=0.3, phi2=0.7, lam=0.0)
HV_PMOS = Level1(kp=30e-6, vt0=0.6, gamma=0.3, phi2=0.7, lam=0.0)
LV = Level1(kp=100e-6, vt0=0.4, gamma=0.3, phi2=0.7, lam=0.1)
TABLE = {name: {"sg13_lv_nmos": LV, "sg13_lv_pmos": LV, "sg13_hv_nmos": HV_NMOS, "sg13_hv_pmos": HV_PMOS}
         for name in SUPPLIES}
ROWS = {"core_nmos": {"max_finger": 0.8}, "core_pmos": {"max_finger": 0.68},
        "pad_nmos": {"max_finger": 1.0}, "pad_pmos": {"max_finger": 1.0}}


def sizes(pull_up=0.5, mnx=1.0):
    return {
        "MN1": Size("sg13_hv_nmos", 2.0, 0.45, 2),
        "MD1": Size("sg13_hv_pmos", pull_up, 0.45, 1),
        "MNX": Size("sg13_hv_nmos", mnx, 0.45, 1),
        "MPX": Size("sg13_hv_pmos", 2.0, 0.45, 2),
    }


def edges(devices, load_pf=0.03, table=TABLE):
    return up_shifter.core_edges(table, SUPPLIES, "typ", devices, load_pf, OXIDES)


def test_output_stage_by_hand():
    # The load term of the fall is C VDDIO/2 over MNX at a gate of IOVDD less
    # one PMOS threshold, 30 fF 1.65 V / (30 uA/V2 2.22 2.2 V^2) = 153.4 ps.
    light, heavy = edges(sizes(), 0.0)[0], edges(sizes(), 0.03)[0]
    assert heavy - light == pytest.approx(0.03e-12 * 1.65 / (30e-6 * (1.0 / 0.45) * 2.2 ** 2), rel=1e-9)


def test_rise_load_term_by_hand():
    light, heavy = edges(sizes(), 0.0)[1], edges(sizes(), 0.03)[1]
    assert heavy - light == pytest.approx(0.03e-12 * 1.65 / (15e-6 * (2.0 / 0.45) * 2.7 ** 2), rel=1e-9)


def test_wider_pull_up_charges_n1_sooner():
    assert edges(sizes(pull_up=1.0))[0] < edges(sizes(pull_up=0.5))[0]


def test_pull_down_that_loses_the_fight():
    strong = Level1(kp=3000e-6, vt0=0.6, gamma=0.3, phi2=0.7, lam=0.0)
    table = {"typ": dict(TABLE["typ"], sg13_hv_pmos=strong)}
    with pytest.raises(SizingError, match="does not overcome the diode"):
        edges(sizes(), table=table)


def test_missing_device_entry():
    table = {"typ": {key: value for key, value in TABLE["typ"].items() if key != "sg13_hv_pmos"}}
    with pytest.raises(KeyError):
        edges(sizes(), table=table)


def test_missing_corner():
    with pytest.raises(SizingError, match="no corner typ"):
        up_shifter.core_edges({}, SUPPLIES, "typ", sizes(), 0.03, OXIDES)


# choice of the core

def shares():
    return {(scale, fingers): up_shifter.fall_share(TABLE, SUPPLIES, ROWS, scale, fingers, OXIDES)
            for scale in up_shifter.LATCH_SCALES for fingers in range(1, up_shifter.OUTPUT_NMOS_MOST + 1)}


def choose(monkeypatch, share):
    monkeypatch.setattr(up_shifter, "RELEASE_ONE_FALL_NS", 1.0)
    monkeypatch.setattr(up_shifter, "KIT_FALL_NS", share)
    return up_shifter.choose_core(TABLE, SUPPLIES, ROWS, OXIDES)


def test_release_one_core_at_a_share_of_one(monkeypatch):
    assert choose(monkeypatch, 1.0) == (1, 1)


def test_share_just_inside_takes_that_core(monkeypatch):
    share = shares()[(2, 2)]
    assert choose(monkeypatch, share * 1.0001) == (2, 2)


def test_share_just_past_takes_a_larger_core(monkeypatch):
    found = shares()
    share = found[(2, 2)]
    chosen = choose(monkeypatch, share * 0.9999)
    assert chosen != (2, 2) and found[chosen] <= share * 0.9999


def test_narrower_latch_first_whatever_its_share(monkeypatch):
    found = shares()
    bound = max(found[(1, 3)], found[(2, 1)]) * 1.0001
    assert choose(monkeypatch, bound)[0] == 1


def test_fewer_fingers_first_though_more_cut_deeper(monkeypatch):
    found = shares()
    assert found[(1, 3)] < found[(1, 2)]
    assert choose(monkeypatch, found[(1, 2)] * 1.0001) == (1, 2)


def test_no_core_cuts_the_fall_enough(monkeypatch):
    with pytest.raises(SizingError, match="cuts the hand fall"):
        choose(monkeypatch, min(shares().values()) * 0.99)


def test_kit_sizes_keep_the_ratio_of_release_one():
    table = handcalc.load_table()
    supplies = sizing.load_supplies()
    rows = frame_template.load()["rows"]
    chosen = lsup_x1.size(table, supplies, rows)
    base = sizing.pull_down(table, supplies, rows)
    scale = chosen["MD1"].w_um / sizing.PULL_UP_WIDTH
    assert chosen["MN1"].w_um == pytest.approx(base.w_um * scale)
