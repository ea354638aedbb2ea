import math
import subprocess
import sys
from pathlib import Path

import pytest

from kite_shift import handcalc
from kite_shift.handcalc import CutoffError, HandcalcError, Level1, NandGate, TableError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def nmos(kp=100e-6, vt0=0.5, gamma=0.0, lam=0.0):
    return Level1(kp=kp, vt0=vt0, gamma=gamma, phi2=0.7, lam=lam)


def inverter(kn=100e-6, kp=100e-6, vtn=0.5, vtp=0.5, vdd=2.5, lam=0.0, gamma=0.0, pmos_body=None):
    return NandGate(
        pull_up=(Level1(kp=kp, vt0=vtp, gamma=gamma, phi2=0.7, lam=lam),),
        pull_down=(Level1(kp=kn, vt0=vtn, gamma=gamma, phi2=0.7, lam=lam),),
        vdd=vdd,
        pmos_body=pmos_body,
    )


# level-1 device

def test_saturation_current():
    # 100 uA/V^2 * 2/1 / 2 * (1.5 - 0.5)^2 * (1 + 0.1 * 2) = 120 uA
    device = Level1(kp=100e-6, vt0=0.5, gamma=0.0, phi2=0.7, lam=0.1, w=2.0, l=1.0)
    assert device.current(1.5, 2.0) == pytest.approx(120e-6)
    assert device.region(1.5, 2.0) == handcalc.SATURATION


def test_linear_current():
    # 200 uA/V^2 * (1.0 * 0.5 - 0.5^2 / 2) * (1 + 0.1 * 0.5) = 78.75 uA
    device = Level1(kp=100e-6, vt0=0.5, gamma=0.0, phi2=0.7, lam=0.1, w=2.0, l=1.0)
    assert device.current(1.5, 0.5) == pytest.approx(78.75e-6)
    assert device.region(1.5, 0.5) == handcalc.LINEAR


def test_current_is_continuous_at_saturation():
    device = nmos(lam=0.1)
    assert device.current(1.5, 1.0 - 1e-9) == pytest.approx(device.current(1.5, 1.0), rel=1e-8)


def test_body_effect():
    # 0.5 + 0.4 * (sqrt(0.7 + 0.2) - sqrt(0.7)) = 0.5 + 0.4 * (0.948683 - 0.836660) = 0.544809 V
    device = nmos(gamma=0.4)
    assert device.threshold(0.0) == 0.5
    assert device.threshold(0.2) == pytest.approx(0.544809, abs=1e-6)


def test_just_in_cutoff():
    device = nmos(gamma=0.4)
    vt = device.threshold(0.2)
    assert device.current(vt - 1e-9, 1.0, 0.2) == 0.0
    assert device.region(vt - 1e-9, 1.0, 0.2) == handcalc.CUTOFF
    assert device.current(vt + 1e-6, 1.0, 0.2) > 0.0


def test_forward_bias_beyond_two_phi_f():
    device = nmos(gamma=0.4)
    assert device.threshold(-0.7) == pytest.approx(0.5 - 0.4 * math.sqrt(0.7))
    with pytest.raises(HandcalcError, match="forward biases"):
        device.threshold(-0.7 - 1e-9)


def test_drain_below_source():
    with pytest.raises(HandcalcError, match="below the source"):
        nmos().current(1.0, -0.1)


# switching threshold, section 6.4

def test_symmetric_threshold_is_half_the_supply():
    assert handcalc.switching_threshold(1.0, 2.5, 0.5, 0.5) == pytest.approx(1.25)
    assert handcalc.switching_threshold(1.0, 1.2, 0.35, 0.35) == pytest.approx(0.6)


def test_threshold_at_kr_3():
    # the curve of Figure 6.14 at KR = 3, from equation 6.27:
    # (0.5 * sqrt(3) + 2.0) / (sqrt(3) + 1) = 2.866025 / 2.732051 = 1.049038 V
    assert handcalc.switching_threshold(3.0, 2.5, 0.5, 0.5) == pytest.approx(1.049038, abs=1e-6)


def test_threshold_from_the_curve_agrees_at_kr_3():
    gate = inverter(kn=300e-6)
    assert gate.threshold((0,)) == pytest.approx(1.049038, abs=1e-6)


def test_threshold_mirrors_with_thresholds_in_both_orders():
    vm = handcalc.switching_threshold(3.0, 2.5, 0.4, 0.6)
    mirrored = handcalc.switching_threshold(1.0 / 3.0, 2.5, 0.6, 0.4)
    assert vm == pytest.approx(2.5 - mirrored)
    assert vm != pytest.approx(handcalc.switching_threshold(3.0, 2.5, 0.6, 0.4))


