# ==================================================================================================
# blocks.py: the model's parameters from block simulations
# ==================================================================================================
import numpy as np

from spice import SimulationFailed, column, printed

F_Y = 100e3                    # Hz, where the two-ports are read (the shaper's band)
NOISE_CDET = (0.0, 10e-12, 30e-12)
SERIES_BAND = (1e3, 3e6)       # Hz, where the series noise is fitted
WHITE_BAND = (200e3, 2e6)      # Hz, where it is white
PARALLEL_BAND = (1e3, 100e3)   # Hz, where the parallel noise is read

CONTROL = """.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{body}
.endc"""

BIAS = """XB ibias ib_csa ib_load ib_rep ib_ota1 ib_ota2 ib_buf ib_lc vdd vdd vdd 0 bias
{sinks}"""

# ILC takes the leakage off CSAIN as the servo (lcomp) does at DC. RLC makes the servo's shot noise:
# its sink carries the leakage and the standing current istand (1.2 nA at tt), which its own source
# puts into CSAIN, so the two add 2q(ileak + 2 istand)
FIXTURE = """.param cdet={cdet} ileak=1n ibias=10u qin=0 tq=1 istand=1.2n
{include}
.include {root}/benches/lib/fixture.spice
.include {root}/benches/lib/tester_idle.spice
ILC csain 0 {{ileak}}
RLC nlc 0 {{2*1.380649e-23*300.15/(1.602176634e-19*(ileak + 2*istand))}} tc1={{1/300.15}}
VLC nlc 0 0
FLC csain 0 VLC 1
Rout out 0 1meg"""


def echo(names):
    lines = []
    for key, vector in names.items():
        lines += [f"let {key} = {vector}", f'echo "{key} = $&{key}"']
    return "\n".join(lines)


def bias(used):
    """The bias block; its unused outputs go to the rail that their mirror expects."""
    sinks = []
    for port in ("ib_csa", "ib_rep", "ib_ota1", "ib_ota2", "ib_buf", "ib_lc"):
        if port not in used:
            sinks.append(f"V{port.upper()} {port} 0 0")
    if "ib_load" not in used:
        sinks.append("VIB_LOAD vdd ib_load 0")
    return BIAS.format(sinks="\n".join(sinks))


def fixture(runner, cdet, *levels):
    from spice import ROOT
    return FIXTURE.format(cdet=cdet, include=runner.include(*levels), root=ROOT)


def held_ac(ports, prefix, currents):
    """One AC point for each held port: each port's source driven in turn, the currents written."""
    lines = []
    for p in ports:
        lines += [f"alter @v{p}[acmag] = 1", f"ac lin 1 {F_Y:g} {F_Y:g}",
                  f"wrdata {prefix}_y_{p}.dat {currents}", f"alter @v{p}[acmag] = 0"]
    return lines


def two_port(ac, ports, driven):
    """Column DRIVEN of the admittance matrix: the current each held port's source delivers into
    the block per volt on DRIVEN."""
    return {p: -ac[f"i(v{p})"][0] for p in ports}


# ---------------------------------------------------------------- charge-sensitive amplifier


def csa(runner, cdet):
    """Operating point, held-port admittances, Rf's I-V, and CSAOUT/Iin of the CSA alone."""
    closed = "\n".join([
        fixture(runner, cdet, "ip/csa.spice"),
        bias({"ib_csa", "ib_load", "ib_rep"}),
        "XR ib_rep vgf vref1 vref2 grep grep vdd 0 replica",
        "XC csain csaout csaout test_en test_in vgf ib_csa ib_load vdd 0 csa",
        CONTROL.format(body="\n".join([
            "op",
            echo({"v_csain": "v(csain)", "v_csaout": "v(csaout)", "v_vgf": "v(vgf)",
                  "v_vref1": "v(vref1)", "v_vref2": "v(vref2)"}),
            "alter @iq[acmag] = 1",
            "ac dec 20 1k 100meg",
            "wrdata csa_alone_ac.dat v(csaout)",
            "alter @iq[acmag] = 0",
        ] + [line for k, c in enumerate(NOISE_CDET) for line in (
            f"alter cdet = {c:g}",
            "destroy all",
            "noise v(csaout) iq dec 20 10 100meg",
            "setplot noise1",
            f"wrdata csa_noise_{k}.dat inoise_spectrum onoise_spectrum")]))])
    text = runner.run("csa_closed", closed)
    op = printed(text, ["v_csain", "v_csaout", "v_vgf", "v_vref1", "v_vref2"])

    ports = ("in", "out", "fb")
    held = "\n".join([
        fixture(runner, 0, "ip/csa.spice"),
        bias({"ib_csa", "ib_load", "ib_rep"}),
        "XR ib_rep vgf vref1 vref2 grep grep vdd 0 replica",
        "XC pin pout pfb test_en test_in vgf ib_csa ib_load vdd 0 csa",
        "Vin  pin  0 dc {:.9g} ac 0".format(op["v_csain"]),
        "Vout pout 0 dc {:.9g} ac 0".format(op["v_csaout"]),
        "Vfb  pfb  0 dc {:.9g} ac 0".format(op["v_csaout"]),
        "Rcsain csain 0 1g",
        CONTROL.format(body="\n".join(
            held_ac(ports, "csa", "i(vin) i(vout) i(vfb)") +
            ["dc vfb {:.6g} {:.6g} 1m".format(op["v_csaout"] - 0.45, op["v_csaout"] + 0.25),
             "wrdata csa_rf.dat i(vfb)"]))])
    runner.run("csa_held", held)
    y = np.array([[two_port(runner.ac(f"csa_y_{d}.dat"), ports, d)[p] for d in ports] for p in ports])
    sweep = runner.table("csa_rf.dat")
    v_fb = column(sweep, "v-sweep")
    rf_table = (v_fb - op["v_csain"], -column(sweep, "i(vfb)"))
    alone = runner.ac("csa_alone_ac.dat")
    noise = [runner.table(f"csa_noise_{k}.dat") for k in range(len(NOISE_CDET))]
    return op, y, rf_table, alone, noise


