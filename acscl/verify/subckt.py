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
