"""Magic: DRC style drc(full) and extraction (LVS netlist, and R+C netlist for simulation).
Magic's output is parsed here and nowhere else."""
from __future__ import annotations

import re
from pathlib import Path

from .tools import ToolError, pdk_file, run

RC = "libs.tech/magic/sky130A.magicrc"


def _magic(script: str, cwd: Path, log: Path, timeout=1800) -> str:
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / "run.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_file(RC)), str(tcl)], cwd, log, timeout)
    return p.stdout


def drc(gds: Path, top: str, cwd: Path, log: Path) -> dict[str, int]:
    """Error boxes per rule message (empty dict: clean)."""
    return drc_many(gds, [top], cwd, log)[top]


def drc_many(gds: Path, tops: list[str], cwd: Path, log: Path) -> dict[str, dict[str, int]]:
    """Each of `tops` (cells of one GDS file, read once) checked as a top cell of its own, in one
    Magic run: error boxes per rule message, by top."""
    body = "".join(f"""
load {t}
select top cell
drc check
drc catchup
set r [drc listall why]
puts "DRC_BEGIN\t{t}"
foreach {{why boxes}} $r {{ puts "DRCERR\t[llength $boxes]\t$why" }}
puts "DRC_END\t{t}"
""" for t in tops)
    out = _magic(f"gds read {Path(gds).resolve()}\ndrc style drc(full)\n{body}", cwd, log)
    return drc_report(out, tops)


def drc_report(out: str, tops: list[str]) -> dict[str, dict[str, int]]:
    """drc_counts() of Magic's output, which must hold the finished listing of every top."""
    res = drc_counts(out)
    missing = [t for t in tops if t not in res]
    if missing:
        raise ToolError(f"magic: DRC of {', '.join(missing)} did not finish (no DRC_END marker)")
    return {t: res[t] for t in tops}


_DRCERR = re.compile(r"DRCERR\t([0-9]+)\t(\S.*)")


def drc_counts(out: str) -> dict[str, dict[str, int]]:
    """Magic's standard output of drc_many() -> error boxes per rule message, by top cell (a top
    is there only when its listing ended). Inside a listing every line is an error line: any other
    line there is a garbled report, an error, never read as fewer errors."""
    res: dict[str, dict[str, int]] = {}
    errs, top = None, None
    for line in out.splitlines():
        if line.startswith("DRC_BEGIN\t"):
            if errs is not None:
                raise ToolError(f"magic: DRC report of {top}: a listing begins before it ends")
            top, errs = line.split("\t", 1)[1].strip(), {}
        elif errs is None:
            continue
        elif line.startswith("DRC_END\t"):
            end = line.split("\t", 1)[1].strip()
            if end != top:
                raise ToolError(f"magic: DRC report of {top}: its listing ends as {end!r}'s")
            res[top] = errs
            errs, top = None, None
        else:
            m = _DRCERR.fullmatch(line)
            if not m:
                raise ToolError(f"magic: DRC report of {top}: garbled line {line[:200]!r}")
            why = m.group(2).strip()
            errs[why] = errs.get(why, 0) + int(m.group(1))
    return res


def by_rule(errs: dict[str, int]) -> dict[str, int]:
    """Error boxes per rule name, the name Magic prints in parentheses at the end of a message
    (a message without one stands for itself)."""
    out: dict[str, int] = {}
    for why, n in errs.items():
        m = re.search(r"\(([^()]+)\)\s*$", why)
        name = m.group(1) if m else why
        out[name] = out.get(name, 0) + n
    return out


_RC = """
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
"""


def extract_many(gds: Path, tops: list[str], cwd: Path, log: Path) -> dict[str, Path]:
    """R+C netlists of several cells of one GDS library (read once), e.g. the kit's."""
    cwd = Path(cwd).resolve()
    body = "\n".join(f"load {t}\nselect top cell\n{_RC}\next2spice -o {t}.spice\n" for t in tops)
    _magic(f"gds read {Path(gds).resolve()}\n{body}", cwd, log)
    out = {t: cwd / f"{t}.spice" for t in tops}
    missing = [t for t, p in out.items() if not p.exists()]
    if missing:
        raise ToolError(f"magic: no netlist for {', '.join(missing)} from {Path(gds).name}")
    return out


def extract(gds: Path, top: str, cwd: Path, log: Path, parasitics: bool) -> Path:
    """LVS netlist (parasitics=False) or R+C netlist (True); returns the .spice path."""
    cwd = Path(cwd).resolve()
    out = cwd / f"{top}.spice"
    if out.exists():
        out.unlink()
    if parasitics:
        body = f"{_RC}\next2spice -o {out.name}\n"
    else:
        body = f"""
extract do local
extract all
ext2spice lvs
ext2spice -o {out.name}
"""
    stdout = _magic(f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
{body}
""", cwd, log)
    shorts = shorted_ports(stdout)
    if shorts:
        raise ValueError("layout shorts ports " + ", ".join(f"{a}-{b}" for a, b in shorts))
    if not out.exists():
        raise ToolError(f"magic: extraction of {top} wrote no netlist")
    return out


def shorted_ports(out: str) -> list[tuple[str, str]]:
    """The port pairs Magic's extraction output reports as electrically shorted."""
    return re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', out)


def lef_write(gds: dict[str, Path], site: str, cwd: Path, log: Path) -> dict[str, Path]:
    """Magic's own abstract of each cell (`lef write`, whole nets as pin geometry, SITE from the
    LEFsite property, SIZE from prBoundary), all in one Magic run; LEF paths by cell."""
    cwd = Path(cwd).resolve()
    body = "".join(f"gds read {Path(g).resolve()}\nload {c}\nproperty LEFsite {site}\nlef write {c}.magic.lef\n"
                   for c, g in gds.items())
    for c in gds:
        (cwd / f"{c}.magic.lef").unlink(missing_ok=True)
    _magic(body, cwd, log)
    out = {c: cwd / f"{c}.magic.lef" for c in gds}
    missing = [c for c, p in out.items() if not p.exists()]
    if missing:
        raise ToolError(f"magic: lef write wrote nothing for {', '.join(missing)}")
    return out
