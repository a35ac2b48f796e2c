#!/usr/bin/env python3
# ==================================================================================================
# run.py: the model bench, against a transistor run
# ==================================================================================================
import json
import os
import sys

import numpy as np

import blocks
import channel
import hit
from spice import ROOT, Runner, SimulationFailed, measure

Q_PEAK = 40e-15                # C, the charge of the model_peak row
LINEARITY_FC = np.arange(0, 51)
ENC_CDET = np.arange(0, 31, 5) * 1e-12
T_Q = 3e-6                     # s, the hit of the transistor run
HIT_FC = [2.5, 3, 4, 5, 10, 20, 30, 40, 50]
HIT_RATES = np.logspace(3, 6, 13)

TRANSISTORS = """.param cdet={cdet} ileak=1n ibias=10u qin={q} tq={tq}
{include}
.include {root}/benches/lib/fixture.spice
.include {root}/benches/lib/tester_idle.spice
.include {root}/benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.csaout)
tran 2n 8u 0 2n
wrdata channel_pulse.dat v(out)
alter @iq[acmag] = 1
ac dec 20 1k 100meg
wrdata channel_ac.dat v(xdut.csaout)
.endc"""


def emit(name, value):
    if not np.isfinite(value):
        raise ArithmeticError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def parameters(runner, cdet):
    """Every parameter of the equations, each from its block's simulation."""
    op, y, rf, alone, noise = blocks.csa(runner, cdet)
    w = 2 * np.pi * blocks.F_Y
    p = {"op": op, "csa_g": y.real, "csa_c": y.imag / w, "csa_alone": alone}
    p["rf"] = channel.Table(*rf, rest=op["v_csaout"] - op["v_csain"])
    net1, rp = blocks.shnet1(runner, op)
    p.update(net1)
    p["rp"] = channel.Table(*rp, rest=op["v_csaout"] - op["v_vref1"])
    p.update(blocks.shnet2(runner, op))
    p["ota1"] = blocks.ota(runner, op, 1, 1 / (1 / p["Rsh1"] + 1 / p["Rin2"]), p["Csh1"] + 30e-15)
    p["ota2"] = blocks.ota(runner, op, 2, p["Rsh2"], p["Csh2"] + 50e-15)
    p["follower"] = blocks.follower(runner, op)

    # SH1 rests above VREF1 by Rp's standing current through Rsh1; SH2 below VREF2 by G2 times
    # that and the step between the two references
    sh1 = op["v_vref1"] + p["rp"].i0 * p["Rsh1"]
    p["sh2_rest"] = op["v_vref2"] - p["Rsh2"] / p["Rin2"] * (sh1 - op["v_vref2"])

    spectra = [np.asarray(measure.column(n, "inoise_spectrum")) for n in noise]
    f = np.asarray(measure.column(noise[0], "frequency"))
    p["f"] = f
    p["noise"] = channel.noise_densities(f, spectra, blocks.NOISE_CDET, blocks.SERIES_BAND,
                                         blocks.WHITE_BAND, blocks.PARALLEL_BAND)
    sh = blocks.shaper_noise(runner, op)
    if not np.allclose(measure.column(sh, "frequency"), f):
        raise SimulationFailed("the shaper's noise and the CSA's are on different frequencies")
    p["e_sh2"] = np.asarray(measure.column(sh, "inoise_spectrum")) ** 2
    return p


def saved(p):
    """The equations' parameters as JSON, for model/whatif.py."""
    out = {}
    for key in ("csa_g", "csa_c", "Cp", "Rin1", "Rsh1", "Csh1", "C_sum1", "Rin2", "Rsh2", "Csh2",
                "C_sum2", "ota1", "ota2", "sh2_rest"):
        value = p[key]
        out[key] = value.tolist() if isinstance(value, np.ndarray) else value
    for key in ("rf", "rp"):
        out[key] = {"v": p[key].v.tolist(), "i": p[key].i.tolist(), "rest": p[key].rest}
    out["follower"] = [p["follower"][0].tolist(), p["follower"][1].tolist()]
    return out


