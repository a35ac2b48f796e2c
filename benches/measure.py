#!/usr/bin/env python3
# ==================================================================================================
# measure.py: the benches' figures from waveforms and spectra
# ==================================================================================================
"""A run prints no figure, and exits 0, when its operating point came from ngspice's transient
fallback or OUT drifts more than 0.05 mV/us before the hit (design review D10). A missing file or
vector, or an unreadable line, exits 1.
"""
import os
import re
import sys

import numpy as np

Q_E = 1.602176634e-19          # C
DRIFT_LIMIT = 0.05             # mV/us, before the hit (D10)
LINEARITY_FC = [0, 1, 2, 5, 10, 20, 30, 40, 50]


class NoValue(Exception):
    """The run ran, but what it measured can't be trusted: no figure is printed."""


class Unreadable(Exception):
    """A file, vector or log line is missing or unparsed: the run fails."""


# ---------------------------------------------------------------- reading


def read_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise Unreadable(f"{path} is missing")
    with open(path, errors="replace") as f:
        text = f.read()
    if "Transient op" in text:
        raise NoValue("the operating point came from ngspice's transient fallback")
    return text


def load(folder, name):
    """A wrdata file written with wr_singlescale and wr_vecnames: {vector name: array}."""
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise Unreadable(f"{path} is missing")
    with open(path) as f:
        head = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not head or not rows:
        raise Unreadable(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise Unreadable(f"{path}: {e}") from None
    if data.shape[1] != len(head):
        raise Unreadable(f"{path}: {data.shape[1]} columns for {len(head)} names")
    return {h: data[:, i] for i, h in enumerate(head)}


def column(waves, name):
    for key in waves:
        if key.lower() == name.lower():
            return waves[key]
    raise Unreadable(f"vector {name} is missing (have {', '.join(waves)})")


def hits(text):
    """The hits a deck announces: lines 'hit Q C at T s' -> [(Q, T)]."""
    found = re.findall(r"^hit\s+(\S+)\s+C\s+at\s+(\S+)\s+s\s*$", text, re.M)
    try:
        return [(float(q), float(t)) for q, t in found]
    except ValueError:
        raise Unreadable(f"an unreadable hit line among {found}") from None


def scalars(text, prefix):
    """Lines 'PREFIXname = number' that a deck printed: {name: value}."""
    out = {}
    for name, value in re.findall(rf"^{re.escape(prefix)}(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            out[name] = float(value)
        except ValueError:
            raise Unreadable(f"{prefix}{name} = {value} is not a number") from None
    return out


# ---------------------------------------------------------------- pulse measurements


def at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise Unreadable(f"time {when:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def baseline(t, v, t0):
    """OUT's level just before a hit at t0, and its drift over the 1.45 us before (mV/us)."""
    base = at(t, v, t0 - 0.05e-6)
    early = at(t, v, t0 - 1.5e-6)
    drift = abs(base - early) * 1e3 / 1.45
    return base, drift


def extreme(t, v, t_from, t_to, sign=-1):
    """The deepest point of sign*v's excursion in [t_from, t_to]: (value, time), refined by a parabola
    through the three samples around it."""
    if t_to > t[-1] + 1e-12:
        raise Unreadable(f"the record ends at {t[-1]:g} s, before {t_to:g} s")
    sel = np.where((t >= t_from) & (t <= t_to))[0]
    if len(sel) < 3:
        raise Unreadable(f"fewer than three samples between {t_from:g} and {t_to:g} s")
    i = sel[np.argmax(sign * v[sel])]
    if i in (sel[0], sel[-1]):
        return float(v[i]), float(t[i])
    x = t[i - 1:i + 2]
    y = v[i - 1:i + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a == 0 or not (x[0] - x[1] < -b / (2 * a) < x[2] - x[1]):
        return float(v[i]), float(t[i])
    tp = -b / (2 * a)
    return float(c - b * b / (4 * a)), float(x[1] + tp)


def charge_time(tq):
    """The centroid of the 10 ns hit (1 ns edges) that starts at tq."""
    return tq + 5.5e-9


def fall(t, v, tq, window=4e-6):
    """A falling pulse after a hit at tq: baseline, drift, amplitude (V, positive), peaking time (s)."""
    base, drift = baseline(t, v, tq)
    low, tpk = extreme(t, v, tq, tq + window, sign=-1)
    return base, drift, base - low, tpk - charge_time(tq)


def undershoot(t, v, base, tq, amp):
    """Design review D1: the largest excursion of OUT above its baseline (opposite to the pulse) from
    5 to 30 us after the hit, floored at 0, over the peak, in %; and the pulse's own same-side tail
    at 5 us, in %, which no row judges."""
    t0 = charge_time(tq)
    sel = (t >= t0 + 5e-6) & (t <= t0 + 30e-6)
    if sel.sum() < 3 or t[-1] < t0 + 30e-6:
        raise Unreadable("the run does not reach 30 us after the hit")
    over = max(0.0, float(np.max(v[sel] - base)))
    tail = (base - at(t, v, t0 + 5e-6)) / amp
    return 100 * over / amp, 100 * tail


def crrc2(t, ts, tau):
    """The ideal CR-(RC)^2 response to a step at ts, normalised to a peak of 1 at ts + 2 tau."""
    x = np.clip((np.asarray(t, float) - ts) / tau, 0.0, None)
    return x * x * np.exp(2.0 - x) / 4.0


def fit_crrc2(t, y, ts0, tau0, rounds=4):
    """Least-squares fit of a * crrc2(t, ts, tau) to y: (a, ts, tau). For each (ts, tau) on a grid a is
    linear; the grid is narrowed round the best point each round."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    best = None
    dts, dtau = 0.3 * tau0, 0.3 * tau0
    ts_c, tau_c = ts0, tau0
    for _ in range(rounds):
        for ts in np.linspace(ts_c - dts, ts_c + dts, 21):
            for tau in np.linspace(tau_c - dtau, tau_c + dtau, 21):
                if tau <= 0:
                    continue
                g = crrc2(t, ts, tau)
                gg = float(np.dot(g, g))
                if gg == 0:
                    continue
                a = float(np.dot(g, y)) / gg
                sse = float(np.sum((y - a * g) ** 2))
                if best is None or sse < best[0]:
                    best = (sse, a, ts, tau)
        _, _, ts_c, tau_c = best
        dts, dtau = dts / 8, dtau / 8
    return best[1], best[2], best[3]


def pz_residual(t, v, base, tq, amp, tpk):
    """Design review A3: OUT's slow residual from 5 to 30 us after the hit against the ideal
    CR-(RC)^2 tail fitted to the measured pulse (from the charge to three peaking times), either
    sign, in % of the peak: (the largest magnitude, its signed value). A positive value lies on the
    pulse's side (an under-compensated pole-zero)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    t0 = charge_time(tq)
    if t[-1] < t0 + 30e-6:
        raise Unreadable("the run does not reach 30 us after the hit")
    if amp <= 0 or tpk <= 0:
        raise NoValue("no pulse to fit")
    y = (base - v) / amp
    main = (t >= t0) & (t <= t0 + 3 * tpk)
    tail = (t >= t0 + 5e-6) & (t <= t0 + 30e-6)
    if main.sum() < 20 or tail.sum() < 3:
        raise Unreadable("too few samples in the pulse or its tail")
    a, ts, tau = fit_crrc2(t[main], y[main], t0, tpk / 2)
    resid = y[tail] - a * crrc2(t[tail], ts, tau)
    worst = float(resid[np.argmax(np.abs(resid))])
    return 100 * abs(worst), 100 * worst


def linearity(q, amp):
    """1 - the largest residual of a least-squares line over the output swing, in %."""
    q = np.asarray(q, float)
    amp = np.asarray(amp, float)
    slope, icept = np.polyfit(q, amp, 1)
    resid = amp - (slope * q + icept)
    swing = np.max(amp) - np.min(amp)
    if swing <= 0:
        raise NoValue("the output does not move with the charge")
    return 100 * (1 - np.max(np.abs(resid)) / swing), slope, icept


def excursion(t, v, tq, sign, window=4e-6):
    """A pulse of either polarity after a hit at tq (sign -1 falls, +1 rises): baseline, drift,
    amplitude (V, positive in the pulse's direction) and the time of its peak after the charge."""
    base, drift = baseline(t, v, tq)
    peak, tpk = extreme(t, v, tq, tq + window, sign=sign)
    return base, drift, sign * (peak - base), tpk - charge_time(tq)


def settling_time(t, v, final, tolerance):
    """The time from which v stays within tolerance of final, interpolated between samples. A v
    still outside at the end of the run has no such time: NoValue."""
    t = np.asarray(t, float)
    off = np.abs(np.asarray(v, float) - final) - tolerance
    if len(t) < 2 or len(off) != len(t):
        raise Unreadable(f"{len(t)} times for {len(off)} values")
    outside = np.nonzero(off > 0)[0]
    if len(outside) == 0:
        return float(t[0])
    i = outside[-1]
    if i == len(t) - 1:
        raise NoValue(f"still {(off[-1] + tolerance) * 1e3:.4g} mV from the final level at the end of "
                      f"the run ({t[-1] * 1e3:.4g} ms): not settled")
    return float(t[i] + (t[i + 1] - t[i]) * off[i] / (off[i] - off[i + 1]))


def leak_window(leak, dv, limit, sweep_end):
    """The largest leakage (A) up to which dv stays below limit, interpolated where it first
    crosses; where the sweep stopped short of sweep_end without crossing, the last point it reached.
    Returns (window, how): how is 'crossing', 'sweep_stopped' or 'beyond_sweep'."""
    leak = np.asarray(leak, float)
    dv = np.asarray(dv, float)
    if len(leak) < 2 or len(dv) != len(leak) or np.any(np.diff(leak) <= 0):
        raise Unreadable("the leakage sweep is not a rising scale with one value a point")
    over = np.nonzero(dv >= limit)[0]
    if len(over) and over[0] == 0:
        raise NoValue(f"CSAIN - CSAOUT is {dv[0] * 1e3:.4g} mV already at the sweep's start")
    if len(over):
        i = over[0]
        return float(leak[i - 1] + (leak[i] - leak[i - 1]) * (limit - dv[i - 1]) / (dv[i] - dv[i - 1])), "crossing"
    if leak[-1] < sweep_end * (1 - 1e-6):
        return float(leak[-1]), "sweep_stopped"
    return float(leak[-1]), "beyond_sweep"


# ---------------------------------------------------------------- small-signal measurements


def phase_margin(f, t_re, t_im):
    """Phase margin (deg) of a loop gain T(f) written so that T(0) > 0 for negative feedback (the
    form of Tian's method): 180 + phase(T) where |T| falls through 1; the least over all such
    crossings. A loop nested inside a slower one (the CSA's inside the leakage servo's) has a loop
    gain that rises from below 1 at the lowest frequencies; only falling crossings count. Returns
    (pm, crossing frequency)."""
    T = np.asarray(t_re) + 1j * np.asarray(t_im)
    mag = np.abs(T)
    ph = np.degrees(np.unwrap(np.angle(T)))
    if np.max(mag) <= 1:
        raise NoValue(f"the loop gain never rises above 1 (at most {np.max(mag):.3g})")
    found = []
    for i in range(len(f) - 1):
        if mag[i] >= 1 > mag[i + 1]:
            x = (np.log(mag[i])) / (np.log(mag[i]) - np.log(mag[i + 1]))
            lf = np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))
            p = ph[i] + x * (ph[i + 1] - ph[i])
            # The margin is taken modulo a turn, in (-180, 180]: a slower loop closed around this
            # one (the leakage servo around the CSA) can add whole turns of phase far below the
            # crossing, which carry no meaning there
            pm = 180 - (180 - (180 + p)) % 360
            found.append((float(pm), float(np.exp(lf))))
    if not found:
        raise NoValue("the loop gain never falls through 1 in the swept band")
    return min(found)


def integrate(f, density):
    """The integral of a spectral density over frequency (trapezoids on the given grid)."""
    f = np.asarray(f, float)
    d = np.asarray(density, float)
    return float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(f)))


