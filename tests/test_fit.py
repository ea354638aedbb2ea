import math
import tomllib

import pytest

from kite_shift import fit
from kite_shift.fit import FitError, Params

TRUE = Params(kp=120e-6, vt0=0.45, gamma=0.3, phi2=0.8, lam=0.1,
              line_residual=0.0, lambda_residual=0.0, body_residual=0.0, vgs=0.0)


def level1(name, params, vgs, vds, vsb=0.0):
    device = fit.DEVICES[name]
    vt = params.vt0 + params.gamma * (math.sqrt(params.phi2 + vsb) - math.sqrt(params.phi2))
    if vgs <= vt:
        return 0.0
    beta = params.kp * device.w_um / device.l_um
    if vds >= vgs - vt:
        return beta / 2 * (vgs - vt) ** 2 * (1 + params.lam * vds)
    return beta * ((vgs - vt) * vds - vds ** 2 / 2) * (1 + params.lam * vds)


def wrdata(rows):
    lines = [" " + " ".join(f"{column:<15}" for column in fit.COLUMNS)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def transfer_text(name, current):
    device = fit.DEVICES[name]
    sign = device.polarity
    rows = []
    for vsb in fit.grid(device.supply, fit.BODY_STEPS):
        for vgs in fit.gate_grid(device):
            rows.append([sign * vgs, sign * vgs, sign * device.supply, -sign * vsb,
                         -sign * current(vgs, device.supply, vsb)])
    return wrdata(rows)


def output_text(name, current):
    device = fit.DEVICES[name]
    sign = device.polarity
    rows = []
    for vgs in fit.gate_grid(device):
        for vds in fit.grid(device.supply, fit.DRAIN_STEPS):
            rows.append([sign * vds, sign * vgs, sign * vds, 0.0, -sign * current(vgs, vds, 0.0)])
    return wrdata(rows)


def write_sweeps(folder, name, params=TRUE):
    def current(vgs, vds, vsb):
        return level1(name, params, vgs, vds, vsb)
    (folder / "transfer.dat").write_text(transfer_text(name, current))
    (folder / "output.dat").write_text(output_text(name, current))


def read(folder, name):
    return fit.read_sweeps(folder, fit.DEVICES[name], name)


# hand calculation

def test_level1_point_by_hand():
    # 60 uA/V^2 x 0.8/0.13 x (1.0 - 0.45)^2 x (1 + 0.1 x 1.2) = 125.1 uA
    assert level1("sg13_lv_nmos", TRUE, 1.0, 1.2) == pytest.approx(125.1e-6, rel=1e-3)


@pytest.mark.parametrize("name", list(fit.DEVICES))
def test_recovers_level1_parameters(tmp_path, name):
    write_sweeps(tmp_path, name)
    found = fit.fit(name, read(tmp_path, name))
    assert found.kp == pytest.approx(TRUE.kp, rel=1e-3)
    assert found.vt0 == pytest.approx(TRUE.vt0, abs=1e-3)
    assert found.gamma == pytest.approx(TRUE.gamma, rel=1e-2)
    assert found.phi2 == pytest.approx(TRUE.phi2, abs=2e-3)
    assert found.lam == pytest.approx(TRUE.lam, rel=1e-3)


def test_recovered_current_matches_hand_point(tmp_path):
    write_sweeps(tmp_path, "sg13_lv_nmos")
    found = fit.fit("sg13_lv_nmos", read(tmp_path, "sg13_lv_nmos"))
    assert fit.saturation_current("sg13_lv_nmos", found, 1.0, 1.2) == pytest.approx(125.1e-6, rel=2e-3)


# convergence limits

BODY = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2]


def body_shift(gamma, phi2):
    return [gamma * (math.sqrt(phi2 + vsb) - math.sqrt(phi2)) for vsb in BODY]


