import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\w+)", re.M | re.I)
ISOLATION_CURVE = "bench_stub_iso_lo_x1_logistic.sp"
CLAMP_HIGH_CURVE = "bench_stub_iso_hi_x1_logistic.sp"

# a working stand-in for each cell of a bench that a test does not look at
STAND_INS = {"lsup_x1": "bench_stub_hysteresis.sp", "lsdn_x1": "bench_stub_lsdn_buffer.sp",
             "iso_lo_x1": ISOLATION_CURVE, "iso_hi_x1": CLAMP_HIGH_CURVE}
STAND_INS["iso_latch_x1"] = "bench_stub_iso_latch_x1_keeps.sp"
STAND_INS["lsdn_x4"] = "bench_stub_lsdn_x4_buffer.sp"
STAND_INS["lsup_x4"] = "bench_stub_lsup_x4_threshold.sp"


def stubs(names, stand_ins=True):
    names = (names,) if isinstance(names, (str, Path)) else names
    text = "\n".join((CASES / name).read_text() for name in names)
    defined = {name.lower() for name in SUBCIRCUIT.findall(text)}
    for cell, stand_in in STAND_INS.items():
        if stand_ins and cell not in defined:
            text += "\n" + (CASES / stand_in).read_text()
    return text


def simulate(bench, names, tmp_path, vdd=1.08, vddio=3.6, stand_ins=True):
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace(".include $ROOT/benches/wells.inc", (CASES / "bench_stub_wells.sp").read_text())
    deck = "\n".join([title, f".param vdd={vdd}", f".param vddio={vddio}", stubs(names, stand_ins), body])
    (tmp_path / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)


def printed(bench, names, tmp_path, vdd=1.08, vddio=3.6):
    result = simulate(bench, names, tmp_path, vdd, vddio)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def run(bench, names, tmp_path, vdd=1.08, vddio=3.6):
    return {name: float(value) for name, value in FIGURE.findall(printed(bench, names, tmp_path, vdd, vddio))}


# fight

def test_fight_finds_threshold_of_stub(tmp_path):
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert 0.8 < figures["lsup_x1_vmin_v"] <= 0.8 + 0.75 / 256 + 1e-6


def test_fight_delay_is_slower_edge(tmp_path):
    # 50 % of an rc step into the stub's 100 fF and the bench's 20 fF, 2 kohm rising and 1 kohm falling
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert figures["lsup_x1_delay_ns"] == pytest.approx(2e3 * 120e-15 * 0.6931 * 1e9, abs=0.005)


def test_fight_reports_stub_that_never_follows(tmp_path):
    figures = run("fight", "bench_stub_never.sp", tmp_path)
    assert figures["lsup_x1_vmin_v"] == 9.99


# vtc

def test_vtc_finds_thresholds_of_stub(tmp_path):
    figures = run("vtc", ("bench_stub_hysteresis.sp", ISOLATION_CURVE), tmp_path)
    step = 1.08 / 1024 + 1e-6
    assert 0.7 < figures["lsup_x1_vih_v"] <= 0.7 + step
    assert 0.4 - step <= figures["lsup_x1_vil_v"] < 0.4
    assert figures["lsup_x1_nmh_v"] == pytest.approx(1.08 - figures["lsup_x1_vih_v"])
    assert figures["lsup_x1_nml_v"] == figures["lsup_x1_vil_v"]


def test_vtc_unity_gain_points_of_logistic_inverter(tmp_path):
    # slope -1 where e / (1 + e)^2 = 0.05 / 1.08, at 0.54 -+ 0.05 ln 19.55
    figures = run("vtc", ("bench_stub_hysteresis.sp", ISOLATION_CURVE), tmp_path)
    assert figures["lsup_x1_inverter_vm_v"] == pytest.approx(0.54, abs=0.003)
    assert figures["lsup_x1_inverter_vil_v"] == pytest.approx(0.3913, abs=0.004)
    assert figures["lsup_x1_inverter_vih_v"] == pytest.approx(0.6887, abs=0.004)


# static

@pytest.mark.parametrize("stub", ["bench_stub_leaky_high.sp", "bench_stub_leaky_low.sp"])
def test_static_takes_worst_state_and_rail(stub, tmp_path):
    # the ground rail carries both currents in the leaky state: 36 nA plus 50 nA
    figures = run("static", stub, tmp_path)
    assert figures["lsup_x1_iddq_na"] == pytest.approx(86.0, rel=0.01)


# vtc of iso_lo_x1

def logistic_unity_gain(vdd, middle, scale):
    # slope 1 where e / (1 + e)^2 = scale / vdd, with e = exp(-(vin - middle) / scale)
    b = vdd / scale - 2.0
    e = (b + math.sqrt(b * b - 4.0)) / 2.0
    return middle - scale * math.log(e), middle + scale * math.log(e)


