#!/usr/bin/env python3
"""Run one bench of gadrix from a converged operating point, then measure it.

Usage (signoff's command for each bench, in the project's root):
    python3 benches/run.py BENCH

signoff gives the corner's models in $SIGNOFF_HEADER, the cells (schematic or extracted) in
$SIGNOFF_NETLIST, and a run folder in $SIGNOFF_DIR. The bench itself is the plain deck
benches/BENCH.sp; this runs it in two passes:

1. settle: the same circuit with a 1 kohm resistor across each of its six pseudo-resistor filters
   (no DC current flows through them, so the DC state is the same, but the filters then follow at
   once instead of over seconds), its supply and bias current ramped up over 20 us, and 0.1 s of
   transient; its last state is the candidate set of .nodeset lines (nodeset.spice);
2. the deck: with those .nodesets (and, where the DC iteration still fails, a bounded list of other
   nodeset subsets and solver settings, tried in turn on the operating point alone and reported),
   ngspice's DC iteration converges to this corner's and this sample's operating point, checked to
   be the channel's own (CSAIN -20 to +100 mV from CSAOUT), and the bench's analyses run from it
   (design review D10).

Without the first pass the operating point of this circuit converged only for nodesets close to
each corner's own levels (docs/failures.md). A run whose operating point still came from ngspice's
transient fallback gives no value (benches/measure.py). Figures are printed as `name = number`;
ngspice's own output goes to run.log, settle.log and op_probe.log in the run folder. Exits 1 when a
simulation or a measurement fails.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

SETTLE_S = 0.1          # seconds of the power-up transient (pass 1)
# The power-up transient's supply and bias ramp and its largest step, tried in turn where ngspice's
# step falls too small (at CSAIN, a high-gain loop closed by a nA Rf, seen for a few samples)
SETTLE_TRIES = [(20e-6, 1e-3), (1e-3, 1e-3), (100e-6, 1e-3), (1e-3, 1e-4)]
# The low-pass filters behind MOS pseudo-resistors (design review D8: gate filters of the CSA's
# sources and load, and the replica's VREF1, VREF2, VGF): at DC no current flows through them, so
# each output equals its input. They charge at picoamperes and take seconds after power-up, so
# pass 1 bypasses them. Output <- input, each under the same prefix (the instance path of the
# block's parent).
# The same filters by cell and local net, for the bypass of pass 1.
BYPASS = [
    ("csa_bias", "ng3", "ib_csa"),
    ("csa_bias", "pg5", "ib_load"),
    ("csa_bias", "vb4", "vb4r"),
    ("replica", "vref1", "g"),
    ("replica", "vref2", "v2u"),
    ("replica", "vgf", "vgfu"),
]
FILTERS = [
    ("xcsa.ng3", "ib_csa"),
    ("xcsa.pg5", "ib_load"),
    ("xcsa.vb4", "xcsa.vb4r"),
    ("vref1", "xrep.g"),
    ("vref2", "xrep.v2u"),
    ("vgf", "xrep.vgfu"),
]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open input file",
                   re.M)


def fail(msg):
    print(f"run.py: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this as a signoff command bench")
    return value


def read_in(path, seen=()):
    """A project file with the project files that it includes read in."""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    out = []
    with open(path) as f:
        for line in f.read().split("\n"):
            m = re.match(r"\s*\.inc\w*\s+['\"]?([^'\"\s]+)", line, re.I)
            if m and not os.path.isabs(m.group(1)) and os.path.exists(os.path.join(ROOT, m.group(1))):
                inner = os.path.join(ROOT, m.group(1))
                if inner in seen:
                    fail(f"{path} includes {inner} again")
                out += [f"* from {m.group(1)}"] + read_in(inner, (*seen, path))
            else:
                out.append(line)
    return out


def deck_body(bench):
    """The bench deck, with the project's files that it includes read in, less its title and .end."""
    lines = read_in(os.path.join(ROOT, "benches", f"{bench}.sp"))
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def corner_params():
    """The corner's parameters, last so that they win over the deck's defaults (vdd, and any that a
    row sweeps, such as cdet)."""
    out = [f".param vdd={env('SIGNOFF_VDD')}"]
    for key, value in os.environ.items():
        m = re.fullmatch(r"SIGNOFF_(CDET|ILEAK|IBIAS)", key)
        if m and value:
            out.append(f".param {m.group(1).lower()}={value}")
    return out


def without_control(lines):
    out, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if inside:
            inside = not word.startswith(".endc")
            continue
        out.append(line)
    return out


