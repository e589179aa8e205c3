"""Test helpers"""

import numpy as np


def write_wrdata(path, vecs):
    """Write {name: array} as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(vecs)
    data = np.column_stack([vecs[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<20s}" for n in names) + "\n")
        for row in data:
            fh.write(" " + " ".join(f"{x: .12e}" for x in row) + " \n")
    return path
