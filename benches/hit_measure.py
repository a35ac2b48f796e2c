#!/usr/bin/env python3
# ==================================================================================================
# hit_measure.py: figures of the threshold DAC and the discriminator
# ==================================================================================================
"""Same rules as measure.py: a missing file, vector or line exits 1, an untrustworthy run prints no
figure."""
import sys

import numpy as np

import measure
from measure import Unreadable, column, emit, fall, load, scalars

LSB_MV = 5.0                   # design LSB at OUT
GAIN_RANGE = 23.0              # mV/fC, the gain at which the range is stated


# ---------------------------------------------------------------- DAC


def dac_transfer(code, thr_mv):
    """DNL and INL (LSB, largest magnitude) and the least-squares slope (mV/code) of a threshold
    against code, with the LSB taken end to end."""
    code = np.asarray(code, float)
    thr = np.asarray(thr_mv, float)
    if len(code) < 3 or np.any(np.diff(code) <= 0):
        raise Unreadable("the codes must rise, three at least")
    lsb = (thr[-1] - thr[0]) / (code[-1] - code[0])
    if lsb <= 0:
        raise Unreadable(f"the threshold does not rise with the code ({lsb:g} mV a code)")
    steps = np.diff(thr) / np.diff(code) / lsb
    dnl = float(np.max(np.abs(steps - 1)))
    inl = float(np.max(np.abs((thr - thr[0]) / lsb - (code - code[0]))))
    slope = float(np.polyfit(code, thr, 1)[0])
    return dnl, inl, slope


def trim_figures(trim, thr_mv, mid=16):
    """The largest trim step (mV) and the smaller of the two half-ranges about the mid code (mV)."""
    trim = np.asarray(trim, float)
    thr = np.asarray(thr_mv, float)
    if mid not in trim:
        raise Unreadable(f"trim code {mid} is missing")
    step = float(np.max(np.abs(np.diff(thr))))
    centre = thr[list(trim).index(mid)]
    half = float(min(abs(thr[0] - centre), abs(thr[-1] - centre)))
    return step, half


def trip(v, hit, high):
    """The input level at which a swept HIT first crosses half of high, interpolated."""
    v = np.asarray(v, float)
    h = np.asarray(hit, float) - high / 2
    cross = np.nonzero(np.sign(h[:-1]) != np.sign(h[1:]))[0]
    if len(h) < 2 or np.all(h == h[0]) or len(cross) == 0:
        raise Unreadable("HIT never crosses half the supply in the sweep")
    i = cross[0]
    return float(v[i] + (v[i + 1] - v[i]) * h[i] / (h[i] - h[i + 1]))


def bench_dac(folder, text):
    marks = scalars(text, "mark_")
    w = load(folder, "codes.dat")
    thr = (column(w, "v(xdac.s)") - column(w, "v(vth)")) * 1e3
    dnl, inl, slope = dac_transfer(column(w, "v(code)"), thr)
    emit("dnl_lsb", dnl)
    emit("inl_lsb", inl)
    emit("lsb_mv", slope)
    emit("slope_error_pct", (slope / LSB_MV - 1) * 100)
    emit("code0_mv", thr[0])
    emit("range_low_fc", thr[0] / GAIN_RANGE)
    emit("range_high_fc", thr[-1] / GAIN_RANGE)

    w = load(folder, "trims.dat")
    step, half = trim_figures(column(w, "v(trim)"), (column(w, "v(vth)") - column(w, "v(xdac.s)")) * 1e3)
    emit("trim_step_mv", step)
    emit("trim_half_range_mv", half)

    vdd = marks["vdd"]
    hyst = []
    for code in (0, 100):
        down = load(folder, f"trip_down_{code}")
        up = load(folder, f"trip_up_{code}")
        fire = trip(column(down, "v(vin)"), column(down, "v(hit)"), vdd)
        release = trip(column(up, "v(vin)"), column(up, "v(hit)"), vdd)
        vth = marks[f"vth_{code}"]
        emit(f"fire_offset_{code}_mv", (fire - vth) * 1e3)
        emit(f"hysteresis_{code}_mv", (release - fire) * 1e3)
        hyst.append((release - fire) * 1e3)
    emit("hysteresis_min_mv", min(hyst))
    emit("power_dac_uw", marks["p_dac_uw"])
    emit("power_disc_uw", marks["p_disc_uw"])
    emit("power_hit_uw", marks["p_dac_uw"] + marks["p_disc_uw"])


# ---------------------------------------------------------------- HIT in time


def edges(t, hit, high):
    """HIT's rising and falling crossings of half of high: (rises, falls), times in s."""
    t = np.asarray(t, float)
    h = np.asarray(hit, float) - high / 2
    if len(t) < 2 or len(t) != len(h):
        raise Unreadable("HIT's record is too short")
    rises, falls = [], []
    for i in np.nonzero(np.sign(h[:-1]) != np.sign(h[1:]))[0]:
        if h[i] == 0:
            continue
        when = t[i] + (t[i + 1] - t[i]) * h[i] / (h[i] - h[i + 1])
        (rises if h[i] < 0 else falls).append(float(when))
    return rises, falls


