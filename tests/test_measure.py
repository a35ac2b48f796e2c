# ==================================================================================================
# test_measure.py: the bench measurements against analytic pulses
# ==================================================================================================
import os

import numpy as np
import pytest

import measure
from analytic import PEAK, crrc2, crrc2_power

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TQ = 2e-6


def falling(tau, amp=1.0, base=1.4, dt=2e-9, stop=35e-6, drift=0.0):
    t = np.arange(0, stop, dt)
    v = base - crrc2(t, measure.charge_time(TQ), tau, amp / PEAK) + drift * t
    return t, v


@pytest.mark.parametrize("tau", [0.4e-6, 0.5e-6, 0.605e-6])
def test_peak_finder_on_crrc2(tau):
    t, v = falling(tau, amp=0.8)
    base, drift, amp, tpk = measure.fall(t, v, TQ)
    assert base == pytest.approx(1.4, abs=1e-12)
    assert drift == pytest.approx(0, abs=1e-9)
    assert amp == pytest.approx(0.8, rel=1e-6)
    assert tpk == pytest.approx(2 * tau, rel=1e-3)


def test_peak_finder_on_coarse_steps():
    # ngspice's own steps near the peak are tens of ns; the parabola keeps the peak within 0.1%
    t, v = falling(0.5e-6, dt=40e-9)
    _, _, amp, tpk = measure.fall(t, v, TQ)
    assert amp == pytest.approx(1.0, rel=1e-3)
    assert tpk == pytest.approx(1e-6, rel=2e-2)


def test_drift_is_seen():
    t, v = falling(0.5e-6, drift=-100.0)          # -0.1 mV/us
    _, drift, _, _ = measure.fall(t, v, TQ)
    assert drift == pytest.approx(0.1, rel=1e-6)
    assert drift > measure.DRIFT_LIMIT


@pytest.mark.parametrize("tau,tail", [(0.5e-6, 0.84), (0.605e-6, 3.3)])
def test_undershoot_of_a_perfect_crrc2_is_zero(tau, tail):
    """Design review D1: a perfect CR-RC^2 has no undershoot; its same-side tail at 5 us is 0.84%
    at tau = 0.5 us and 3.3% at 0.605 us."""
    t, v = falling(tau)
    base, _, amp, _ = measure.fall(t, v, TQ)
    under, tail_pct = measure.undershoot(t, v, base, TQ, amp)
    assert under == 0
    assert tail_pct == pytest.approx(tail, rel=0.02)


def test_undershoot_sees_the_opposite_excursion():
    t, v = falling(0.5e-6)
    x = t - measure.charge_time(TQ)
    v = v + 0.01 * np.exp(-x / 8e-6) * (x > 0) * (1 - np.exp(-np.clip(x, 0, None) / 1e-6))
    base, _, amp, _ = measure.fall(t, v, TQ)
    under, _ = measure.undershoot(t, v, base, TQ, amp)
    x5 = (x >= 5e-6) & (x <= 30e-6)
    assert under == pytest.approx(100 * np.max(v[x5] - base) / amp, rel=1e-9)
    assert 0.3 < under < 0.6


def test_undershoot_needs_30_us():
    t, v = falling(0.5e-6, stop=20e-6)
    base, _, amp, _ = measure.fall(t, v, TQ)
    with pytest.raises(measure.Unreadable):
        measure.undershoot(t, v, base, TQ, amp)


def test_linearity_fit():
    q = np.array([0, 10, 20, 30, 40, 50.0])
    assert measure.linearity(q, 0.02 * q)[0] == pytest.approx(100)
    bent = 0.02 * q * (1 - 0.002 * q)                # 10% compression at 50 fC
    lin, slope, _ = measure.linearity(q, bent)
    assert 96 < lin < 99.5
    with pytest.raises(measure.NoValue):
        measure.linearity(q, 0 * q)


def test_enc_integrator_on_crrc2():
    """A white density through H(s) = s tau/(1+s tau)^3 integrates to 1/(32 tau)."""
    tau = 0.5e-6
    f = np.logspace(0, 8, 8 * 20 + 1)                # the enc bench's grid: 1 Hz to 100 MHz, 20 a decade
    s = 1e-8 * np.sqrt(crrc2_power(f, tau))          # V/sqrt(Hz)
    assert measure.integrate(f, s ** 2) == pytest.approx(1e-16 / (32 * tau), rel=5e-3)
    e, vrms = measure.enc(f, s, 1e-6)
    assert e == pytest.approx(np.sqrt(1e-16 / (32 * tau)) / 1e-6, rel=3e-3)


