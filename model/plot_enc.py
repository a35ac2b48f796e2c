#!/usr/bin/env python3
# ==================================================================================================
# plot_enc.py: ENC against Cd, model and transistors
# ==================================================================================================
import glob
import io
import json
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_RUNS = os.path.join(ROOT, "build/signoff/gadrix.sim.model/spec/model")
ENC_RUNS = os.path.join(ROOT, "build/signoff/gadrix.sim.enc/spec/enc")
OUT = os.path.join(ROOT, "doc/enc_cd.png")


def bench_points():
    """The enc bench's ENC at each Cd of `make enc-cd`, at the default leakage: {Cd in pF: e}. Runs at
    a leakage of a row's own (tt_cdet_..._ileak_...) are left out."""
    points = {}
    for log in sorted(glob.glob(os.path.join(ENC_RUNS, "tt_cdet_*/post.log"))):
        match = re.search(r"tt_cdet_([^/_]+)/", log)
        if not match:
            continue
        cdet = float(match.group(1))
        found = re.findall(r"^enc_e = (\S+)$", open(log).read(), re.M)
        if len(found) != 1:
            raise ValueError(f"{log} holds no single enc_e")
        points[cdet * 1e12] = float(found[0])
    if len(points) < 2:
        raise ValueError(f"fewer than two enc runs under {ENC_RUNS}; run make enc-cd")
    return points


def model_curve():
    runs = sorted(glob.glob(os.path.join(MODEL_RUNS, "tt_cdet_*/model.json")))
    if not runs:
        raise ValueError(f"no model run under {MODEL_RUNS}; run make enc-cd")
    with open(runs[0]) as handle:
        data = json.load(handle)
    return data["enc_cdet_pf"], data["enc_e"], data["enc_a_e"], data["enc_b_e_pf"]


def main():
    try:
        points = bench_points()
        cdet, enc, a, b = model_curve()
    except (OSError, ValueError, KeyError, AttributeError) as error:
        sys.exit(f"plot_enc.py: {error}")

    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(cdet, enc, "o-", color="tab:blue", label="model")
    axes.plot(cdet, [a + b * c for c in cdet], "--", color="tab:blue", alpha=0.6,
              label=f"model's line, {a:.1f} e + {b:.2f} e/pF x Cd")
    axes.plot(list(points), list(points.values()), "s", color="tab:red", markersize=9,
              label="enc bench (transistors, extracted core)")
    axes.axhline(650, color="gray", linestyle=":", label="limit, 650 e at 10 pF")
    axes.set_xlabel("detector capacitance Cd (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title("ENC against Cd at tt (make enc-cd)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(OUT, optimize=True)
    for cd, e in points.items():
        print(f"plot_enc.py: Cd {cd:g} pF, enc bench {e:.1f} e")
    print(f"plot_enc.py: wrote {OUT}")


if __name__ == "__main__":
    main()
