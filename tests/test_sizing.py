import math
from pathlib import Path

import pytest

from kite_shift import cells, handcalc, layout, sizing
from kite_shift.cells import (down_shifter, iso_hi_x1, iso_latch_x1, iso_lo_x1, lsdn_x1, lsdn_x4, lsup_en_x1,
                              lsup_x1, lsup_x4, up_shifter)
from kite_shift import template as frame_template
from kite_shift.handcalc import CutoffError, Level1
from kite_shift.sizing import Size, SizingError, Supplies

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

ROWS = {
    "core_nmos": {"max_finger": 0.8},
    "core_pmos": {"max_finger": 0.68},
    "pad_nmos": {"max_finger": 1.0},
    "pad_pmos": {"max_finger": 1.0},
}
SUPPLIES = {name: Supplies(vdd=1.2, vddio=3.3) for name in ("typ", "fight_cold", "fight_hot")}


def device(kp, vt0, lam):
    return Level1(kp=kp, vt0=vt0, gamma=0.3, phi2=0.7, lam=lam)


LV_NMOS = device(100e-6, 0.4, 0.1)
LV_PMOS = device(50e-6, 0.3, 0.1)
HV_NMOS = device(60e-6, 0.5, 0.25)
HV_PMOS = device(40e-6, 0.6, 0.05)


def corner(lv_nmos=LV_NMOS, lv_pmos=LV_PMOS, hv_nmos=HV_NMOS, hv_pmos=HV_PMOS):
    return {"sg13_lv_nmos": lv_nmos, "sg13_lv_pmos": lv_pmos, "sg13_hv_nmos": hv_nmos, "sg13_hv_pmos": hv_pmos}


TABLE = {name: corner() for name in SUPPLIES}


def fight_corner(strength):
    # With equal overdrives and no channel-length modulation, the fight ratio is
    # the pull-up K' over the pull-down K', and the pull-down width is half of it.
    nmos = device(60e-6, sizing.FIGHT_TARGET - sizing.DIODE_OVERDRIVE, 0.0)
    pmos = device(strength * 60e-6, 0.6, 0.0)
    return corner(hv_nmos=nmos, hv_pmos=pmos)


def schematic_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if not line.upper().startswith("M"):
            continue
        fields = line.split()
        assert len(fields) == 9, line
        name, model = fields[0], fields[5]
        values = dict(field.split("=") for field in fields[6:])
        assert values["w"].endswith("u") and values["l"].endswith("u"), line
        devices[name] = Size(model, float(values["w"][:-1]), float(values["l"][:-1]), int(values["ng"]))
    return devices


def committed_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("lsup_x1", ROOT / "sizing").items()}


# formulas

def test_pull_down_current():
    # 60 uA/V^2 / 2 * (0.7 - 0.5)^2 * (1 + 0.25 * 2.0) = 1.8 uA
    assert sizing.pull_down_current(HV_NMOS, 0.7, 2.0) == pytest.approx(1.8e-6)


def test_diode_current():
    # 40 uA/V^2 / 2 * 0.3^2 * (1 + 0.05 * (0.6 + 0.3)) = 1.881 uA
    assert sizing.diode_current(HV_PMOS, 0.3) == pytest.approx(1.881e-6)


def test_plain_current():
    # 40 uA/V^2 * ((3.3 - 0.6) * 0.6 - 0.6^2 / 2) * (1 + 0.05 * 0.6) = 59.328 uA
    assert sizing.plain_current(HV_PMOS, 3.3) == pytest.approx(59.328e-6)


def test_fight_ratio_with_diodes():
    # trip at 3.3 - 0.6 - 0.3 = 2.4 V, pull-down 30 uA/V^2 * 0.04 * 1.6 = 1.92 uA
    assert sizing.fight_ratio(TABLE, SUPPLIES, "fight_cold", "diode", vdd=0.7) == pytest.approx(1.881 / 1.92)


def test_fight_ratio_without_diodes():
    # trip at 3.3 - 0.6 = 2.7 V, pull-down 30 uA/V^2 * 0.04 * 1.675 = 2.01 uA
    assert sizing.fight_ratio(TABLE, SUPPLIES, "fight_cold", "plain", vdd=0.7) == pytest.approx(59.328 / 2.01)


def test_fight_vmin():
    # W/L of 4 against 1, drain at 2.4 V
    pull_down = Size("sg13_hv_nmos", 2.0, 0.5, 2)
    pull_up = Size("sg13_hv_pmos", 0.5, 0.5, 1)
    expected = 0.5 + math.sqrt(2 * 1.881e-6 / (60e-6 * 4 * 1.6))
    assert sizing.fight_vmin(TABLE, SUPPLIES, "fight_cold", pull_down, pull_up) == pytest.approx(expected)


def test_fight_vmin_at_the_exact_ratio_is_the_target():
    # 0.5 + sqrt(2 * 1.881 uA / (60 uA/V^2 * 0.9796875 * 1.6)) = 0.5 + sqrt(0.04) = 0.7 V
    pull_down = Size("sg13_hv_nmos", 0.9796875, 1.0, 1)
    pull_up = Size("sg13_hv_pmos", 1.0, 1.0, 1)
    assert sizing.fight_vmin(TABLE, SUPPLIES, "fight_cold", pull_down, pull_up) == pytest.approx(0.7)


@pytest.mark.parametrize("name", sizing.FIGHT_CORNERS)
def test_fight_vmin_at_the_sized_pull_down_meets_the_target(name):
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    supplies = sizing.load_supplies()
    pull_down = sizing.pull_down(table, supplies, frame_template.load()["rows"])
    pull_up = Size("sg13_hv_pmos", sizing.PULL_UP_WIDTH, sizing.THICK_LENGTH, 1)
    assert sizing.fight_vmin(table, supplies, name, pull_down, pull_up) <= sizing.FIGHT_TARGET


def test_inverter_ratio():
    # ((1.2 - 0.3 - 0.6) / (0.6 - 0.4))^2 = 2.25
    assert sizing.inverter_ratio(TABLE, SUPPLIES) == pytest.approx(2.25)


def test_input_inverter():
    # PMOS 1.6 * 100 / (50 * 2.25) = 1.422 um, three fingers of 0.474 rounded up to 0.48
    nmos, pmos = sizing.input_inverter(TABLE, SUPPLIES, ROWS)
    assert nmos == Size("sg13_lv_nmos", 1.6, 0.13, 2)
    assert pmos == Size("sg13_lv_pmos", 1.44, 0.13, 3)


def test_matched_inverter_has_equal_widths():
    table = {"typ": corner(lv_pmos=LV_NMOS)}
    rows = {**ROWS, "core_pmos": {"max_finger": 0.8}}
    assert sizing.inverter_ratio(table, SUPPLIES) == pytest.approx(1.0)
    nmos, pmos = sizing.input_inverter(table, SUPPLIES, rows)
    assert pmos.w_um == nmos.w_um == 1.6
    assert pmos.fingers == 2


# limits

def test_pull_down_at_the_threshold_is_in_cutoff():
    with pytest.raises(CutoffError):
        sizing.pull_down_current(HV_NMOS, 0.5, 2.0)


def test_pull_down_just_above_the_threshold_conducts():
    # 30 uA/V^2 * (1 uV)^2 * 1.5 = 4.5e-17 A
    assert sizing.pull_down_current(HV_NMOS, 0.5 + 1e-6, 2.0) == pytest.approx(4.5e-17, rel=1e-3)


@pytest.mark.parametrize("width, finger, fingers", [
    (2.0 - 1e-6, 1.0, 2),
    (2.0, 1.0, 2),
    (2.0 + 1e-6, 1.0, 3),
    (3 * 0.68, 0.68, 3),
])
def test_fingers_for(width, finger, fingers):
    assert sizing.fingers_for(width, finger) == fingers


def test_pull_down_at_two_whole_fingers():
    table = {"fight_cold": fight_corner(4.0), "fight_hot": fight_corner(4.0)}
    assert sizing.pull_down(table, SUPPLIES, ROWS) == Size("sg13_hv_nmos", 2.0, 0.45, 2)


def test_pull_down_just_over_two_fingers_takes_three():
    table = {"fight_cold": fight_corner(4.004), "fight_hot": fight_corner(4.004)}
    assert sizing.pull_down(table, SUPPLIES, ROWS) == Size("sg13_hv_nmos", 3.0, 0.45, 3)


def test_unknown_topology():
    with pytest.raises(SizingError, match="cascode"):
        sizing.fight_ratio(TABLE, SUPPLIES, "fight_cold", "cascode")


# worst corner

