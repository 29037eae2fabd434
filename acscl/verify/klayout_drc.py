"""The kit's KLayout deck sky130A_mr.drc with feol, beol and offgrid on. Its report is parsed here."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from .tools import ToolError, pdk_file, run

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"


def drc(gds: Path, top: str, cwd: Path, log: Path, threads: int = 1) -> dict[str, int]:
    """Items per rule category of the deck's run on `top`."""
    counts: dict[str, int] = {}
    for it in report_items(run_deck(gds, top, cwd, log, threads)):
        counts[it.category] = counts.get(it.category, 0) + 1
    return counts


def run_deck(gds: Path, top: str, cwd: Path, log: Path, threads: int = 1) -> Path:
    """The deck on `top` of `gds`; returns its report database."""
    cwd = Path(cwd).resolve()
    report = cwd / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(pdk_file(DECK)), "-rd", f"input={Path(gds).resolve()}",
         "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
         "-rd", "offgrid=1", "-rd", f"thr={threads}"], cwd, log)
    if not report.exists():
        raise ToolError(f"klayout: DRC of {top} wrote no report")
    return report


@dataclass(frozen=True)
class Item:
    category: str
    cell: str                  # the cell whose coordinates the item is given in
    at: tuple[float, float]    # its first point (um), in that cell


def report_items(report: Path) -> list[Item]:
    """A KLayout report database (.lyrdb) -> its items (one per error the deck output)."""
    root = ET.parse(report).getroot()
    out = []
    for item in root.iter("item"):
        m = _POINT.search(item.findtext("values/value") or "")
        out.append(Item((item.findtext("category") or "?").strip("'"), (item.findtext("cell") or "").strip(),
                        (float(m.group(1)), float(m.group(2))) if m else (float("nan"), float("nan"))))
    return out


_POINT = re.compile(r"\(([-0-9.eE+]+),([-0-9.eE+]+)")
