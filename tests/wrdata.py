# ==================================================================================================
# wrdata.py: run files as ngspice's wrdata writes them, for the tests
# ==================================================================================================
import numpy as np


def write(folder, name, columns):
    """A wrdata file with wr_singlescale and wr_vecnames: a line of names, then one row a sample."""
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(folder / name, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in rows:
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")