@pytest.mark.parametrize("cold, hot", [(2.0, 6.0), (6.0, 2.0)])
def test_pull_down_follows_the_worse_corner(cold, hot):
    table = {"fight_cold": fight_corner(cold), "fight_hot": fight_corner(hot)}
    assert sizing.pull_down(table, SUPPLIES, ROWS, corners=("fight_cold",)).fingers == math.ceil(cold / 2)
    assert sizing.pull_down(table, SUPPLIES, ROWS, corners=("fight_hot",)).fingers == math.ceil(hot / 2)
    assert sizing.pull_down(table, SUPPLIES, ROWS).fingers == 3


# bad inputs

def test_supplies_from_the_limits():
    supplies = sizing.load_supplies()
    assert supplies["fight_cold"] == Supplies(vdd=1.08, vddio=3.6)
    assert supplies["typ"] == Supplies(vdd=1.2, vddio=3.3)


@pytest.mark.parametrize("case, message", [
    ("sizing_limits_missing", "no such limits file"),
    ("sizing_limits_garbled", "not TOML"),
    ("sizing_limits_no_corner", r"no \[\[corner\]\]"),
    ("sizing_limits_no_vdd", "corner 1 has no vdd"),
    ("sizing_limits_vddio_string", "vddio '3.6'"),
    ("sizing_limits_vddio_zero", "vddio 0.0"),
    ("sizing_limits_vddio_negative", "vddio -3.6"),
])
def test_bad_limits(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.load_supplies(CASES / f"{case}.toml")


@pytest.mark.parametrize("case, message", [
    ("sizing_missing", "no such sizes file"),
    ("sizing_garbled", "not TOML"),
    ("sizing_no_width", r"MN1\.w_um"),
    ("sizing_float_fingers", r"MN1\.fingers"),
])
def test_bad_sizes(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.load(case, CASES)


def test_sizes_with_a_bare_key():
    with pytest.raises(SizingError):
        sizing.load("sizing_bare_key", CASES)


def test_sizes_with_boolean_fingers():
    with pytest.raises(SizingError, match=r"MN1\.fingers"):
        sizing.load("sizing_boolean_fingers", CASES)


def test_main_without_a_table(tmp_path, capsys):
    table = tmp_path / "level1.toml"
    assert sizing.main(["lsup_x1", "--table", str(table), "--out", str(tmp_path / "sizing")]) != 0
    assert str(table) in capsys.readouterr().err


# committed views

def test_schematic_has_every_committed_device():
    schematic = schematic_devices(ROOT / "cells" / "lsup_x1.cdl")
    for name, size in committed_sizes().items():
        assert schematic.get(name) == size, name


def test_schematic_has_no_device_beyond_the_sizes():
    extra = set(schematic_devices(ROOT / "cells" / "lsup_x1.cdl")) - set(committed_sizes())
    assert not extra


def test_committed_sizes_are_regenerated():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    sizes = lsup_x1.size(table, sizing.load_supplies(), frame_template.load()["rows"])
    assert sizing.write(sizes) == (ROOT / "sizing" / "lsup_x1.toml").read_text()


# round trip

def test_write_then_load(tmp_path):
    sizes = {"MN1": Size("sg13_hv_nmos", 2.0, 0.45, 2), "MP0": Size("sg13_lv_pmos", 1.44, 0.13, 3)}
    (tmp_path / "cell.toml").write_text(sizing.write(sizes))
    loaded = sizing.load("cell", tmp_path)
    assert loaded == {name: {"model": size.model, "w_um": size.w_um, "l_um": size.l_um, "fingers": size.fingers}
                      for name, size in sizes.items()}
    assert type(loaded["MN1"]["w_um"]) is float


def test_whole_width_is_written_as_a_float(tmp_path):
    (tmp_path / "cell.toml").write_text(sizing.write({"MPX": Size("sg13_hv_pmos", 2, 0.45, 2)}))
    entry = sizing.load("cell", tmp_path)["MPX"]
    assert entry["w_um"] == 2.0
    assert type(entry["w_um"]) is float


def test_sizes_with_zero_width(tmp_path):
    (tmp_path / "probe.toml").write_text('[MN1]\nmodel = "sg13_hv_nmos"\nw_um = 0.0\nl_um = 0.45\nfingers = 1\n')
    with pytest.raises(SizingError, match=r"MN1\.w_um 0\.0 is not a positive float"):
        sizing.load("probe", tmp_path)


def test_no_fingers_for_zero_width():
    with pytest.raises(SizingError, match="no finger count"):
        sizing.fingers_for(0.0, 1.0)


def test_corner_twice_in_limits(tmp_path):
    corner = '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nparams = {vddio = 3.3}\n'
    (tmp_path / "limits.toml").write_text(corner + corner)
    with pytest.raises(SizingError, match="corner typ appears twice"):
        sizing.load_supplies(tmp_path / "limits.toml")


def test_table_without_fight_corner():
    table = {"typ": {}}
    with pytest.raises(SizingError, match="no corner fight_cold"):
        sizing.fight_ratio(table, {}, "fight_cold")


# iso_lo_x1

def isolation_table(gamma=0.3, lam=0.0):
    nmos = Level1(kp=100e-6, vt0=0.4, gamma=gamma, phi2=0.7, lam=lam)
    pmos = Level1(kp=30e-6, vt0=0.3, gamma=gamma, phi2=0.7, lam=lam)
    return {"typ": corner(lv_nmos=nmos, lv_pmos=pmos)}


def isolation_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("iso_lo_x1", ROOT / "sizing").items()}


def test_stack_without_body_effect_takes_vt0():
    kr, _ = sizing.stack_ratio(isolation_table(gamma=0.0), SUPPLIES)
    assert kr == pytest.approx(handcalc.ratio_for_threshold(0.6, 1.2, 0.4, 0.3))


def test_body_effect_raises_the_upper_threshold_and_kr():
    table = isolation_table(gamma=0.3)
    point = sizing.stack_point(table, SUPPLIES, "typ")
    assert point.sources[0] == 0.0 and point.sources[1] > 0.0
    assert point.thresholds[0] == 0.4 and point.thresholds[1] > 0.4
    with_body, _ = sizing.stack_ratio(table, SUPPLIES)
    without_body, _ = sizing.stack_ratio(isolation_table(gamma=0.0), SUPPLIES)
    assert with_body > without_body


def test_stack_share_lies_below_one_device():
    _, share = sizing.stack_ratio(isolation_table(), SUPPLIES)
    assert 0.5 < share < 1.0


def test_nand_threshold_lands_at_half_the_supply_without_lambda():
    # without channel-length modulation, the KR of the stack puts VM where it was asked for,
    # less what the rounding of the stack width to 10 nm moves it
    table = isolation_table()
    nmos, pmos = iso_lo_x1.isolation_nand(table, SUPPLIES, ROWS)
    sizes = {"MNA": nmos, "MNI": nmos, "MPA": pmos, "MPI": pmos,
             "MNX": Size("sg13_lv_nmos", 1.6, 0.13, 2), "MPX": Size("sg13_lv_pmos", 2.2, 0.13, 4)}
    nand, _ = iso_lo_x1.nand_stages(table, SUPPLIES, "typ", sizes)
    assert nand.threshold((1,)) == pytest.approx(0.6, abs=0.003)


def test_stack_just_within_one_finger():
    table = isolation_table()
    stack, _ = iso_lo_x1.isolation_nand(table, SUPPLIES, ROWS)
    rows = dict(ROWS, core_nmos={"max_finger": stack.w_um})
    assert iso_lo_x1.isolation_nand(table, SUPPLIES, rows)[0] == stack


def test_stack_just_past_one_finger():
    table = isolation_table()
    stack, _ = iso_lo_x1.isolation_nand(table, SUPPLIES, ROWS)
    rows = dict(ROWS, core_nmos={"max_finger": stack.w_um - 0.01})
    with pytest.raises(SizingError, match="more than one finger of the core NMOS row"):
        iso_lo_x1.isolation_nand(table, SUPPLIES, rows)


def test_isolation_without_its_corner():
    with pytest.raises(SizingError, match="no corner typ"):
        sizing.stack_ratio({"slow": {}}, SUPPLIES)


def test_cell_switches_near_the_nand_and_more_steeply():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    nand, cell = iso_lo_x1.nand_voltages(table, sizing.load_supplies(), "typ", isolation_sizes())
    assert nand.vil < nand.vm < nand.vih
    assert cell.vil < cell.vm < cell.vih
    assert abs(cell.vm - nand.vm) < 0.01
    assert cell.vih - cell.vil < nand.vih - nand.vil


def test_isolation_schematic_holds_the_committed_sizes():
    schematic = schematic_devices(ROOT / "cells" / "iso_lo_x1.cdl")
    assert schematic == isolation_sizes()


def test_committed_isolation_sizes_are_regenerated():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    sizes = iso_lo_x1.size(table, sizing.load_supplies(), frame_template.load()["rows"])
    assert sizing.write(sizes) == (ROOT / "sizing" / "iso_lo_x1.toml").read_text()


# iso_hi_x1

PMOS_STACK = "sg13_lv_pmos"


def clamp_high_table():
    # a stronger PMOS than isolation_table's, so that the pull-downs come out 0.45 um wide
    nmos = Level1(kp=100e-6, vt0=0.4, gamma=0.3, phi2=0.7, lam=0.0)
    pmos = Level1(kp=40e-6, vt0=0.3, gamma=0.3, phi2=0.7, lam=0.0)
    return {"typ": corner(lv_nmos=nmos, lv_pmos=pmos)}


def clamp_high_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("iso_hi_x1", ROOT / "sizing").items()}