def test_ratio_for_half_the_supply():
    # Example 6.9: ((2.5 - 0.5 - 1.25) / (1.25 - 0.5))^2 = 1.0
    assert handcalc.ratio_for_threshold(1.25, 2.5, 0.5, 0.5) == pytest.approx(1.0)


def test_ratio_round_trip():
    vm = handcalc.switching_threshold(3.0, 2.5, 0.4, 0.6)
    assert handcalc.ratio_for_threshold(vm, 2.5, 0.4, 0.6) == pytest.approx(3.0)


def test_both_devices_just_in_cutoff():
    for function in (handcalc.switching_threshold, handcalc.input_low_voltage, handcalc.input_high_voltage):
        with pytest.raises(CutoffError, match="no input at which both devices"):
            function(1.0, 1.0 - 1e-6, 0.5, 0.5)
        assert 0.5 - 1e-3 < function(1.0, 1.0 + 1e-6, 0.5, 0.5) < 0.5 + 1e-3


def test_threshold_just_below_ground():
    # a depletion NMOS puts VM at 0 V when sqrt(KR) = (2.5 - 0.5) / 0.1 = 20
    assert handcalc.switching_threshold(400.0 * 0.999, 2.5, -0.1, 0.5) > 0.0
    with pytest.raises(HandcalcError, match="VM .* outside the rails"):
        handcalc.switching_threshold(400.0 * 1.001, 2.5, -0.1, 0.5)


def test_threshold_just_above_the_supply():
    # a PMOS with |VTP| = -0.1 V puts VM at 2.5 V when sqrt(KR) = 0.1 / 2.0 = 0.05
    assert handcalc.switching_threshold(0.0025 * 1.001, 2.5, 0.5, -0.1) < 2.5
    with pytest.raises(HandcalcError, match="VM .* outside the rails"):
        handcalc.switching_threshold(0.0025 * 0.999, 2.5, 0.5, -0.1)


def test_ratio_just_out_of_reach():
    assert handcalc.ratio_for_threshold(2.0 - 1e-3, 2.5, 0.5, 0.5) > 0.0
    with pytest.raises(HandcalcError, match="no KR puts VM at"):
        handcalc.ratio_for_threshold(2.0 + 1e-6, 2.5, 0.5, 0.5)
    assert handcalc.ratio_for_threshold(0.5 + 1e-3, 2.5, 0.5, 0.5) > 1e5
    with pytest.raises(HandcalcError, match="no KR puts VM at"):
        handcalc.ratio_for_threshold(0.5, 2.5, 0.5, 0.5)


def test_wanted_threshold_outside_the_rails():
    with pytest.raises(HandcalcError, match="outside the rails"):
        handcalc.ratio_for_threshold(-1e-6, 2.5, -0.1, -0.1)
    with pytest.raises(HandcalcError, match="outside the rails"):
        handcalc.ratio_for_threshold(2.5 + 1e-6, 2.5, -0.1, -0.1)


def test_down_shifter_cannot_switch_at_half_of_iovdd():
    # half of IOVDD is above VDD itself, and 0.6 V is above VDD - |VTP| = 1.08 - 0.5 V
    with pytest.raises(HandcalcError, match="outside the rails"):
        handcalc.ratio_for_threshold(1.65, 1.08, 0.45, 0.5)
    with pytest.raises(HandcalcError, match="no KR puts VM at"):
        handcalc.ratio_for_threshold(0.6, 1.08, 0.45, 0.5)
    assert handcalc.ratio_for_threshold(0.55, 1.08, 0.45, 0.5) == pytest.approx(0.09)


# unity-gain points and noise margins

def test_symmetric_unity_gain_points():
    # (3 * 2.5 + 2 * 0.5) / 8 = 1.0625 V and (5 * 2.5 - 2 * 0.5) / 8 = 1.4375 V
    vil = handcalc.input_low_voltage(1.0, 2.5, 0.5, 0.5)
    vih = handcalc.input_high_voltage(1.0, 2.5, 0.5, 0.5)
    assert vil == pytest.approx(1.0625, abs=1e-8)
    assert vih == pytest.approx(1.4375, abs=1e-8)
    assert vil + vih == pytest.approx(2.5, abs=1e-8)


