#!/usr/bin/env python3
# ==================================================================================================
# plots.py: the datasheet's pulse, linearity and noise plots
# ==================================================================================================
import io
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

LINEARITY_RUN = os.path.join(ROOT, "build/signoff/gadrix.sim.linearity/spec/linearity/tt")
ENC_RUN = os.path.join(ROOT, "build/signoff/gadrix.sim.enc/spec/enc/tt")
LIMITS = os.path.join(ROOT, "signoff/gadrix.limits.toml")
DOC = os.path.join(ROOT, "doc")

PULSE_FC = [5, 10, 20, 30, 40, 50]
FIGURE_SIZE = (8, 5)
DPI = 100

# first match wins, so csa_bias comes before the top-level bias and the otas before the network
BLOCKS = [
    ("CSA core (drawn)", r"\.xcsa\.xcore\."),
    ("csa_bias", r"\.xcsa\.xbias\."),
    ("shaper ota #1", r"\.xsh\.xa1\."),
    ("shaper ota #2", r"\.xsh\.xa2\."),
    ("shaper network", r"\.xsh\."),
    ("replica", r"\.xrep\."),
    ("bias", r"\.xcore\.xbias\."),
    ("buffer", r"\.xbuf\."),
    ("leakage servo", r"\.xlc\."),
    ("detector shot noise", r"^rshot$"),
]
OTHER = "other"


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- inputs


def netlist_kind(folder):
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    if re.search(r"^\.subckt\s+csa_core\b", text, re.M | re.I) is None:
        raise PlotError(f"{path} holds no cell csa_core")
    return "extracted core" if re.search(r"^\*\s*csa_core, extracted", text, re.M) else "schematic"


def linearity_limit():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == "linearity":
            return 100.0 - float(row["min"])
    raise PlotError(f"{LIMITS} has no linearity row")


def linearity_pulses(folder):
    text = measure.read_log(folder)
    pulses = {}
    for q, tq in measure.hits(text):
        fc = round(q / 1e-15)
        waves = measure.load(folder, f"lin_{q / 1e-15:.0f}")
        t = measure.column(waves, "time")
        v = measure.column(waves, "v(out)")
        base, drift, amp, tpk = measure.fall(t, v, tq)
        if drift > measure.DRIFT_LIMIT:
            raise PlotError(f"OUT drifts {drift:.3g} mV/us before the {fc} fC hit")
        pulses[fc] = {"t": t, "v": v, "tq": tq, "base": base, "amp": amp, "tpk": tpk}
    if sorted(pulses) != measure.LINEARITY_FC:
        raise PlotError(f"{folder}: hits of {sorted(pulses)} fC, the bench runs {measure.LINEARITY_FC}")
    return pulses


def block_shares(folder):
    path = os.path.join(folder, "enc_parts.txt")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        total, power = measure.noise_powers(handle.read())
    grouped = {label: 0.0 for label, _ in BLOCKS}
    grouped[OTHER] = 0.0
    others = []
    for device, value in power.items():
        label = next((label for label, pattern in BLOCKS if re.search(pattern, device, re.I)), OTHER)
        grouped[label] += value
        if label == OTHER:
            others.append(device)
    shares = {label: 100 * value / total ** 2 for label, value in grouped.items()}

    # The parts must add up to ngspice's own total, as the enc bench demands.
    covered = sum(shares.values())
    if abs(covered - 100) > 1:
        raise PlotError(f"the blocks cover {covered:.2f}% of the output noise power, not 100%")
    return total, shares, sorted(others)


# ---------------------------------------------------------------- plots


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A 256-colour palette keeps the committed pictures to a third of their size.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"plots.py: wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def plot_pulses(pulses, kind):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for fc in PULSE_FC:
        p = pulses[fc]
        t0 = measure.charge_time(p["tq"])
        keep = (p["t"] >= t0 - 0.5e-6) & (p["t"] <= t0 + 4e-6)
        line, = axes.plot((p["t"][keep] - t0) * 1e6, (p["v"][keep] - p["base"]) * 1e3, label=f"{fc} fC")
        axes.plot(p["tpk"] * 1e6, -p["amp"] * 1e3, "o", color=line.get_color(), markersize=4)
    base = pulses[PULSE_FC[0]]["base"]
    axes.set_xlabel("time from the charge (us)")
    axes.set_ylabel("OUT - baseline (mV)")
    axes.set_title(f"OUT after a hit, tt, {kind} (baseline {base:.3f} V; dots: peaks)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, "pulse_charges.png")


def plot_residuals(pulses, kind, limit):
    charges = np.array(measure.LINEARITY_FC, float)
    amps = np.array([pulses[fc]["amp"] for fc in measure.LINEARITY_FC])
    lin, slope, icept = measure.linearity(charges, amps)
    residuals = 100 * (amps - (slope * charges + icept)) / (amps.max() - amps.min())

    # Same residuals as measure.linearity, or the plot would show another figure than the row.
    if abs(100 - np.max(np.abs(residuals)) - lin) > 1e-9:
        raise PlotError("the residuals do not reproduce measure.linearity")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(charges, residuals, "o-", label=f"residual (linearity {lin:.2f}%)")
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit +-{limit:g}%")
    axes.axhline(-limit, color="tab:red", linestyle="--")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("residual of the linear fit (% of swing)")
    axes.set_title(f"Linearity over 0 to 50 fC, tt, {kind}: fit {slope * 1e3:.3f} mV/fC")
    axes.set_ylim(-1.5 * limit, 1.5 * limit)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left")
    save(figure, "linearity_residuals.png")
    return lin, slope


def plot_noise(total, shares, kind):
    labels = [label for label, _ in BLOCKS] + [OTHER]
    values = [shares[label] for label in labels]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    bars = axes.barh(labels, values, color="tab:blue")
    for bar, value in zip(bars, values):
        axes.text(bar.get_width() + 0.5, bar.get_y() + bar.get_height() / 2, f"{value:.2f}%",
                  va="center", fontsize=9)
    axes.invert_yaxis()
    axes.set_xlim(0, max(values) * 1.15)
    axes.set_xlabel("share of the output noise power (%)")
    axes.set_title(f"Output noise by block, tt, {kind}: {total * 1e6:.0f} uV rms in all")
    axes.grid(axis="x", alpha=0.3)
    save(figure, "noise_by_block.png")


# ---------------------------------------------------------------- main


def main():
    try:
        limit = linearity_limit()
        pulse_kind = netlist_kind(LINEARITY_RUN)
        pulses = linearity_pulses(LINEARITY_RUN)
        noise_kind = netlist_kind(ENC_RUN)
        total, shares, others = block_shares(ENC_RUN)

        plot_pulses(pulses, pulse_kind)
        lin, slope = plot_residuals(pulses, pulse_kind, limit)
        plot_noise(total, shares, noise_kind)

        print(f"plots.py: linearity {lin:.3f}%, slope {slope * 1e3:.3f} mV/fC")
        for label, value in shares.items():
            print(f"plots.py: {label:22s} {value:7.3f} %")
        print(f"plots.py: other holds {', '.join(others) or 'nothing'}")
    except (PlotError, measure.Unreadable, measure.NoValue, OSError, KeyError, ValueError,
            tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots.py: {error} (run `signoff sim signoff/gadrix.toml linearity --corner tt` "
                 f"and `signoff sim signoff/gadrix.toml enc --corner tt` first)")


if __name__ == "__main__":
    main()