def nor_sizes(nmos, pmos):
    return {"MPI": pmos, "MPA": pmos, "MNA": nmos, "MNI": nmos,
            "MNX": Size("sg13_lv_nmos", 1.6, 0.13, 2), "MPX": Size("sg13_lv_pmos", 2.2, 0.13, 4)}


def test_pmos_stack_without_body_effect_takes_vt0():
    kr, _ = sizing.stack_ratio(isolation_table(gamma=0.0), SUPPLIES, model=PMOS_STACK)
    assert kr == pytest.approx(handcalc.ratio_for_threshold(0.6, 1.2, 0.3, 0.4))


def test_body_effect_raises_the_threshold_of_the_lower_pmos():
    table = isolation_table(gamma=0.3)
    point = sizing.stack_point(table, SUPPLIES, "typ", model=PMOS_STACK)
    assert point.sources[0] == 0.0 and point.sources[1] > 0.0
    assert point.thresholds[0] == 0.3 and point.thresholds[1] > 0.3
    with_body, _ = sizing.stack_ratio(table, SUPPLIES, model=PMOS_STACK)
    without_body, _ = sizing.stack_ratio(isolation_table(gamma=0.0), SUPPLIES, model=PMOS_STACK)
    assert with_body > without_body


def test_pmos_stack_is_the_nmos_stack_of_the_swapped_devices():
    table = isolation_table(gamma=0.3)
    devices = table["typ"]
    swapped = {"typ": corner(lv_nmos=devices["sg13_lv_pmos"], lv_pmos=devices["sg13_lv_nmos"])}
    assert sizing.stack_ratio(table, SUPPLIES, model=PMOS_STACK) == \
        pytest.approx(sizing.stack_ratio(swapped, SUPPLIES))


def test_pmos_stack_point_away_from_half_the_supply_is_measured_from_vdd():
    # with vm 0.1 V below vdd/2 the data device sees 0.1 V more gate drive and drain voltage
    table = isolation_table(gamma=0.3)
    devices = table["typ"]
    swapped = {"typ": corner(lv_nmos=devices["sg13_lv_pmos"], lv_pmos=devices["sg13_lv_nmos"])}
    point = sizing.stack_point(table, SUPPLIES, "typ", 0.5, model=PMOS_STACK)
    assert point == sizing.stack_point(swapped, SUPPLIES, "typ", 0.7)


def test_stack_of_an_unknown_model_is_refused():
    with pytest.raises(SizingError, match="no series stack of sg13_hv_pmos"):
        sizing.stack_point(isolation_table(), SUPPLIES, "typ", model="sg13_hv_pmos")


def test_clamp_high_without_its_corner():
    with pytest.raises(SizingError, match="no corner typ"):
        sizing.stack_ratio({"slow": {}}, SUPPLIES, model=PMOS_STACK)


def test_nor_threshold_lands_at_half_the_supply_without_lambda():
    # less what the rounding of the pull-downs to 10 nm moves it
    table = clamp_high_table()
    nmos, pmos = iso_hi_x1.isolation_nor(table, SUPPLIES, ROWS)
    assert nmos == Size("sg13_lv_nmos", 0.45, 0.13, 1)
    assert pmos == Size("sg13_lv_pmos", 0.68, 0.13, 1)
    nor, _ = iso_hi_x1.nor_stages(table, SUPPLIES, "typ", nor_sizes(nmos, pmos))
    assert 1.2 - nor.threshold((1,)) == pytest.approx(0.6, abs=0.005)


def test_wider_pull_downs_lower_the_nor_threshold():
    table = clamp_high_table()
    pmos = Size("sg13_lv_pmos", 0.68, 0.13, 1)
    narrow, wide = (iso_hi_x1.nor_voltages(table, SUPPLIES, "typ", nor_sizes(Size("sg13_lv_nmos", w, 0.13, 1), pmos))
                    for w in (0.45, 0.8))
    assert wide[0].vm < narrow[0].vm
    assert wide[1].vm < narrow[1].vm


@pytest.mark.parametrize("offset, passes", [(0.0, True), (0.01, False)])
def test_pull_downs_at_the_narrowest_finger(monkeypatch, offset, passes):
    table = clamp_high_table()
    nmos, _ = iso_hi_x1.isolation_nor(table, SUPPLIES, ROWS)
    monkeypatch.setattr(iso_hi_x1, "NARROWEST_NMOS", nmos.w_um + offset)
    if passes:
        assert iso_hi_x1.isolation_nor(table, SUPPLIES, ROWS)[0] == nmos
    else:
        with pytest.raises(SizingError, match="less than the narrowest finger"):
            iso_hi_x1.isolation_nor(table, SUPPLIES, ROWS)


@pytest.mark.parametrize("offset, passes", [(0.0, True), (-0.01, False)])
def test_pull_downs_at_one_finger_of_the_row(offset, passes):
    table = clamp_high_table()
    nmos, _ = iso_hi_x1.isolation_nor(table, SUPPLIES, ROWS)
    rows = dict(ROWS, core_nmos={"max_finger": nmos.w_um + offset})
    if passes:
        assert iso_hi_x1.isolation_nor(table, SUPPLIES, rows)[0] == nmos
    else:
        with pytest.raises(SizingError, match="more than one finger of the core NMOS row"):
            iso_hi_x1.isolation_nor(table, SUPPLIES, rows)


def test_clamp_high_cell_switches_near_the_nor_and_more_steeply():
    nor, cell = iso_hi_x1.nor_voltages(committed_table(), sizing.load_supplies(), "typ", clamp_high_sizes())
    assert nor.vil < nor.vm < nor.vih
    assert cell.vil < cell.vm < cell.vih
    assert abs(cell.vm - nor.vm) < 0.01
    assert cell.vih - cell.vil < nor.vih - nor.vil


def test_clamp_high_schematic_holds_the_committed_sizes():
    assert schematic_devices(ROOT / "cells" / "iso_hi_x1.cdl") == clamp_high_sizes()


def test_committed_clamp_high_sizes_are_regenerated():
    sizes = iso_hi_x1.size(committed_table(), sizing.load_supplies(), frame_template.load()["rows"])
    assert sizing.write(sizes) == (ROOT / "sizing" / "iso_hi_x1.toml").read_text()


def test_clamp_high_output_inverter_is_one_finger_at_half_the_supply():
    sizes = clamp_high_sizes()
    assert sizes["MNX"] == Size("sg13_lv_nmos", 0.8, 0.13, 1)
    n, p = committed_table()["typ"]["sg13_lv_nmos"], committed_table()["typ"]["sg13_lv_pmos"]
    kr = n.kp * sizes["MNX"].ratio / (p.kp * sizes["MPX"].ratio)
    assert handcalc.switching_threshold(kr, 1.2, n.vt0, p.vt0) == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("fingers", [1, 2])
def test_input_inverter_of_either_finger_count_switches_at_half_the_supply(fingers):
    table, supplies = committed_table(), sizing.load_supplies()
    nmos, pmos = sizing.input_inverter(table, supplies, frame_template.load()["rows"], fingers=fingers)
    assert nmos.fingers == fingers
    assert sizing.inverter_voltages(table, supplies, "typ", nmos, pmos).vm == pytest.approx(0.6, abs=0.01)


# iso_latch_x1

def latch_table(nmos_kp=60e-6, pmos_kp=60e-6):
    nmos = Level1(kp=nmos_kp, vt0=0.35, gamma=0.3, phi2=0.7, lam=0.0)
    pmos = Level1(kp=pmos_kp, vt0=0.35, gamma=0.3, phi2=0.7, lam=0.0)
    return {"typ": corner(lv_nmos=nmos, lv_pmos=pmos)}


