#!/usr/bin/env python3
# ==================================================================================================
# whatif.py: the model's linearity with one parameter changed
# ==================================================================================================
import copy
import json
import os
import sys

import numpy as np

import channel
from spice import measure

CHARGES_FC = np.arange(0, 51, 1.0)


def load(folder):
    with open(os.path.join(folder, "parameters.json")) as handle:
        p = json.load(handle)
    for key in ("csa_g", "csa_c"):
        p[key] = np.array(p[key])
    for key in ("rf", "rp"):
        p[key] = channel.Table(p[key]["v"], p[key]["i"], rest=p[key]["rest"])
    p["follower"] = (np.array(p["follower"][0]), np.array(p["follower"][1]))
    return p


def linearity(p):
    model = channel.Channel(p, 10e-12)
    amps = [model.fall(q * 1e-15)[0] if q else 0.0 for q in CHARGES_FC]
    return measure.linearity(CHARGES_FC, amps)[0]


def pole_zero(p, g1_scale=1.0):
    """Cp and Rin1 again for Cp (Rp + Rin1) = tau_f and Cp Rin1 = tau, G1 scaled."""
    cf = -p["csa_c"][0, 2]
    tau_f = cf / p["rf"].g0
    tau = p["Cp"] * p["Rin1"]
    g1 = p["Rsh1"] / p["Rin1"] * g1_scale
    p["Cp"] = (tau_f - tau) * p["rp"].g0
    p["Rin1"] = tau / p["Cp"]
    p["Rsh1"] = g1 * p["Rin1"]
    p["Csh1"] = tau / p["Rsh1"]


def larger_cf(p, ratio):
    p = copy.deepcopy(p)
    extra = (ratio - 1) * -p["csa_c"][0, 2]
    for i, j, sign in ((0, 0, 1), (2, 2, 1), (0, 2, -1), (2, 0, -1)):
        p["csa_c"][i, j] += sign * extra
    pole_zero(p, ratio)
    return p


def rf_headroom(p, ratio):
    p = copy.deepcopy(p)
    for key in ("rf", "rp"):
        t = p[key]
        p[key] = channel.Table(t.v, t.i0 + ratio * (t.i - t.i0), rest=t.rest)
    pole_zero(p)
    return p


def linear_follower(p):
    p = copy.deepcopy(p)
    v, out = p["follower"]
    slope = np.interp(p["sh2_rest"], v, np.gradient(out, v))
    p["follower"] = (v, np.interp(p["sh2_rest"], v, out) + slope * (v - p["sh2_rest"]))
    return p


def main(folders):
    if not folders:
        sys.exit("usage: whatif.py RUN_FOLDER... (folders of the model bench)")
    for folder in folders:
        try:
            p = load(folder)
            base = linearity(p)
            print(f"## {folder}")
            print(f"as drawn                       {base:8.3f} %")
            for name, changed in (("Cf x 1.5, G1 x 1.5", larger_cf(p, 1.5)),
                                  ("Cf x 2, G1 x 2", larger_cf(p, 2.0)),
                                  ("Rf headroom x 1.5", rf_headroom(p, 1.5)),
                                  ("follower without body effect", linear_follower(p))):
                value = linearity(changed)
                print(f"{name:30s} {value:8.3f} %  ({value - base:+.3f} %)")
        except (OSError, KeyError, ValueError, ArithmeticError) as error:
            sys.exit(f"whatif.py: {folder}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
