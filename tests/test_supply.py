# ==================================================================================================
# test_supply.py: the supply bench's measurement on synthetic runs
# ==================================================================================================
import numpy as np
import pytest

import measure
from analytic import PEAK, crrc2, crrc2_power
from wrdata import write

REST = 1.6                      # V
VDD = 3.3                       # V
K = 0.8                         # V/V
GAIN = 20e-3                    # V/fC
STEP_AT = 2e-6
EDGE = 100e-9
WINDOW = 12e-6
TQ = 3e-6


def supply_step(t, size, at=STEP_AT, edge=EDGE):
    return size * np.clip((t - at) / edge, 0, 1)


def bump(t, size, delay, tau=0.2e-6):
    """A CR-RC^2 pulse of signed peak size, starting delay after the step."""
    return crrc2(t, STEP_AT + delay, tau, size / PEAK)


def step_run(dvdd, pulse, dt=5e-9):
    t = np.arange(0, STEP_AT + WINDOW + 100e-9, dt)
    return t, REST + K * supply_step(t, dvdd) + pulse(t), supply_step(t, dvdd)


# ---------------------------------------------------------------- the excursion


@pytest.mark.parametrize("dvdd,size", [(0.01, -1e-3), (0.01, 0.7e-3), (-0.01, -1e-3), (-0.01, 0.7e-3)])
def test_excursion_is_the_pulse_beside_the_transfer(dvdd, size):
    # the pulse is a tenth of k*dVDD: a wrong or reversed k, a halved or doubled size, or a flipped
    # sign all miss the 1% tolerance
    t, out, d = step_run(dvdd, lambda t: bump(t, size, 0.3e-6))
    dev, when = measure.supply_excursion(t, out, d, REST, K, STEP_AT, STEP_AT + WINDOW)
    assert dev == pytest.approx(size, rel=0.01)
    assert when == pytest.approx(STEP_AT + 0.3e-6 + 0.4e-6, abs=10e-9)


def test_no_pulse_no_excursion():
    t, out, d = step_run(0.01, lambda t: 0 * t)
    dev, _ = measure.supply_excursion(t, out, d, REST, K, STEP_AT, STEP_AT + WINDOW)
    assert abs(dev) < 1e-12
    dev, _ = measure.supply_excursion(t, out, d, REST, 0.5 * K, STEP_AT, STEP_AT + WINDOW)
    assert dev == pytest.approx(0.5 * K * 0.01, rel=1e-9)


@pytest.mark.parametrize("first,second", [(0.6e-3, -1.0e-3), (-1.0e-3, 0.6e-3), (-0.6e-3, 1.0e-3),
                                          (1.0e-3, -0.6e-3)])
def test_larger_of_two_excursions_either_order(first, second):
    t, out, d = step_run(0.01, lambda t: bump(t, first, 0.2e-6) + bump(t, second, 6e-6))
    dev, when = measure.supply_excursion(t, out, d, REST, K, STEP_AT, STEP_AT + WINDOW)
    larger = first if abs(first) > abs(second) else second
    assert dev == pytest.approx(larger, rel=0.01)
    delay = 0.2e-6 if larger == first else 6e-6
    assert when == pytest.approx(STEP_AT + delay + 0.4e-6, abs=10e-9)


def test_transfer_of_a_ramp():
    t = np.arange(0, 12.1e-6, 5e-9)
    vdd = VDD + 0.01 * np.clip((t - 2e-6) / 5e-6, 0, 1)
    out = REST + K * (vdd - VDD)
    k, dvdd = measure.supply_transfer(t, out, vdd, (1e-6, 2e-6), (11e-6, 12e-6))
    assert k == pytest.approx(K, rel=1e-9)
    assert dvdd == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "window", "empty"])
def test_garbled_excursion_input_fails(bad):
    t, out, d = step_run(0.01, lambda t: bump(t, 1e-3, 0.3e-6))
    t_to = STEP_AT + WINDOW
    if bad == "nan":
        out[100] = np.nan
    elif bad == "short":
        out = out[:-1]
    elif bad == "window":
        t_to = t[-1] + 1e-6
    else:
        t_to = STEP_AT
    with pytest.raises(measure.Unreadable):
        measure.supply_excursion(t, out, d, REST, K, STEP_AT, t_to)


# ---------------------------------------------------------------- the bench on a synthetic run


MARKS = {"ramp_v": 0.01, "rest_from_s": 1e-6, "rest_to_s": 2e-6, "ramp_from_s": 2e-6, "ramp_to_s": 7e-6,
         "read_from_s": 11e-6, "read_to_s": 12e-6, "step_v": 0.01, "step_at_s": STEP_AT,
         "step_edge_s": EDGE, "window_s": WINDOW, "supply_density": 1e-8, "noise_total": 1e-3,
         "noise_supply_total": 1.01e-3}