def test_phase_margin_of_two_pole_loops():
    f = np.logspace(0, 9, 181)
    s = 2j * np.pi * f
    for p2, expect in ((1e8, 90 - np.degrees(np.arctan(1e5 / 1e8))), (2e5, None)):
        T = 1e3 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * p2)))
        pm, fc = measure.phase_margin(f, T.real, T.imag)
        if expect is not None:
            assert pm == pytest.approx(expect, abs=0.3)
            assert fc == pytest.approx(1e5, rel=0.02)
        else:
            # crossover near sqrt(1e5 * 2e5); margin 180 - 90 - atan(fc/p2)
            exact = 180 - 90 - np.degrees(np.arctan(fc / 2e5)) - np.degrees(np.arctan(fc / 100)) + 90
            assert pm == pytest.approx(exact, abs=0.5)


def test_phase_margin_inside_a_slower_loop():
    # a slower loop around this one takes the gain below 1 under 10 Hz: the rising crossing near
    # 1 Hz is not a margin, the falling one near 1 MHz is
    f = np.logspace(0, 9, 181)
    s = 2j * np.pi * f
    T = 1e4 * (s / (s + 2 * np.pi * 10)) / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e8)))
    pm, fc = measure.phase_margin(f, T.real, T.imag)
    assert fc == pytest.approx(1e6, rel=0.02)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(1e6 / 1e8)), abs=0.3)
    with pytest.raises(measure.NoValue):
        measure.phase_margin(f, 0.5 * T.real / np.abs(T), 0.5 * T.imag / np.abs(T))


def test_hits_and_scalars():
    text = "hit 4e-14 C at 3e-06 s\nnoise\nmark_x = 2e-06\nmark_y = oops\n"
    assert measure.hits(text) == [(4e-14, 3e-6)]
    with pytest.raises(measure.Unreadable):
        measure.scalars(text, "mark_")