def test_vtc_finds_isolation_thresholds_of_logistic_stub(tmp_path):
    figures = run("vtc", ("bench_stub_hysteresis.sp", ISOLATION_CURVE), tmp_path)
    vil, vih = logistic_unity_gain(1.08, 0.5, 0.04)
    assert figures["iso_lo_x1_vm_v"] == pytest.approx(0.5, abs=0.002)
    assert figures["iso_lo_x1_vil_v"] == pytest.approx(vil, abs=0.003)
    assert figures["iso_lo_x1_vih_v"] == pytest.approx(vih, abs=0.003)
    assert figures["iso_lo_x1_nml_v"] == figures["iso_lo_x1_vil_v"]
    assert figures["iso_lo_x1_nmh_v"] == pytest.approx(1.08 - figures["iso_lo_x1_vih_v"])


def test_vtc_finds_nand_thresholds_of_logistic_stub(tmp_path):
    figures = run("vtc", ("bench_stub_hysteresis.sp", ISOLATION_CURVE), tmp_path)
    vil, vih = logistic_unity_gain(1.08, 0.56, 0.05)

    # the falling nand curve meets vout = vin
    low, high = 0.0, 1.08
    while high - low > 1e-6:
        middle = (low + high) / 2
        if 1.08 - 1.08 / (1 + math.exp(-(middle - 0.56) / 0.05)) > middle:
            low = middle
        else:
            high = middle
    assert figures["iso_lo_x1_nand_vm_v"] == pytest.approx(low, abs=0.002)
    assert figures["iso_lo_x1_nand_vil_v"] == pytest.approx(vil, abs=0.003)
    assert figures["iso_lo_x1_nand_vih_v"] == pytest.approx(vih, abs=0.003)


# isolation