def test_phi2_just_inside_range():
    gamma, phi2, _ = fit.body_effect(BODY, body_shift(0.3, 1.99), "probe")
    assert phi2 == pytest.approx(1.99, abs=2e-3)
    assert gamma == pytest.approx(0.3, rel=1e-2)


@pytest.mark.parametrize("phi2", [2.01, 0.29])
def test_phi2_past_range(phi2):
    with pytest.raises(FitError, match="at the edge of its search range"):
        fit.body_effect(BODY, body_shift(0.3, phi2), "probe")


def test_gamma_just_below_zero():
    with pytest.raises(FitError, match="gamma -0.001 V\\^0.5 is not positive"):
        fit.body_effect(BODY, body_shift(-0.001, 0.8), "probe")


def test_gamma_just_above_zero():
    gamma, _, _ = fit.body_effect(BODY, body_shift(0.001, 0.8), "probe")
    assert gamma == pytest.approx(0.001, rel=1e-2)


DRAIN = fit.grid(1.2, fit.DRAIN_STEPS)


def test_lambda_just_below_zero():
    currents = [100e-6 * (1 - 0.001 * vds) for vds in DRAIN]
    with pytest.raises(FitError, match="lambda -0.001 1/V is not positive"):
        fit.channel_length_modulation(DRAIN, currents, 0.3, 1.2, "probe")


def test_lambda_just_above_zero():
    currents = [100e-6 * (1 + 0.001 * vds) for vds in DRAIN]
    lam, _ = fit.channel_length_modulation(DRAIN, currents, 0.3, 1.2, "probe")
    assert lam == pytest.approx(0.001, rel=1e-6)


def test_lambda_outside_saturation():
    currents = [100e-6 * (1 + 0.1 * vds) for vds in DRAIN]
    with pytest.raises(FitError, match="not in saturation"):
        fit.channel_length_modulation(DRAIN, currents, 0.61, 1.2, "probe")
    fit.channel_length_modulation(DRAIN, currents, 0.59, 1.2, "probe")


def test_wrong_sign_current_gives_no_kp():
    gate = fit.gate_grid(fit.DEVICES["sg13_lv_nmos"])
    currents = [-level1("sg13_lv_nmos", TRUE, vgs, 1.2) for vgs in gate]
    with pytest.raises(FitError, match="no drain current of the expected sign"):
        fit.threshold(gate, currents, "probe")


def kinked(knee):
    # sqrt(ID) rises at 1 per volt from 0.5 V up to the knee and at half that above it
    gate = fit.gate_grid(fit.DEVICES["sg13_lv_nmos"])
    roots = [0.0 if vgs <= 0.5 else (vgs - 0.5 if vgs <= knee else knee - 0.5 + (vgs - knee) / 2)
             for vgs in gate]
    return gate, [root ** 2 for root in roots]


def test_straight_stretch_one_point_short():
    with pytest.raises(FitError, match="straight over 4 points, fewer than 5"):
        fit.threshold(*kinked(0.60), "probe")


def test_straight_stretch_just_long_enough():
    found = fit.threshold(*kinked(0.62), "probe")
    assert found.vt == pytest.approx(0.5, abs=1e-9)
    assert found.slope == pytest.approx(1.0, rel=1e-9)


def bent_transfer():
    gate = fit.gate_grid(fit.DEVICES["sg13_lv_nmos"])
    return gate, [max(vgs - 0.45, 0.0) ** 2 * (1 - 0.04 * max(vgs - 0.45, 0.0)) for vgs in gate]


def test_line_residual_at_its_bound(monkeypatch):
    residual = fit.threshold(*bent_transfer(), "probe").residual
    assert residual > 0
    monkeypatch.setattr(fit, "LINE_RESIDUAL", residual * 1.01)
    fit.threshold(*bent_transfer(), "probe")
    monkeypatch.setattr(fit, "LINE_RESIDUAL", residual * 0.99)
    with pytest.raises(FitError, match="sqrt\\(ID\\) line residual"):
        fit.threshold(*bent_transfer(), "probe")


