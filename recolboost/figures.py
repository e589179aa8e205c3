"""Bench figure printing"""

from __future__ import annotations

import math


def finite(figs, error):
    """The figures, or ``error`` raised naming those that are not finite numbers."""
    bad = [name for name, value in figs if not math.isfinite(value)]
    if bad:
        raise error(f"non-finite figure(s): {', '.join(bad)}")
    return figs


def emit(figs):
    """Print ``name = value`` lines on stdout, nine significant digits."""
    for name, value in figs:
        print(f"{name} = {value:.9g}")