def enc(f, onoise, peak_per_electron):
    """ENC in electrons: the rms output noise (from a density in V/sqrt(Hz)) over the peak that one
    electron gives."""
    vrms = np.sqrt(integrate(f, np.asarray(onoise) ** 2))
    return vrms / peak_per_electron, vrms


# ---------------------------------------------------------------- the benches


def emit(name, value):
    print(f"{name} = {value:.6g}")


def quiet_fall(folder, text, name, tq, q):
    w = load(folder, name)
    t = column(w, "time")
    base, drift, amp, tpk = fall(t, column(w, "v(out)"), tq)
    return w, t, base, drift, amp, tpk


def bench_pulse(folder, text):
    (q, tq), = hits(text)
    _, _, base, drift, amp, tpk = quiet_fall(folder, text, "pulse.dat", tq, q)
    emit("drift_mv_us", drift)
    if drift > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drift:.3g} mV/us before the hit")
    emit("baseline_v", base)
    emit("gain_mv_fc", amp * 1e3 / (q / 1e-15))
    emit("peaking_us", tpk * 1e6)


def bench_linearity(folder, text):
    qs, amps = [], []
    for i, (q, tq) in enumerate(hits(text)):
        _, _, base, drift, amp, _ = quiet_fall(folder, text, f"lin_{q / 1e-15:.0f}", tq, q)
        emit(f"drift{i}_mv_us", drift)
        if drift > DRIFT_LIMIT:
            raise NoValue(f"OUT drifts {drift:.3g} mV/us before hit {i}")
        emit(f"amp_{q / 1e-15:.0f}fc_mv", amp * 1e3)
        qs.append(q / 1e-15)
        amps.append(amp)
    if sorted(round(q, 3) for q in qs) != LINEARITY_FC:
        raise Unreadable(f"hits of {qs} fC; the bench runs {LINEARITY_FC} fC")
    lin, slope, _ = linearity(qs, amps)
    emit("slope_mv_fc", slope * 1e3)
    emit("linearity_pct", lin)


