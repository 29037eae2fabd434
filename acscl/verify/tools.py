"""The one wrapper every external tool runs through: it logs the command, its folder and its
exit status, and turns a missing or failing tool into a ToolError that says so."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"   # the one process the library is drawn for
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
PDK = PDK_ROOT / KIT


class ToolError(RuntimeError):
    """A tool is missing, crashed or hung, or the kit is missing: not a check result."""


class ToolHung(ToolError):
    """A tool ran past the guard against a hang: "tool hung: <tool> <folder>", never a check result."""


def require_kit() -> Path:
    """The kit the environment names is sky130A and is there: else an error naming what is missing."""
    name = os.environ.get("PDK", KIT)
    if name != KIT:
        raise ToolError(f"PDK={name}: no such kit for acscl, which is drawn for {KIT} only (set PDK={KIT} or unset it)")
    if "PDK_ROOT" not in os.environ:
        raise ToolError(f"PDK_ROOT is not set: point it at the folder that holds {KIT}")
    if not PDK.is_dir():
        raise ToolError(f"kit {KIT} missing: $PDK_ROOT ({PDK_ROOT}) has no folder {KIT}")
    return PDK


def pdk_file(rel: str) -> Path:
    p = require_kit() / rel
    if not p.exists():
        raise ToolError(f"kit file missing: $PDK_ROOT/{KIT}/{rel}")
    return p


def run(cmd: list[str], cwd: Path, log: Path | None = None, timeout: float = 1800,
        ok_codes=(0,), env: dict | None = None) -> subprocess.CompletedProcess:
    """Run cmd in cwd, logging it to log. timeout (seconds) only guards against a hung tool: every
    limit of a search or a check is a count, and a run that reaches the guard is a ToolHung."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    if shutil.which(cmd[0]) is None:
        raise ToolError(f"{cmd[0]}: not found on PATH")
    t0 = time.time()
    full_env = dict(os.environ, **(env or {}))
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=full_env)
    except subprocess.TimeoutExpired:
        _log(log, cmd, cwd, f"hung (killed at the {timeout:.0f} s guard)", time.time() - t0, "", "")
        raise ToolHung(f"tool hung: {cmd[0]} {cwd}") from None
    _log(log, cmd, cwd, p.returncode, time.time() - t0, p.stdout, p.stderr)
    if p.returncode not in ok_codes:
        lines = [l for l in (p.stderr + "\n" + p.stdout).splitlines() if l.strip()]
        first = next((l for l in lines if "error" in l.lower()), lines[0] if lines else "")
        raise ToolError(f"{cmd[0]}: exit status {p.returncode} in {cwd}: {first[:300]}")
    return p


def _log(log, cmd, cwd, status, secs, out, err):
    if log is None:
        return
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as f:
        f.write(f"$ {' '.join(map(str, cmd))}\n# folder: {cwd}\n# exit: {status} ({secs:.1f} s)\n")
        if out:
            f.write(out[-20000:])
        if err:
            f.write("\n# stderr\n" + err[-8000:])
        f.write("\n")


@dataclass(frozen=True)
class Logged:
    tool: str        # the command's name
    folder: Path     # where it ran
    seconds: float


_ENTRY = re.compile(r"^\$ (\S+).*\n# folder: (.*)\n# exit: .*\(([0-9.]+) s\)$", re.M)


def logged(log: Path) -> list[Logged]:
    """Every tool run a tools.log holds (as run() wrote it), in order."""
    if not Path(log).exists():
        return []
    return [Logged(Path(t).name, Path(f), float(s)) for t, f, s in _ENTRY.findall(Path(log).read_text())]


def tool_seconds(log: Path) -> dict[str, float]:
    """Seconds per external tool from a folder's tools.log."""
    out: dict[str, float] = {}
    for e in logged(log):
        out[e.tool] = round(out.get(e.tool, 0.0) + e.seconds, 2)
    return out