def bent_output():
    return [100e-6 * (1 + 0.1 * vds + 0.05 * vds ** 2) for vds in DRAIN]


def test_lambda_residual_at_its_bound(monkeypatch):
    _, residual = fit.channel_length_modulation(DRAIN, bent_output(), 0.3, 1.2, "probe")
    monkeypatch.setattr(fit, "LAMBDA_RESIDUAL", residual * 1.01)
    fit.channel_length_modulation(DRAIN, bent_output(), 0.3, 1.2, "probe")
    monkeypatch.setattr(fit, "LAMBDA_RESIDUAL", residual * 0.99)
    with pytest.raises(FitError, match="ID against VDS residual"):
        fit.channel_length_modulation(DRAIN, bent_output(), 0.3, 1.2, "probe")


def test_body_residual_at_its_bound(monkeypatch):
    shift = [value + 0.002 * (-1) ** index for index, value in enumerate(body_shift(0.3, 0.8))]
    _, _, residual = fit.body_effect(BODY, shift, "probe")
    monkeypatch.setattr(fit, "BODY_RESIDUAL", residual * 1.01)
    fit.body_effect(BODY, shift, "probe")
    monkeypatch.setattr(fit, "BODY_RESIDUAL", residual * 0.99)
    with pytest.raises(FitError, match="VT against VSB residual"):
        fit.body_effect(BODY, shift, "probe")


# ngspice output

def test_garbled_output_line(tmp_path):
    write_sweeps(tmp_path, "sg13_lv_nmos")
    lines = (tmp_path / "transfer.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "transfer.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="transfer.dat:41: garbled number"):
        read(tmp_path, "sg13_lv_nmos")