def ngspice(folder, name, text, check=True):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as out:
        p = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as f:
        text = f.read()
    errors = [m.group(0) for m in ERROR.finditer(text)]
    if check and (p.returncode != 0 or errors):
        fail(f"ngspice failed on {deck} (exit {p.returncode}): {'; '.join(errors[:2])}; see {log}")
    return text


def bypassed_filters(netlist):
    """The cells with a 1 kohm resistor across each filter's pseudo-resistor (BYPASS). No DC current
    flows through a filter, so the circuit's DC state is the same; its filters then follow their
    inputs at once instead of over seconds, and a short power-up transient reaches that DC state."""
    lines, subckt, added = [], None, 0
    with open(netlist) as f:
        for line in f.read().split("\n"):
            words = line.split()
            low = [w.lower() for w in words]
            if low[:1] == [".subckt"] and len(words) > 1:
                subckt = low[1]
            elif low[:1] == [".ends"]:
                for cell, output, source in BYPASS:
                    if cell == subckt:
                        lines.append(f"Rsettle_{output} {output} {source} 1k")
                        added += 1
                subckt = None
            lines.append(line)
    if added < len(BYPASS):
        fail(f"placed {added} of the {len(BYPASS)} filter bypasses in {netlist}: has a block changed?")
    return "\n".join(lines)


def settle(folder, head, body):
    """Pass 1: the deck's circuit, with its filters bypassed (bypassed_filters), its supply and bias
    current ramped up from zero (uic) and SETTLE_S of transient; returns candidate states for the
    deck's DC iteration, best first: that state, and the same with each filter's output set exactly
    to its input (mend), as at DC."""
    netlist = env("SIGNOFF_NETLIST")
    fast = os.path.join(folder, "cells_bypassed_filters.spice")
    with open(fast, "w") as f:
        f.write(bypassed_filters(netlist))
    settle_head = [line.replace(netlist, fast) for line in head]
    raw = os.path.join(folder, "settle.raw")
    for ramp, tmax in SETTLE_TRIES:
        lines = []
        for line in without_control(body):
            low = line.lower().split()
            if low[:3] == ["vdd", "vdd", "0"]:
                line = f"VDD vdd 0 pwl(0 0 {ramp:g} {{vdd}})"
            elif low[:3] == ["ibias", "vdd", "ibias"]:
                line = f"IBIAS vdd ibias pwl(0 0 {ramp:g} {{ibias}})"
            elif low and low[0].startswith(".nodeset"):
                continue
            lines.append(line)
        if not any(line.startswith("VDD vdd 0 pwl") for line in lines):
            fail("the deck has no supply line 'VDD vdd 0 ...' to ramp (benches/lib/fixture.spice)")
        if os.path.exists(raw):
            os.remove(raw)
        control = [".control", "set filetype=ascii",
                   f"tran {SETTLE_S / 1000:g} {SETTLE_S:g} {SETTLE_S * 0.999:g} {tmax:g} uic", "write settle.raw all", ".endc"]
        text = ngspice(folder, "settle", "\n".join(["* settle: power-up with the filters bypassed", *settle_head, *lines,
                                                    *corner_params(), *control, ".end", ""]), check=False)
        if not ERROR.search(text) and os.path.exists(raw):
            break
    else:
        fail(f"the power-up transient failed at every ramp and largest step of {SETTLE_TRIES}; see {folder}/settle.log")
    state = without(last_point(raw), probe_sides(body))
    return [state, mend(state)]


def mend(state):
    """Set each filter's output to its input's voltage."""
    out = dict(state)
    found = 0
    for node in state:
        for output, source in FILTERS:
            if node == output or node.endswith("." + output):
                prefix = node[: len(node) - len(output)]
                if prefix + source not in state:
                    fail(f"the filter {node} has no input {prefix + source} in the settled state")
                out[node] = state[prefix + source]
                found += 1
                # the inner node of the filter's cap_cmim (behind its 55 mohm) holds the same voltage
                for inner, value in state.items():
                    if inner.endswith(".1") and abs(value - state[node]) < 1e-6:
                        out[inner] = out[node]
    if found < len(FILTERS):
        fail(f"found {found} of the {len(FILTERS)} filters in the settled state: has a block changed?")
    return out


def last_point(raw):
    """The last point of an ascii raw file: {node: voltage} for the circuit's own nodes."""
    if not os.path.exists(raw):
        fail(f"{raw} is missing")
    with open(raw) as f:
        text = f.read()
    if "Values:\n" not in text:
        fail(f"{raw} has no values")
    head, data = text.split("Values:\n", 1)
    count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:\n", 1)[1], re.M)[:count]
    values = data.split()
    points = len(values) // (count + 1)
    if points < 1 or len(names) != count:
        fail(f"{raw} can't be read")
    last = values[(points - 1) * (count + 1) + 1:points * (count + 1)]
    out = {}
    for name, value in zip(names, last):
        m = re.fullmatch(r"v\((.+)\)", name)
        # the circuit's nodes only: not the devices' own inner nodes (nor the rppd's thermal node),
        # nor the nodes that sources fix
        node = m.group(1) if m else ""
        if (not m or "#" in node or node.startswith("n.") or node.endswith(".dt") or node in ("vdd", "nshot")
                or node.endswith("_src")):
            continue
        out[node] = float(value)
    if not out:
        fail(f"no node voltages in {raw}")
    return out


