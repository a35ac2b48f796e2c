# ==================================================================================================
# spice.py: block decks run through ngspice
# ==================================================================================================
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402  (the benches' own readers and measurements)

TIME_LIMIT = 1800              # s, for one ngspice run

# the kit's OSDI models, one thread a run
SPICEINIT = """\
set num_threads=1
osdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/mosvar.osdi'
"""


class SimulationFailed(Exception):
    """An ngspice run crashed, timed out, or left an output missing or unreadable."""


class Runner:
    """ngspice in the run folder, on signoff's header and netlist."""

    def __init__(self, folder, header, netlist):
        for path in (header, netlist):
            if not os.path.exists(path):
                raise SimulationFailed(f"{path} is missing")
        kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
        if not os.path.isdir(kit):
            raise SimulationFailed(f"the kit is not at {kit}")
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as f:
            f.write(SPICEINIT.format(kit=kit))

    def include(self, *paths):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {os.path.join(ROOT, p)}" for p in paths]
        return "\n".join(lines)

    def run(self, name, body):
        """Write NAME.sp, run it, and return its log; every failure raises."""
        deck = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(deck, "w") as f:
            f.write(f"* gadrix model block: {name}\n{body}\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=self.folder,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                                  timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise SimulationFailed(f"{name}: ngspice ran past {TIME_LIMIT} s") from None
        except OSError as e:
            raise SimulationFailed(f"{name}: ngspice did not start ({e})") from None
        text = open(log, errors="replace").read() if os.path.exists(log) else ""
        if done.returncode != 0:
            raise SimulationFailed(f"{name}: ngspice exited {done.returncode}; see {log}")
        for trap in (r"Transient op", r"simulation\(s\) aborted", r"no such vector",
                     r"doAnalyses:", r"Error:", r"Timestep too small"):
            if re.search(trap, text, re.I):
                raise SimulationFailed(f"{name}: '{trap}' in {log}")
        return text

    def ac(self, name):
        return ac_table(self.folder, name)

    def table(self, name):
        """A wrdata file of the run folder: {vector: array}."""
        try:
            return measure.load(self.folder, name)
        except measure.Unreadable as e:
            raise SimulationFailed(str(e)) from None


def printed(text, names):
    """Values that a deck echoed as 'name = number'."""
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SimulationFailed(f"'{name} = number' printed {len(found)} times")
        try:
            out[name] = float(found[0])
        except ValueError:
            raise SimulationFailed(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(out[name]):
            raise SimulationFailed(f"{name} = {found[0]}")
    return out


def column(waves, name):
    try:
        return measure.column(waves, name)
    except measure.Unreadable as e:
        raise SimulationFailed(str(e)) from None


def ac_table(folder, name):
    """An AC wrdata file (wr_singlescale, wr_vecnames): {vector: complex array}, frequency real."""
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise SimulationFailed(f"{path} is missing")
    with open(path) as f:
        head = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise SimulationFailed(f"{path}: {e}") from None
    if not rows or head[0] != "frequency" or data.shape[1] != len(head) or len(head) % 2 != 1:
        raise SimulationFailed(f"{path} is not an AC table of complex vectors")
    out = {"frequency": data[:, 0]}
    for k in range(1, len(head), 2):
        if head[k] != head[k + 1]:
            raise SimulationFailed(f"{path}: columns {head[k]} and {head[k + 1]} do not pair")
        out[head[k].lower()] = data[:, k] + 1j * data[:, k + 1]
    return out
