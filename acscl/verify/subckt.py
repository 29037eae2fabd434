"""The `.subckt` block of a SPICE netlist (Magic's extraction, the Hdl21 schematics, the kit's
cells): its ports in order and its element count. Every reader of a netlist's ports uses this,
and every editor of an extracted netlist its logical lines and its nodes' nets."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .tools import ToolError


@dataclass(frozen=True)
class Subckt:
    ports: tuple[str, ...]
    devices: int     # element lines (X..., M..., R..., C...) in the block


def subckt(netlist: Path, cell: str) -> Subckt:
    """The `.subckt cell` block of a SPICE file: its ports in order (continuation lines read,
    parameters left out) and its element count; an error names the file and the cell when the
    block is not there or has no `.ends`."""
    netlist = Path(netlist)
    lines = netlist.read_text().splitlines()
    start = next((k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)), None)
    if start is None:
        raise ToolError(f"{netlist.name}: no .subckt {cell}")
    ports = lines[start].split()[2:]
    k = start + 1
    while k < len(lines) and lines[k].startswith("+"):
        ports += lines[k][1:].split()
        k += 1
    devices = 0
    for line in lines[k:]:
        if re.match(r"\.ends\b", line, re.I):
            return Subckt(tuple(p for p in ports if "=" not in p), devices)
        if line[:1].isalpha():
            devices += 1
    raise ToolError(f"{netlist.name}: .subckt {cell} has no .ends")


def logical_lines(text: str) -> list[str]:
    """A SPICE text's lines, each continuation line ('+') joined to the line before it."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def node_net(node: str) -> str:
    """The net of one of Magic's extracted nodes: Z.t2, Z.n0 -> Z."""
    return re.sub(r"\.(t|n)\d+$", "", node)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


def value(text: str) -> float:
    """A SPICE number with its scale suffix (1.5f, 2.3e-16, 4.7meg), as Magic writes them (no unit
    letters after the suffix); an error names the text."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", text.strip().lower())
    if not m:
        raise ToolError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


@dataclass(frozen=True)
class Elements:
    instances: tuple[tuple[str, tuple[str, ...]], ...]   # (subckt, nets in port order) of each X line
    caps: tuple[tuple[str, str, float], ...]              # (net, net, farads) of each C line


def elements(netlist: Path, cell: str) -> Elements:
    """The subcircuit instances and capacitors of the `.subckt cell` block (Magic's extraction,
    continuation lines joined, nodes read as their nets); an error names the file, the cell and
    the line it cannot read."""
    netlist = Path(netlist)
    inside, inst, caps = False, [], []
    for line in logical_lines(netlist.read_text()):
        t = line.split()
        if not t:
            continue
        if re.match(rf"\.subckt$", t[0], re.I) and len(t) > 1 and t[1] == cell:
            inside = True
        elif inside and re.match(r"\.ends$", t[0], re.I):
            return Elements(tuple(inst), tuple(caps))
        elif inside and t[0][:1].upper() == "X":
            nets = [x for x in t[1:] if "=" not in x]
            if len(nets) < 2:
                raise ToolError(f"{netlist.name}: .subckt {cell}: instance line without a subcircuit: {line!r}")
            inst.append((nets[-1], tuple(node_net(n) for n in nets[:-1])))
        elif inside and t[0][:1].upper() == "C":
            if len(t) < 4:
                raise ToolError(f"{netlist.name}: .subckt {cell}: capacitor line without a value: {line!r}")
            caps.append((node_net(t[1]), node_net(t[2]), value(t[3])))
    raise ToolError(f"{netlist.name}: no .subckt {cell} with an .ends")
