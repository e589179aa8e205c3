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


def figures(stdout):
    """The 'name = value' lines of a command's output as a dict."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"stdout line is not 'name = value': {line!r}"
        out[name] = float(value)
    return out


def uneven_grid(t1, seed, breaks, lo, hi):
    """Time points from 0 to t1 with random steps between lo and hi (a fixed seed), and ``breaks``."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, size=int(t1 / lo) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t1]
    return np.unique(np.concatenate((t, [t1], breaks)))
