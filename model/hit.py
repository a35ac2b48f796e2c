# ==================================================================================================
# hit.py: the discriminator's threshold, time over threshold and counting loss
# ==================================================================================================
import numpy as np

from spice import ROOT, SimulationFailed, column, printed, measure

CODE_TOT = 7                   # the code of the time-over-threshold comparison
Q_TOT = 20e-15                 # C
T_Q = 3e-6                     # s, the hit of the transistor run

# the bias block, the threshold reference, the DAC and the discriminator, on the bench's IBIAS and
# the host's code registers
BLOCKS = """{include}
.include {root}/benches/lib/registers.spice
VDD vdd 0 {{vdd}}
IBIAS vdd ibias {{ibias}}
RIBIAS vdd ibias 10meg
xbias ibias vdd 0 vdd vdd vdd vdd vdd ib_dac ib_cmp vdd 0 bias
xref ib_ref vdd refg refg vdd 0 bandgap
xdac d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 vth ib_ref ib_dac vdd 0 thdac
xdisc cmpin vth hit ib_cmp vdd 0 discriminator"""

DAC = """.param ibias=10u code=0 trim=16
""" + BLOCKS + """
VIN vin 0 {{vdd - 1.3}}
RIN vin cmpin 1.6k
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let half = @vdd[dc] / 2
dc vcode 0 127 127
let s_0 = v(xdac.s)[0]
let vth_0 = v(vth)[0]
let vth_127 = v(vth)[1]
echo "s_0 = $&s_0"
echo "vth_0 = $&vth_0"
echo "vth_127 = $&vth_127"
alter vcode dc = 0
let rest = @vdd[dc] - 1.3
let top = vth_0 + 0.03
let bottom = vth_0 - 0.03
let far = vth_0 - 0.3
set rest_v = $&rest
set top_v = $&top
set bottom_v = $&bottom
set far_v = $&far
* each sweep starts far from the trip (the failure log, section 9, item 6)
dc vin $rest_v $bottom_v -50u
meas dc fire_at when v(hit)=$&half rise=1
echo "fire = $&fire_at"
dc vin $far_v $top_v 50u
meas dc release_at when v(hit)=$&half fall=1
echo "release = $&release_at"
.endc"""

# the discriminator alone, its input ramped through its trips at the slopes of a modelled pulse
DELAY = """.param ibias=10u code={code} trim=16
""" + BLOCKS + """
VIN cmpin 0 dc {high:.6f} pwl({ramp})
.control
set wr_singlescale
set wr_vecnames
tran 2n {stop:.4g} 0 2n
wrdata delay.dat v(cmpin) v(hit) v(vth)
.endc"""

TRANSISTORS = """.param cdet={cdet} ileak=1n ibias=10u qin={q} tq={tq} code={code} trim=16
{include}
.include {root}/benches/lib/fixture.spice
.include {root}/benches/lib/tester_idle.spice
.include {root}/benches/lib/registers.spice
.include {root}/benches/lib/hit_channel.spice
.control
set wr_singlescale
set wr_vecnames
save v(out) v(hit)
tran 5n 12u 0 10n
wrdata hit_pulse.dat v(out) v(hit)
.endc"""


def dac(runner):
    """The DAC's threshold at code 0 and its LSB (V), and the discriminator's firing offset and
    hysteresis (V), from the blocks alone."""
    text = runner.run("dac", DAC.format(include=runner.include(), root=ROOT))
    v = printed(text, ["s_0", "vth_0", "vth_127", "fire", "release"])
    return {"v0": v["s_0"] - v["vth_0"], "lsb": (v["vth_0"] - v["vth_127"]) / 127,
            "vth_0": v["vth_0"], "offset": v["fire"] - v["vth_0"],
            "hysteresis": v["release"] - v["fire"]}


def threshold(d, code):
    """The excursion of OUT below its rest at which HIT fires (V)."""
    return d["v0"] + code * d["lsb"] - d["offset"]