def synthetic_run(folder, pos, neg, marks=MARKS):
    """A run folder as the supply deck leaves it: pos and neg are the signed pulses (V) after the
    positive and negative steps."""
    log = [f"mark_{k} = {v:g}" for k, v in marks.items()]
    for fc in (40, 1):
        t = np.arange(0, 8e-6, 2e-9)
        out = REST - crrc2(t, measure.charge_time(TQ), 0.5e-6, GAIN * fc / PEAK)
        write(folder, f"hit_{fc}", {"time": t, "v(out)": out})
        log.append(f"hit {fc * 1e-15:g} C at {TQ:g} s")
    t = np.arange(0, 12.1e-6, 5e-9)
    vdd = VDD + 0.01 * np.clip((t - 2e-6) / 5e-6, 0, 1)
    write(folder, "ramp.dat", {"time": t, "v(out)": REST + K * (vdd - VDD), "v(vdd)": vdd})
    for name, dvdd, size in (("pos", 0.01, pos), ("neg", -0.01, neg), ("tester", 0.01, 0.5e-3),
                             ("vss", 0.01, 0.5)):
        t, out, d = step_run(dvdd, lambda t: bump(t, size, 0.3e-6))
        write(folder, f"step_{name}.dat", {"time": t, "v(out)": out, "v(vdd)": VDD + d})
    f = np.logspace(0, 8, 161)
    density = 1e-5 * np.sqrt(crrc2_power(f, 0.5e-6))
    write(folder, "noise.dat", {"frequency": f, "onoise_spectrum": density})
    write(folder, "noise_supply.dat", {"frequency": f, "onoise_spectrum": density * np.sqrt(1.21)})
    (folder / "run.log").write_text("\n".join(log) + "\n")


def figures(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("pos,neg", [(-1.0e-3, 0.6e-3), (-0.6e-3, 1.0e-3)])
def test_bench_takes_the_larger_sign(tmp_path, capsys, pos, neg):
    synthetic_run(tmp_path, pos, neg)
    measure.bench_supply(str(tmp_path), measure.read_log(str(tmp_path)))
    got = figures(capsys.readouterr().out)
    assert got["gain_mv_fc"] == pytest.approx(20.0, rel=1e-3)
    assert got["supply_k"] == pytest.approx(K, rel=1e-6)
    assert got["supply_step_pos_fc"] == pytest.approx(abs(pos) / GAIN, rel=0.01)
    assert got["supply_step_neg_fc"] == pytest.approx(abs(neg) / GAIN, rel=0.01)
    assert got["supply_step_fc"] == pytest.approx(0.05, rel=0.01)
    assert got["supply_step_tester_fc"] == pytest.approx(0.025, rel=0.01)
    assert got["supply_step_vss_fc"] == pytest.approx(25.0, rel=0.01)
    assert got["supply_noise_pct"] == pytest.approx(10.0, rel=1e-6)
    # 1 fC peaks at 20 mV, so one electron at 3.2 uV
    vrms = np.sqrt(1e-10 / (32 * 0.5e-6))
    assert got["enc_e"] == pytest.approx(vrms / (GAIN * measure.Q_E / 1e-15), rel=5e-3)


@pytest.mark.parametrize("fault", ["mark", "mark_text", "step_file", "vector", "garbled", "density",
                                   "hit"])
def test_bench_fails_on_missing_or_garbled_input(tmp_path, fault):
    marks = dict(MARKS)
    if fault == "mark":
        del marks["window_s"]
    if fault == "density":
        marks["supply_density"] = 2e-8
    synthetic_run(tmp_path, -1e-3, 0.6e-3, marks)
    if fault == "mark_text":
        text = (tmp_path / "run.log").read_text().replace("mark_step_v = 0.01", "mark_step_v = ten")
        (tmp_path / "run.log").write_text(text)
    elif fault == "step_file":
        (tmp_path / "step_neg.dat").unlink()
    elif fault == "vector":
        text = (tmp_path / "step_pos.dat").read_text().replace("v(vdd)", "v(vss)", 1)
        (tmp_path / "step_pos.dat").write_text(text)
    elif fault == "garbled":
        lines = (tmp_path / "ramp.dat").read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        (tmp_path / "ramp.dat").write_text("\n".join(lines) + "\n")
    elif fault == "hit":
        text = (tmp_path / "run.log").read_text().replace("hit 1e-15 C", "hit 4e-14 C")
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.Unreadable):
        measure.bench_supply(str(tmp_path), measure.read_log(str(tmp_path)))


def test_bench_refuses_a_drifting_run(tmp_path, capsys):
    synthetic_run(tmp_path, -1e-3, 0.6e-3)
    lines = (tmp_path / "step_tester.dat").read_text().splitlines()
    rows = [[float(x) for x in line.split()] for line in lines[1:]]
    for row in rows:
        row[1] -= 100.0 * row[0]                    # -0.1 mV/us
    (tmp_path / "step_tester.dat").write_text(
        lines[0] + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    with pytest.raises(measure.NoValue):
        measure.bench_supply(str(tmp_path), measure.read_log(str(tmp_path)))
    assert "supply_step_fc" not in capsys.readouterr().out