# ---------------------------------------------------------------- shaper networks


def shnet1(runner, op):
    """Cp, Rin1, Rsh1, Csh1, SUM1's own capacitance, and Rp's I-V from CSAOUT into SUM1."""
    ports = ("cs", "s1", "h1")
    vs = op["v_vref1"]
    deck = "\n".join([
        runner.include("ip/shaper.spice"),
        "VDD vdd 0 {vdd}",
        "Vgf vgf 0 dc {:.9g}".format(op["v_vgf"]),
        "X1 pcs ps1 ph1 vgf vdd 0 shnet1",
        "Vcs pcs 0 dc {:.9g} ac 0".format(op["v_csaout"]),
        "Vs1 ps1 0 dc {:.9g} ac 0".format(vs),
        "Vh1 ph1 0 dc {:.9g} ac 0".format(vs),
        CONTROL.format(body="\n".join(
            held_ac(ports, "sh1", "i(vcs) i(vs1) i(vh1)") +
            ["dc vcs {:.6g} {:.6g} 1m".format(op["v_csaout"] - 0.45, op["v_csaout"] + 0.25),
             "wrdata sh1_rp.dat i(vs1)"]))])
    runner.run("shnet1", deck)
    y = {d: two_port(runner.ac(f"sh1_y_{d}.dat"), ports, d) for d in ports}
    sweep = runner.table("sh1_rp.dat")
    v_cs = column(sweep, "v-sweep")
    rp_table = (v_cs - vs, column(sweep, "i(vs1)"))
    slope = np.gradient(rp_table[1], rp_table[0])
    g_p = float(np.interp(op["v_csaout"] - vs, rp_table[0], slope))
    w = 2 * np.pi * F_Y
    z = 1 / (-y["cs"]["s1"] - g_p)              # Rin1 + 1/(s Cp), seen from SUM1
    y_sh = -y["h1"]["s1"]                       # 1/Rsh1 + s Csh1
    par = {
        "Cp": -1 / (w * z.imag),
        "Rin1": z.real,
        "Rsh1": 1 / y_sh.real,
        "Csh1": y_sh.imag / w,
        "g_p": g_p,
    }
    y_own = y["s1"]["s1"] - (1 / (z) + g_p) - y_sh
    par["C_sum1"] = y_own.imag / w
    return par, rp_table


def shnet2(runner, op):
    """Rin2, Rsh2, Csh2 and SUM2's own capacitance."""
    ports = ("h1", "s2", "h2")
    deck = "\n".join([
        runner.include("ip/shaper.spice"),
        "VDD vdd 0 {vdd}",
        "X2 ph1 ps2 ph2 vdd 0 shnet2",
        "Vh1 ph1 0 dc {:.9g} ac 0".format(op["v_vref2"]),
        "Vs2 ps2 0 dc {:.9g} ac 0".format(op["v_vref2"]),
        "Vh2 ph2 0 dc {:.9g} ac 0".format(op["v_vref2"]),
        CONTROL.format(body="\n".join(held_ac(ports, "sh2", "i(vh1) i(vs2) i(vh2)")))])
    runner.run("shnet2", deck)
    y = {d: two_port(runner.ac(f"sh2_y_{d}.dat"), ports, d) for d in ports}
    w = 2 * np.pi * F_Y
    y_in = -y["h1"]["s2"]
    y_sh = -y["h2"]["s2"]
    par = {
        "Rin2": 1 / y_in.real,
        "Rsh2": 1 / y_sh.real,
        "Csh2": y_sh.imag / w,
    }
    par["C_sum2"] = (y["s2"]["s2"] - y_in - y_sh).imag / w
    return par