def test_isolation_rows_take_a_at_half_the_supply(tmp_path):
    figures = run("isolation", "bench_stub_iso_lo_x1_clamp.sp", tmp_path)
    assert figures["iso_lo_x1_clamp_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["iso_lo_x1_float_iddq_na"] == pytest.approx(40.0, rel=1e-3)


def test_isolation_prints_a_at_each_rail(tmp_path):
    figures = run("isolation", "bench_stub_iso_lo_x1_clamp.sp", tmp_path)
    assert figures["iso_lo_x1_iddq_a_low_na"] == pytest.approx(10.0, rel=1e-3)
    assert figures["iso_lo_x1_iddq_a_high_na"] == pytest.approx(25.0, rel=1e-3)
    assert figures["iso_lo_x1_clamp_a_low_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["iso_lo_x1_clamp_a_high_v"] == pytest.approx(0.02, abs=1e-6)


def test_isolation_prints_each_row_once(tmp_path):
    result = simulate("isolation", "bench_stub_iso_lo_x1_clamp.sp", tmp_path)
    names = [name for name, _ in FIGURE.findall(result.stdout)]
    assert names.count("iso_lo_x1_clamp_v") == 1
    assert names.count("iso_lo_x1_float_iddq_na") == 1


def test_isolation_just_past_both_limits_below_ground_and_back_into_vdd(tmp_path):
    figures = run("isolation", "bench_stub_iso_lo_x1_leaky.sp", tmp_path)
    assert figures["iso_lo_x1_clamp_v"] == pytest.approx(0.101, abs=1e-6)
    assert figures["iso_lo_x1_float_iddq_na"] == pytest.approx(100.5, rel=1e-4)


def test_isolation_without_the_cell_fails(tmp_path):
    result = simulate("isolation", "bench_stub_wells.sp", tmp_path, stand_ins=False)
    assert result.returncode != 0
    assert not [name for name, _ in FIGURE.findall(result.stdout) if name.startswith("iso_lo_x1")]


# iso_hi_x1

def falling_crossing(vdd, middle, scale):
    # where the falling logistic curve of the nor meets vout = vin
    low, high = 0.0, vdd
    while high - low > 1e-6:
        point = (low + high) / 2
        if vdd - vdd / (1 + math.exp(-(point - middle) / scale)) > point:
            low = point
        else:
            high = point
    return low


def test_vtc_finds_clamp_high_thresholds_of_logistic_stub(tmp_path):
    figures = run("vtc", ("bench_stub_hysteresis.sp", CLAMP_HIGH_CURVE), tmp_path)
    vil, vih = logistic_unity_gain(1.08, 0.62, 0.03)
    assert figures["iso_hi_x1_vm_v"] == pytest.approx(0.62, abs=0.002)
    assert figures["iso_hi_x1_vil_v"] == pytest.approx(vil, abs=0.003)
    assert figures["iso_hi_x1_vih_v"] == pytest.approx(vih, abs=0.003)
    assert figures["iso_hi_x1_nml_v"] == figures["iso_hi_x1_vil_v"]
    # both figures are printed to six digits
    assert figures["iso_hi_x1_nmh_v"] == pytest.approx(1.08 - figures["iso_hi_x1_vih_v"], abs=2e-6)


def test_vtc_finds_nor_thresholds_of_logistic_stub(tmp_path):
    figures = run("vtc", ("bench_stub_hysteresis.sp", CLAMP_HIGH_CURVE), tmp_path)
    vil, vih = logistic_unity_gain(1.08, 0.58, 0.06)
    assert figures["iso_hi_x1_nor_vm_v"] == pytest.approx(falling_crossing(1.08, 0.58, 0.06), abs=0.002)
    assert figures["iso_hi_x1_nor_vil_v"] == pytest.approx(vil, abs=0.003)
    assert figures["iso_hi_x1_nor_vih_v"] == pytest.approx(vih, abs=0.003)


def test_vtc_reads_each_isolation_cell_from_its_own_curve(tmp_path):
    figures = run("vtc", ("bench_stub_hysteresis.sp", ISOLATION_CURVE, CLAMP_HIGH_CURVE), tmp_path)
    assert figures["iso_lo_x1_vm_v"] == pytest.approx(0.5, abs=0.002)
    assert figures["iso_hi_x1_vm_v"] == pytest.approx(0.62, abs=0.002)


def test_vtc_holds_iso_low(tmp_path):
    # the clamp stub follows a only while iso is low, and crosses half the supply at vdd/2
    figures = run("vtc", ("bench_stub_hysteresis.sp", "bench_stub_iso_hi_x1_clamp.sp"), tmp_path)
    assert figures["iso_hi_x1_vm_v"] == pytest.approx(0.54, abs=0.002)


def test_isolation_drop_below_vdd_with_a_at_half_the_supply(tmp_path):
    figures = run("isolation", "bench_stub_iso_hi_x1_clamp.sp", tmp_path)
    assert figures["iso_hi_x1_clamp_drop_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["iso_hi_x1_float_iddq_na"] == pytest.approx(60.0, rel=1e-3)


def test_isolation_prints_the_clamp_high_cell_at_each_rail(tmp_path):
    figures = run("isolation", "bench_stub_iso_hi_x1_clamp.sp", tmp_path)
    assert figures["iso_hi_x1_iddq_a_low_na"] == pytest.approx(15.0, rel=1e-3)
    assert figures["iso_hi_x1_iddq_a_high_na"] == pytest.approx(35.0, rel=1e-3)
    assert figures["iso_hi_x1_clamp_drop_a_low_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["iso_hi_x1_clamp_drop_a_high_v"] == pytest.approx(0.03, abs=1e-6)


def test_isolation_reads_the_current_of_each_cell_alone(tmp_path):
    # 40 nA of iso_lo_x1 and 60 nA of iso_hi_x1, each from a source of its own
    figures = run("isolation", ("bench_stub_iso_lo_x1_clamp.sp", "bench_stub_iso_hi_x1_clamp.sp"), tmp_path)
    assert figures["iso_lo_x1_float_iddq_na"] == pytest.approx(40.0, rel=1e-3)
    assert figures["iso_hi_x1_float_iddq_na"] == pytest.approx(60.0, rel=1e-3)


def test_isolation_prints_each_clamp_high_row_once(tmp_path):
    result = simulate("isolation", "bench_stub_iso_hi_x1_clamp.sp", tmp_path)
    names = [name for name, _ in FIGURE.findall(result.stdout)]
    assert names.count("iso_hi_x1_clamp_drop_v") == 1
    assert names.count("iso_hi_x1_float_iddq_na") == 1


def test_isolation_just_past_both_clamp_high_limits_and_back_into_vdd(tmp_path):
    figures = run("isolation", "bench_stub_iso_hi_x1_leaky.sp", tmp_path)
    assert figures["iso_hi_x1_clamp_drop_v"] == pytest.approx(0.101, abs=1e-6)
    assert figures["iso_hi_x1_float_iddq_na"] == pytest.approx(100.5, rel=1e-4)


def test_isolation_without_the_clamp_high_cell_fails(tmp_path):
    result = simulate("isolation", ("bench_stub_wells.sp", ISOLATION_CURVE), tmp_path, stand_ins=False)
    assert result.returncode != 0
    assert not [name for name, _ in FIGURE.findall(result.stdout) if name.startswith("iso_hi_x1")]


# isolation of iso_latch_x1

LATCH = "bench_stub_iso_latch_x1_keeps.sp"
HOLD = re.compile(r"^\.param hold = (\d+)u$", re.M)


def latch_stub(tmp_path, low="0.02", high="0.03", holding_low="40n", holding_high="60n", into_vdd=False):
    # the keeping stub with its offsets of X and its currents while it holds changed
    text = (CASES / LATCH).read_text()
    for old, new in (("? 0.02 :", f"? {low} :"), ("- 0.03", f"- {high}"), ("? 40n : 60n", f"? {holding_low} : {holding_high}")):
        assert old in text
        text = text.replace(old, new)
    if into_vdd:
        text = text.replace("bcore VDD VSS", "bcore VSS VDD")
    path = tmp_path / "stub.sp"
    path.write_text(text)
    return path


def hold_window():
    return float(HOLD.search((ROOT / "benches" / "isolation.sp").read_text()).group(1)) * 1e-6


def test_latch_rows_take_a_at_half_the_supply_and_the_worse_level(tmp_path):
    figures = run("isolation", LATCH, tmp_path)
    assert figures["iso_latch_x1_hold_error_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["iso_latch_x1_float_iddq_na"] == pytest.approx(60.0, rel=1e-3)


def test_latch_rows_take_the_worse_level_in_the_other_order(tmp_path):
    stub = latch_stub(tmp_path, low="0.03", high="0.02", holding_low="60n", holding_high="40n")
    figures = run("isolation", stub, tmp_path)
    assert figures["iso_latch_x1_hold_error_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["iso_latch_x1_float_iddq_na"] == pytest.approx(60.0, rel=1e-3)


def test_latch_prints_a_at_each_rail_and_the_window(tmp_path):
    figures = run("isolation", LATCH, tmp_path)
    assert figures["iso_latch_x1_iddq_a_low_na"] == pytest.approx(10.0, rel=1e-3)
    assert figures["iso_latch_x1_iddq_a_high_na"] == pytest.approx(25.0, rel=1e-3)
    assert figures["iso_latch_x1_hold_error_a_low_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["iso_latch_x1_hold_error_a_high_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["iso_latch_x1_hold_window_us"] == pytest.approx(hold_window() * 1e6)


def test_latch_prints_each_row_once(tmp_path):
    result = simulate("isolation", LATCH, tmp_path)
    names = [name for name, _ in FIGURE.findall(result.stdout)]
    assert names.count("iso_latch_x1_hold_error_v") == 1
    assert names.count("iso_latch_x1_float_iddq_na") == 1


def test_latch_just_past_both_limits_with_the_current_back_into_vdd(tmp_path):
    figures = run("isolation", latch_stub(tmp_path, low="0.101", holding_low="100.5n", into_vdd=True), tmp_path)
    assert figures["iso_latch_x1_hold_error_v"] == pytest.approx(0.101, abs=1e-6)
    assert figures["iso_latch_x1_float_iddq_na"] == pytest.approx(100.5, rel=1e-4)


def test_latch_that_loses_its_level_is_caught_by_the_end_of_the_window(tmp_path):
    # S leaks from either rail towards A at vdd/2 with 50 us, from the time A moved, 5 ns after ISO_N fell
    figures = run("isolation", "bench_stub_iso_latch_x1_leaky.sp", tmp_path)
    expected = 0.54 * (1 - math.exp(-(hold_window() - 5e-9) / 50e-6))
    assert figures["iso_latch_x1_hold_error_v"] == pytest.approx(expected, rel=0.01)
    assert figures["iso_latch_x1_hold_error_v"] > 0.1


def test_latch_that_does_not_isolate_fails_the_hold(tmp_path):
    # X follows A, so A at 0.54 V leaves X at 1.08 / (1 + exp(0.4)), which is 1.08 / (1 + exp(-0.4)) below vdd
    figures = run("isolation", "bench_stub_iso_latch_x1_open.sp", tmp_path)
    assert figures["iso_latch_x1_hold_error_v"] == pytest.approx(1.08 / (1 + math.exp(-0.4)), abs=1e-3)


def test_latch_input_stage_of_logistic_stub(tmp_path):
    figures = run("isolation", LATCH, tmp_path)
    vil, vih = logistic_unity_gain(1.08, 0.56, 0.05)
    low, high = 0.0, 1.08
    while high - low > 1e-6:
        middle = (low + high) / 2
        if 1.08 / (1 + math.exp((middle - 0.56) / 0.05)) > middle:
            low = middle
        else:
            high = middle
    assert figures["iso_latch_x1_stage_vm_v"] == pytest.approx(low, abs=0.002)
    assert figures["iso_latch_x1_stage_vil_v"] == pytest.approx(vil, abs=0.003)
    assert figures["iso_latch_x1_stage_vih_v"] == pytest.approx(vih, abs=0.003)


def test_isolation_without_the_latch_fails(tmp_path):
    result = simulate("isolation", ("bench_stub_iso_lo_x1_clamp.sp",), tmp_path, stand_ins=False)
    assert result.returncode != 0
    assert not [name for name, _ in FIGURE.findall(result.stdout) if name.startswith("iso_latch_x1")]


# lsdn_x1

def unity_gain_offset(slope, swing):
    # a logistic curve of this slope has unity gain where e / (1 + e)^2 = slope / swing
    share = slope / swing
    return slope * math.log((1 - 2 * share + math.sqrt(1 - 4 * share)) / (2 * share))


def shifted_buffer(tmp_path, centre):
    path = tmp_path / "stub.sp"
    path.write_text((CASES / "bench_stub_lsdn_buffer.sp").read_text().replace("- 0.9)", f"- {centre:.6f})"))
    return path


def test_vtc_of_down_shifter_reads_the_curve_of_x(tmp_path):
    figures = run("vtc", "bench_stub_lsdn_buffer.sp", tmp_path)
    offset = unity_gain_offset(0.05, 1.08)
    assert figures["lsdn_x1_vm_v"] == pytest.approx(0.9, abs=0.002)
    assert figures["lsdn_x1_vil_v"] == pytest.approx(0.9 - offset, abs=0.003)
    assert figures["lsdn_x1_vih_v"] == pytest.approx(0.9 + offset, abs=0.003)
    assert figures["lsdn_x1_nml_v"] == figures["lsdn_x1_vil_v"]
    assert figures["lsdn_x1_nmh_v"] == pytest.approx(3.6 - figures["lsdn_x1_vih_v"])


def test_vtc_of_down_shifter_reads_the_receiving_stage(tmp_path):
    # a_n crosses a where 1.08 / (1 + exp((v - 0.85) / 0.05)) = v
    low, high = 0.0, 1.08
    while high - low > 1e-9:
        middle = (low + high) / 2
        if 1.08 / (1 + math.exp((middle - 0.85) / 0.05)) > middle:
            low = middle
        else:
            high = middle
    figures = run("vtc", "bench_stub_lsdn_buffer.sp", tmp_path)
    offset = unity_gain_offset(0.05, 1.08)
    assert figures["lsdn_x1_stage_vm_v"] == pytest.approx(low, abs=0.002)
    assert figures["lsdn_x1_stage_vil_v"] == pytest.approx(0.85 - offset, abs=0.003)
    assert figures["lsdn_x1_stage_vih_v"] == pytest.approx(0.85 + offset, abs=0.003)


@pytest.mark.parametrize("margin", [0.297, 0.303])
def test_vtc_of_down_shifter_near_the_nml_limit(margin, tmp_path):
    stub = shifted_buffer(tmp_path, margin + unity_gain_offset(0.05, 1.08))
    figures = run("vtc", stub, tmp_path)
    assert figures["lsdn_x1_nml_v"] == pytest.approx(margin, abs=0.002)
    assert (figures["lsdn_x1_nml_v"] >= 0.30) == (margin > 0.30)


@pytest.mark.parametrize("margin", [1.497, 1.503])
def test_vtc_of_down_shifter_near_the_nmh_limit(margin, tmp_path):
    stub = shifted_buffer(tmp_path, 3.6 - margin - unity_gain_offset(0.05, 1.08))
    figures = run("vtc", stub, tmp_path)
    assert figures["lsdn_x1_nmh_v"] == pytest.approx(margin, abs=0.002)
    assert (figures["lsdn_x1_nmh_v"] >= 1.50) == (margin > 1.50)


def test_vtc_of_stuck_down_shifter_prints_no_margin(tmp_path):
    text = printed("vtc", "bench_stub_lsdn_stuck.sp", tmp_path)
    values = dict(FIGURE.findall(text))
    for name in ("lsdn_x1_nml_v", "lsdn_x1_nmh_v"):
        with pytest.raises(ValueError):
            float(values.get(name, ""))


@pytest.mark.parametrize("stub", ["bench_stub_lsdn_leaky_high.sp", "bench_stub_lsdn_leaky_low.sp"])
def test_static_of_down_shifter_takes_worst_state(stub, tmp_path):
    # the ground rail carries both currents in the leaky state: 36 nA plus 50 nA
    figures = run("static", stub, tmp_path)
    assert figures["lsdn_x1_iddq_na"] == pytest.approx(86.0, rel=0.01)


def test_static_of_down_shifter_takes_worst_rail(tmp_path):
    # IOVDD carries 90 nA, VDD 70 nA and VSS 20 nA
    figures = run("static", "bench_stub_lsdn_pad_rail.sp", tmp_path)
    assert figures["lsdn_x1_iddq_na"] == pytest.approx(90.0, rel=0.01)


def test_static_of_down_shifter_leaves_out_the_up_shifter(tmp_path):
    # the stand-in of lsup_x1 draws 86 nA on its own supplies
    figures = run("static", "bench_stub_leaky_high.sp", tmp_path)
    assert figures["lsup_x1_iddq_na"] == pytest.approx(86.0, rel=0.01)
    assert figures["lsdn_x1_iddq_na"] < 1.0


# lsdn_x4

def as_lsdn_x4(tmp_path, case, centre=None):
    # a stub of lsdn_x1 renamed, its curve of x moved to the centre if one is given
    text = (CASES / case).read_text().replace(".subckt lsdn_x1 ", ".subckt lsdn_x4 ")
    if centre is not None:
        text = text.replace("- 0.9)", f"- {centre:.6f})")
    path = tmp_path / f"lsdn_x4_{case}"
    path.write_text(text)
    return path


def test_vtc_of_lsdn_x4_reads_its_own_curve(tmp_path):
    # the stand-in of lsdn_x1 switches at 0.9 V, that of lsdn_x4 at 0.8 V
    figures = run("vtc", "bench_stub_lsdn_x4_buffer.sp", tmp_path)
    offset = unity_gain_offset(0.04, 1.08)
    assert figures["lsdn_x4_vm_v"] == pytest.approx(0.8, abs=0.002)
    assert figures["lsdn_x4_vil_v"] == pytest.approx(0.8 - offset, abs=0.003)
    assert figures["lsdn_x4_vih_v"] == pytest.approx(0.8 + offset, abs=0.003)
    assert figures["lsdn_x4_nml_v"] == figures["lsdn_x4_vil_v"]
    assert figures["lsdn_x4_nmh_v"] == pytest.approx(3.6 - figures["lsdn_x4_vih_v"], abs=1e-5)
    assert figures["lsdn_x1_vm_v"] == pytest.approx(0.9, abs=0.002)


def test_vtc_of_lsdn_x4_reads_its_receiving_stage(tmp_path):
    low, high = 0.0, 1.08
    while high - low > 1e-9:
        middle = (low + high) / 2
        if 1.08 / (1 + math.exp((middle - 0.75) / 0.04)) > middle:
            low = middle
        else:
            high = middle
    figures = run("vtc", "bench_stub_lsdn_x4_buffer.sp", tmp_path)
    offset = unity_gain_offset(0.04, 1.08)
    assert figures["lsdn_x4_stage_vm_v"] == pytest.approx(low, abs=0.002)
    assert figures["lsdn_x4_stage_vil_v"] == pytest.approx(0.75 - offset, abs=0.003)
    assert figures["lsdn_x4_stage_vih_v"] == pytest.approx(0.75 + offset, abs=0.003)


@pytest.mark.parametrize("margin", [0.297, 0.303])
def test_vtc_of_lsdn_x4_near_the_nml_limit(margin, tmp_path):
    stub = as_lsdn_x4(tmp_path, "bench_stub_lsdn_buffer.sp", margin + unity_gain_offset(0.05, 1.08))
    figures = run("vtc", stub, tmp_path)
    assert figures["lsdn_x4_nml_v"] == pytest.approx(margin, abs=0.002)
    assert (figures["lsdn_x4_nml_v"] >= 0.30) == (margin > 0.30)


def test_vtc_of_stuck_lsdn_x4_prints_no_margin(tmp_path):
    text = printed("vtc", as_lsdn_x4(tmp_path, "bench_stub_lsdn_stuck.sp"), tmp_path)
    values = dict(FIGURE.findall(text))
    for name in ("lsdn_x4_nml_v", "lsdn_x4_nmh_v"):
        with pytest.raises(ValueError):
            float(values.get(name, ""))
    assert float(values["lsdn_x1_nml_v"]) > 0.3


def test_vtc_without_lsdn_x4_fails(tmp_path):
    others = [case for cell, case in STAND_INS.items() if cell != "lsdn_x4"]
    result = simulate("vtc", others, tmp_path, stand_ins=False)
    assert result.returncode != 0
    assert not [name for name, _ in FIGURE.findall(result.stdout) if name.startswith("lsdn_x4")]


@pytest.mark.parametrize("case", ["bench_stub_lsdn_leaky_high.sp", "bench_stub_lsdn_leaky_low.sp"])
def test_static_of_lsdn_x4_takes_worst_state(case, tmp_path):
    figures = run("static", as_lsdn_x4(tmp_path, case), tmp_path)
    assert figures["lsdn_x4_iddq_na"] == pytest.approx(86.0, rel=0.01)
    assert figures["lsdn_x1_iddq_na"] < 1.0


def test_static_of_lsdn_x4_takes_worst_rail(tmp_path):
    figures = run("static", as_lsdn_x4(tmp_path, "bench_stub_lsdn_pad_rail.sp"), tmp_path)
    assert figures["lsdn_x4_iddq_na"] == pytest.approx(90.0, rel=0.01)


@pytest.mark.parametrize("high, low", [(90, 40), (40, 90)])
def test_static_of_the_two_down_shifters_is_read_apart(high, low, tmp_path):
    # each cell draws a steady current of its own from IOVDD into VDD
    def stub(cell, current):
        path = tmp_path / f"{cell}_{current}.sp"
        path.write_text(f".subckt {cell} A X VDD IOVDD VSS\nbpad IOVDD VDD i = {current}n\nrx X VSS 1k\n.ends\n")
        return path

    figures = run("static", (stub("lsdn_x1", high), stub("lsdn_x4", low)), tmp_path)
    assert figures["lsdn_x1_iddq_na"] == pytest.approx(high, rel=0.01)
    assert figures["lsdn_x4_iddq_na"] == pytest.approx(low, rel=0.01)


# lsup_en_x1 beside lsup_x1 in the shared benches

def test_fight_finds_threshold_of_each_cell(tmp_path):
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert 0.8 < figures["lsup_x1_vmin_v"] <= 0.8 + 0.75 / 256 + 1e-6
    assert 0.9 < figures["lsup_en_x1_vmin_v"] <= 0.9 + 0.75 / 256 + 1e-6


def test_fight_delay_of_enabled_cell_is_its_slower_edge(tmp_path):
    # 3 kohm falling into 120 fF
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert figures["lsup_en_x1_delay_ns"] == pytest.approx(3e3 * 120e-15 * 0.6931 * 1e9, abs=0.005)


def test_fight_search_goes_on_when_the_other_cell_fails(tmp_path):
    figures = run("fight", "bench_stub_split.sp", tmp_path)
    assert figures["lsup_x1_vmin_v"] == 9.99
    assert 0.7 < figures["lsup_en_x1_vmin_v"] <= 0.7 + 0.75 / 256 + 1e-6


def test_fight_holds_en_high(tmp_path):
    # a cell that follows A only while EN is low never follows in the fight
    figures = run("fight", "bench_stub_gated_low.sp", tmp_path)
    assert figures["lsup_en_x1_vmin_v"] == 9.99
    assert 0.8 < figures["lsup_x1_vmin_v"] <= 0.8 + 0.75 / 256 + 1e-6


def test_fight_reports_enabled_stub_that_never_follows(tmp_path):
    figures = run("fight", "bench_stub_never.sp", tmp_path)
    assert figures["lsup_en_x1_vmin_v"] == 9.99


def test_vtc_finds_thresholds_of_enabled_stub(tmp_path):
    figures = run("vtc", "bench_stub_hysteresis.sp", tmp_path)
    step = 1.08 / 1024 + 1e-6
    assert 0.75 < figures["lsup_en_x1_vih_v"] <= 0.75 + step
    assert 0.35 - step <= figures["lsup_en_x1_vil_v"] < 0.35
    assert figures["lsup_en_x1_nmh_v"] == pytest.approx(1.08 - figures["lsup_en_x1_vih_v"])
    assert figures["lsup_en_x1_nml_v"] == figures["lsup_en_x1_vil_v"]
    assert 0.7 < figures["lsup_x1_vih_v"] <= 0.7 + step


@pytest.mark.parametrize("stub, worst", [("bench_stub_leaky_high.sp", 80.0), ("bench_stub_leaky_low.sp", 35.0)])
def test_static_takes_worst_of_four_states_on_rails_of_its_own(stub, worst, tmp_path):
    # 70 nA more on IOVDD and VSS with A high and EN low, or 25 nA more on VDD and VSS with A low
    # and EN high; lsup_x1's 86 nA stays out
    figures = run("static", stub, tmp_path)
    assert figures["lsup_en_x1_iddq_na"] == pytest.approx(worst, rel=0.01)
    assert figures["lsup_x1_iddq_na"] == pytest.approx(86.0, rel=0.01)


# enable

def test_enable_of_clean_stub(tmp_path):
    figures = run("enable", "bench_stub_enable_clean.sp", tmp_path)
    for name in ("off_x", "ramp_x", "vdd_first_x", "iovdd_first_x", "collapse_x"):
        assert abs(figures[f"lsup_en_x1_{name}_v"]) < 1e-3, name
    for name in ("off_iddq", "vdd_first_iddq", "iovdd_first_iddq", "collapse_iddq"):
        assert figures[f"lsup_en_x1_{name}_na"] == pytest.approx(10.0, rel=0.01), name

    # X was high with EN high before the collapse, so the window leaves the enabled phase out
    assert figures["lsup_en_x1_collapse_enabled_x_v"] == pytest.approx(3.6, rel=0.01)


@pytest.mark.parametrize("stub, x, iddq, low_x, open_x", [
    ("bench_stub_enable_open.sp", 0.2, 70.0, 0.0, 0.2),
    ("bench_stub_enable_low.sp", 0.15, 55.0, 0.15, 0.0),
])
def test_enable_off_takes_worse_of_low_and_open(stub, x, iddq, low_x, open_x, tmp_path):
    figures = run("enable", stub, tmp_path)
    assert figures["lsup_en_x1_off_x_v"] == pytest.approx(x, abs=1e-3)
    assert figures["lsup_en_x1_off_iddq_na"] == pytest.approx(iddq, rel=0.01)
    assert figures["lsup_en_x1_off_x_low_v"] == pytest.approx(low_x, abs=1e-3)
    assert figures["lsup_en_x1_off_x_open_v"] == pytest.approx(open_x, abs=1e-3)


def test_enable_sequences_see_their_own_glitches(tmp_path):
    # 0.25 V while VDD passes 0.4 to 0.6 V with IOVDD up, 0.1 V while IOVDD passes 1 to 2 V
    figures = run("enable", "bench_stub_enable_glitch.sp", tmp_path)
    assert figures["lsup_en_x1_off_x_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["lsup_en_x1_ramp_x_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["lsup_en_x1_vdd_first_x_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["lsup_en_x1_iovdd_first_x_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["lsup_en_x1_collapse_x_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["lsup_en_x1_collapse_enabled_x_v"] == pytest.approx(3.6, rel=0.01)


# lsup_x4 beside the other up-shifters, with 15 pF on X

def test_fight_finds_threshold_of_lsup_x4(tmp_path):
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert 0.75 < figures["lsup_x4_vmin_v"] <= 0.75 + 0.75 / 256 + 1e-6
    assert 0.8 < figures["lsup_x1_vmin_v"] <= 0.8 + 0.75 / 256 + 1e-6


def test_fight_delay_of_lsup_x4_is_its_slower_edge_on_15_pf(tmp_path):
    # 200 ohm rising into 15 pF
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert figures["lsup_x4_delay_ns"] == pytest.approx(200 * 15e-12 * 0.6931 * 1e9, abs=0.01)


def test_fight_of_lsup_x4_just_within_20_ns_on_15_pf(tmp_path):
    figures = run("fight", ("bench_stub_threshold.sp", "bench_stub_lsup_x4_within.sp"), tmp_path)
    assert figures["lsup_x4_vmin_v"] < 0.5


def test_fight_of_lsup_x4_just_past_20_ns_on_15_pf(tmp_path):
    figures = run("fight", ("bench_stub_threshold.sp", "bench_stub_lsup_x4_past.sp"), tmp_path)
    assert figures["lsup_x4_vmin_v"] == 9.99
    assert 0.8 < figures["lsup_x1_vmin_v"] <= 0.8 + 0.75 / 256 + 1e-6


def test_fight_reports_lsup_x4_that_never_follows(tmp_path):
    figures = run("fight", ("bench_stub_threshold.sp", "bench_stub_lsup_x4_never.sp"), tmp_path)
    assert figures["lsup_x4_vmin_v"] == 9.99
    assert 0.9 < figures["lsup_en_x1_vmin_v"] <= 0.9 + 0.75 / 256 + 1e-6


def test_fight_search_of_lsup_x4_goes_on_when_the_others_fail(tmp_path):
    figures = run("fight", ("bench_stub_never.sp", "bench_stub_lsup_x4_threshold.sp"), tmp_path)
    assert figures["lsup_x1_vmin_v"] == 9.99
    assert 0.75 < figures["lsup_x4_vmin_v"] <= 0.75 + 0.75 / 256 + 1e-6


def test_fight_without_lsup_x4_fails(tmp_path):
    result = simulate("fight", "bench_stub_threshold.sp", tmp_path, stand_ins=False)
    assert result.returncode != 0
    assert not [name for name, _ in FIGURE.findall(result.stdout) if name.startswith("lsup_x4")]


@pytest.mark.parametrize("stub", ["bench_stub_lsup_x4_leaky_high.sp", "bench_stub_lsup_x4_leaky_low.sp"])
def test_static_of_lsup_x4_takes_worst_state_and_rail_on_rails_of_its_own(stub, tmp_path):
    # the ground rail carries 40 nA from VDD and 120 nA from IOVDD in the leaky state; the
    # stand-ins of the other cells draw nothing
    figures = run("static", ("bench_stub_hysteresis.sp", stub), tmp_path)
    assert figures["lsup_x4_iddq_na"] == pytest.approx(160.0, rel=0.01)
    assert figures["lsup_x1_iddq_na"] < 1.0


def test_fight_prints_each_edge_of_lsup_x4_on_15_pf(tmp_path):
    # 200 ohm rising and 100 ohm falling into 15 pF; 10 % to 90 % takes rc ln 9
    figures = run("fight", "bench_stub_threshold.sp", tmp_path)
    assert figures["lsup_x4_rise_ns"] == pytest.approx(200 * 15e-12 * 0.6931 * 1e9, abs=0.01)
    assert figures["lsup_x4_fall_ns"] == pytest.approx(100 * 15e-12 * 0.6931 * 1e9, abs=0.01)
    assert figures["lsup_x4_rise_transition_ns"] == pytest.approx(200 * 15e-12 * math.log(9) * 1e9, abs=0.01)
    assert figures["lsup_x4_fall_transition_ns"] == pytest.approx(100 * 15e-12 * math.log(9) * 1e9, abs=0.01)