def bench_undershoot(folder, text):
    (q, tq), = hits(text)
    w, t, base, drift, amp, _ = quiet_fall(folder, text, "undershoot.dat", tq, q)
    emit("drift_mv_us", drift)
    if drift > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drift:.3g} mV/us before the hit")
    under, tail = undershoot(t, column(w, "v(out)"), base, tq, amp)
    _, _, _, tpk = fall(t, column(w, "v(out)"), tq)
    residual, residual_signed = pz_residual(t, column(w, "v(out)"), base, tq, amp, tpk)
    # D3: SUM1 must sit at CSAIN at every instant
    t0 = charge_time(tq)
    dsum = column(w, "sum1_minus_csain")
    for us in (0.0, 1.0, 2.0, 5.0, 10.0):
        emit(f"sum1_minus_csain_{us:g}us_mv", 1e3 * at(t, dsum, t0 + us * 1e-6))
    emit("undershoot_pct", under)
    emit("tail_pct", tail)
    emit("residual_signed_pct", residual_signed)
    emit("residual_pct", residual)


def bench_pole_zero(folder, text):
    """The undershoot bench's figures, and D3's I(Rp)/(8 I(Rf)) after the hit (the schematic's
    devices: run with signoff sim --schematic)."""
    bench_undershoot(folder, text)
    (q, tq), = hits(text)
    w = load(folder, "undershoot.dat")
    t, ratio = column(w, "time"), column(w, "rp_over_nrf")
    for us in (0.0, 1.0, 2.0, 5.0, 10.0):
        emit(f"rp_over_nrf_{us:g}us", at(t, ratio, charge_time(tq) + us * 1e-6))


def noise_powers(listing):
    """ngspice's integrated output noise by source (print all of the noise2 plot, V rms): the total,
    and {device: V^2}. A device's own line is the sum of its parts for built-in elements but not for
    the kit's OSDI devices, so a device with parts gets the sum of its parts' squares."""
    total = None
    lines = []
    for name, value in re.findall(r"^onoise_total(?:_(.*?))?\s*=\s*(\S+)\s*$", listing, re.M):
        try:
            number = float(value)
        except ValueError:
            raise Unreadable(f"onoise_total_{name} = {value} is not a number") from None
        if name:
            lines.append((name, number))
        else:
            total = number
    if total is None or not lines:
        raise Unreadable("the noise listing has no onoise_total lines")
    names = {name for name, _ in lines}
    owners = {}
    for name in names:
        cut = [len(name)] + [m.start() for m in re.finditer(r"[_ ]", name)]
        owners[name] = next((name[:i] for i in sorted(cut) if name[:i] in names and name[:i] != name), None)
    has_parts = {owner for owner in owners.values() if owner}
    power = {}
    for name, value in lines:
        if name in has_parts:
            continue
        device = owners[name] or name
        power[device] = power.get(device, 0.0) + value * value
    return total, power


