# ==================================================================================================
# test_cases.py: the tests/cases decks measured with the benches' code
# ==================================================================================================
import math
import os
import re
import shutil
import subprocess

import pytest

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    p = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=folder,
                       capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-3000:]
    assert not re.search(r"^\s*(Error|error:)", out, re.M), out[-3000:]
    return out


@pytest.mark.parametrize("column,tail", [("out_a", 0.84), ("out_b", 3.3)])
def test_undershoot_measure_on_ideal_crrc2(tmp_path, column, tail):
    """Design review D1: the undershoot bench's measurement on an ideal CR-RC^2 source gives no
    undershoot, and same-side tails of 0.84% (tau = 0.5 us) and 3.3% (0.605 us)."""
    ngspice("crrc2_ideal.sp", tmp_path)
    w = measure.load(str(tmp_path), "crrc2_ideal.dat")
    t, v = measure.column(w, "time"), measure.column(w, column)
    base, drift, amp, _ = measure.fall(t, v, 2e-6)
    under, tail_pct = measure.undershoot(t, v, base, 2e-6, amp)
    assert drift < measure.DRIFT_LIMIT
    assert amp == pytest.approx(1.0, rel=0.01)
    assert under < 1e-4          # zero but for ngspice's rounding (1e-6 % seen)
    assert tail_pct == pytest.approx(tail, rel=0.05)


def test_shot_noise_density(tmp_path):
    """The fixture's leakage carries 2qI of current noise at 0, 27 and 70 C."""
    out = ngspice("shot_density.sp", tmp_path)
    found = dict(re.findall(r"shot_density_(\d+) = (\S+)", out))
    assert set(found) == {"0", "27", "70"}, out[-2000:]
    expect = math.sqrt(2 * 1.602176634e-19 * 1e-9) * 1e6
    for t, v in found.items():
        assert float(v) == pytest.approx(expect, rel=2e-3), t
