#!/usr/bin/env python3
# ==================================================================================================
# filter_caps.py: copies of cells with each filter capacitor repeated
# ==================================================================================================
"""Usage: filter_caps.py FACTOR OUT_DIR CELL_FILE...

Writes a copy of each cell file into OUT_DIR in which every filter capacitor (a cap_cmim instance
named XCF...) stands FACTOR times, as separate instances on the same nodes, so that each filter's
capacitance is FACTOR times the drawn one. Exits 1 on a file that holds no such capacitor."""
import os
import re
import sys

FILTER_CAP = re.compile(r"^(XCF\S*)(\s+.*\bcap_cmim\b.*)$", re.I)


def repeat_filter_caps(text, factor):
    lines, found = [], 0
    for line in text.splitlines():
        match = FILTER_CAP.match(line)
        lines.append(line)
        if match:
            found += 1
            name, rest = match.groups()
            lines.extend(f"{name}_{k}{rest}" for k in range(2, factor + 1))
    return "\n".join(lines) + "\n", found


def main(argv):
    if len(argv) < 4 or not argv[1].isdigit() or int(argv[1]) < 2:
        sys.exit(__doc__)
    factor, out_dir = int(argv[1]), argv[2]
    os.makedirs(out_dir, exist_ok=True)
    for path in argv[3:]:
        with open(path) as f:
            text, found = repeat_filter_caps(f.read(), factor)
        if not found:
            sys.exit(f"filter_caps.py: {path} holds no XCF cap_cmim instance")
        with open(os.path.join(out_dir, os.path.basename(path)), "w") as f:
            f.write(text)
        print(f"{path}: {found} filter capacitors, each x{factor}, in {out_dir}")


if __name__ == "__main__":
    main(sys.argv)