def transistors(runner, cdet, q):
    """The whole channel on its transistors: OUT's amplitude and peaking, and CSAOUT/Iin."""
    runner.run("channel", TRANSISTORS.format(
        cdet=cdet, q=q, tq=T_Q, include=runner.include("ip/csa.spice", "ip/shaper.spice",
                                                        "ip/gadrix.spice"), root=ROOT))
    wave = runner.table("channel_pulse.dat")
    t = measure.column(wave, "time")
    _, drift, amp, tpk = measure.fall(t, measure.column(wave, "v(out)"), T_Q)
    if drift > measure.DRIFT_LIMIT:
        raise SimulationFailed(f"OUT drifts {drift:.3g} mV/us before the hit")
    return amp, tpk, runner.ac("channel_ac.dat")


def loading(f, with_shaper, alone, f_band):
    """Design review D4: the share of CSAOUT lost to the shaper's load at f_band."""
    ratio = np.interp(f_band, f, np.abs(with_shaper)) / np.interp(f_band, f, np.abs(alone))
    return 100 * (1 - ratio)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as e:
        sys.exit(f"model: {e} is not set; run it as signoff's command bench")
    cdet = float(os.environ.get("SIGNOFF_CDET", "10e-12"))

    p = parameters(runner, cdet)
    model = channel.Channel(p, cdet)
    n = p["noise"]
    tau_sh1 = p["Rsh1"] * p["Csh1"]

    # the parameters
    emit("cf_pf", -p["csa_c"][0, 2] * 1e12)
    emit("tau_f_us", -p["csa_c"][0, 2] / p["rf"].g0 * 1e6)
    emit("gm_ms", p["csa_g"][1, 0] * 1e3)
    c_t = cdet + model.c2[0, 0] + p["csa_c"][0, 2]
    k = (c_t - p["csa_c"][0, 2]) / (p["csa_g"][1, 0] * -p["csa_c"][0, 2] * p["Rin1"])
    emit("k_pct", 100 * k)
    emit("cp_pf", p["Cp"] * 1e12)
    emit("rin1_kohm", p["Rin1"] * 1e-3)
    emit("pz_mismatch_pct", 100 * (p["Cp"] * (1 / p["rp"].g0 + p["Rin1"])
                                   / (-p["csa_c"][0, 2] / p["rf"].g0) - 1))
    emit("tau_cr_us", p["Cp"] * p["Rin1"] * 1e6)
    emit("tau_sh1_us", tau_sh1 * 1e6)
    emit("tau_sh2_us", p["Rsh2"] * p["Csh2"] * 1e6)
    emit("g1", p["Rsh1"] / p["Rin1"])
    emit("g2", p["Rsh2"] / p["Rin2"])
    emit("ota1_gbw_mhz", p["ota1"]["GBW"] * 1e-6)
    emit("ota2_gbw_mhz", p["ota2"]["GBW"] * 1e-6)
    emit("follower_gain", float(np.interp(model.h2_rest, p["follower"][0],
                                          np.gradient(p["follower"][1], p["follower"][0]))))
    emit("en_white_nv", np.sqrt(n["e_w2"]) * 1e9)
    emit("en_flicker_corner_khz", n["A_f"] / n["e_w2"] * 1e-3)
    emit("ip_fa", np.sqrt(n["i_p2"]) * 1e15)
    emit("cx_pf", n["C_x"] * 1e12)

    # the pulse at 40 fC, model against transistors
    amp, tpk = model.fall(Q_PEAK)
    amp_t, tpk_t, ac = transistors(runner, cdet, Q_PEAK)
    emit("model_gain_mv_fc", amp * 1e3 / (Q_PEAK / 1e-15))
    emit("transistor_gain_mv_fc", amp_t * 1e3 / (Q_PEAK / 1e-15))
    emit("model_peaking_us", tpk * 1e6)
    emit("transistor_peaking_us", tpk_t * 1e6)
    emit("peak_error_pct", 100 * abs(amp - amp_t) / amp_t)

    # design review D4: CSAOUT/Iin with and without the shaper, at the shaper's centre
    f_band = 1 / (2 * np.pi * tau_sh1)
    f = ac["frequency"]
    emit("transistor_loading_pct", loading(f, ac["v(xdut.csaout)"],
                                           p["csa_alone"]["v(csaout)"], f_band))
    emit("model_loading_pct", loading(f, model.transfer(f, "csaout_hit"),
                                      model.transfer(f, "csaout_alone"), f_band))

    # linearity over 0 to 50 fC
    amps = [model.fall(q * 1e-15)[0] if q else 0.0 for q in LINEARITY_FC]
    lin, slope, icept = measure.linearity(LINEARITY_FC, amps)
    emit("model_linearity_pct", lin)
    emit("model_slope_mv_fc", slope * 1e3)
    with open(os.path.join(folder, "model_linearity.txt"), "w") as handle:
        handle.write(f"# model, {os.environ.get('SIGNOFF_CORNER', '')}, Cd {cdet * 1e12:g} pF: "
                     "charge (fC), OUT's amplitude (mV), residual of the line (mV)\n")
        for q, a in zip(LINEARITY_FC, amps):
            handle.write(f"{q:4d} {a * 1e3:10.4f} {(a - slope * q - icept) * 1e3:+9.4f}\n")

    # ENC = a + b Cd
    e, csa_share = channel.enc(model, p["f"], n, p["e_sh2"])
    emit("model_enc_e", e)
    emit("model_csa_noise_pct", 100 * csa_share)
    encs = [channel.enc(channel.Channel(p, c), p["f"], n, p["e_sh2"])[0] for c in ENC_CDET]
    b, a = np.polyfit(ENC_CDET * 1e12, encs, 1)
    emit("enc_a_e", a)
    emit("enc_b_e_pf", b)
    emit("enc_fit_residual_e", float(np.max(np.abs(np.polyval([b, a], ENC_CDET * 1e12) - encs))))

    # the discriminator: threshold against code, time over threshold, loss at random arrivals
    d = hit.dac(runner)
    gain = amp / Q_PEAK
    emit("dac_lsb_mv", d["lsb"] * 1e3)
    emit("disc_hysteresis_mv", d["hysteresis"] * 1e3)
    for code in (0, 7, 36, 127):
        emit(f"model_threshold_{code}_fc", hit.threshold(d, code) / gain * 1e15)
    # HIT's width: OUT's time beyond the trips, plus the discriminator's release delay less its
    # firing delay, both measured on the block at the slopes of the modelled 20 fC pulse
    fire = hit.threshold(d, hit.CODE_TOT)
    release = fire - d["hysteresis"]
    t, out = model.pulse(hit.Q_TOT)
    excursion = out[0] - out
    slope = np.gradient(excursion, t)
    t_fire = hit.crossing(t, excursion, fire, rising=True)
    t_release = t_fire + hit.time_over(t, out, out[0], fire, release)
    delay_fire, delay_release = hit.delays(runner, d, hit.CODE_TOT,
                                           float(np.interp(t_fire, t, slope)),
                                           -float(np.interp(t_release, t, slope)))
    emit("disc_fire_delay_ns", delay_fire * 1e9)
    emit("disc_release_delay_ns", delay_release * 1e9)
    tot_fc = [q for q in HIT_FC if q * 1e-15 * gain > 1.2 * fire]
    tots = []
    for q in tot_fc:
        t, out = model.pulse(q * 1e-15)
        tots.append(hit.time_over(t, out, out[0], fire, release) + delay_release - delay_fire)
    tot_m = tots[tot_fc.index(hit.Q_TOT * 1e15)]
    tot_t = hit.transistors(runner, cdet, hit.Q_TOT, hit.CODE_TOT)
    emit("model_tot_us", tot_m * 1e6)
    emit("transistor_tot_us", tot_t * 1e6)
    emit("tot_error_pct", 100 * abs(tot_m - tot_t) / tot_t)
    emit("loss_100khz_pct", 100 * float(hit.loss(1e5, tot_m)))

    # design review B3: the servo nulls SH1's mean, so a steady rate of hits moves OUT's baseline
    # by the rate times the pulse's area; 10 fC at 100 kHz
    t, out = model.pulse(10e-15)
    area = float(measure.integrate(t, out[0] - out))
    emit("baseline_shift_fc", 1e5 * area / gain * 1e15)

    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(saved(p), handle)

    t, out = model.pulse(Q_PEAK)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"cdet": cdet, "enc_cdet_pf": list(ENC_CDET * 1e12), "enc_e": encs,
                   "enc_a_e": a, "enc_b_e_pf": b, "linearity_fc": LINEARITY_FC.tolist(),
                   "linearity_mv": [x * 1e3 for x in amps], "pulse_t_us": list(t * 1e6),
                   "pulse_out_v": list(out), "tot_fc": tot_fc, "tot_us": [x * 1e6 for x in tots],
                   "loss_rate_hz": list(HIT_RATES), "loss": list(hit.loss(HIT_RATES, tot_m))},
                  handle)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, measure.Unreadable, measure.NoValue, ArithmeticError,
            ValueError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
