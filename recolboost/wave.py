"""ngspice wrdata reader"""

from __future__ import annotations

import os
import re

import numpy as np

__all__ = ["WaveError", "normalise_name", "read_wrdata", "MIN_ROWS"]

MIN_ROWS = 10

_V_RE = re.compile(r"^v\((.+)\)$")
_BRANCH_RE = re.compile(r"^(.+)#branch$")


class WaveError(ValueError):
    """The waveform file is missing, empty or malformed."""


def normalise_name(name: str) -> str:
    """Lower-case a vector name and drop the ``v(...)`` wrapper.

    ``V(HS_B)`` -> ``hs_b``; ``hs_b`` -> ``hs_b``; ``i(vdda)`` stays ``i(vdda)``;
    ``vdda#branch`` -> ``i(vdda)``; a differential ``v(a,b)`` becomes ``a,b``.
    """
    n = name.strip().lower()
    m = _V_RE.match(n)
    if m:
        return m.group(1).strip()
    m = _BRANCH_RE.match(n)
    if m:
        return f"i({m.group(1)})"
    return n


def _is_number(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path, min_rows: int = MIN_ROWS, scale: str = "time") -> dict[str, np.ndarray]:
    """Read a ``wrdata`` table written with ``wr_singlescale`` and ``wr_vecnames``.

    The table is one header line of vector names, the scale first, then a row of numbers per point,
    unevenly stepped. Returns ``{normalised name: float array}``, the scale (``'time'``, or
    ``'frequency'`` for a noise table) included.
    Raises ``WaveError`` on: a missing or unreadable file, an empty file, a header that is
    missing, holds no ``time`` or repeats a name, a row with the wrong number of columns,
    a non-numeric token, a nan or inf, time not strictly increasing, fewer than ``min_rows`` rows.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise WaveError(f"{path}: cannot read: {exc}") from None

    lines = [(no, ln.split()) for no, ln in enumerate(text.splitlines(), start=1) if ln.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    head_no, header = lines[0]
    if any(_is_number(tok) for tok in header):
        raise WaveError(f"{path}: line {head_no}: no header of vector names "
                        "(write the deck with 'set wr_vecnames')")
    names = [normalise_name(tok) for tok in header]
    if scale not in names:
        raise WaveError(f"{path}: header has no '{scale}' vector: {' '.join(header)}")
    seen = set()
    for n in names:
        if n in seen:
            raise WaveError(f"{path}: vector '{n}' appears twice in the header "
                            "(was 'wr_singlescale' set?)")
        seen.add(n)

    rows = lines[1:]
    ncol = len(names)
    for no, toks in rows:
        if len(toks) != ncol:
            raise WaveError(f"{path}: line {no}: {len(toks)} columns, header has {ncol}")
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    flat = [tok for _, toks in rows for tok in toks]
    try:
        data = np.array(flat, dtype=float).reshape(len(rows), ncol)
    except ValueError:
        for no, toks in rows:
            for tok in toks:
                if not _is_number(tok):
                    raise WaveError(f"{path}: line {no}: not a number: '{tok}'") from None
        raise WaveError(f"{path}: unreadable numbers") from None  # pragma: no cover

    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise WaveError(f"{path}: line {rows[r][0]}: non-finite value in '{names[c]}': "
                        f"{rows[r][1][c]}")

    out = {n: data[:, k].copy() for k, n in enumerate(names)}
    t = out[scale]
    dt = np.diff(t)
    if (dt <= 0).any():
        r = int(np.argmax(dt <= 0)) + 1
        raise WaveError(f"{path}: line {rows[r][0]}: {scale} not increasing "
                        f"({t[r - 1]:.12g} then {t[r]:.12g})")
    return out


def read_raw_ascii(path) -> dict[str, np.ndarray]:
    """Read a real-valued ASCII rawfile (ngspice ``set filetype=ascii`` and ``write FILE``).

    Returns ``{lower-case vector name: float array}``. NaN values are kept: ngspice writes one for
    a noise line whose power came out negative, and the caller decides what such a line means.
    Raises ``WaveError`` on a missing file, a missing header field, complex data, a count that
    does not match the header, or a token that is not a number.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise WaveError(f"{path}: cannot read: {exc}") from None

    head = {}
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        head[key.strip().lower()] = value.strip()
        k += 1
    try:
        nvars = int(head["no. variables"])
        npoints = int(head["no. points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: no 'No. Variables' or 'No. Points' in the header") from None
    if "complex" in head.get("flags", "").lower():
        raise WaveError(f"{path}: complex data; a real rawfile is needed")
    if k == len(lines) or nvars < 1 or npoints < 1:
        raise WaveError(f"{path}: no variables or no points")
    names = []
    for line in lines[k + 1:k + 1 + nvars]:
        parts = line.split()
        if len(parts) < 2:
            raise WaveError(f"{path}: bad variable line: {line!r}")
        names.append(parts[1].lower())
    k += 1 + nvars
    if k >= len(lines) or not lines[k].startswith("Values:"):
        raise WaveError(f"{path}: no 'Values:' after the {nvars} variables")
    tokens = " ".join(lines[k + 1:]).split()
    if len(tokens) != npoints * (nvars + 1):
        raise WaveError(f"{path}: {len(tokens)} numbers, the header needs "
                        f"{npoints} x ({nvars} + an index)")
    try:
        data = np.array(tokens, dtype=float).reshape(npoints, nvars + 1)
    except ValueError:
        bad = next(t for t in tokens if not _is_number(t))
        raise WaveError(f"{path}: not a number: '{bad}'") from None
    if not np.array_equal(data[:, 0], np.arange(npoints)):
        raise WaveError(f"{path}: point indices are not 0, 1, 2, ...")
    return {n: data[:, i + 1].copy() for i, n in enumerate(names)}