def share(power, total, pattern):
    """The share of the devices whose names match, of the output noise power, in %."""
    chosen = [v for k, v in power.items() if re.search(pattern, k, re.I)]
    if not chosen:
        raise Unreadable(f"no noise source matches {pattern}")
    return 100 * sum(chosen) / total ** 2


def core_sources(netlist):
    """The CSA's degenerated sources in csa_core, schematic or extracted (whose devices are
    renumbered): every rppd (the Rs bars) and every NMOS whose gate is NG3 (the M3 units) or IB_CSA
    (their reference). Returns their instance names, lower case."""
    m = re.search(r"^\.subckt\s+csa_core\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise Unreadable("the netlist has no cell csa_core")
    names = set()
    for line in m.group(0).split("\n"):
        words = [w for w in line.split() if "=" not in w]
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        model = words[-1].lower()
        if model == "rppd" or (model == "sg13_hv_nmos" and words[2].lower() in ("ng3", "ib_csa")):
            names.add(words[0].lower())
    if not names:
        raise Unreadable("csa_core holds no degenerated source")
    return names
# the low-pass filters' resistors, and the references behind them: the replica (VREF1, VREF2, VGF),
# the load reference and the VB4 branch, and the bias block's outputs that feed them
FILTERS = r"\.(xcsa\.xbias\.xrf\d|xrep\.xrf\d)\."
REFERENCES = (r"\.(xrep\.(?!xrf\d\.)|xcsa\.xbias\.(xmr5|xmb4p|xrb4t|xmb4|xrb4x|xrb4_)|"
              r"xbias\.(xmp1|xmn1|xmp2)\.)")


def bench_enc(folder, text):
    spec = load(folder, "enc_noise.dat")
    f = column(spec, "frequency")
    onoise = column(spec, "onoise_spectrum")
    path = os.path.join(folder, "enc_parts.txt")
    if not os.path.exists(path):
        raise Unreadable(f"{path} is missing")
    with open(path) as handle:
        total, power = noise_powers(handle.read())
    small, large = hits(text)
    gains = {}
    for name, (q, tq) in ((f"enc_{small[0] / 1e-15:.0f}", small), (f"enc_{large[0] / 1e-15:.0f}", large)):
        _, _, base, drift, amp, _ = quiet_fall(folder, text, name, tq, q)
        if drift > DRIFT_LIMIT:
            raise NoValue(f"OUT drifts {drift:.3g} mV/us before the {q / 1e-15:g} fC hit")
        gains[q] = amp / (q / Q_E)
        emit(f"drift_{q / 1e-15:g}fc_mv_us", drift)
    (q1, g1), (q2, g2) = sorted(gains.items())
    emit(f"gain_{q1 / 1e-15:g}fc_mv_fc", g1 / Q_E * 1e-15 * 1e3)
    emit(f"gain_{q2 / 1e-15:g}fc_mv_fc", g2 / Q_E * 1e-15 * 1e3)
    e, vrms = enc(f, onoise, g1)
    emit("out_noise_uv", vrms * 1e6)
    emit("out_noise_ngspice_uv", total * 1e6)
    if abs(sum(power.values()) ** 0.5 / total - 1) > 0.01:
        raise Unreadable("the noise sources do not add up to ngspice's total")
    resistors = share(power, total, FILTERS)
    emit("filter_r_noise_pct", resistors)
    emit("filter_noise_pct", resistors + share(power, total, REFERENCES))
    with open(os.path.join(folder, "cells.spice")) as handle:
        sources = core_sources(handle.read())
    emit("csrc_noise_pct", share(power, total, r"\.xcsa\.xcore\.(" + "|".join(sorted(sources)) + r")\."))
    emit("enc_e", e)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_number(word):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnum])?\w*", word.lower())
    if not m:
        raise Unreadable(f"{word} is not a SPICE number")
    return float(m.group(1)) * (1e6 if m.group(2) == "meg" else SUFFIX.get(m.group(2), 1.0))


def coupling(netlist, cell, a, b):
    """The capacitance (F) between nets a and b of a cell's extracted netlist: the sum of its C cards
    that join the two. None where the cell holds no C card at all (a schematic)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise Unreadable(f"the netlist has no cell {cell}")
    cards = [line.split() for line in m.group(0).split("\n") if re.match(r"\s*c", line, re.I)]
    if not cards:
        return None
    total = 0.0
    for card in cards:
        if len(card) < 4:
            raise Unreadable(f"an unreadable capacitor card: {' '.join(card)}")
        if {card[1].lower(), card[2].lower()} == {a.lower(), b.lower()}:
            total += spice_number(card[3].split("=")[-1])
    return total


def bench_pedestal_couplings(folder):
    """D13 and F1: the extracted core's coupling of the switch gates to CSAIN and NG3, in fF."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise Unreadable(f"{path} is missing")
    with open(path) as handle:
        netlist = handle.read()
    for gate in ("GQ", "GT"):
        for net in ("CSAIN", "NG3"):
            c = coupling(netlist, "csa_core", gate, net)
            if c is None:
                print("pedestal: csa_core is a schematic here, so no extracted coupling is printed", file=sys.stderr)
                return
            emit(f"c_{gate.lower()}_{net.lower()}_ff", c * 1e15)