def latch_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("iso_latch_x1", ROOT / "sizing").items()}


def level1_table():
    return handcalc.load_table(ROOT / "handcalc" / "level1.toml")


def keeper_of(nmos_width, pmos_width, length):
    nmos = Size("sg13_lv_nmos", nmos_width, length, 1)
    pmos = Size("sg13_lv_pmos", pmos_width, length, 1)
    return {"MNK": nmos, "MNH": nmos, "MPK": pmos, "MPH": pmos}


def fight_margins(table, supplies, corner, sizes):
    rising, falling = iso_latch_x1.latch_fight(table, supplies, corner, sizes)
    loop = sizing.inverter_voltages(table, supplies, corner, sizes["MNL"], sizes["MPL"])
    return rising - loop.vih, loop.vil - falling


def test_stack_with_a_device_in_cutoff_carries_nothing():
    assert iso_latch_x1.stack_current((LV_NMOS, LV_NMOS), (0.3, 1.2), 0.6) == 0.0
    assert iso_latch_x1.stack_current((LV_NMOS, LV_NMOS), (1.2, 1.2), 0.6) > 0.0


def test_mirrored_stacks_balance_at_half_the_supply():
    stack = (LV_NMOS, LV_NMOS)
    assert iso_latch_x1.balance(stack, (1.2, 1.2), stack, (1.2, 1.2), 1.2) == pytest.approx(0.6, abs=1e-6)


def test_node_without_pull_up_sits_at_ground_and_floats_without_either():
    stack = (LV_NMOS, LV_NMOS)
    assert iso_latch_x1.balance(stack, (1.2, 1.2), stack, (0.2, 1.2), 1.2) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(CutoffError, match="the node floats"):
        iso_latch_x1.balance(stack, (0.2, 1.2), stack, (0.2, 1.2), 1.2)


def test_input_stage_of_equal_devices_takes_equal_widths():
    nmos, pmos = iso_latch_x1.input_stage(latch_table(), SUPPLIES, ROWS)
    assert (nmos.w_um, pmos.w_um) == (0.68, 0.68)


def test_input_stage_of_twice_the_nmos_kp_takes_half_the_width():
    nmos, _ = iso_latch_x1.input_stage(latch_table(nmos_kp=120e-6), SUPPLIES, ROWS)
    assert nmos.w_um == 0.34


def test_input_stage_threshold_lands_at_half_the_supply():
    # with channel-length modulation and the body effect, less what the rounding to 10 nm moves it
    vm = iso_latch_x1.latch_input_voltages(level1_table(), sizing.load_supplies(), "typ", latch_sizes()).vm
    assert vm == pytest.approx(0.6, abs=0.003)


def test_body_effect_raises_the_inner_thresholds():
    down, up = iso_latch_x1.latch_input_points(level1_table(), sizing.load_supplies(), "typ", latch_sizes(), 0.6)
    assert down.sources[0] == 0.0 and down.sources[1] > 0.0
    assert down.thresholds[1] > down.thresholds[0] and up.thresholds[1] > up.thresholds[0]


def test_input_stage_just_within_one_finger():
    rows = dict(ROWS, core_nmos={"max_finger": 1.36})
    assert iso_latch_x1.input_stage(latch_table(nmos_kp=30e-6), SUPPLIES, rows)[0].w_um == 1.36


def test_input_stage_just_past_one_finger():
    rows = dict(ROWS, core_nmos={"max_finger": 1.35})
    with pytest.raises(SizingError, match="more than one finger of the core NMOS row"):
        iso_latch_x1.input_stage(latch_table(nmos_kp=30e-6), SUPPLIES, rows)


def test_keeper_is_the_shortest_that_the_input_stage_overwrites():
    table, supplies, sizes = level1_table(), sizing.load_supplies(), latch_sizes()
    keeper = sizes["MNK"]
    shorter = dict(sizes, **keeper_of(keeper.w_um, keeper.w_um, round(keeper.l_um - iso_latch_x1.KEEPER_STEP, 3)))
    assert all(iso_latch_x1.overwrites(table, supplies, corner, sizes) for corner in handcalc.CORNERS)
    assert not all(iso_latch_x1.overwrites(table, supplies, corner, shorter) for corner in handcalc.CORNERS)


def test_overwrite_just_within_and_just_past_the_margin():
    table, supplies, sizes = level1_table(), sizing.load_supplies(), latch_sizes()
    margin = min(fight_margins(table, supplies, "typ", sizes))
    assert iso_latch_x1.overwrites(table, supplies, "typ", sizes, margin - 1e-4)
    assert not iso_latch_x1.overwrites(table, supplies, "typ", sizes, margin + 1e-4)


@pytest.mark.parametrize("nmos_width, pmos_width", [(0.4, 3.0), (3.0, 0.4)])
def test_a_keeper_too_strong_on_either_side_is_not_overwritten(nmos_width, pmos_width):
    # one side keeps its margin and the other loses it
    table, supplies = level1_table(), sizing.load_supplies()
    sizes = dict(latch_sizes(), **keeper_of(nmos_width, pmos_width, 0.2))
    rising, falling = fight_margins(table, supplies, "typ", sizes)
    assert (rising < 0.1) != (falling < 0.1)
    assert not iso_latch_x1.overwrites(table, supplies, "typ", sizes)


def test_keeper_holds_just_within_and_fails_just_past_the_noise_margin():
    table, supplies, sizes = level1_table(), sizing.load_supplies(), latch_sizes()
    limits = []
    for corner in handcalc.CORNERS:
        loop = sizing.inverter_voltages(table, supplies, corner, sizes["MNL"], sizes["MPL"])
        vdd = supplies[corner].vdd
        down, up = (iso_latch_x1.latch_stack(table, corner, sizes, names) for names in iso_latch_x1.LATCH_KEEPER)
        limits.append(iso_latch_x1.stack_current(down, (vdd, vdd), loop.nml))
        limits.append(iso_latch_x1.stack_current(up, (vdd, vdd), loop.nmh))
    current = min(limits)
    iso_latch_x1.holds(table, supplies, sizes, current * 0.999)
    with pytest.raises(SizingError, match="past the loop inverter's noise margin"):
        iso_latch_x1.holds(table, supplies, sizes, current * 1.001)


def test_keeper_droop_grows_with_the_current():
    table, supplies, sizes = level1_table(), sizing.load_supplies(), latch_sizes()
    small = iso_latch_x1.keeper_droop(table, supplies, "slow", sizes, 10e-9)
    large = iso_latch_x1.keeper_droop(table, supplies, "slow", sizes, 100e-9)
    assert 0 < small[0] < large[0] and 0 < small[1] < large[1]


def test_keeper_that_cannot_carry_the_current_fails():
    with pytest.raises(SizingError, match="carries less than"):
        iso_latch_x1.keeper_droop(level1_table(), sizing.load_supplies(), "slow", latch_sizes(), 1.0)


def test_latch_without_a_device_fails():
    sizes = latch_sizes()
    del sizes["MNE"]
    with pytest.raises(SizingError, match="no device MNE"):
        iso_latch_x1.latch_input_level(level1_table(), sizing.load_supplies(), "typ", sizes, 0.6)


def test_latch_at_a_corner_the_limits_lack_fails():
    with pytest.raises(SizingError, match="no corner fight_hot"):
        iso_latch_x1.latch_fight(level1_table(), {"typ": Supplies(1.2, 3.3)}, "fight_hot", latch_sizes())


def test_leakage_bound_comes_from_its_row():
    assert sizing.spec_limit(iso_latch_x1.LEAKAGE_ROW, "max") == 100.0