# ---------------------------------------------------------------- otas and follower


def ota(runner, op, which, r_load, c_load):
    """Open-loop gain A0, its pole and the input capacitance at INN, in its resistive load. A 1 Gohm
    resistor closes the loop at DC and 1 F opens it above 1 nHz."""
    ref = op["v_vref1"] if which == 1 else op["v_vref2"]
    port = f"ib_ota{which}"
    deck = "\n".join([
        runner.include(),
        "VDD vdd 0 {vdd}",
        "IBIAS vdd ibias 10u",
        "RIBIAS vdd ibias 10meg",
        bias({port}),
        f"XA pref inn out {port} vdd 0 ota",
        "Vref pref 0 dc {:.9g}".format(ref),
        "Rdc out inn 1g",
        "Cac inn drive 1",
        "Vdrive drive 0 dc 0 ac 1",
        "Rload out lref {:.6g}".format(r_load),
        "Cload out 0 {:.6g}".format(c_load),
        "Vlref lref 0 dc {:.9g}".format(ref),
        CONTROL.format(body="\n".join([
            "ac dec 10 10 1g",
            f"wrdata ota{which}_ac.dat v(out) v(inn) i(vdrive)"]))])
    runner.run(f"ota{which}", deck)
    ac = runner.ac(f"ota{which}_ac.dat")
    f = ac["frequency"]
    gain = -ac["v(out)"] / ac["v(inn)"]
    a0 = float(abs(gain[np.argmin(abs(f - 100))]))
    mag = np.abs(gain)
    cross = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(cross) != 1:
        raise SimulationFailed(f"ota #{which}: the open-loop gain crosses 1 {len(cross)} times")
    i = cross[0]
    f_unity = float(np.exp(np.interp(0, -np.log(mag[i:i + 2]), np.log(f[i:i + 2]))))
    k = np.argmin(abs(f - F_Y))
    gbw = float(mag[k] * f[k])
    y_in = -ac["i(vdrive)"][k] / ac["v(inn)"][k]
    return {"A0": a0, "GBW": gbw, "f_unity": f_unity,
            "C_inn": float(y_in.imag / (2 * np.pi * f[k]))}


def follower(runner, op):
    """OUT against SH2, over SH2's swing, with the 10 pF load."""
    deck = "\n".join([
        runner.include(),
        "VDD vdd 0 {vdd}",
        "IBIAS vdd ibias 10u",
        "RIBIAS vdd ibias 10meg",
        bias({"ib_buf"}),
        "XF sh2 out ib_buf vdd 0 buffer",
        "Vsh2 sh2 0 dc {:.9g}".format(op["v_vref2"]),
        "COUT out 0 10p",
        CONTROL.format(body="\n".join([
            "dc vsh2 {:.6g} {:.6g} 2m".format(max(0.1, op["v_vref2"] - 2.2), op["v_vref2"] + 0.2),
            "wrdata follower.dat v(out)"]))])
    runner.run("follower", deck)
    sweep = runner.table("follower.dat")
    return column(sweep, "v-sweep"), column(sweep, "v(out)")


# ---------------------------------------------------------------- shaper noise


def shaper_noise(runner, op):
    """The shaper's and follower's noise, referred to CSAOUT driven by a source."""
    deck = "\n".join([
        runner.include("ip/shaper.spice"),
        "VDD vdd 0 {vdd}",
        "IBIAS vdd ibias 10u",
        "RIBIAS vdd ibias 10meg",
        bias({"ib_rep", "ib_ota1", "ib_ota2", "ib_buf"}),
        "XR ib_rep vgf vref1 vref2 grep grep vdd 0 replica",
        "XS csaout sh1 sh2 vgf vref1 vref2 ib_ota1 ib_ota2 vdd 0 shaper",
        "XF sh2 out ib_buf vdd 0 buffer",
        "COUT out 0 10p",
        "Vcs csaout 0 dc {:.9g} ac 0".format(op["v_csaout"]),
        CONTROL.format(body="\n".join([
            "noise v(out) vcs dec 20 10 100meg",
            "setplot noise1",
            "wrdata shaper_noise.dat inoise_spectrum onoise_spectrum"]))])
    runner.run("shaper_noise", deck)
    return runner.table("shaper_noise.dat")