def bench_pedestal(folder, text):
    (q, tq), = hits(text)
    ped = load(folder, "pedestal.dat")
    t = column(ped, "time")
    v = column(ped, "v(out)")
    marks = scalars(text, "mark_")
    t_on, t_off = marks["ten_rise_s"], marks["ten_fall_s"]
    base, drift = baseline(t, v, t_on)
    emit("drift_mv_us", drift)
    if drift > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drift:.3g} mV/us before TEST_EN rises")
    # the reference hit, later in the same run
    hbase, hdrift, amp, _ = fall(t, v, tq)
    gain = amp / (q / 1e-15)                       # V per fC
    # the larger excursion of OUT, either way, from TEST_EN's rise to just before the hit
    sel = (t >= t_on) & (t <= tq - 0.05e-6)
    dev = float(np.max(np.abs(v[sel] - base)))
    emit("gain_mv_fc", gain * 1e3)
    # the driver's break-before-make gap, at each edge (D13)
    for k in ("gap_rise_ns", "gap_fall_ns"):
        if k in marks:
            emit(k, marks[k])
    # second review, case 1: a 0.4 V tester step with TEST_EN = 1 must give the 40 fC pulse that the
    # detector gives (within Cinj's tolerance), and with TEST_EN = 0 nothing.
    inj = load(folder, "inject_on.dat")
    ti, vi = column(inj, "time"), column(inj, "v(out)")
    step_t = marks["tin_step_s"]
    step_v = marks["tin_step_v"]
    # each run starts from the operating point: its drift is judged before TEST_EN moves (run 2) or
    # before the step (run 3); the step's pulse is taken from OUT just before the step
    _, idrift = baseline(ti, vi, marks["inj_en_s"])
    ibase = at(ti, vi, step_t - 0.05e-6)
    ilow, _ = extreme(ti, vi, step_t, step_t + 4e-6, sign=-1)
    iamp = ibase - ilow
    off = load(folder, "inject_off.dat")
    to, vo = column(off, "time"), column(off, "v(out)")
    obase, odrift = baseline(to, vo, step_t)
    osel = (to >= step_t) & (to <= step_t + 4e-6)
    oamp = float(np.max(np.abs(vo[osel] - obase)))
    if max(idrift, odrift) > DRIFT_LIMIT:
        raise NoValue("OUT drifts before the tester runs' events")
    expected = gain * (0.1e-12 * step_v / 1e-15)   # Cinj = 0.1 pF
    emit("inject_ratio", iamp / expected)
    emit("inject_off_pct", 100 * oamp / expected)
    emit("pedestal_fc", dev / gain)
    bench_pedestal_couplings(folder)


def bench_power(folder, text):
    w = load(folder, "power.dat")
    t = column(w, "time")
    i = column(w, "i(vdd)")
    vdd = scalars(text, "supply_").get("v")
    if vdd is None:
        raise Unreadable("the deck did not print supply_v")
    # the mean over the whole quiet transient, by trapezoids on ngspice's own steps
    mean = integrate(t, i) / (t[-1] - t[0])
    base, drift = baseline(t, column(w, "v(out)"), t[-1])
    emit("drift_mv_us", drift)
    if drift > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drift:.3g} mV/us in the quiet run")
    emit("supply_ua", abs(mean) * 1e6)
    emit("power_mw", abs(mean) * vdd * 1e3)


def bench_loop(folder, text, files):
    w = load(folder, "quiet.dat")
    _, drift = baseline(column(w, "time"), column(w, "v(out)"), 2.05e-6)
    emit("drift_mv_us", drift)
    if drift > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drift:.3g} mV/us at the operating point")
    for name, fig in files:
        w = load(folder, name)
        pm, fc = phase_margin(column(w, "frequency"), column(w, "tr"), column(w, "ti"))
        emit(fig.replace("pm", "fc").replace("_deg", "_mhz"), fc / 1e6)
        emit(fig, pm)


def bench_loop_alone(folder, text, name):
    """A loop of a block that has no OUT of its own (the threshold reference): its crossing and
    phase margin from Tian's loop gain."""
    w = load(folder, name)
    pm, fc = phase_margin(column(w, "frequency"), column(w, "tr"), column(w, "ti"))
    emit("fc_khz", fc / 1e3)
    emit("pm_deg", pm)


def bench_leak_sweep(folder, text):
    """Design review D2: CSAIN - CSAOUT against the leakage (0 to 30 nA), and the time CSAOUT takes to
    come back within 1 mV of its rest after 50 fC and 500 fC."""
    for name in ("leak_down.dat", "leak_up.dat"):
        w = load(folder, name)
        scale = [k for k in w if k.lower() != "dv"]
        if len(scale) != 1:
            raise Unreadable(f"{name}: no sweep scale among {list(w)}")
        leak = w[scale[0]]
        dv = column(w, "dv")
        for i in np.argsort(leak):
            print(f"leak_{leak[i] * 1e12:.0f}pa_mv = {dv[i] * 1e3:.4g}")
    for q in (50, 500):
        w = load(folder, f"recover_{q}.dat")
        t, v = column(w, "time"), column(w, "v(xdut.csaout)")
        rest = at(t, v, 2e-6 - 0.05e-6)
        away = np.where(np.abs(v - rest) > 1e-3)[0]
        if len(away) == 0:
            raise NoValue(f"CSAOUT never moved by 1 mV for {q} fC")
        if away[-1] == len(t) - 1:
            emit(f"recovery_{q}fc_us_more_than", (t[-1] - 2e-6) * 1e6)
        else:
            emit(f"recovery_{q}fc_us", (t[away[-1] + 1] - 2e-6) * 1e6)