@pytest.mark.parametrize("case, message", [
    ("latch_limits_without_row.toml", "no row iso_latch_x1_float_iddq"),
    ("latch_limits_garbled_bound.toml", "is not a finite number"),
    ("garbled.toml", "not TOML"),
])
def test_leakage_bound_from_a_bad_limits_file_fails(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.spec_limit(iso_latch_x1.LEAKAGE_ROW, "max", CASES / case)


def test_latch_schematic_holds_the_committed_sizes():
    assert schematic_devices(ROOT / "cells" / "iso_latch_x1.cdl") == latch_sizes()


def test_committed_latch_sizes_are_regenerated():
    sizes = iso_latch_x1.size(level1_table(), sizing.load_supplies(), frame_template.load()["rows"])
    assert sizing.write(sizes) == (ROOT / "sizing" / "iso_latch_x1.toml").read_text()


# lsdn_x1 receiver

WINDOW_ROWS = {**ROWS, "window_nmos": {"max_finger": 0.56}, "window_pmos": {"max_finger": 0.47}}
LEVELS = {"slow": Supplies(vdd=1.08, vddio=3.0), "fight_cold": Supplies(vdd=1.08, vddio=3.6)}


def receiver_table(nmos_vt0=0.5, pmos_vt0=0.5):
    nmos = Level1(kp=50e-6, vt0=nmos_vt0, gamma=0.4, phi2=0.6, lam=0.1)
    pmos = Level1(kp=20e-6, vt0=pmos_vt0, gamma=0.9, phi2=1.0, lam=0.03)
    return {name: corner(hv_nmos=nmos, hv_pmos=pmos) for name in LEVELS}


def committed_lsdn_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("lsdn_x1", ROOT / "sizing").items()}


def test_receiver_threshold_in_its_own_well():
    assert sizing.receiver_threshold(receiver_table(), LEVELS, "slow") == pytest.approx(0.5)


def test_receiver_threshold_in_the_iovdd_well():
    # 0.5 + 0.9 * (sqrt(1.0 + 1.92) - 1) = 1.0379 V
    assert sizing.receiver_threshold(receiver_table(), LEVELS, "slow", "IOVDD") == pytest.approx(
        0.5 + 0.9 * (math.sqrt(2.92) - 1.0))


def test_receiver_threshold_in_an_unknown_well():
    with pytest.raises(SizingError, match="no well 'VSS'"):
        sizing.receiver_threshold(receiver_table(), LEVELS, "slow", "VSS")


def test_receiver_margins_refer_to_the_iovdd_driver():
    nmos = Size("sg13_hv_nmos", 0.4, 0.45, 1)
    pmos = Size("sg13_hv_pmos", 1.88, 0.45, 4)
    voltages = sizing.receiver_voltages(receiver_table(), LEVELS, "slow", nmos, pmos)
    kr = 50 * (0.4 / 0.45) / (20 * 1.88 / 0.45)
    assert voltages.vm == pytest.approx(handcalc.switching_threshold(kr, 1.08, 0.5, 0.5))
    assert voltages.nml == voltages.vil
    assert voltages.nmh == pytest.approx(3.0 - voltages.vih)


def test_receiver_in_the_iovdd_well_cannot_pull_up():
    # |VTP| 1.04 V and VTN 0.5 V leave no input at which both conduct from 1.08 V
    nmos = Size("sg13_hv_nmos", 0.4, 0.45, 1)
    pmos = Size("sg13_hv_pmos", 1.88, 0.45, 4)
    with pytest.raises(CutoffError):
        sizing.receiver_voltages(receiver_table(), LEVELS, "slow", nmos, pmos, "IOVDD")


def test_receiver_at_a_dead_band_raises_cutoff():
    table = receiver_table(nmos_vt0=0.597, pmos_vt0=0.597)
    nmos = Size("sg13_hv_nmos", 0.4, 0.45, 1)
    pmos = Size("sg13_hv_pmos", 3.76, 0.45, 8)
    with pytest.raises(CutoffError, match="no input at which both devices conduct"):
        sizing.receiver_voltages(table, LEVELS, "fight_cold", nmos, pmos)


def receiver_gains(table, count):
    nmos = Size("sg13_hv_nmos", down_shifter.RECEIVER_NMOS_WIDTH, 0.45, 1)
    margins = [sizing.receiver_voltages(table, LEVELS, "slow", nmos,
                                        Size("sg13_hv_pmos", round(k * 0.47, 3), 0.45, k)).nml
               for k in range(1, count + 1)]
    return [after - before for before, after in zip(margins, margins[1:])]


@pytest.mark.parametrize("share, fingers", [(0.999, 5), (1.001, 4)])
def test_receiver_step_just_either_side_of_a_finger(monkeypatch, share, fingers):
    # The fifth finger gains gains[3], so a step just below it keeps the finger and one just above drops it.
    table = receiver_table()
    gains = receiver_gains(table, 6)
    monkeypatch.setattr(sizing, "RECEIVER_STEP", gains[3] * share)
    nmos, pmos = down_shifter.receiver(table, LEVELS, WINDOW_ROWS)
    assert pmos == Size("sg13_hv_pmos", round(fingers * 0.47, 3), 0.45, fingers)
    assert nmos == Size("sg13_hv_nmos", down_shifter.RECEIVER_NMOS_WIDTH, 0.45, 1)


def test_receiver_gains_fall_with_each_finger():
    gains = receiver_gains(receiver_table(), 12)
    assert all(later < earlier for earlier, later in zip(gains, gains[1:]))


def test_receiver_that_never_settles(monkeypatch):
    monkeypatch.setattr(sizing, "RECEIVER_STEP", 1e-9)
    with pytest.raises(SizingError, match=f"at {down_shifter.RECEIVER_MOST_FINGERS} fingers"):
        down_shifter.receiver(receiver_table(), LEVELS, WINDOW_ROWS)


def test_receiver_nmos_wider_than_the_window_row():
    rows = {**WINDOW_ROWS, "window_nmos": {"max_finger": down_shifter.RECEIVER_NMOS_WIDTH - 0.01}}
    with pytest.raises(SizingError, match="wider than row window_nmos"):
        down_shifter.receiver(receiver_table(), LEVELS, rows)


def test_receiver_without_the_sizing_corner():
    with pytest.raises(SizingError, match="no corner slow"):
        down_shifter.receiver({"fight_cold": receiver_table()["fight_cold"]}, LEVELS, WINDOW_ROWS)


def test_lsdn_schematic_has_every_committed_device():
    schematic = schematic_devices(ROOT / "cells" / "lsdn_x1.cdl")
    for name, size in committed_lsdn_sizes().items():
        assert schematic.get(name) == size, name


def test_lsdn_schematic_has_no_device_beyond_the_sizes():
    extra = set(schematic_devices(ROOT / "cells" / "lsdn_x1.cdl")) - set(committed_lsdn_sizes())
    assert not extra


def test_lsdn_committed_sizes_are_regenerated():
    table = handcalc.load_table(ROOT / "handcalc" / "level1.toml")
    frame = frame_template.load()
    rows = {**frame["rows"], **frame_template.window_rows(frame)}
    sizes = lsdn_x1.size(table, sizing.load_supplies(), rows)
    assert sizing.write(sizes) == (ROOT / "sizing" / "lsdn_x1.toml").read_text()


def test_lsdn_receiving_devices_are_thick():
    sizes = committed_lsdn_sizes()
    assert sizes["MN0"].model == "sg13_hv_nmos" and sizes["MP0"].model == "sg13_hv_pmos"
    assert sizes["MN1"].model == "sg13_lv_nmos" and sizes["MP1"].model == "sg13_lv_pmos"


# lsdn_x4

def window_rows():
    frame = frame_template.load()
    return {**frame["rows"], **frame_template.window_rows(frame)}


def output_pmos_table(kp):
    return {"typ": corner(lv_pmos=device(kp, 0.3, 0.1))}


def test_lsdn_x4_output_inverter_takes_four_times_the_nmos_fingers():
    # PMOS 6.4 * 100 / (50 * 2.25) = 5.689 um, nine fingers of 0.632 rounded up to 0.64
    nmos, pmos = lsdn_x4.output_inverter(TABLE, SUPPLIES, ROWS)
    assert nmos == Size("sg13_lv_nmos", 6.4, 0.13, 8)
    assert pmos == Size("sg13_lv_pmos", 5.76, 0.13, 9)
    x1 = sizing.input_inverter(TABLE, SUPPLIES, ROWS)
    assert nmos.w_um == pytest.approx(4 * x1[0].w_um)


@pytest.mark.parametrize("share, fingers, finger", [(1.000001, 13, 0.68), (0.999999, 14, 0.64)])
def test_lsdn_x4_output_pmos_either_side_of_thirteen_fingers(share, fingers, finger):
    # a PMOS K' of 640 / (2.25 * 8.84) uA/V^2 asks for exactly 13 fingers of 0.68 um
    nmos, pmos = lsdn_x4.output_inverter(output_pmos_table(share * 640e-6 / (2.25 * 8.84)), SUPPLIES, ROWS)
    assert pmos == Size("sg13_lv_pmos", round(fingers * finger, 3), 0.13, fingers)


