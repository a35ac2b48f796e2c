# ==================================================================================================
# test_review_measures.py: measurements of the review runs' benches
# ==================================================================================================
import numpy as np
import pytest

import measure
from analytic import PEAK, crrc2
from wrdata import write

TQ = 2e-6


def pulse(sign, amp, tau=0.5e-6, base=1.4, dt=2e-9, stop=8e-6):
    t = np.arange(0, stop, dt)
    return t, base + sign * crrc2(t, measure.charge_time(TQ), tau, amp / PEAK)


# ---------------------------------------------------------------- excursion


@pytest.mark.parametrize("sign", [-1, +1])
def test_excursion_of_either_polarity(sign):
    t, v = pulse(sign, 0.3)
    base, drift, amp, tpk = measure.excursion(t, v, TQ, sign)
    assert base == pytest.approx(1.4, abs=1e-12)
    assert amp == pytest.approx(0.3, rel=1e-5)
    assert tpk == pytest.approx(1e-6, rel=1e-3)


def test_excursion_of_the_wrong_polarity_is_not_the_pulse():
    t, v = pulse(+1, 0.3)
    _, _, amp, _ = measure.excursion(t, v, TQ, -1)
    assert amp == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------- settling


@pytest.mark.parametrize("start", [-1.6, +0.8])
def test_settling_time_of_an_exponential(start):
    tau = 1e-3
    t = np.linspace(0, 50e-3, 50001)
    v = 1.6 + start * np.exp(-t / tau)
    settled = measure.settling_time(t, v, 1.6, 1e-3)
    assert settled == pytest.approx(tau * np.log(abs(start) / 1e-3), rel=1e-4)


def test_settling_time_sees_a_late_excursion():
    t = np.linspace(0, 10e-3, 10001)
    v = np.full_like(t, 1.6)
    v[(t > 6e-3) & (t < 7e-3)] += 0.01
    assert measure.settling_time(t, v, 1.6, 1e-3) == pytest.approx(7e-3, abs=2e-6)


def test_not_settled_is_no_value():
    t = np.linspace(0, 50e-3, 501)
    with pytest.raises(measure.NoValue):
        measure.settling_time(t, 1.6 + 0.1 * np.exp(-t / 20e-3), 1.6, 1e-3)


def test_settling_time_needs_matching_columns():
    with pytest.raises(measure.Unreadable):
        measure.settling_time(np.arange(5.0), np.arange(4.0), 0, 1e-3)


def test_power_up_bench(tmp_path, capsys):
    t = np.linspace(0, 50e-3, 5001)
    ramp = np.clip(t / 10e-6, 0, 1) * 3.3
    write(tmp_path, "power_up.dat", {"time": t, "v(out)": 1.6 - 1.6 * np.exp(-t / 1e-3), "v(vdd)": ramp})
    text = "final_out_v = 1.6\nrun_end_s = 50e-3\n"
    measure.bench_power_up(str(tmp_path), text)
    out = measure.scalars(capsys.readouterr().out, "")
    assert out["power_up_ms"] == pytest.approx(np.log(1600), rel=1e-3)
    write(tmp_path, "power_up.dat", {"time": t, "v(out)": 1.6 + 0 * t, "v(vdd)": 3.3 + 0 * t})
    with pytest.raises(measure.NoValue):
        measure.bench_power_up(str(tmp_path), text)
    write(tmp_path, "power_up.dat", {"time": t, "v(out)": 1.6 - 1.6 * np.exp(-t / 1e-3), "v(vdd)": ramp})
    with pytest.raises(measure.Unreadable):
        measure.bench_power_up(str(tmp_path), "final_out_v = 1.6\nrun_end_s = 60e-3\n")
    with pytest.raises(measure.Unreadable):
        measure.bench_power_up(str(tmp_path), "final_out_v = 1.6\n")
    (tmp_path / "power_up.dat").unlink()
    with pytest.raises(measure.Unreadable):
        measure.bench_power_up(str(tmp_path), text)


# ---------------------------------------------------------------- leakage window


def test_leak_window_at_the_crossing():
    leak = np.arange(1.0, 3.0001, 0.01) * 1e-9
    dv = 0.02 * np.exp((leak - 1e-9) / 0.8e-9)           # 60 mV at 1 + 0.8 ln 3 nA
    window, how = measure.leak_window(leak, dv, 60e-3, 3e-9)
    assert how == "crossing"
    assert window == pytest.approx(1e-9 + 0.8e-9 * np.log(3), rel=1e-3)


def test_leak_window_where_the_sweep_stopped_or_ran_out():
    leak = np.arange(1.0, 1.5001, 0.01) * 1e-9
    dv = 0.02 + 0 * leak
    assert measure.leak_window(leak, dv, 60e-3, 3e-9) == (pytest.approx(1.5e-9), "sweep_stopped")
    assert measure.leak_window(leak, dv, 60e-3, 1.5e-9) == (pytest.approx(1.5e-9), "beyond_sweep")
    with pytest.raises(measure.NoValue):
        measure.leak_window(leak, dv + 0.1, 60e-3, 3e-9)
    with pytest.raises(measure.Unreadable):
        measure.leak_window(leak[::-1], dv, 60e-3, 3e-9)


