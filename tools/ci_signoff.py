#!/usr/bin/env python3
"""CI's sign-off step: `signoff run` on each configuration in signoff/, then the pending list and
each bench's wall time from signoff's logs.

A configuration is every signoff/*.toml that is not an included part (NAME.limits.toml and
corners.toml). Exits 1 if any run ends in SIGNOFF FAIL or SIGNOFF ERROR, if a run prints no verdict,
or if no configuration is found; SIGNOFF OPEN and PASS exit 0. Only SIGNOFF PASS is signed off.
"""
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDED = ("corners.toml",)


def configurations():
    out = []
    for path in sorted(glob.glob(os.path.join(ROOT, "signoff", "*.toml"))):
        name = os.path.basename(path)
        if name.endswith(".limits.toml") or name in INCLUDED:
            continue
        out.append(os.path.relpath(path, ROOT))
    return out


def wall_times(name):
    """Per bench: the number of runs and the sum of their wall times (s), from each run folder's
    command.log.cmd (written at the start) and command.log (at the end)."""
    times = {}
    for cmd in glob.glob(os.path.join(ROOT, "build", "signoff", name, "spec", "*", "*", "command.log.cmd")):
        folder = os.path.dirname(cmd)
        log = os.path.join(folder, "command.log")
        if not os.path.exists(log):
            continue
        bench = os.path.basename(os.path.dirname(folder))
        n, total, longest = times.get(bench, (0, 0.0, 0.0))
        took = os.path.getmtime(log) - os.path.getmtime(cmd)
        times[bench] = (n + 1, total + took, max(longest, took))
    return times


def main():
    configs = configurations()
    if not configs:
        sys.exit("ci_signoff: no configuration in signoff/")
    failed = False
    for config in configs:
        name = os.path.splitext(os.path.basename(config))[0]
        print(f"== signoff run {config}", flush=True)
        p = subprocess.run(["signoff", "run", config], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
        print(p.stdout, flush=True)
        lines = [line for line in p.stdout.strip().split("\n") if line.strip()]
        verdict = lines[-1] if lines else ""
        if not re.match(r"SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)", verdict):
            print(f"ci_signoff: {config} printed no verdict", file=sys.stderr)
            failed = True
        elif verdict.startswith(("SIGNOFF FAIL", "SIGNOFF ERROR")) or p.returncode != 0:
            failed = True
        times = wall_times(name)
        print(f"== wall time of each bench of {config} (runs, sum, longest), from signoff's logs")
        grand = 0.0
        for bench, (n, total, longest) in sorted(times.items()):
            print(f"   {bench:14s} {n:3d} runs  {total:8.1f} s  {longest:7.1f} s")
            grand += total
        print(f"   {'all':14s}       {grand:8.1f} s of runs")
    pending = os.path.join(ROOT, "signoff", "pending")
    print("== signoff/pending: what is not met or not built yet")
    if os.path.exists(pending):
        with open(pending) as f:
            print(f.read())
    else:
        print("(no signoff/pending)")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