@pytest.mark.parametrize("share, finger", [(1.000001, 0.67), (0.999999, 0.68)])
def test_lsdn_x4_output_pmos_either_side_of_a_10_nm_step(share, finger):
    # 13 fingers of exactly 0.67 um, and a weaker PMOS rounds each finger up to the next 10 nm
    nmos, pmos = lsdn_x4.output_inverter(output_pmos_table(share * 640e-6 / (2.25 * 13 * 0.67)), SUPPLIES, ROWS)
    assert pmos == Size("sg13_lv_pmos", round(13 * finger, 3), 0.13, 13)


def test_lsdn_x4_output_inverter_switches_at_half_the_supply():
    table = committed_table()
    supplies = sizing.load_supplies()
    nmos, pmos = lsdn_x4.output_inverter(table, supplies, window_rows())
    vm = sizing.inverter_voltages(table, supplies, sizing.INPUT_CORNER, nmos, pmos).vm
    assert vm == pytest.approx(supplies[sizing.INPUT_CORNER].vdd / 2, abs=0.005)


def test_lsdn_x4_receiver_repeats_lsdn_x1s():
    table = receiver_table()
    nmos, pmos = down_shifter.receiver(table, LEVELS, WINDOW_ROWS)
    wide_nmos, wide_pmos = lsdn_x4.receiver(table, LEVELS, WINDOW_ROWS)
    assert wide_nmos == Size(nmos.model, round(4 * nmos.w_um, 3), nmos.l_um, 4 * nmos.fingers)
    assert wide_pmos == Size(pmos.model, round(4 * pmos.w_um, 3), pmos.l_um, 4 * pmos.fingers)
    single = sizing.receiver_voltages(table, LEVELS, "slow", nmos, pmos)
    assert sizing.receiver_voltages(table, LEVELS, "slow", wide_nmos, wide_pmos).nml == pytest.approx(single.nml)


def test_lsdn_x4_receiver_of_one_copy_is_lsdn_x1s():
    table = receiver_table()
    assert lsdn_x4.receiver(table, LEVELS, WINDOW_ROWS, copies=1) == down_shifter.receiver(table, LEVELS, WINDOW_ROWS)


def test_lsdn_x4_without_the_inverter_corner_fails():
    table = {name: entry for name, entry in committed_table().items() if name != sizing.INPUT_CORNER}
    with pytest.raises(SizingError, match=f"no corner {sizing.INPUT_CORNER}"):
        lsdn_x4.size(table, sizing.load_supplies(), window_rows())


def test_lsdn_x4_without_the_receiver_corner_fails():
    table = {name: entry for name, entry in committed_table().items() if name != sizing.RECEIVER_CORNER}
    with pytest.raises(SizingError, match=f"no corner {sizing.RECEIVER_CORNER}"):
        lsdn_x4.size(table, sizing.load_supplies(), window_rows())


def test_lsdn_x4_without_a_device_of_the_output_inverter_fails():
    table = committed_table()
    table[sizing.INPUT_CORNER] = {name: entry for name, entry in table[sizing.INPUT_CORNER].items()
                                  if name != "sg13_lv_pmos"}
    with pytest.raises(KeyError, match="sg13_lv_pmos"):
        lsdn_x4.size(table, sizing.load_supplies(), window_rows())


def test_lsdn_x4_committed_sizes_are_regenerated():
    sizes = lsdn_x4.size(committed_table(), sizing.load_supplies(), window_rows())
    assert sizing.write(sizes) == (ROOT / "sizing" / "lsdn_x4.toml").read_text()


# every sized cell

SIZED = sorted(name for name in cells.CELLS if cells.sized(name))


def test_the_sized_cells_include_lsdn_x4():
    assert "lsdn_x4" in SIZED


@pytest.mark.parametrize("name", SIZED)
def test_schematic_holds_the_committed_sizes(name):
    committed = {device: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
                 for device, entry in sizing.load(name, ROOT / "sizing").items()}
    assert schematic_devices(ROOT / "cells" / f"{name}.cdl") == committed


# lsup_en_x1

def flat(kp, vt0, gamma=0.0, lam=0.0):
    return Level1(kp=kp, vt0=vt0, gamma=gamma, phi2=0.7, lam=lam)


def stack_corner(gamma):
    return corner(hv_nmos=flat(60e-6, 0.5, gamma, 0.25), hv_pmos=flat(40e-6, 0.6, 0.3, 0.05))


PULL_DOWN = Size("sg13_hv_nmos", 2.0, 0.45, 2)
PULL_UP = Size("sg13_hv_pmos", 0.5, 0.45, 1)


def committed_table():
    return handcalc.load_table(ROOT / "handcalc" / "level1.toml")


def test_stack_vmin_without_body_effect():
    # The diode carries 40 uA/V^2 / 2 * 0.3^2 = 1.8 uA at a trip of 3.3 - 0.6 - 0.3 = 2.4 V. The foot, W/L 2
    # at a gate drive of 2.8 V, drops 2.8 - sqrt(2.8^2 - 2 * 1.8 / 120) = 5.362 mV, and the pull-down, W/L 4,
    # needs sqrt(2 * 1.8 / 240) = 122.47 mV of overdrive above that.
    table = {"fight_cold": corner(hv_nmos=flat(60e-6, 0.5), hv_pmos=flat(40e-6, 0.6))}
    vmin = lsup_en_x1.stack_fight_vmin(table, SUPPLIES, "fight_cold", Size("sg13_hv_nmos", 2.0, 0.5, 2),
                                   Size("sg13_hv_nmos", 1.0, 0.5, 1), Size("sg13_hv_pmos", 0.5, 0.5, 1))
    assert vmin == pytest.approx(0.5 + 0.0053617 + 0.1224745, abs=2e-5)


def test_stack_vmin_with_body_effect_of_the_upper_device():
    # the same stack, with the pull-down's threshold raised by 0.4 (sqrt(0.7 + 5.362 mV) - sqrt(0.7))
    table = {"fight_cold": corner(hv_nmos=flat(60e-6, 0.5, 0.4), hv_pmos=flat(40e-6, 0.6))}
    vmin = lsup_en_x1.stack_fight_vmin(table, SUPPLIES, "fight_cold", Size("sg13_hv_nmos", 2.0, 0.5, 2),
                                   Size("sg13_hv_nmos", 1.0, 0.5, 1), Size("sg13_hv_pmos", 0.5, 0.5, 1))
    shift = 0.4 * (math.sqrt(0.7 + 0.0053617) - math.sqrt(0.7))
    assert vmin == pytest.approx(0.5 + shift + 0.0053617 + 0.1224745, abs=2e-5)


def test_wide_foot_leaves_the_lone_pull_down():
    table = {"fight_cold": stack_corner(0.3)}
    wide = Size("sg13_hv_nmos", 1000.0, 0.45, 1000)
    lone = sizing.fight_vmin(table, SUPPLIES, "fight_cold", PULL_DOWN, PULL_UP)
    assert lsup_en_x1.stack_fight_vmin(table, SUPPLIES, "fight_cold", PULL_DOWN, wide, PULL_UP) == \
        pytest.approx(lone, abs=1e-4)


@pytest.mark.parametrize("offset, fingers", [(1e-6, 1), (-1e-6, 2)])
def test_foot_at_the_budget(monkeypatch, offset, fingers):
    table = {"fight_cold": stack_corner(0.3)}
    one = Size("sg13_hv_nmos", 1.0, 0.45, 1)
    rise = (lsup_en_x1.stack_fight_vmin(table, SUPPLIES, "fight_cold", PULL_DOWN, one, PULL_UP)
            - sizing.fight_vmin(table, SUPPLIES, "fight_cold", PULL_DOWN, PULL_UP))
    monkeypatch.setattr(lsup_en_x1, "FOOT_BUDGET", rise + offset)
    assert lsup_en_x1.foot(table, SUPPLIES, ROWS, PULL_DOWN, PULL_UP, corners=("fight_cold",)).fingers == fingers


@pytest.mark.parametrize("cold, hot", [(1.5, 0.0), (0.0, 1.5)])
def test_foot_follows_the_corner_of_stronger_body_effect(cold, hot):
    # a body-effect coefficient of 1.5 takes three fingers within the budget, none takes two
    table = {"fight_cold": stack_corner(cold), "fight_hot": stack_corner(hot)}
    alone = {name: lsup_en_x1.foot(table, SUPPLIES, ROWS, PULL_DOWN, PULL_UP, corners=(name,)).fingers
             for name in table}
    assert sorted(alone.values()) == [2, 3]
    assert lsup_en_x1.foot(table, SUPPLIES, ROWS, PULL_DOWN, PULL_UP, corners=tuple(table)).fingers == 3


