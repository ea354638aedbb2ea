import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def run(bench, stub, tmp_path, vdd=1.08, vddio=3.6):
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace(".include $ROOT/benches/wells.inc", (CASES / "bench_stub_wells.sp").read_text())
    deck = "\n".join([title, f".param vdd={vdd}", f".param vddio={vddio}", (CASES / stub).read_text(), body])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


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
    figures = run("vtc", "bench_stub_hysteresis.sp", tmp_path)
    step = 1.08 / 1024 + 1e-6
    assert 0.7 < figures["lsup_x1_vih_v"] <= 0.7 + step
    assert 0.4 - step <= figures["lsup_x1_vil_v"] < 0.4
    assert figures["lsup_x1_nmh_v"] == pytest.approx(1.08 - figures["lsup_x1_vih_v"])
    assert figures["lsup_x1_nml_v"] == figures["lsup_x1_vil_v"]


def test_vtc_unity_gain_points_of_logistic_inverter(tmp_path):
    # slope -1 where e / (1 + e)^2 = 0.05 / 1.08, at 0.54 -+ 0.05 ln 19.55
    figures = run("vtc", "bench_stub_hysteresis.sp", tmp_path)
    assert figures["lsup_x1_inverter_vm_v"] == pytest.approx(0.54, abs=0.003)
    assert figures["lsup_x1_inverter_vil_v"] == pytest.approx(0.3913, abs=0.004)
    assert figures["lsup_x1_inverter_vih_v"] == pytest.approx(0.6887, abs=0.004)


# static

@pytest.mark.parametrize("stub", ["bench_stub_leaky_high.sp", "bench_stub_leaky_low.sp"])
def test_static_takes_worst_state_and_rail(stub, tmp_path):
    # the ground rail carries both currents in the leaky state: 36 nA plus 50 nA
    figures = run("static", stub, tmp_path)
    assert figures["lsup_x1_iddq_na"] == pytest.approx(86.0, rel=0.01)