def test_fallback_gives_no_value(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(measure.NoValue):
        measure.read_log(str(tmp_path))


LISTING = """onoise_total = 5.0e-4
onoise_total_n.x1.xm1.nsg13_hv_nmos = 9.9e-3
onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker = 0.0
onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker = 3.0e-4
onoise_total_n.x1.xm1.nsg13_hv_nmos_idid = 0.0
onoise_total_n.x1.xrf1.nr1 = 4.0e-4
onoise_total_n.x1.xrf1.nr1_body thermal noise = 4.0e-4
onoise_total_rshot = 0.0
onoise_total_rshot_thermal = 0.0
"""


def test_noise_powers_add_the_parts_not_the_device_line():
    total, power = measure.noise_powers(LISTING)
    assert total == 5.0e-4
    assert power["n.x1.xm1.nsg13_hv_nmos"] == pytest.approx(9e-8)      # 3e-4 squared, not 9.9e-3
    assert power["n.x1.xrf1.nr1"] == pytest.approx(1.6e-7)
    assert sum(power.values()) == pytest.approx(total ** 2)
    assert measure.share(power, total, r"xrf1") == pytest.approx(64.0)
    assert measure.share(power, total, r"xm1") == pytest.approx(36.0)


def test_noise_powers_fail_on_a_garbled_listing():
    with pytest.raises(measure.Unreadable):
        measure.noise_powers("onoise_total = 1e-3\n")
    with pytest.raises(measure.Unreadable):
        measure.noise_powers(LISTING.replace("= 3.0e-4", "= x"))
    total, power = measure.noise_powers(LISTING)
    with pytest.raises(measure.Unreadable):
        measure.share(power, total, r"nothing_here")


EXTRACTED = """.subckt csa_core CSAIN CSAFB FOLD NG3 IB_CSA VGF GQ GT TEST_IN VDD VSS
C1 CSAIN GQ 0.12f
C2 GQ CSAIN 3e-17
C3 NG3 GT 0.4f
C4 CSAIN VSS 1.5p
.ends csa_core
"""


def test_coupling_sums_the_cards_between_two_nets():
    assert measure.coupling(EXTRACTED, "csa_core", "GQ", "CSAIN") == pytest.approx(0.15e-15)
    assert measure.coupling(EXTRACTED, "csa_core", "csain", "gq") == pytest.approx(0.15e-15)
    assert measure.coupling(EXTRACTED, "csa_core", "GT", "NG3") == pytest.approx(0.4e-15)
    assert measure.coupling(EXTRACTED, "csa_core", "GT", "CSAIN") == 0.0


def test_coupling_of_a_schematic_and_of_garbled_cards():
    schematic = ".subckt csa_core CSAIN GQ\nXM1 a b c d sg13_hv_pmos w=1u l=1u\n.ends\n"
    assert measure.coupling(schematic, "csa_core", "GQ", "CSAIN") is None
    with pytest.raises(measure.Unreadable):
        measure.coupling(EXTRACTED, "other", "GQ", "CSAIN")
    with pytest.raises(measure.Unreadable):
        measure.coupling(EXTRACTED.replace("0.12f", "lots"), "csa_core", "GQ", "CSAIN")


def test_core_sources_in_the_schematic_and_the_extracted_core():
    schematic = open(os.path.join(ROOT, "ip", "csa_core.spice")).read()
    found = measure.core_sources(schematic)
    assert {f"xm3_{k}" for k in range(1, 13)} <= found
    assert {f"xrs3_{k}" for k in range(1, 13)} <= found and "xmr3" in found and "xrr3_4" in found
    assert not found & {"xm1a", "xswq", "xswt", "xmrf", "xcfb"}
    extracted = (".subckt csa_core CSAIN CSAFB FOLD NG3 IB_CSA VGF GQ GT TEST_IN VDD VSS\n"
                 "X3 n1 NG3 FOLD VSS sg13_hv_nmos w=5u l=1u\nX2 n1 VSS VSS rppd l=155u w=1u b=0\n"
                 "X7 IB_CSA IB_CSA sr3 VSS sg13_hv_nmos w=5u l=1u\nX9 fp GQ VSS VSS sg13_hv_nmos w=0.6u l=0.45u\n"
                 "X0 VDD CSAIN FOLD VDD sg13_hv_pmos w=25u l=0.5u\nC1 NG3 VSS 1f\n.ends csa_core\n")
    assert measure.core_sources(extracted) == {"x3", "x2", "x7"}
    with pytest.raises(measure.Unreadable):
        measure.core_sources(".subckt other A\n.ends\n")


# ---------------------------------------------------------------- signs, orders and bad input


def test_peak_finder_sees_the_polarity():
    """A rising pulse given to fall() has no falling excursion; excursion() with +1 finds it."""
    t, v = falling(0.5e-6)
    rising = 2 * 1.4 - v
    _, _, amp, _ = measure.fall(t, rising, TQ)
    assert amp == pytest.approx(0, abs=1e-9)
    _, _, amp, tpk = measure.excursion(t, rising, TQ, +1)
    assert amp == pytest.approx(1.0, rel=1e-6)
    assert tpk == pytest.approx(1e-6, rel=1e-3)


def test_peaking_counts_from_the_charge_not_the_edge():
    """The 10 ns hit's centroid is 5.5 ns after its start: a peaking time measured from the start
    would read 5.5 ns long, and the tolerance below is 0.5 ns."""
    t, v = falling(0.5e-6)
    _, _, _, tpk = measure.fall(t, v, TQ)
    assert abs(tpk - 1e-6) < 0.5e-9


@pytest.mark.parametrize("first,second", [(0.6, 1.0), (1.0, 0.6)])
def test_deepest_of_two_dips_in_either_order(first, second):
    t = np.arange(0, 40e-6, 2e-9)
    v = (1.4 - crrc2(t, measure.charge_time(TQ), 0.3e-6, first / PEAK)
         - crrc2(t, measure.charge_time(TQ) + 15e-6, 0.3e-6, second / PEAK))
    low, when = measure.extreme(t, v, TQ, TQ + 30e-6, sign=-1)
    assert 1.4 - low == pytest.approx(1.0, rel=1e-4)
    expect = measure.charge_time(TQ) + (0.6e-6 if first > second else 15.6e-6)
    assert when == pytest.approx(expect, rel=1e-3)


@pytest.mark.parametrize("where", [10, 40])
def test_linearity_takes_the_largest_residual_wherever_it_is(where):
    q = np.arange(0, 51, 5.0)
    amp = 0.02 * q
    amp[q == where] += 0.01
    amp[q == (40 if where == 10 else 10)] += 0.004
    lin, _, _ = measure.linearity(q, amp)
    slope, icept = np.polyfit(q, amp, 1)
    resid = np.abs(amp - slope * q - icept)
    assert np.argmax(resid) == np.where(q == where)[0][0]
    assert lin == pytest.approx(100 * (1 - resid[q == where][0] / (np.max(amp) - np.min(amp))))
    assert lin < 99.5


def test_enc_integrator_on_parallel_noise():
    """A white current density into C, then CR-RC^2: |H|^2/(w C)^2 integrates to 3 tau/(32 C^2)."""
    tau, c = 0.5e-6, 10e-12
    f = np.logspace(1, 8, 7 * 20 + 1)
    w = 2 * np.pi * f
    s = 1e-14 * np.sqrt(crrc2_power(f, tau)) / (w * c)
    assert measure.integrate(f, s ** 2) == pytest.approx(1e-28 * 3 * tau / (32 * c * c), rel=5e-3)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(measure.Unreadable):
        measure.load(str(tmp_path), "pulse.dat")
    (tmp_path / "pulse.dat").write_text("time v(out)\n0 1.4\n1e-9 one\n")
    with pytest.raises(measure.Unreadable):
        measure.load(str(tmp_path), "pulse.dat")
    (tmp_path / "pulse.dat").write_text("time v(out)\n0 1.4 7\n")
    with pytest.raises(measure.Unreadable):
        measure.load(str(tmp_path), "pulse.dat")
    (tmp_path / "pulse.dat").write_text("")
    with pytest.raises(measure.Unreadable):
        measure.load(str(tmp_path), "pulse.dat")
    t, v = falling(0.5e-6, stop=2.5e-6)
    with pytest.raises(measure.Unreadable):
        measure.fall(t, v, TQ)


# ---------------------------------------------------------------- pole-zero residual (design review A3)


def residual_of(v, t):
    base, _, amp, tpk = measure.fall(t, v, TQ)
    return measure.pz_residual(t, v, base, TQ, amp, tpk)


@pytest.mark.parametrize("tau", [0.5e-6, 0.605e-6])
def test_residual_of_a_perfect_crrc2_is_zero(tau):
    # the pulse's own tail (3.3% of the peak at 5 us for 0.605 us) is the ideal one, so nothing is left
    t, v = falling(tau)
    size, signed = residual_of(v, t)
    assert size < 0.02
    assert abs(signed) == pytest.approx(size)


@pytest.mark.parametrize("sign", [+1, -1])
def test_residual_reads_a_slow_tail_of_either_sign(sign):
    # a tau_f = 13 us exponential of 2% of the peak at 5 us, on the pulse's side (+1) or opposite (-1)
    t, v = falling(0.5e-6)
    x = np.clip(t - measure.charge_time(TQ), 0, None)
    amp = measure.fall(t, v, TQ)[2]
    slow = 0.02 * amp * np.exp(-(x - 5e-6) / 13e-6) * (1 - np.exp(-x / 0.5e-6)) ** 3
    size, signed = residual_of(v - sign * slow, t)
    assert size == pytest.approx(2.0, rel=0.1)
    assert np.sign(signed) == sign


def test_residual_takes_the_larger_side_in_both_orders():
    t, v = falling(0.5e-6)
    x = t - measure.charge_time(TQ)
    amp = measure.fall(t, v, TQ)[2]
    bump = lambda at, width: np.exp(-0.5 * ((x - at) / width) ** 2)
    for early, late, expect in ((0.015, -0.025, -2.5), (-0.025, 0.015, -2.5), (0.025, -0.015, 2.5)):
        w = v - amp * (early * bump(8e-6, 1e-6) + late * bump(20e-6, 1e-6))
        size, signed = residual_of(w, t)
        assert signed == pytest.approx(expect, rel=0.1)
        assert size == pytest.approx(abs(expect), rel=0.1)


def test_residual_needs_30_us_and_a_pulse():
    t, v = falling(0.5e-6, stop=20e-6)
    base, _, amp, tpk = measure.fall(t, v, TQ)
    with pytest.raises(measure.Unreadable):
        measure.pz_residual(t, v, base, TQ, amp, tpk)
    t, v = falling(0.5e-6)
    with pytest.raises(measure.NoValue):
        measure.pz_residual(t, v, v[0], TQ, 0.0, 1e-6)


# ---------------------------------------------------------------- probes after an overload (L4)


def test_overload_probes_read_shift_and_gain():
    t = np.arange(0, 60e-6, 2e-9)
    amp = 0.2                                          # 10 fC at 20 mV/fC
    shape = lambda at: crrc2(t, measure.charge_time(at), 0.5e-6, amp / PEAK)
    step = 0.03 * (t > 20e-6)                          # OUT 30 mV above its rest from 20 us
    v = 1.6 - shape(5e-6) + step - 0.9 * shape(30e-6) - 1.1 * shape(45e-6)
    got = measure.overload_probes(t, v, (1e-14, 5e-6), [(1e-14, 30e-6), (1e-14, 45e-6)])
    assert got[0][0] == pytest.approx(1.5, rel=1e-3)   # 30 mV at 20 mV/fC
    assert got[0][1] == pytest.approx(0.9, rel=1e-3)
    assert got[1][1] == pytest.approx(1.1, rel=1e-3)
    with pytest.raises(measure.Unreadable):
        measure.overload_probes(t, v, (1e-14, 5e-6), [(2e-14, 30e-6)])
    with pytest.raises(measure.Unreadable):
        measure.overload_probes(t[:1000], v[:1000], (1e-14, 5e-6), [(1e-14, 30e-6)])