def test_leak_window_bench(tmp_path, capsys):
    leak = np.arange(1.0, 3.0001, 0.01) * 1e-9
    write(tmp_path, "leak_window.dat", {"i-sweep": leak, "dv": 0.04 * leak / 1e-9})
    measure.bench_leak_window(str(tmp_path), "rest_csain_minus_csaout_mv = 40\nsweep_end_na = 3\n")
    out = measure.scalars(capsys.readouterr().out, "")
    assert out["leak_window_na"] == pytest.approx(1.5, rel=1e-6)
    with pytest.raises(measure.Unreadable):
        measure.bench_leak_window(str(tmp_path), "sweep_end_na = 3\n")


# ---------------------------------------------------------------- linearity by node


def test_linearity_nodes_bench(tmp_path, capsys):
    # CSAOUT, SH1 and OUT linear; SH2 compressed by 10% at 50 fC
    text = ""
    for q in measure.LINEARITY_FC:
        t, out = pulse(-1, 0.02 * q)
        _, csaout = pulse(-1, 0.004 * q, base=2.6)
        _, sh1 = pulse(+1, 0.006 * q, base=2.7)
        _, sh2 = pulse(-1, 0.024 * q * (1 - 0.002 * q), base=2.6)
        write(tmp_path, f"nodes_{q}", {"time": t, "v(out)": out, "csaout": csaout, "sh1": sh1, "sh2": sh2})
        text += f"hit {q * 1e-15:g} C at {TQ:g} s\n"
    measure.bench_linearity_nodes(str(tmp_path), text)
    out = measure.scalars(capsys.readouterr().out, "")
    assert out["out_slope_mv_fc"] == pytest.approx(20, rel=1e-4)
    assert out["sh1_slope_mv_fc"] == pytest.approx(6, rel=1e-4)
    assert out["csaout_gain_40fc_mv_fc"] == pytest.approx(4, rel=1e-4)
    assert out["out_linearity_pct"] == pytest.approx(100, abs=1e-3)
    assert 96 < out["sh2_linearity_pct"] < 99.5
    # SH2 loses 7.8% of its gain from 1 to 40 fC, all of it in its own stage; OUT's stage gains it back
    assert out["sh2_compression_40fc_pct"] == pytest.approx(100 * (1 - 0.92 / 0.998), rel=1e-4)
    assert out["sh2_stage_compression_40fc_pct"] == pytest.approx(out["sh2_compression_40fc_pct"], rel=1e-4)
    assert out["sh1_stage_compression_40fc_pct"] == pytest.approx(0, abs=1e-4)
    assert out["out_compression_40fc_pct"] == pytest.approx(0, abs=1e-4)
    assert out["out_stage_compression_40fc_pct"] < -7
    with pytest.raises(measure.Unreadable):
        measure.bench_linearity_nodes(str(tmp_path), text.replace("hit 5e-14", "hit 6e-14"))


# ---------------------------------------------------------------- ota headroom


def test_ota_headroom_bench(tmp_path, capsys):
    t, out = pulse(-1, 1.0, stop=8e-6)
    _, sh1 = pulse(+1, 0.3, base=3.0)
    _, sh2 = pulse(-1, 1.0, base=2.8)
    write(tmp_path, "ota_headroom.dat", {
        "time": t, "v(out)": out, "sh1": sh1, "sh2": sh2,
        "ota1_vsat": 3.4 - sh1 - 0.15, "ota1_vdss": 0.15 + 0 * t,
        "ota2_vsat": 3.4 - sh2 - 0.14, "ota2_vdss": 0.14 + 0 * t})
    measure.bench_ota_headroom(str(tmp_path), f"hit 5e-14 C at {TQ:g} s\n")
    out = measure.scalars(capsys.readouterr().out, "")
    assert out["sh1_peak_v"] == pytest.approx(3.3, rel=1e-5)
    assert out["ota1_vsd_minus_vdsat_at_sh1_peak_v"] == pytest.approx(-0.05, abs=1e-5)
    assert out["ota2_vsd_minus_vdsat_at_sh2_rest_v"] == pytest.approx(0.46, abs=1e-9)
    # a deck that announced no hit: main() turns the ValueError into a failed run
    with pytest.raises((measure.Unreadable, ValueError)):
        measure.bench_ota_headroom(str(tmp_path), "no hit here\n")


def test_printed_figures_must_all_be_there(capsys):
    measure.bench_printed(".", "vref1_minus_csain_mv = -0.36\n", ("vref1_minus_csain_mv",))
    assert "vref1_minus_csain_mv = -0.36" in capsys.readouterr().out
    with pytest.raises(measure.Unreadable):
        measure.bench_printed(".", "vref1_minus_csain_mv = -0.36\n", ("sum1_minus_csain_mv",))
