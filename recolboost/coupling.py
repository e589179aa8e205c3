"""Hold-node couplings of the extracted slice"""

from __future__ import annotations

import argparse
import sys

from .figures import emit, finite

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class CouplingError(ValueError):
    """The netlist does not hold what the couplings need."""


def parse_value(text: str) -> float:
    """A SPICE number: plain (2.35e-17) or with a scale suffix (23.5a, 0.5f, 1p)."""
    t = text.strip().lower()
    try:
        return float(t)
    except ValueError:
        pass
    if len(t) > 1 and t[-1] in SUFFIX:
        try:
            return float(t[:-1]) * SUFFIX[t[-1]]
        except ValueError:
            pass
    raise CouplingError(f"not a capacitance: {text!r}")


def read_caps(path: str) -> dict:
    """{frozenset({net_a, net_b}): farads} summed over the C elements of the file."""
    try:
        with open(path, encoding="utf-8") as fh:
            raw = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise CouplingError(f"{path}: cannot read: {exc}") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    caps = {}
    for line in lines:
        parts = line.split()
        if not parts or not parts[0][:1].lower() == "c":
            continue
        if len(parts) < 4:
            raise CouplingError(f"{path}: a C element needs two nets and a value: {line!r}")
        a, b = parts[1].lower(), parts[2].lower()
        value = parse_value(parts[3])
        key = frozenset((a, b))
        caps[key] = caps.get(key, 0.0) + value
    if not caps:
        raise CouplingError(f"{path}: no C element")
    return caps


def nets(caps: dict) -> set:
    return {n for key in caps for n in key}


def between(caps: dict, a: str, b: str) -> float:
    return caps.get(frozenset((a.lower(), b.lower())), 0.0)


def total_on(caps: dict, net: str) -> float:
    net = net.lower()
    return sum(c for key, c in caps.items() if net in key and len(key) == 2)


def couplings(caps: dict) -> list:
    """The figures in fF. Net names compare without case.

    sample_coupling_diff_ff is SHR-HR less SHS-HS, sample_coupling_diff_b_ff SHRB-HR less SHSB-HS,
    and col_wiring_ff, hr_wiring_ff and hs_wiring_ff sum every C on their net. The slice's netlist
    has the hold nodes as its inner nets hr and hs (labelled in its top cell), the gate lines and
    COL as ports.
    """
    need = ("shr", "shs", "shrb", "shsb", "hr", "hs", "col")
    missing = [n for n in need if n not in nets(caps)]
    if missing:
        raise CouplingError(f"no capacitance on net(s) {', '.join(missing)}")
    shr_hr, shs_hs = between(caps, "shr", "hr"), between(caps, "shs", "hs")
    shrb_hr, shsb_hs = between(caps, "shrb", "hr"), between(caps, "shsb", "hs")
    ff = 1e15

    # A VDDA edge through C onto the 1 pF hold cap moves the held level by VDDA x C / 1 pF, and CDS
    # cancels only the common part, so each difference is a CDS offset (0.3 fF is ~1 mV at 3.3 V).
    return [
        ("shr_hr_ff", shr_hr * ff), ("shs_hs_ff", shs_hs * ff),
        ("shrb_hr_ff", shrb_hr * ff), ("shsb_hs_ff", shsb_hs * ff),
        ("sample_coupling_diff_ff", (shr_hr - shs_hs) * ff),
        ("sample_coupling_diff_b_ff", (shrb_hr - shsb_hs) * ff),
        ("hr_hs_ff", between(caps, "hr", "hs") * ff),
        ("col_wiring_ff", total_on(caps, "col") * ff),
        ("hr_wiring_ff", total_on(caps, "hr") * ff),
        ("hs_wiring_ff", total_on(caps, "hs") * ff),
    ]


def main(argv=None) -> int:
    """A missing net, a value that is not a number or no C element exits 1, nothing on stdout."""
    ap = argparse.ArgumentParser(prog="python3 -m recolboost.coupling",
                                 description="Hold-node couplings of the extracted slice.")
    ap.add_argument("netlist")
    args = ap.parse_args(argv)
    print(f"coupling: reading {args.netlist}", file=sys.stderr)
    try:
        figs = finite(couplings(read_caps(args.netlist)), CouplingError)
    except CouplingError as exc:
        print(f"coupling: error: {exc}", file=sys.stderr)
        return 1
    emit(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