def test_no_foot_within_a_zero_budget(monkeypatch):
    monkeypatch.setattr(lsup_en_x1, "FOOT_BUDGET", 0.0)
    with pytest.raises(SizingError, match="no foot of up to 8 fingers"):
        lsup_en_x1.foot({"fight_cold": stack_corner(0.3)}, SUPPLIES, ROWS, PULL_DOWN, PULL_UP, corners=("fight_cold",))


def test_enable_inverter():
    # KR ((3.3 - 0.6 - 1.65) / (1.65 - 0.5))^2 = 0.8336 gives a PMOS of 1.0 * 60 / (40 * 0.8336) = 1.799 um,
    # two fingers of 0.8996 rounded up to 0.90
    table = {"typ": corner(hv_nmos=HV_NMOS, hv_pmos=HV_PMOS)}
    supplies = {"typ": Supplies(vdd=1.2, vddio=3.3)}
    nmos, pmos = lsup_en_x1.enable_inverter(table, supplies, ROWS)
    assert nmos == Size("sg13_hv_nmos", 1.0, 0.45, 1)
    assert pmos == Size("sg13_hv_pmos", 1.8, 0.45, 2)


def test_sized_enable_inverter_switches_at_half_iovdd():
    table = committed_table()
    supplies = sizing.load_supplies()
    nmos, pmos = lsup_en_x1.enable_inverter(table, supplies, frame_template.load()["rows"])
    n, p = table["typ"]["sg13_hv_nmos"], table["typ"]["sg13_hv_pmos"]
    kr = n.kp * nmos.ratio / (p.kp * pmos.ratio)
    assert handcalc.switching_threshold(kr, 3.3, n.vt0, p.vt0) == pytest.approx(1.65, abs=0.01)


def test_gated_threshold_with_a_wide_gating_device_is_the_inverter():
    table = committed_table()
    supplies = sizing.load_supplies()
    nmos, pmos = Size("sg13_hv_nmos", 1.0, 0.45, 1), Size("sg13_hv_pmos", 2.0, 0.45, 2)
    wide = Size("sg13_hv_pmos", 1000.0, 0.45, 1000)
    for name in handcalc.CORNERS:
        assert lsup_en_x1.gated_threshold(table, supplies, name, nmos, nmos, pmos, wide) == \
            pytest.approx(up_shifter.output_threshold(table, supplies, name, nmos, pmos), abs=0.005)


def test_n1_at_the_top_of_the_stack_stays_nearer_the_inverter():
    # below, N1's device carries the body effect of the gating device's drop
    table = committed_table()
    supplies = sizing.load_supplies()
    nmos, pmos = Size("sg13_hv_nmos", 1.0, 0.45, 1), Size("sg13_hv_pmos", 2.0, 0.45, 2)
    for name in handcalc.CORNERS:
        wanted = up_shifter.output_threshold(table, supplies, name, nmos, pmos)
        top = lsup_en_x1.gated_threshold(table, supplies, name, nmos, nmos, pmos, pmos)
        bottom = lsup_en_x1.gated_threshold(table, supplies, name, nmos, nmos, pmos, pmos, n1_on_top=False)
        assert abs(top - wanted) < abs(bottom - wanted), name


def test_gated_pull_up_is_nearest_at_the_worst_corner():
    table = committed_table()
    supplies = sizing.load_supplies()
    rows = frame_template.load()["rows"]
    nmos, pmos = Size("sg13_hv_nmos", 1.0, 0.45, 1), Size("sg13_hv_pmos", 2.0, 0.45, 2)

    def worst(size):
        return max(abs(lsup_en_x1.gated_threshold(table, supplies, name, nmos, nmos, size, size)
                       - up_shifter.output_threshold(table, supplies, name, nmos, pmos)) for name in handcalc.CORNERS)

    def sized(count, finger):
        return Size("sg13_hv_pmos", round(count * finger, 3), 0.45, count)

    chosen = lsup_en_x1.gated_pull_up(table, supplies, rows, nmos, pmos)
    whole = [sized(count, 1.0) for count in range(1, 9)]
    assert worst(chosen) <= min(worst(size) for size in whole)
    finger = chosen.w_um / chosen.fingers
    for neighbour in (finger - lsup_en_x1.FINGER_STEP, finger + lsup_en_x1.FINGER_STEP):
        if lsup_en_x1.NARROWEST_FINGER - 1e-9 <= neighbour <= 1.0 + 1e-9:
            assert worst(chosen) <= worst(sized(chosen.fingers, neighbour))


def test_gated_pull_up_with_three_output_fingers_stays_near():
    table = committed_table()
    supplies = sizing.load_supplies()
    rows = frame_template.load()["rows"]
    nmos, pmos = Size("sg13_hv_nmos", 3.0, 0.45, 3), Size("sg13_hv_pmos", 2.0, 0.45, 2)
    size = lsup_en_x1.gated_pull_up(table, supplies, rows, nmos, pmos)
    for name in handcalc.CORNERS:
        gap = (lsup_en_x1.gated_threshold(table, supplies, name, nmos, nmos, size, size)
               - up_shifter.output_threshold(table, supplies, name, nmos, pmos))
        assert abs(gap) < 0.02, name


@pytest.mark.parametrize("scale, passes", [(1.001, True), (0.999, False)])
def test_hold_at_the_diode_current(scale, passes):
    table = committed_table()
    supplies = sizing.load_supplies()
    unit = Size("sg13_hv_nmos", 1.0, 0.45, 1)
    ratio = min(lsup_en_x1.hold_ratio(table, supplies, name, unit, PULL_UP) for name in handcalc.CORNERS)
    rows = {**ROWS, "pad_nmos": {"max_finger": scale / ratio}}
    if passes:
        assert lsup_en_x1.hold(table, supplies, rows, PULL_UP).w_um == pytest.approx(scale / ratio)
    else:
        with pytest.raises(SizingError, match="does not overcome"):
            lsup_en_x1.hold(table, supplies, rows, PULL_UP)


def committed_en_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("lsup_en_x1", ROOT / "sizing").items()}


def test_enabled_schematic_matches_committed_sizes():
    assert schematic_devices(ROOT / "cells" / "lsup_en_x1.cdl") == committed_en_sizes()


def test_enabled_core_is_lsup_x1s():
    core = committed_sizes()
    sizes = committed_en_sizes()
    for name in ("MN0", "MP0", "MN1", "MN2", "MP1", "MP2", "MD1", "MD2", "MNX"):
        assert sizes[name] == core[name], name


def test_committed_enabled_sizes_are_regenerated():
    sizes = lsup_en_x1.size(committed_table(), sizing.load_supplies(), frame_template.load()["rows"])
    assert sizing.write(sizes) == (ROOT / "sizing" / "lsup_en_x1.toml").read_text()


# tapered buffer

BUFFER_NMOS = Level1(kp=50e-6, vt0=0.5, gamma=0.3, phi2=0.7, lam=0.0, w=1.0, l=0.45)
BUFFER_CORNERS = ("slow", "fight_cold", "fight_hot")
BUFFER_SUPPLIES = {name: Supplies(vdd=1.08, vddio=3.0 if name == "slow" else 3.6) for name in BUFFER_CORNERS}
FIRST_NMOS = Size("sg13_hv_nmos", 1.0, 0.45, 1)
PAD_PF = 15.0


def closed_swing(device, supply, load, start, stop):
    # level 1 without channel-length modulation, saturated down to the overdrive and linear below
    overdrive = supply - device.vt0
    time = 0.0
    if start > overdrive:
        time += load * (start - max(stop, overdrive)) / (device.beta / 2 * overdrive ** 2)
    top = min(start, overdrive)
    if stop < top:
        time += load / (device.beta * overdrive) * math.log(top * (2 * overdrive - stop) / (stop * (2 * overdrive - top)))
    return time


def buffer_table(cold=50e-6, hot=50e-6, slow=50e-6):
    strengths = {"slow": slow, "fight_cold": cold, "fight_hot": hot}
    return {name: corner(hv_nmos=Level1(kp=kp, vt0=0.5, gamma=0.3, phi2=0.7, lam=0.0)) for name, kp in strengths.items()}


def unit_time(supply, start, stop):
    return sizing.swing_time(BUFFER_NMOS, supply, PAD_PF * 1e-12, start, stop)


def delay_unit():
    return unit_time(3.6, 3.6, 1.8) * 1e9


def transition_unit():
    return unit_time(3.0, 2.7, 0.3) * 1e9


def test_swing_time_of_the_transition_is_the_closed_form():
    assert unit_time(3.0, 2.7, 0.3) == pytest.approx(closed_swing(BUFFER_NMOS, 3.0, 15e-12, 2.7, 0.3), rel=1e-4)


