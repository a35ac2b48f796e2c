#!/usr/bin/env python3
# ==================================================================================================
# wall_times.py: each bench's wall time from signoff's run folders
# ==================================================================================================
"""Usage: wall_times.py BUILD_SIGNOFF_DIR...  (for example build/signoff/gadrix)"""
import glob
import os
import sys


def bench_times(folder):
    # A run writes LOG.cmd when it starts and LOG until it ends (run.log for a deck, command.log for
    # a command), so the difference of their modification times is the run's wall time.
    times = {}
    runs_cmd = [cmd for name in ("run.log.cmd", "command.log.cmd")
                for cmd in glob.glob(os.path.join(folder, "spec", "*", "*", name))]
    for cmd in runs_cmd:
        log = cmd[: -len(".cmd")]
        if not os.path.exists(log):
            sys.exit(f"wall_times.py: {cmd} has no {os.path.basename(log)}")
        bench = os.path.basename(os.path.dirname(os.path.dirname(cmd)))
        took = os.path.getmtime(log) - os.path.getmtime(cmd)
        runs, total, longest = times.get(bench, (0, 0.0, 0.0))
        times[bench] = (runs + 1, total + took, max(longest, took))
    return times


def main(folders):
    if not folders:
        sys.exit("usage: wall_times.py BUILD_SIGNOFF_DIR...")
    for folder in folders:
        times = bench_times(folder)
        if not times:
            sys.exit(f"wall_times.py: no run in {folder}")
        print(f"== wall time of each bench in {folder} (runs, sum, longest)")
        for bench, (runs, total, longest) in sorted(times.items()):
            print(f"   {bench:16s} {runs:4d} runs {total:9.1f} s {longest:8.1f} s")
        print(f"   {'all':16s}           {sum(t[1] for t in times.values()):9.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