def test_short_output_line(tmp_path):
    write_sweeps(tmp_path, "sg13_lv_nmos")
    lines = (tmp_path / "output.dat").read_text().splitlines()
    lines[7] = lines[7].rsplit(maxsplit=1)[0]
    (tmp_path / "output.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="output.dat:8: expected 5 numbers"):
        read(tmp_path, "sg13_lv_nmos")


def test_missing_output(tmp_path):
    write_sweeps(tmp_path, "sg13_lv_nmos")
    (tmp_path / "output.dat").unlink()
    with pytest.raises(FitError, match="ngspice wrote no .*output.dat"):
        read(tmp_path, "sg13_lv_nmos")


def test_fewer_points_than_asked(tmp_path):
    write_sweeps(tmp_path, "sg13_lv_nmos")
    lines = (tmp_path / "transfer.dat").read_text().splitlines()
    (tmp_path / "transfer.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FitError, match="426 points, the sweep asked for 427"):
        read(tmp_path, "sg13_lv_nmos")


def test_wrong_header(tmp_path):
    write_sweeps(tmp_path, "sg13_lv_nmos")
    text = (tmp_path / "transfer.dat").read_text().replace("i(vd)", "i(vg)", 1)
    (tmp_path / "transfer.dat").write_text(text)
    with pytest.raises(FitError, match="expected the header"):
        read(tmp_path, "sg13_lv_nmos")


def test_swapped_polarity(tmp_path):
    # nmos sweeps read as pmos
    write_sweeps(tmp_path, "sg13_lv_nmos")
    with pytest.raises(FitError, match="transfer.dat:2: VDS is -1.2 V, the sweep asked for 1.2 V"):
        read(tmp_path, "sg13_lv_pmos")


# limits file

def test_corners_from_limits():
    corners = {corner.name: corner for corner in fit.load_corners()}
    assert len(corners) == 5
    assert (corners["fight_cold"].process, corners["fight_cold"].temp) == ("sf", -40.0)


def test_missing_limits(tmp_path):
    with pytest.raises(FitError, match="absent.toml: no such limits file"):
        fit.load_corners(tmp_path / "absent.toml")


def test_corner_without_process(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nparams = {vddio = 3.3}\n\n'
                    '[[corner]]\nname = "odd"\nvdd = 1.2\ntemp = 25\nparams = {vddio = 3.3}\n')
    with pytest.raises(FitError, match="corner 2 has no process"):
        fit.load_corners(path)


def test_corner_with_unknown_process(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "st"\nvdd = 1.2\ntemp = 25\nparams = {vddio = 3.3}\n')
    with pytest.raises(FitError, match="process 'st' is not one of"):
        fit.load_corners(path)


def test_limits_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(FitError, match="no \\[\\[corner\\]\\] entries"):
        fit.load_corners(path)


# table and deck

def test_table_keys_and_rounding():
    params = Params(kp=129.8141e-6, vt0=0.429271, gamma=0.196103, phi2=0.762, lam=0.358644,
                    line_residual=0.0, lambda_residual=0.0, body_residual=0.0, vgs=0.82)
    text = fit.table({("typ", "sg13_hv_nmos"): params})
    assert text.splitlines()[0] == fit.HEADER
    entry = tomllib.loads(text)["typ"]["sg13_hv_nmos"]
    assert entry == {"w_um": 1.0, "l_um": 0.45, "kp_ua_v2": 129.8, "vt0_v": 0.4293,
                     "gamma_v_half": 0.1961, "phi2_v": 0.762, "lambda_v": 0.3586}
    assert all(isinstance(value, float) for value in entry.values())


def test_deck_for_fight_cold():
    corner = fit.Corner("fight_cold", "sf", 1.08, 3.6, -40.0)
    text = fit.deck("sg13_hv_pmos", corner, "/kits")
    assert ".lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf" in text.splitlines()
    assert ".temp -40" in text.splitlines()
    assert "XM1 d g 0 b sg13_hv_pmos w=0.5u l=0.45u ng=1" in text.splitlines()
    assert "vd d 0 -3.3" in text.splitlines()


# ngspice

def test_failing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "deck", lambda *args: "* broken\n.lib /nonexistent/models.lib mos_tt\n.end\n")
    with pytest.raises(FitError, match="ngspice exited with 1"):
        fit.sweep("sg13_lv_nmos", fit.Corner("typ", "tt", 1.2, 3.3, 25.0), tmp_path)


def test_lv_nmos_at_typ_against_its_sweep(tmp_path):
    typ = next(corner for corner in fit.load_corners() if corner.name == "typ")
    sweeps = fit.sweep("sg13_lv_nmos", typ, tmp_path)
    assert list(tmp_path.iterdir()) == []
    found = fit.fit("sg13_lv_nmos", sweeps)

    # read off the sweep at VDS = 1.2 V: ID is 55.06 uA at VGS = 0.74 V and 126.71 uA at 0.90 V, so
    # sqrt(ID) rises by 23.98 m(A^0.5)/V and reaches zero at 0.431 V, and 2 x 23.98m^2 x 0.13/0.8 = 186.9 uA/V^2
    assert sweeps.transfer[0.0][37] == pytest.approx(55.06e-6, rel=1e-3)
    assert sweeps.transfer[0.0][45] == pytest.approx(126.71e-6, rel=1e-3)
    assert found.vt0 == pytest.approx(0.431, abs=0.01)
    assert found.kp * (1 + found.lam * 1.2) == pytest.approx(186.9e-6, rel=0.03)

    # at VGS = 0.82 V, ID is 74.01 uA at VDS = 0.6 V and 87.27 uA at 1.2 V, so lambda is 0.364 1/V
    assert found.lam == pytest.approx(0.364, rel=0.05)
    assert found.kp == pytest.approx(186.9e-6 / (1 + 0.364 * 1.2), rel=0.05)
    assert fit.saturation_current("sg13_lv_nmos", found, 0.82, 1.2) == pytest.approx(87.27e-6, rel=0.03)