def test_swing_time_of_the_delay_is_the_closed_form():
    assert unit_time(3.6, 3.6, 1.8) == pytest.approx(closed_swing(BUFFER_NMOS, 3.6, 15e-12, 3.6, 1.8), rel=1e-4)


def test_swing_time_falls_as_the_width_grows():
    wide = Level1(kp=50e-6, vt0=0.5, gamma=0.3, phi2=0.7, lam=0.0, w=3.0, l=0.45)
    assert sizing.swing_time(wide, 3.0, 15e-12, 2.7, 0.3) == pytest.approx(unit_time(3.0, 2.7, 0.3) / 3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.3, 2.7), (2.7, 0.0), (3.1, 0.3)])
def test_swing_outside_the_supply_fails(start, stop):
    with pytest.raises(SizingError, match="no swing"):
        unit_time(3.0, start, stop)


def test_swing_of_a_device_in_cutoff_fails():
    off = Level1(kp=50e-6, vt0=3.2, gamma=0.3, phi2=0.7, lam=0.0, w=1.0, l=0.45)
    with pytest.raises(CutoffError):
        sizing.swing_time(off, 3.0, 15e-12, 2.7, 0.3)


@pytest.mark.parametrize("cold, hot, weaker", [(40e-6, 60e-6, "fight_cold"), (60e-6, 40e-6, "fight_hot")])
def test_delay_width_comes_from_the_weaker_corner(cold, hot, weaker):
    need = sizing.output_need(buffer_table(cold, hot), BUFFER_SUPPLIES, "sg13_hv_nmos", PAD_PF, 5.0, 1e6)
    assert need.delay_corner == weaker
    assert need.delay_um == pytest.approx(delay_unit() / 5.0 * 50e-6 / 40e-6, rel=1e-6)


@pytest.mark.parametrize("delay_ns, transition_ns, wins", [(1.0, 1e6, "delay"), (1e6, 1.0, "transition")])
def test_last_stage_takes_the_larger_width(delay_ns, transition_ns, wins):
    found = sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, delay_ns,
                                  transition_ns)
    delay, transition = delay_unit() / delay_ns, transition_unit() / transition_ns
    assert found.need.delay_um == pytest.approx(delay, rel=1e-6)
    assert found.need.transition_um == pytest.approx(transition, rel=1e-6)
    assert found.last.fingers == math.ceil(delay if wins == "delay" else transition)


@pytest.mark.parametrize("share, fingers", [(1 - 1e-6, 3), (1 + 1e-6, 4)])
def test_last_stage_just_within_and_past_the_delay(share, fingers):
    delay_ns = delay_unit() / (3.0 * share)
    found = sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, delay_ns, 1e6)
    assert found.last == Size("sg13_hv_nmos", float(fingers), 0.45, fingers)


@pytest.mark.parametrize("share, fingers", [(1 - 1e-6, 9), (1 + 1e-6, 10)])
def test_last_stage_just_within_and_past_the_transition(share, fingers):
    transition_ns = transition_unit() / (9.0 * share)
    found = sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, 1e6, transition_ns)
    assert found.last == Size("sg13_hv_nmos", float(fingers), 0.45, fingers)


def test_buffer_just_fits_and_is_one_finger_short_of_the_room():
    transition_ns = transition_unit() / 9.0
    found = sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, 1e6, transition_ns)
    room = found.middle.fingers + found.last.fingers
    assert sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, room, PAD_PF, 1e6,
                                 transition_ns) == found
    with pytest.raises(SizingError, match="more than the 11 that the row leaves"):
        sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, room - 1, PAD_PF, 1e6, transition_ns)


@pytest.mark.parametrize("first, last, fingers", [(1, 16, 4), (1, 17, 5), (2, 27, 8), (2, 32, 8)])
def test_middle_stage_is_the_geometric_mean_in_whole_fingers(first, last, fingers):
    middle = sizing.taper(Size("sg13_hv_pmos", float(first), 0.45, first), Size("sg13_hv_pmos", float(last), 0.45, last),
                          1.0)
    assert middle == Size("sg13_hv_pmos", float(fingers), 0.45, fingers)


def test_no_taper_between_two_models():
    with pytest.raises(SizingError, match="no taper"):
        sizing.taper(FIRST_NMOS, Size("sg13_hv_pmos", 9.0, 0.45, 9), 1.0)


def test_buffer_without_the_transition_corner_in_the_table_fails():
    table = {name: entries for name, entries in buffer_table().items() if name != "slow"}
    with pytest.raises(SizingError, match="the level-1 table has no corner slow"):
        sizing.tapered_buffer(table, BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, 5.0, 10.0)


def test_buffer_without_its_device_in_the_table_fails():
    table = buffer_table()
    del table["fight_hot"]["sg13_hv_nmos"]
    with pytest.raises(SizingError, match="the level-1 table has no sg13_hv_nmos at fight_hot"):
        sizing.tapered_buffer(table, BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, 5.0, 10.0)


def test_buffer_without_the_transition_corner_in_the_limits_fails():
    supplies = {name: supply for name, supply in BUFFER_SUPPLIES.items() if name != "slow"}
    with pytest.raises(SizingError, match="the limits have no corner slow"):
        sizing.tapered_buffer(buffer_table(), supplies, FIRST_NMOS, 1.0, 1000, PAD_PF, 5.0, 10.0)


def test_buffer_without_a_delay_corner_fails():
    with pytest.raises(SizingError, match="no corner for the delay"):
        sizing.tapered_buffer(buffer_table(), BUFFER_SUPPLIES, FIRST_NMOS, 1.0, 1000, PAD_PF, 5.0, 10.0,
                              delay_corners=())


# lsup_x4

def committed_x4_sizes():
    return {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["fingers"])
            for name, entry in sizing.load("lsup_x4", ROOT / "sizing").items()}


def test_lsup_x4_schematic_holds_the_committed_sizes():
    assert schematic_devices(ROOT / "cells" / "lsup_x4.cdl") == committed_x4_sizes()


def test_committed_lsup_x4_sizes_are_regenerated():
    sizes = lsup_x4.size(committed_table(), sizing.load_supplies(), frame_template.load()["rows"])
    assert sizing.write(sizes) == (ROOT / "sizing" / "lsup_x4.toml").read_text()


def test_lsup_x4_core_and_first_stage_are_lsup_x1s():
    core = committed_sizes()
    sizes = committed_x4_sizes()
    for name, size in core.items():
        assert sizes[name] == size, name


def test_lsup_x4_buffer_has_three_inverters_from_n1():
    sizes = committed_x4_sizes()
    for first, middle, last, _ in lsup_x4.STAGES:
        assert sizes[first].model == sizes[middle].model == sizes[last].model
        assert sizes[first].w_um < sizes[middle].w_um < sizes[last].w_um


@pytest.mark.parametrize("offset, fingers", [(0.0, 47), (-1e-6, 46)])
def test_lsup_x4_room_just_at_and_short_of_a_whole_finger(offset, fingers):
    pitch = layout.finger_pitch(0.45)
    width = (lsup_x4.SIDE_CLEARANCE + lsup_x4.CORE_REACH + 2 * lsup_x4.STAGE_GAP + 2 * layout.diffusion_length(0, 0.45)
             + 47 * pitch + offset)
    assert lsup_x4.room(width) == fingers


def test_lsup_x4_too_narrow_a_cell_leaves_no_room_for_the_buffer():
    rows = frame_template.load()["rows"]
    with pytest.raises(SizingError, match="that the row leaves"):
        lsup_x4.size(committed_table(), sizing.load_supplies(), rows, width=60.0)


def test_lsup_x4_delay_budget_is_a_share_of_what_the_core_leaves():
    assert lsup_x4.delay_budget() == pytest.approx((20.0 - 3.0) * sizing.BUFFER_DELAY_SHARE)


def test_lsup_x4_delay_budget_without_the_core_row_fails(tmp_path):
    limits = '[[spec]]\nname = "lsup_x4_fight_delay"\nfigure = "fight.lsup_x4_delay_ns"\nmax = 20\n'
    (tmp_path / "limits.toml").write_text(limits)
    with pytest.raises(SizingError, match="no row lsup_x1_fight_delay"):
        lsup_x4.delay_budget(tmp_path / "limits.toml")


def test_lsup_x4_transition_target_is_the_registry_limit_with_the_margin():
    assert lsup_x4.transition_target() == pytest.approx(20.0 / sizing.TRANSITION_MARGIN)