def time_over(t, out, rest, fire, release):
    """OUT's time beyond the trips (s) for a falling pulse: from its first fall through rest - fire
    to its return above rest - release."""
    excursion = rest - np.asarray(out, float)
    above = np.nonzero(excursion > fire)[0]
    if len(above) == 0:
        return 0.0
    i = above[0]
    t_rise = np.interp(fire, excursion[i - 1:i + 1], t[i - 1:i + 1]) if i else t[0]
    back = np.nonzero(excursion[i:] < release)[0]
    if len(back) == 0:
        raise ArithmeticError("the pulse does not return within the record")
    j = i + back[0]
    t_fall = np.interp(-release, -excursion[j - 1:j + 1], t[j - 1:j + 1])
    return float(t_fall - t_rise)


def crossing(t, y, level, rising):
    """The first time y crosses level upward (rising) or downward, interpolated."""
    y = np.asarray(y, float) - level
    side = y > 0 if rising else y < 0
    i = np.nonzero(side)[0]
    if len(i) == 0 or i[0] == 0:
        raise ArithmeticError("the record does not cross the level")
    i = i[0]
    return float(t[i - 1] + (t[i] - t[i - 1]) * y[i - 1] / (y[i - 1] - y[i]))


def delays(runner, d, code, fire_slope, release_slope):
    """The discriminator's delays (s) from its input crossing the firing and the release trips to
    HIT's edges, with the input ramped at the given slopes (V/s) through each."""
    vth = d["vth_0"] - code * d["lsb"]
    fire = vth + d["offset"]
    release = fire + d["hysteresis"]
    high, low, hold = release + 0.05, fire - 0.05, 1e-6
    t1 = hold + (high - low) / fire_slope
    t2 = t1 + 2e-6
    t3 = t2 + (high - low) / release_slope
    ramp = f"0 {high:.6f} {hold:.4g} {high:.6f} {t1:.4g} {low:.6f} {t2:.4g} {low:.6f} {t3:.4g} {high:.6f}"
    runner.run("delay", DELAY.format(include=runner.include(), root=ROOT, code=code, high=high,
                                     ramp=ramp, stop=t3 + 1e-6))
    wave = runner.table("delay.dat")
    t, vin, hit = column(wave, "time"), column(wave, "v(cmpin)"), column(wave, "v(hit)")
    half = float(np.max(hit)) / 2
    t_fire = crossing(t, vin, fire, rising=False)
    t_rise = crossing(t, hit, half, rising=True)
    after = t > t2
    t_release = crossing(t[after], vin[after], release, rising=True)
    t_fall = crossing(t[after], hit[after], half, rising=False)
    return t_rise - t_fire, t_fall - t_release


def loss(rate, dead):
    """The fraction of hits at random arrivals that a paralysable dead time loses."""
    return 1 - np.exp(-np.asarray(rate, float) * dead)


def transistors(runner, cdet, q, code):
    """gadrix_hit on its transistors: HIT's time over threshold for one hit (s)."""
    runner.run("hit_channel", TRANSISTORS.format(
        cdet=cdet, q=q, tq=T_Q, code=code, root=ROOT,
        include=runner.include("ip/csa.spice", "ip/shaper.spice", "ip/gadrix.spice",
                               "ip/gadrix_hit.spice")))
    wave = runner.table("hit_pulse.dat")
    t, hit = column(wave, "time"), column(wave, "v(hit)")
    high = float(np.max(hit))
    if high < 1.0:
        raise SimulationFailed("HIT never rose in the transistor run")
    h = hit - high / 2
    cross = np.nonzero(np.sign(h[:-1]) != np.sign(h[1:]))[0]
    if len(cross) != 2:
        raise SimulationFailed(f"HIT crossed half its swing {len(cross)} times for one hit")
    times = [t[i] + (t[i + 1] - t[i]) * h[i] / (h[i] - h[i + 1]) for i in cross]
    return float(times[1] - times[0])