def test_unity_gain_points_mirror_with_thresholds_in_both_orders():
    vil = handcalc.input_low_voltage(3.0, 2.5, 0.4, 0.6)
    vih = handcalc.input_high_voltage(3.0, 2.5, 0.4, 0.6)
    assert vil == pytest.approx(2.5 - handcalc.input_high_voltage(1.0 / 3.0, 2.5, 0.6, 0.4), abs=1e-8)
    assert vih == pytest.approx(2.5 - handcalc.input_low_voltage(1.0 / 3.0, 2.5, 0.6, 0.4), abs=1e-8)
    assert vil < handcalc.switching_threshold(3.0, 2.5, 0.4, 0.6) < vih


def test_unity_gain_points_on_the_curve():
    gate = inverter(kn=300e-6, vtn=0.4, vtp=0.6)
    step = 1e-4
    for vin in (handcalc.input_low_voltage(3.0, 2.5, 0.4, 0.6), handcalc.input_high_voltage(3.0, 2.5, 0.4, 0.6)):
        slope = (gate.output([vin + step]) - gate.output([vin - step])) / (2 * step)
        assert slope == pytest.approx(-1.0, abs=1e-3)


def test_noise_margins():
    levels = handcalc.critical_voltages(1.0, 2.5, 0.5, 0.5)
    assert levels.nml == pytest.approx(1.0625, abs=1e-8)
    assert levels.nmh == pytest.approx(1.0625, abs=1e-8)


def test_noise_margins_of_a_stage_driven_from_another_supply():
    levels = handcalc.critical_voltages(1.0, 1.2, 0.45, 0.5, voh=3.3)
    assert levels.nmh == pytest.approx(3.3 - levels.vih)
    assert levels.nml == pytest.approx(levels.vil)
    assert 0.45 < levels.vil < levels.vm < levels.vih < 1.2 - 0.5


# critical voltages of a transfer curve

def logistic(vdd, middle, scale, inverting=False):
    def curve(vin):
        level = vdd / (1.0 + math.exp(-(vin - middle) / scale))
        return vdd - level if inverting else level
    return curve


def logistic_unity_gain(vdd, middle, scale):
    # slope 1 where e / (1 + e)^2 = scale / vdd, with e = exp(-(vin - middle) / scale)
    b = vdd / scale - 2.0
    e = (b + math.sqrt(b * b - 4.0)) / 2.0
    return middle - scale * math.log(e), middle + scale * math.log(e)


def limited(vdd, gain):
    return lambda vin: vdd / 2 * (1.0 + math.tanh(gain * (vin - vdd / 2) / (vdd / 2)))


def test_points_of_a_level1_inverter_agree_with_the_regime_equations():
    gate = inverter(kn=300e-6, vtn=0.4, vtp=0.6)
    points = handcalc.transfer_points(lambda vin: gate.output([vin]), 2.5, inverting=True)
    assert points.vil == pytest.approx(handcalc.input_low_voltage(3.0, 2.5, 0.4, 0.6), abs=2e-4)
    assert points.vm == pytest.approx(handcalc.switching_threshold(3.0, 2.5, 0.4, 0.6), abs=2e-4)
    assert points.vih == pytest.approx(handcalc.input_high_voltage(3.0, 2.5, 0.4, 0.6), abs=2e-4)


def test_points_of_a_rising_logistic_curve():
    vil, vih = logistic_unity_gain(1.08, 0.5, 0.04)
    points = handcalc.transfer_points(logistic(1.08, 0.5, 0.04), 1.08, inverting=False)
    assert points.vm == pytest.approx(0.5, abs=1e-4)
    assert points.vil == pytest.approx(vil, abs=1e-4)
    assert points.vih == pytest.approx(vih, abs=1e-4)


def test_rising_curve_switches_at_half_the_supply_and_not_on_the_diagonal():
    points = handcalc.transfer_points(logistic(1.2, 0.45, 0.03), 1.2, inverting=False)
    assert points.vm == pytest.approx(0.45, abs=1e-4)


def test_falling_curve_switches_on_the_diagonal():
    # the falling logistic meets vout = vin where 1.2 / (1 + exp(-(v - 0.45) / 0.03)) = 1.2 - v
    points = handcalc.transfer_points(logistic(1.2, 0.45, 0.03, inverting=True), 1.2, inverting=True)
    curve = logistic(1.2, 0.45, 0.03, inverting=True)
    assert curve(points.vm) == pytest.approx(points.vm, abs=1e-4)
    assert points.vm != pytest.approx(0.45, abs=1e-3)


def test_gain_just_above_one_is_found():
    points = handcalc.transfer_points(limited(1.2, 1.02), 1.2, inverting=False)
    assert points.vil < 0.6 < points.vih


def test_gain_just_below_one_fails():
    with pytest.raises(HandcalcError, match="below 1"):
        handcalc.transfer_points(limited(1.2, 0.98), 1.2, inverting=False)


