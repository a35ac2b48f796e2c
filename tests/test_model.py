# ==================================================================================================
# test_model.py: the model's equations against analytic answers
# ==================================================================================================
import numpy as np
import pytest

import channel
import measure
import spice
from analytic import PEAK, crrc2_power

TAU = 0.43e-6
CF = 0.25e-12
CDET = 10e-12
G1, G2 = 3.0, 7.5


def ideal(tau=TAU, g1=G1, g2=G2):
    """A CSA of 10 S with no Rf, no Rp, otas of gain 1e6 and 10 GHz, a follower of gain 1: the
    channel is then an exact CR-RC^2 of equal time constants."""
    rin1, rin2 = 200e3, 100e3
    csa_g = np.array([[0, 0, 0], [10.0, 1e-9, 0], [0, 0, 0]])
    csa_c = np.array([[1e-12 + CF, 0, -CF], [0, 1e-12, 0], [-CF, 0, CF]])
    flat = (np.linspace(-1, 1, 201), np.zeros(201))
    ota = {"A0": 1e6, "GBW": 1e10, "C_inn": 0.1e-12}
    return {
        "csa_g": csa_g, "csa_c": csa_c,
        "rf": channel.Table(*flat, rest=0.0), "rp": channel.Table(*flat, rest=0.0),
        "Cp": tau / rin1, "Rin1": rin1, "Rsh1": g1 * rin1, "Csh1": tau / (g1 * rin1),
        "C_sum1": 50e-15, "Rin2": rin2, "Rsh2": g2 * rin2, "Csh2": tau / (g2 * rin2),
        "C_sum2": 30e-15, "ota1": dict(ota), "ota2": dict(ota),
        "follower": (np.linspace(0, 3, 301), np.linspace(0, 3, 301)), "sh2_rest": 2.6,
    }


def test_pulse_of_an_ideal_channel_is_the_analytic_crrc2():
    model = channel.Channel(ideal(), CDET)
    q = 10e-15
    amp, tpk = model.fall(q)
    assert amp == pytest.approx(q / CF * G1 * G2 * PEAK, rel=2e-3)
    assert tpk == pytest.approx(2 * TAU, abs=2e-9)


@pytest.mark.parametrize("g1,g2", [(2.0, 6.0), (6.0, 2.0)])
def test_stage_gains_in_either_order(g1, g2):
    amp, _ = channel.Channel(ideal(g1=g1, g2=g2), CDET).fall(1e-15)
    assert amp == pytest.approx(1e-15 / CF * 12 * PEAK, rel=2e-3)


def test_a_pulse_beyond_the_measured_curves_fails():
    p = ideal()
    p["rf"] = channel.Table(np.linspace(-0.1, 0.1, 21), np.zeros(21), rest=0.0)
    with pytest.raises(ValueError):
        channel.Channel(p, CDET).fall(100e-15)
    p = ideal()
    p["follower"] = (np.linspace(2.4, 3, 61), np.linspace(2.4, 3, 61))
    with pytest.raises(ValueError):
        channel.Channel(p, CDET).fall(10e-15)


def test_transfer_of_the_ideal_channel():
    model = channel.Channel(ideal(), CDET)
    f = np.array([1e4, 3.7e5, 3e6])
    s = 2j * np.pi * f
    crrc2 = s * TAU / (1 + s * TAU) ** 3
    expect = -1 / (s * CF) * G1 * G2 * crrc2
    assert np.allclose(model.transfer(f, "hit"), expect, rtol=2e-3)
    assert np.allclose(model.transfer(f, "csaout"), G1 * G2 * crrc2, rtol=2e-3)


def test_enc_of_the_ideal_channel():
    """Series white e_w into C_T and parallel white i_p through CR-RC^2: the output powers are
    e_w^2 C_T^2/(32 tau) and i_p^2 3 tau/32, over Cf^2 and times the gains."""
    f = np.logspace(1, 8, 7 * 20 + 1)
    model = channel.Channel(ideal(), CDET)
    c_x = 1e-12 + CF
    for e_w2, i_p2 in ((4e-18, 0.0), (0.0, 1e-27), (4e-18, 1e-27)):
        n = {"e_w2": e_w2, "A_f": 0.0, "C_x": c_x, "i_p2": i_p2}
        e, share = channel.enc(model, f, n, np.zeros_like(f))
        c_t = CDET + c_x
        power = (e_w2 * c_t ** 2 / (32 * TAU) + i_p2 * 3 * TAU / 32) / CF ** 2 * (G1 * G2) ** 2
        per_electron = measure.Q_E / CF * G1 * G2 * PEAK
        assert e == pytest.approx(np.sqrt(power) / per_electron, rel=1e-2)
        assert share == pytest.approx(1.0)