def overload_probes(t, v, reference, probes):
    """Design review L4: small probe hits after an overload, against a reference hit of the same
    charge before it. reference and probes are (Q, T) hits. For each probe: OUT's rest just before
    it less the reference's, in fC by the reference's gain (positive: above the rest, opposite to
    the pulses), and its amplitude over the reference's."""
    q_ref, t_ref = reference
    base_ref, _, amp_ref, _ = fall(t, v, t_ref)
    if amp_ref <= 0:
        raise NoValue("the reference hit gives no pulse")
    per_fc = amp_ref / (q_ref / 1e-15)
    out = []
    for q, tq in probes:
        if abs(q - q_ref) > 1e-3 * q_ref:
            raise Unreadable(f"a probe of {q:g} C against a reference of {q_ref:g} C")
        base, _, amp, _ = fall(t, v, tq)
        out.append(((base - base_ref) / per_fc, amp / amp_ref))
    return out


def bench_overload(folder, text):
    found = hits(text)
    if len(found) < 2:
        raise Unreadable(f"{len(found)} hits announced; the bench needs a reference and probes")
    found = sorted(found, key=lambda h: h[1])
    reference, probes = found[0], found[1:]
    w = load(folder, "overload.dat")
    t, v = column(w, "time"), column(w, "v(out)")
    overload = re.findall(r"^overload\s+(\S+)\s+C\s+at\s+(\S+)\s+s\s*$", text, re.M)
    if len(overload) != 1:
        raise Unreadable("the deck announced no overload")
    t_over = float(overload[0][1])
    for (shift, ratio), (_, tq) in zip(overload_probes(t, v, reference, probes), probes):
        after = (tq - t_over) * 1e6
        emit(f"shift_{after:.0f}us_fc", shift)
        emit(f"gain_ratio_{after:.0f}us", ratio)


def bench_printed(folder, text, keys):
    """Figures that the deck printed itself at its operating point."""
    printed = scalars(text, "")
    for key in keys:
        if key not in printed:
            raise Unreadable(f"the deck printed no {key}")
        emit(key, printed[key])


def bench_power_up(folder, text):
    """The time from the start of the supply ramp until OUT stays within 1 mV of the level of the
    deck's own DC operating point."""
    printed = scalars(text, "")
    for key in ("final_out_v", "run_end_s"):
        if key not in printed:
            raise Unreadable(f"the deck printed no {key}")
    w = load(folder, "power_up.dat")
    t, v, supply = column(w, "time"), column(w, "v(out)"), column(w, "v(vdd)")
    if t[-1] < printed["run_end_s"] * (1 - 1e-6):
        raise Unreadable(f"the transient stopped at {t[-1]:g} s of {printed['run_end_s']:g} s")
    # the first sample is ngspice's first step, already on the ramp
    if abs(supply[0]) > 0.01 * abs(supply[-1]):
        raise NoValue(f"VDD starts at {supply[0]:.4g} V of {supply[-1]:.4g} V, not from zero")
    emit("supply_start_v", supply[0])
    emit("final_out_v", printed["final_out_v"])
    emit("run_end_ms", printed["run_end_s"] * 1e3)
    emit("power_up_ms", settling_time(t, v, printed["final_out_v"], 1e-3) * 1e3)


def bench_linearity_nodes(folder, text):
    """The peak excursion of CSAOUT, SH1, SH2 and OUT at each charge of the linearity bench, each
    node's linearity and its gain per fC at each charge (design review R3)."""
    nodes = (("csaout", "csaout", -1), ("sh1", "sh1", +1), ("sh2", "sh2", -1), ("out", "v(out)", -1))
    qs, amps = [], {name: [] for name, _, _ in nodes}
    for q, tq in hits(text):
        fc = round(q / 1e-15, 6)
        w = load(folder, f"nodes_{fc:.0f}")
        t = column(w, "time")
        for name, vector, sign in nodes:
            _, drift, amp, _ = excursion(t, column(w, vector), tq, sign)
            if drift > DRIFT_LIMIT and name == "out":
                raise NoValue(f"OUT drifts {drift:.3g} mV/us before the {fc:g} fC hit")
            amps[name].append(amp)
            emit(f"{name}_{fc:.0f}fc_mv", amp * 1e3)
            if fc > 0:
                emit(f"{name}_gain_{fc:.0f}fc_mv_fc", amp * 1e3 / fc)
        qs.append(fc)
    if sorted(qs) != LINEARITY_FC:
        raise Unreadable(f"hits of {qs} fC; the bench runs {LINEARITY_FC} fC")
    # the fall of each node's gain from 1 to 40 fC, and of each stage's own (this node's over the
    # node before it)
    kept = {}
    for name, _, _ in nodes:
        lin, slope, _ = linearity(qs, amps[name])
        emit(f"{name}_slope_mv_fc", slope * 1e3)
        emit(f"{name}_linearity_pct", lin)
        gain = {q: a / q for q, a in zip(qs, amps[name]) if q in (1, 40)}
        if len(gain) != 2 or gain[1] <= 0:
            raise NoValue(f"{name} does not move at 1 fC")
        kept[name] = gain[40] / gain[1]
        emit(f"{name}_compression_40fc_pct", 100 * (1 - kept[name]))
    for (before, _, _), (name, _, _) in zip(nodes, nodes[1:]):
        emit(f"{name}_stage_compression_40fc_pct", 100 * (1 - kept[name] / kept[before]))