def test_curve_steep_at_a_rail_fails():
    with pytest.raises(HandcalcError, match="gain at 0 V .* not below 1"):
        handcalc.transfer_points(lambda vin: 0.6 + 2.0 * (vin - 0.6), 1.2, inverting=False)


@pytest.mark.parametrize("inverting", [False, True])
def test_curve_that_never_switches_fails(inverting):
    with pytest.raises(HandcalcError, match="does not switch"):
        handcalc.transfer_points(lambda vin: 0.0, 1.2, inverting=inverting)


def test_curve_on_a_garbled_supply_fails():
    with pytest.raises(HandcalcError, match="supply: expected a finite number"):
        handcalc.transfer_points(lambda vin: vin, float("nan"), inverting=False)


# series stack

def test_two_device_stack():
    # bottom linear at 0.2 V: 100 uA/V^2 * ((1.2 - 0.5) * 0.2 - 0.2^2 / 2) = 12 uA
    # top saturated, VT = 0.544809 V at VSB = 0.2 V: 12 uA = 50 uA/V^2 * VOV^2, VOV = 0.489898 V
    # so its gate is at 0.2 + 0.544809 + 0.489898 = 1.234707 V
    device = nmos(gamma=0.4)
    point = handcalc.series_stack([device, device], [1.2, 1.234707], 2.5)
    assert point.current == pytest.approx(12e-6, rel=1e-5)
    assert point.sources == pytest.approx((0.0, 0.2), abs=1e-5)
    assert point.thresholds == pytest.approx((0.5, 0.544809), abs=1e-5)
    assert point.regions == (handcalc.LINEAR, handcalc.SATURATION)


def test_stack_with_gates_in_both_orders():
    device = nmos(gamma=0.4)
    upright = handcalc.series_stack([device, device], [1.2, 1.234707], 2.5)
    swapped = handcalc.series_stack([device, device], [1.234707, 1.2], 2.5)
    assert swapped.current < upright.current
    for point, gates in ((upright, (1.2, 1.234707)), (swapped, (1.234707, 1.2))):
        node = point.sources[1]
        assert device.current(gates[0], node) == pytest.approx(point.current, rel=1e-6)
        assert device.current(gates[1] - node, 2.5 - node, node) == pytest.approx(point.current, rel=1e-6)


def test_stack_carries_one_current_with_lambda():
    device = nmos(kp=300e-6, gamma=0.1, lam=0.05)
    point = handcalc.series_stack([device] * 3, [2.5, 1.8, 2.2], 1.3)
    drains = point.sources[1:] + (1.3,)
    for gate, source, drain in zip((2.5, 1.8, 2.2), point.sources, drains):
        assert device.current(gate - source, drain - source, source) == pytest.approx(point.current, rel=1e-6)
    assert point.thresholds[2] > point.thresholds[1] > point.thresholds[0] == 0.5


def test_stack_device_just_in_cutoff():
    device = nmos(gamma=0.4)
    with pytest.raises(CutoffError, match="stack device 1 stays in cutoff"):
        handcalc.series_stack([device, device], [2.5, 0.5], 2.5)
    assert handcalc.series_stack([device, device], [2.5, 0.5 + 1e-3], 2.5).current > 0.0


def test_stack_with_no_drain_voltage():
    device = nmos()
    assert handcalc.series_stack([device, device], [2.5, 2.5], 0.0).current == 0.0
    with pytest.raises(HandcalcError, match="below the grounded bottom source"):
        handcalc.series_stack([device, device], [2.5, 2.5], -0.1)


def test_stack_needs_a_gate_per_device():
    with pytest.raises(HandcalcError, match="do not pair up"):
        handcalc.series_stack([nmos()], [2.5, 2.5], 1.0)


# static gate

def test_curve_in_regime_two():
    # u = 1.0 - sqrt(1.0^2 - 0.5^2) = 0.133975, so VOUT = 2.5 - 0.133975 = 2.366025 V
    curve = inverter().curve((0,), points=11)
    assert dict(curve)[1.0] == pytest.approx(2.366025, abs=1e-6)
    assert curve[0][1] == pytest.approx(2.5, abs=1e-8)
    assert curve[-1][1] == pytest.approx(0.0, abs=1e-8)


def test_curve_passes_through_its_threshold():
    gate = inverter(kn=300e-6, lam=0.05)
    vm = gate.threshold((0,))
    assert gate.output([vm]) == pytest.approx(vm, abs=1e-6)


def test_upper_inputs_switch_later():
    gate = handcalc.nand3(0.05)
    bottom, middle, top = (gate.threshold((index,)) for index in range(3))
    assert bottom < middle < top