def test_shaper_noise_adds_in_power():
    f = np.logspace(1, 8, 7 * 20 + 1)
    model = channel.Channel(ideal(), CDET)
    quiet = {"e_w2": 0.0, "A_f": 0.0, "C_x": 1e-12, "i_p2": 0.0}
    e, share = channel.enc(model, f, quiet, np.full_like(f, 1e-16))
    power = 1e-16 * (G1 * G2) ** 2 / (32 * TAU)
    per_electron = measure.Q_E / CF * G1 * G2 * PEAK
    assert e == pytest.approx(np.sqrt(power) / per_electron, rel=1e-2)
    assert share == 0


def test_input_noise_is_separated():
    f = np.logspace(2, 7, 51)
    w = 2 * np.pi * f
    e_n2 = 4e-18 + 1e-12 / f
    c_x, i_p2 = 1.5e-12, 1.3e-27
    cdets = (0.0, 10e-12, 30e-12)
    spectra = [np.sqrt(i_p2 + w ** 2 * (c + c_x) ** 2 * e_n2) for c in cdets]
    n = channel.noise_densities(f, spectra, cdets, (1e3, 3e6), (2e5, 2e6), (1e3, 1e5))
    assert n["e_w2"] == pytest.approx(4e-18, rel=1e-3)
    assert n["A_f"] == pytest.approx(1e-12, rel=1e-3)
    assert n["C_x"] == pytest.approx(c_x, rel=1e-6)
    assert n["i_p2"] == pytest.approx(i_p2, rel=1e-3)


def test_noise_that_is_not_series_fails():
    f = np.logspace(2, 7, 51)
    cdets = (0.0, 10e-12, 30e-12)
    spectra = [np.full_like(f, 1e-14) * (1 + k * 1e-3) for k in range(3)]
    with pytest.raises((ValueError, np.linalg.LinAlgError)):
        channel.noise_densities(f, spectra, cdets, (1e3, 3e6), (2e5, 2e6), (1e3, 1e5))


def test_curve_of_rf_and_its_bounds():
    v = np.linspace(-0.5, 0.2, 71)
    table = channel.Table(v, 2e-9 * np.tanh(v / 0.05), rest=0.01)
    assert table.delta(0.0) == 0
    assert table.g0 == pytest.approx(2e-9 / 0.05 / np.cosh(0.2) ** 2, rel=2e-2)
    assert table.delta(-0.1) < 0 < table.delta(0.1)
    with pytest.raises(ValueError):
        table.delta(0.5)


def test_missing_and_garbled_block_outputs_fail(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.ac_table(str(tmp_path), "y.dat")
    (tmp_path / "y.dat").write_text(" frequency i(vin) i(vin) i(vout)\n 1e5 1 2 3\n")
    with pytest.raises(spice.SimulationFailed):
        spice.ac_table(str(tmp_path), "y.dat")
    (tmp_path / "y.dat").write_text(" frequency i(vin) i(vin)\n 1e5 1 nan?\n")
    with pytest.raises(spice.SimulationFailed):
        spice.ac_table(str(tmp_path), "y.dat")
    (tmp_path / "y.dat").write_text(" frequency i(vin) i(vin)\n 1e5 1 2\n")
    assert spice.ac_table(str(tmp_path), "y.dat")["i(vin)"][0] == 1 + 2j
    with pytest.raises(spice.SimulationFailed):
        spice.printed("v_csain = 2.6\nv_csain = 2.7\n", ["v_csain"])
    with pytest.raises(spice.SimulationFailed):
        spice.printed("v_csain = nan\n", ["v_csain"])
    with pytest.raises(spice.SimulationFailed):
        spice.printed("", ["v_csain"])
    with pytest.raises(spice.SimulationFailed):
        spice.Runner(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