def bench_leak_window(folder, text):
    """Design review D2: the largest leakage up to which CSAIN - CSAOUT stays below 60 mV on the
    DC continuation from 1 nA."""
    printed = scalars(text, "")
    for key in ("rest_csain_minus_csaout_mv", "sweep_end_na"):
        if key not in printed:
            raise Unreadable(f"the deck printed no {key}")
    w = load(folder, "leak_window.dat")
    scale = [k for k in w if k.lower() != "dv"]
    if len(scale) != 1:
        raise Unreadable(f"leak_window.dat: no sweep scale among {list(w)}")
    leak, dv = w[scale[0]], column(w, "dv")
    emit("rest_csain_minus_csaout_mv", printed["rest_csain_minus_csaout_mv"])
    emit("sweep_last_na", leak[-1] * 1e9)
    window, how = leak_window(leak, dv, 60e-3, printed["sweep_end_na"] * 1e-9)
    if how == "beyond_sweep":
        emit("leak_window_na_more_than", window * 1e9)
    elif how == "sweep_stopped":
        emit("leak_window_na_dc_limit", window * 1e9)
    else:
        emit("leak_window_na", window * 1e9)


def bench_ota_headroom(folder, text):
    """Design review D7: Vsd - Vdsat (PSP's vsat) and Vdsat (vdss) of each ota's output PMOS at
    SH1's peak after the hit and at SH2's rest before it."""
    (q, tq), = hits(text)
    w = load(folder, "ota_headroom.dat")
    t = column(w, "time")
    base, drift = baseline(t, column(w, "v(out)"), tq)
    emit("drift_mv_us", drift)
    if drift > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drift:.3g} mV/us before the hit")
    sh1_peak, t_peak = extreme(t, column(w, "sh1"), tq, tq + 4e-6, sign=+1)
    t_rest = tq - 0.05e-6
    emit("sh1_peak_v", sh1_peak)
    emit("sh2_rest_v", at(t, column(w, "sh2"), t_rest))
    for label, when in (("sh1_peak", t_peak), ("sh2_rest", t_rest)):
        for ota in ("ota1", "ota2"):
            emit(f"{ota}_vsd_minus_vdsat_at_{label}_v", at(t, column(w, f"{ota}_vsat"), when))
            emit(f"{ota}_vdsat_at_{label}_v", at(t, column(w, f"{ota}_vdss"), when))


# ---------------------------------------------------------------- supply


