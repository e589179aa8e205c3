"""SPICE netlist reader and flattener"""

from __future__ import annotations

import os
from dataclasses import dataclass, field

__all__ = ["NetlistError", "Device", "read_netlist", "flatten"]


class NetlistError(ValueError):
    """The netlist can't be read or doesn't hold what is asked."""


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def terminal(self, k):
        return self.nets[k]


def _logical_lines(path, seen):
    if path in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(path)
    try:
        with open(path, encoding="utf-8") as fh:
            raw = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise NetlistError(f"{path}: cannot read: {exc}") from None
    out = []
    for line in raw:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not out:
                raise NetlistError(f"{path}: continuation line with nothing before it")
            out[-1] = out[-1] + " " + text[1:]
            continue
        if text.lower().startswith(".include"):
            parts = text.split(None, 1)
            if len(parts) != 2:
                raise NetlistError(f"{path}: .include without a file")
            name = parts[1].strip().strip("'\"")
            out.extend(_logical_lines(os.path.join(os.path.dirname(path), name), seen))
            continue
        out.append(text)
    return out


def read_netlist(paths) -> dict:
    """{subckt name: Subckt} from the files, in order; a name defined twice must be the same."""
    subckts, current = {}, None
    seen = set()
    for path in paths:
        for line in _logical_lines(os.path.abspath(path), seen):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {words[1:2]} inside {current.name}")
                if len(words) < 2:
                    raise NetlistError(".subckt without a name")
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = Subckt(words[1].lower(), ports)
            elif head == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                old = subckts.get(current.name)
                if old is not None and (old.ports, old.lines) != (current.ports, current.lines):
                    raise NetlistError(f"subcircuit {current.name} defined twice, differently")
                subckts[current.name] = current
                current = None
            elif current is not None and not head.startswith("."):
                current.lines.append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subckts


def _split_instance(words):
    """X line: (name, nets, subckt) with parameters (a=b) and 'params:' left out."""
    plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} needs nets and a subcircuit")
    return words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower()


def flatten(subckts: dict, top: str, path: str, nets: list, _depth=0) -> list:
    """Devices of an instance ``path`` of subcircuit ``top`` whose ports connect to ``nets``.

    A device is an element that is not an instance of a subcircuit in the files (kit devices, R, C),
    so a bench can find it by its terminals in the nested schematic and the flat extracted column
    alike. Its path is ngspice's (xcol.xpix.xsf1), port nets are as given, inner nets get the
    instance path, and every name is lower case.
    """
    if _depth > 20:
        raise NetlistError("subcircuits nested more than 20 deep")
    top = top.lower()
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    sub = subckts[top]
    if len(nets) != len(sub.ports):
        raise NetlistError(f"{path}: {len(nets)} nets for the {len(sub.ports)} ports of {top}")
    mapping = dict(zip(sub.ports, [n.lower() for n in nets]))

    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}" if path else name)

    devices = []
    for words in sub.lines:
        kind = words[0][0].lower()
        if kind == "x":
            name, inst_nets, model = _split_instance(words)
            full = f"{path}.{name}" if path else name
            if model in subckts:
                devices += flatten(subckts, model, full, [net(n) for n in inst_nets], _depth + 1)
            else:
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                devices.append(Device(full, model, [net(n) for n in inst_nets], params))
        elif kind in "rcm":
            count = 4 if kind == "m" else 2
            if len(words) < count + 2:
                raise NetlistError(f"{words[0]}: too few fields")
            full = f"{path}.{words[0].lower()}" if path else words[0].lower()
            devices.append(Device(full, words[count + 1].lower(),
                                  [net(n) for n in words[1:count + 1]]))
    return devices