def time_over(t, hit, high):
    """The time from HIT's first rise to the fall after it (s)."""
    rises, falls = edges(t, hit, high)
    after = [f for f in falls if rises and f > rises[0]]
    if not rises or not after:
        raise Unreadable("HIT does not rise and fall once in the record")
    return after[0] - rises[0]


def lines(text, word, fields):
    """Lines 'WORD a b ...' that a deck printed, each as a tuple of floats."""
    out = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == word:
            if len(parts) != fields + 1:
                raise Unreadable(f"an unreadable line: {line!r}")
            try:
                out.append(tuple(float(x) for x in parts[1:]))
            except ValueError:
                raise Unreadable(f"an unreadable line: {line!r}") from None
    return out


def gain_at_40(folder):
    w = load(folder, "gain.dat")
    t = column(w, "time")
    _, _, amp, _ = fall(t, column(w, "v(out)"), 3e-6)
    return amp / 40e-15


def bench_hit_threshold(folder, text):
    marks = scalars(text, "mark_")
    vdd = marks["vdd"]
    gain = gain_at_40(folder)
    emit("gain_mv_fc", gain * 1e-12)
    trips = {(round(v, 2), int(c)): -trip_v for v, c, trip_v in lines(text, "trip", 3)}
    if len(trips) != 9:
        raise Unreadable(f"{len(trips)} trips for 3 supplies and 3 codes")
    codes = sorted({c for _, c in trips})
    at_corner = [trips[(round(vdd, 2), c)] / gain * 1e15 for c in codes]
    for c, q in zip(codes, at_corner):
        emit(f"threshold_{c}_fc", q)
    emit("threshold_slope_fc", (at_corner[-1] - at_corner[0]) / (codes[-1] - codes[0]))
    shift = max(abs(trips[(v, c)] - trips[(3.3, c)]) / gain * 1e15 for v in (3.0, 3.6) for c in codes)
    emit("supply_shift_fc", shift)

    confirms = lines(text, "confirm", 3)
    if len(confirms) != 6:
        raise Unreadable(f"{len(confirms)} confirming hits for 6")
    wrong = 0
    for c, ratio, _ in confirms:
        w = load(folder, f"confirm_{'hi' if ratio > 1 else 'lo'}_{int(c)}")
        rises, _ = edges(column(w, "time"), column(w, "v(hit)"), vdd)
        wrong += len(rises) != (1 if ratio > 1 else 0)
    emit("confirm_errors", wrong)


def bench_hit_trim(folder, text):
    marks = scalars(text, "mark_")
    gain = gain_at_40(folder)
    emit("untrimmed_fc", -marks["trip_untrimmed"] / gain * 1e15)
    emit("trimmed_fc", -marks["trip_trimmed"] / gain * 1e15)
    emit("trim_code", marks["trim"])


def bench_hit_once(folder, text):
    marks = scalars(text, "mark_")
    vdd = marks["vdd"]
    emit("threshold_fc", marks["threshold_c"] * 1e15)
    runs = [line.split() for line in text.splitlines() if line.startswith("run ")]
    if len(runs) != 7 or any(len(run) != 3 for run in runs):
        raise Unreadable(f"{len(runs)} runs for 7 charges")
    wrong = 0
    for _, name, q in runs:
        w = load(folder, f"once_{name}")
        t, hit = column(w, "time"), column(w, "v(hit)")
        rises, falls = edges(t, hit, vdd)
        expected = 0 if name == "x0.8" else 1
        wrong += (len(rises) != expected) + (len(falls) != expected)
        if expected and len(rises) == 1 and len(falls) == 1:
            emit(f"tot_{name}_us", (falls[0] - rises[0]) * 1e6)
    emit("hit_errors", wrong)


def bench_pulse_pair(folder, text):
    marks = scalars(text, "mark_")
    w = load(folder, "pair.dat")
    rises, falls = edges(column(w, "time"), column(w, "v(hit)"), marks["vdd"])
    emit("pair_hits", len(rises))
    emit("tot_20fc_us", time_over(column(w, "time"), column(w, "v(hit)"), marks["vdd"]) * 1e6)
    emit("dead_us", marks["dead_s"] * 1e6)


def bench_hit_step(folder, text):
    marks = scalars(text, "mark_")
    count = 0
    for name in ("step_pos.dat", "step_neg.dat"):
        w = load(folder, name)
        rises, falls = edges(column(w, "time"), column(w, "v(hit)"), marks["vdd"])
        count += len(rises) + len(falls)
    emit("step_edges", count)
    emit("power_mw", marks["power_mw"])


BENCHES = {
    "dac": bench_dac,
    "hit_threshold": bench_hit_threshold,
    "hit_trim": bench_hit_trim,
    "hit_once": bench_hit_once,
    "pulse_pair": bench_pulse_pair,
    "hit_step": bench_hit_step,
}


if __name__ == "__main__":
    measure.main(sys.argv, BENCHES, "hit_measure.py")