# Solver settings to try, in turn, for the deck's DC operating point: ngspice's DC iteration on this
# circuit fails for a few corners and samples even from the settled state, and succeeds for one of
# these. Each changes only the solver: gmin (ngspice's conductance across junctions, 1e-12 S by
# default) or rshunt (a resistor from every node to ground; 1e16 ohm carries 0.3 fA at 3.3 V).
OP_TRIES = ["", "gmin=1e-13", "rshunt=1e16", "gmin=1e-14", "rshunt=1e17"]


def probe_sides(body):
    """The network-side nets of the decks' loop probes (VPRB... in series, zero volts at DC): each is
    tied to its amplifier side by the probe, so it takes no .nodeset or .ic of its own (two forced
    ends of one voltage source leave ngspice's matrix singular)."""
    out = set()
    for line in body:
        words = line.split()
        if len(words) >= 3 and words[0].lower().startswith("vprb"):
            out.add(words[1].lower())
    return out


def without(state, nets):
    return {node: value for node, value in state.items() if node not in nets}


def csaout_node(state):
    """The CSA's output net in this deck: csaout at the top, or the shortest path ending in .csaout."""
    names = [node for node in state if node == "csaout" or node.endswith(".csaout")]
    if not names:
        fail("the settled state has no csaout net")
    return min(names, key=len)


def converges(folder, head, body, option, csaout):
    """Whether the deck's DC operating point converges (without ngspice's transient fallback) to the
    channel's own state: CSAIN -20 to +100 mV from CSAOUT (the power-up can also leave the CSA
    latched, a volt or more away; with no leakage CSAIN sits a fraction of a mV either side)."""
    control = [".control", "op", f"let probe_dv = v(csain) - v({csaout})", 'echo "op-probe-dv $&probe_dv"', ".endc"]
    text = ngspice(folder, "op_probe", "\n".join(["* operating-point probe", *head, f".option {option}" if option else "",
                                                   *without_control(body), ".include nodeset.spice",
                                                   *corner_params(), *control, ".end", ""]), check=False)
    m = re.search(r"^op-probe-dv (\S+)", text, re.M)
    if not m or "Transient op" in text or ERROR.search(text):
        return False
    return -0.02 < float(m.group(1)) < 0.1


def main(argv):
    if len(argv) != 2:
        fail("usage: run.py BENCH")
    bench = argv[1]
    if bench not in measure.BENCHES:
        fail(f"unknown bench {bench}")
    folder = env("SIGNOFF_DIR")
    head = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    body = deck_body(bench)
    found = None
    tries = 0
    for k, state in enumerate(settle(folder, head, body)):
        csaout = csaout_node(state)
        # the full set of nodesets, then the set without CSAIN and CSAOUT, whose loop Newton can
        # also close by itself from the rest
        for variant in (state, without(state, {"csain", csaout})):
            with open(os.path.join(folder, "nodeset.spice"), "w") as f:
                f.write(f"* Written by benches/run.py: the settled state of this corner and sample"
                        f" ({'as settled' if k == 0 else 'filters mended'}; {len(variant)} nodes).\n")
                f.write("\n".join(f".nodeset v({node})={value:.10g}" for node, value in variant.items()) + "\n")
            for option in OP_TRIES:
                tries += 1
                if converges(folder, head, body, option, csaout):
                    found = option
                    break
            if found is not None:
                break
        if found is not None:
            break
    if found is None:
        print(f"no value: no DC operating point of the channel converged from the settled states, in {tries} tries"
              f" of the nodesets and the solver settings {OP_TRIES}")
        return
    if tries > 1:
        print(f"run.py: the operating point converged at try {tries}", file=sys.stderr)
    option = found
    if option:
        print(f"run.py: the operating point converged with .option {option}", file=sys.stderr)
    text = [f"* gadrix bench {bench} at {os.environ.get('SIGNOFF_CORNER', '?')}", *head,
            f".option {option}" if option else "", *body, ".include nodeset.spice", *corner_params(), ".end", ""]
    ngspice(folder, "run", "\n".join(text))
    measure.main(["measure.py", bench])


if __name__ == "__main__":
    main(sys.argv)