def test_threshold_range_in_both_orders():
    gate = handcalc.nand3(0.05)
    least, greatest = gate.threshold_range([(0,), (2,)])
    assert (least, greatest) == gate.threshold_range([(2,), (0,)])
    assert least == gate.threshold((0,))
    assert greatest == gate.threshold((2,))


def test_gate_output_floats():
    with pytest.raises(CutoffError, match="output floats"):
        inverter(vdd=0.8).output([0.4])


def test_gate_dead_band_just_past_the_supply():
    with pytest.raises(CutoffError, match="no VM"):
        inverter(vdd=1.0 - 1e-6).threshold((0,))
    assert inverter(vdd=1.0 + 1e-3).threshold((0,)) == pytest.approx(0.5005, abs=1e-6)


def test_held_input_keeps_the_stack_off():
    gate = handcalc.nand3(0.05)
    with pytest.raises(CutoffError, match="pull-down stack stays in cutoff"):
        gate.threshold((0,), held=0.5)
    assert 0.0 < gate.threshold((0,), held=0.5 + 1e-3) < 2.5


def test_pmos_in_the_wrong_well_stays_off():
    # VT = 0.5 + 0.9 * (sqrt(0.7 + 2.1) - sqrt(0.7)) = 1.253 V, above the 1.2 V supply
    gate = inverter(vdd=1.2, vtn=0.4, vtp=0.5, gamma=0.9, pmos_body=3.3)
    with pytest.raises(CutoffError, match="pull-up stays in cutoff"):
        gate.threshold((0,))
    assert 0.4 < inverter(vdd=1.2, vtn=0.4, vtp=0.5, gamma=0.9).threshold((0,)) < 0.7


# parameter table

def test_table_loads():
    table = handcalc.load_table(CASES / "level1_complete.toml")
    assert set(table) == set(handcalc.CORNERS)
    device = table["typ"]["sg13_lv_nmos"]
    assert device.kp == pytest.approx(123.4e-6)
    assert (device.w, device.l, device.vt0, device.gamma, device.phi2, device.lam) == (
        0.8, 0.13, 0.345, 0.21, 0.85, 0.12)
    assert device.beta == pytest.approx(123.4e-6 * 0.8 / 0.13)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="absent.toml: no such level-1 table"):
        handcalc.load_table(tmp_path / "absent.toml")


@pytest.mark.parametrize("name, message", [
    ("level1_garbled.toml", "not TOML"),
    ("level1_missing_key.toml", r"\[typ.sg13_lv_nmos\] is missing 'phi2_v'"),
    ("level1_string.toml", r"\[typ.sg13_lv_nmos\] vt0_v is not a finite number"),
    ("level1_nan.toml", r"\[typ.sg13_lv_nmos\] gamma_v_half is not a finite number"),
    ("level1_zero.toml", r"\[typ.sg13_lv_nmos\] lambda_v is not positive"),
    ("level1_unknown_key.toml", r"\[typ.sg13_lv_nmos\] has the unknown key 'vth_v'"),
    ("level1_typ_only.toml", r"\[slow.sg13_lv_nmos\] is missing"),
])
def test_bad_table(name, message):
    with pytest.raises(TableError, match=message):
        handcalc.load_table(CASES / name)


def test_table_error_is_a_value_error():
    assert issubclass(TableError, ValueError)
    assert issubclass(CutoffError, ValueError)


# the book's three-input NAND

def made_up_thresholds(offsets):
    # the lowest subcase comes first in case I and last in case II
    thresholds = {}
    for case, choices in handcalc.NAND3_CASES.items():
        for varied in choices:
            name = handcalc.input_names(varied)
            for lam, offset in offsets.items():
                low = 0.05 if name in ("A", "AB") else 0.0
                thresholds[case, name, lam] = handcalc.NAND3_BOOK[case] + offset - low
    return thresholds


@pytest.mark.parametrize("offsets, better", [
    ({0.01: 0.002, 0.05: 0.006}, "lambda 0.01 1/V matches"),
    ({0.01: 0.006, 0.05: 0.002}, "lambda 0.05 1/V matches"),
])
def test_nand3_report_names_the_closer_lambda(offsets, better):
    report = handcalc.nand3_report(made_up_thresholds(offsets))
    assert better in report
    assert "within 2.0 mV of all three against 6.0 mV" in report
    assert "1.092 to 1.142" in report
    assert "1.302 to 1.352" in report

def test_nand3_command_prints_three_rows():
    result = subprocess.run([sys.executable, "-m", "kite_shift.handcalc", "nand3"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.split()[:1] in (["I"], ["II"], ["III"])]
    assert len(rows) == 3
