"""The kit's KLayout deck sky130A_mr.drc with feol, beol and offgrid on. Its report is parsed here."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from pathlib import Path

from .tools import ToolError, pdk_file, run

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"


def drc(gds: Path, top: str, cwd: Path, log: Path, threads: int = 1) -> dict[str, int]:
    cwd = Path(cwd).resolve()
    report = cwd / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(pdk_file(DECK)), "-rd", f"input={Path(gds).resolve()}",
         "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
         "-rd", "offgrid=1", "-rd", f"thr={threads}"], cwd, log)
    if not report.exists():
        raise ToolError(f"klayout: DRC of {top} wrote no report")
    return report_counts(report)


def report_counts(report: Path) -> dict[str, int]:
    """A KLayout report database (.lyrdb) -> items per rule category."""
    root = ET.parse(report).getroot()
    errs: dict[str, int] = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        errs[cat] = errs.get(cat, 0) + 1
    return errs