def supply_excursion(t, out, dvdd, rest, k, t_from, t_to):
    """The hit-like part of OUT after a supply event: the largest |OUT - rest - k*dVDD| over
    [t_from, t_to], where dvdd is the supply's change from its own rest at each sample. Returns
    (the signed value at that point, its time)."""
    t = np.asarray(t, float)
    out = np.asarray(out, float)
    dvdd = np.asarray(dvdd, float)
    if t.ndim != 1 or len(t) < 3 or out.shape != t.shape or dvdd.shape != t.shape:
        raise Unreadable(f"{t.shape} times, {out.shape} OUT samples and {dvdd.shape} supply samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(out)) and np.all(np.isfinite(dvdd))):
        raise Unreadable("a waveform holds a value that is not a number")
    if not (np.isfinite(rest) and np.isfinite(k)):
        raise Unreadable(f"rest {rest} or k {k} is not a number")
    if not t_from < t_to:
        raise Unreadable(f"an empty window, {t_from:g} to {t_to:g} s")
    if t_from < t[0] or t_to > t[-1] + 1e-12:
        raise Unreadable(f"the window {t_from:g} to {t_to:g} s leaves the run ({t[0]:g} to {t[-1]:g} s)")
    sel = np.where((t >= t_from) & (t <= t_to))[0]
    if len(sel) < 3:
        raise Unreadable(f"fewer than three samples between {t_from:g} and {t_to:g} s")
    dev = out[sel] - rest - k * dvdd[sel]
    i = int(np.argmax(np.abs(dev)))
    return float(dev[i]), float(t[sel[i]])


def window_mean(t, v, t_from, t_to):
    """The mean of v over [t_from, t_to], by trapezoids on the run's own steps."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t_from < t_to or t_from < t[0] or t_to > t[-1] + 1e-12:
        raise Unreadable(f"the window {t_from:g} to {t_to:g} s is empty or leaves the run")
    inside = (t > t_from) & (t < t_to)
    x = np.concatenate(([t_from], t[inside], [t_to]))
    y = np.interp(x, t, v)
    return integrate(x, y) / (t_to - t_from)


def supply_transfer(t, out, vdd, rest, settled):
    """OUT's change over VDD's change between a window before a supply ramp and one after it, each
    (from, to) in s: (k, the supply's change in V)."""
    dvdd = window_mean(t, vdd, *settled) - window_mean(t, vdd, *rest)
    if dvdd == 0:
        raise Unreadable("the supply does not move")
    return (window_mean(t, out, *settled) - window_mean(t, out, *rest)) / dvdd, dvdd


SUPPLY_MARKS = ("ramp_v", "rest_from_s", "rest_to_s", "ramp_from_s", "ramp_to_s", "read_from_s",
                "read_to_s", "step_v", "step_at_s", "step_edge_s", "window_s", "supply_density",
                "noise_total", "noise_supply_total")
SUPPLY_STEPS = (("pos", +1), ("neg", -1), ("tester", +1), ("vss", +1))


def bench_supply(folder, text):
    """OUT against the supply: k from a slow 10 mV ramp, the hit-like excursion of 10 mV steps
    referred to the input, and ENC with and without 10 nV/rtHz on VDD."""
    marks = scalars(text, "mark_")
    missing = [key for key in SUPPLY_MARKS if key not in marks]
    if missing:
        raise Unreadable(f"the deck printed no mark_{', mark_'.join(missing)}")
    drifts = {}

    # gain and peak per electron
    found = sorted(hits(text))
    if len(found) != 2 or found[0][0] >= found[1][0]:
        raise Unreadable(f"hits of {[q for q, _ in found]} C; the bench runs two unequal charges")
    per_fc = {}
    for q, tq in found:
        fc = q / 1e-15
        _, _, _, drift, amp, _ = quiet_fall(folder, text, f"hit_{fc:.0f}", tq, q)
        drifts[f"hit_{fc:g}fc"] = drift
        per_fc[q] = amp / fc
    (q_small, _), (q_large, _) = found
    gain = per_fc[q_large]
    if gain <= 0 or per_fc[q_small] <= 0:
        raise NoValue("OUT does not fall with a hit")

    # transfer from a slow ramp
    w = load(folder, "ramp.dat")
    t, out, vdd = column(w, "time"), column(w, "v(out)"), column(w, "v(vdd)")
    _, drifts["ramp"] = baseline(t, out, marks["ramp_from_s"])
    k, dvdd = supply_transfer(t, out, vdd, (marks["rest_from_s"], marks["rest_to_s"]),
                              (marks["read_from_s"], marks["read_to_s"]))
    if abs(dvdd / marks["ramp_v"] - 1) > 0.01:
        raise Unreadable(f"the supply ramped by {dvdd * 1e3:.4g} mV, not {marks['ramp_v'] * 1e3:.4g} mV")

    # steps
    t_step = marks["step_at_s"]
    steps = {}
    for name, sign in SUPPLY_STEPS:
        w = load(folder, f"step_{name}.dat")
        t, out, vdd = column(w, "time"), column(w, "v(out)"), column(w, "v(vdd)")
        rest, drifts[f"step_{name}"] = baseline(t, out, t_step)
        dvdd = vdd - at(t, vdd, t_step - 0.05e-6)
        moved = at(t, dvdd, t_step + marks["step_edge_s"] + 0.5 * marks["window_s"])
        if abs(moved / (sign * marks["step_v"]) - 1) > 0.01:
            raise Unreadable(f"step_{name}: the supply moved by {moved * 1e3:.4g} mV, not "
                             f"{sign * marks['step_v'] * 1e3:.4g} mV")
        steps[name] = supply_excursion(t, out, dvdd, rest, k, t_step, t_step + marks["window_s"])

    for key, drift in drifts.items():
        emit(f"drift_{key}_mv_us", drift)
    worst = max(drifts, key=drifts.get)
    if drifts[worst] > DRIFT_LIMIT:
        raise NoValue(f"OUT drifts {drifts[worst]:.3g} mV/us before the event of run {worst}")
    emit("gain_mv_fc", gain * 1e3)
    emit("supply_k", k)
    for name, _ in SUPPLY_STEPS:
        dev, when = steps[name]
        emit(f"supply_step_{name}_at_us", (when - t_step) * 1e6)
        emit(f"supply_step_{name}_fc", abs(dev) / gain)
    emit("supply_step_fc", max(abs(steps["pos"][0]), abs(steps["neg"][0])) / gain)

    # ENC with and without the supply's noise
    density = marks["supply_density"]
    emit("supply_noise_nv_rthz", density * 1e9)
    if abs(density / 10e-9 - 1) > 0.01:
        raise Unreadable(f"the supply's noise is {density * 1e9:.4g} nV/rtHz, not 10")
    peak_per_electron = per_fc[q_small] * Q_E / 1e-15
    result = {}
    for name, total in (("noise", "noise_total"), ("noise_supply", "noise_supply_total")):
        spec = load(folder, f"{name}.dat")
        e, vrms = enc(column(spec, "frequency"), column(spec, "onoise_spectrum"), peak_per_electron)
        emit(f"out_{name}_uv", vrms * 1e6)
        emit(f"out_{name}_ngspice_uv", marks[total] * 1e6)
        result[name] = e
    emit("enc_e", result["noise"])
    emit("enc_supply_e", result["noise_supply"])
    emit("supply_noise_pct", 100 * (result["noise_supply"] / result["noise"] - 1))


BENCHES = {
    "leak_sweep": bench_leak_sweep,
    "leakage_point": lambda d, t: bench_printed(d, t, ("leakage_na", "csain_minus_csaout_mv")),
    "leak_window": bench_leak_window,
    "power_up": bench_power_up,
    "linearity_nodes": bench_linearity_nodes,
    "ota_headroom": bench_ota_headroom,
    "vref1_level": lambda d, t: bench_printed(d, t, ("vref1_minus_csain_mv", "sum1_minus_csain_mv",
                                                      "csain_minus_csaout_mv")),
    "pulse": bench_pulse,
    "linearity": bench_linearity,
    "undershoot": bench_undershoot,
    "pole_zero": bench_pole_zero,
    "enc": bench_enc,
    "pedestal": bench_pedestal,
    "power": bench_power,
    "csa_loop": lambda d, t: bench_loop(d, t, [("loop.dat", "pm_deg")]),
    "shaper_loops": lambda d, t: bench_loop(d, t, [("loop1.dat", "pm1_deg"), ("loop2.dat", "pm2_deg")]),
    "overload": bench_overload,
    "replica_loop": lambda d, t: bench_loop(d, t, [("loop.dat", "pm_deg")]),
    "leak_loop": lambda d, t: bench_loop(d, t, [("loop.dat", "pm_deg")]),
    "bandgap_loop": lambda d, t: bench_loop_alone(d, t, "loop.dat"),
    "supply": bench_supply,
}


def main(argv, benches=BENCHES, program="measure.py"):
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: {program} {{{'|'.join(benches)}}}  (in the run folder, or with SIGNOFF_DIR set)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = read_log(folder)
        benches[argv[1]](folder, text)
    except NoValue as e:
        print(f"no value: {e}")
    except (Unreadable, KeyError, ValueError, OSError) as e:
        print(f"{program} {argv[1]}: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
