"""Runs a fresh machine repeats exactly: every deck of every kind runs ngspice on one thread through
one runner; a hung tool is reported as hung, never as a check result; a worker writes only into
its own folder; a layout is the same bytes under any hash seed; a wrong kit name and a missing
tool are named."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from acscl import cells as library
from acscl import flow
from acscl import netlist as schematic
from acscl.block import design as D, sim as block_sim
from acscl.char import bench as char_bench, devices, liberty, mismatch, stscl_report
from acscl.size import bench as size_bench
from acscl.tech import SIM
from acscl.corners import CORNERS, corners
from acscl.verify import magic, sim, tools
from acscl.verilog import expected, vectors

ROOT = Path(__file__).resolve().parent.parent
TT = CORNERS["tt_025C_1v80"]
TT_SCL = CORNERS["tt_025C_0v65_10nA"]


class Recorded(Exception):
    """Raised by the stand-in for the runner's tool call once the deck and its folder are seen."""


@pytest.fixture
def decks(monkeypatch):
    """The one runner's tool call replaced: it records the deck's folder, command and .spiceinit,
    then stops the caller. A kind that ran ngspice some other way would not be recorded."""
    seen = []

    def record(cmd, cwd, log=None, **kw):
        cwd = Path(cwd)
        seen.append({"cmd": cmd, "cwd": cwd, "init": (cwd / ".spiceinit").read_text(),
                     "deck": (cwd / cmd[-1]).read_text()})
        raise Recorded(cmd[-1])
    monkeypatch.setattr(sim, "run", record)
    return seen


def _own_build(names, build_dir: Path, tmp: Path, full=()) -> Path:
    """A build folder of the test's own: the named cells' layouts linked in, the cells in `full`
    copied with their schematic and extraction (their benches write into their folders)."""
    for n in names:
        d = tmp / "cells" / n
        d.mkdir(parents=True, exist_ok=True)
        src = flow.cell_dir(n, build_dir)
        if n in full:
            for f in ("extract.json", "layout.json", f"{n}.sch.spice", f"{n}.gds", f"{n}.lef"):
                shutil.copy(src / f, d / f)
            for sub in ("ext_rc", "ext_lvs"):
                shutil.copytree(src / sub, d / sub)
        else:
            (d / f"{n}.gds").symlink_to((src / f"{n}.gds").resolve())
    return tmp


def _rc(name, build_dir):
    return flow.cell_dir(name, build_dir) / "ext_rc" / f"{name}.spice"


def _stage_sim(name):
    def go(build_dir, tmp):
        flow.run_stage("sim", name, _own_build([name], build_dir, tmp, full=(name,)))
    return go


def _sizing(build_dir, tmp):
    spec = library.get("acscl_cmos__nand2_1")
    vecs = vectors(spec)
    exp = expected(spec, vecs, tmp / "verilog", tmp / "tools.log")
    size_bench.run_batch(spec, TT, [("k", _rc(spec.name, build_dir))], vecs, exp, tmp / "size", tmp / "tools.log")


def _block(build_dir, tmp):
    ins, outs = D.io()
    net = tmp / "block.spice"
    net.write_text(f".subckt {D.TOP} {' '.join(ins + outs)} VPWR VPWR_S VGND VBN VBP\n.ends\n")
    block_sim.simulate(net, [], tmp / "sim")


def _stscl_report(build_dir, tmp):
    n = "acscl_scl__buf_1"
    stscl_report.bench(n, TT_SCL.name, str(_own_build([n], build_dir, tmp, full=(n,))))


def _compare(build_dir, tmp):
    inv = char_bench.Cell("acscl_cmos__inv_1", _rc("acscl_cmos__inv_1", build_dir), library.get("acscl_cmos__inv_1"))
    cell = char_bench.Cell("acscl_cmos__nand2_1", _rc("acscl_cmos__nand2_1", build_dir), library.get("acscl_cmos__nand2_1"))
    char_bench.measure(cell, TT, inv, inv, [1], tmp / "compare", tmp / "log")


def _devices(build_dir, tmp):
    devices.slope_factor(TT_SCL, 0.8, 0.65, tmp / "fit", tmp / "log")


def _mismatch(build_dir, tmp):
    """One Monte Carlo deck of buf_1 with its own bias per sample (the values stand in for prepare's)."""
    c, bias = TT_SCL.name, {"VBN": 0.43, "VBP": 0.30}
    shared = mismatch.Shared({}, {c: bias}, {c: 1.45}, {c: [bias] * mismatch.SAMPLES_PER_DECK})
    job = mismatch.jobs(["acscl_scl__buf_1"], [c], mismatch.SAMPLES_PER_DECK, mismatch.SEED, ("loop",))[0]
    mismatch.run_job(job, shared, tmp, Path(build_dir))


def _draws(build_dir, tmp):
    mismatch.draw_values(mismatch.draw_deck(TT_SCL, 1), TT_SCL, tmp)


def _liberty(name):
    def go(build_dir, tmp):
        liberty.characterize(name, (TT if name.startswith("acscl_cmos") else TT_SCL).name,
                             str(_own_build([name], build_dir, tmp, full=(name,))), "table", cwd=str(tmp / "lib"))
    return go


# One deck of each kind the project writes.
KINDS = {
    "cell check, CMOS logic": _stage_sim("acscl_cmos__nand2_1"),
    "cell check, STSCL logic": _stage_sim("acscl_scl__and2_1"),
    "cell check, tie": _stage_sim("acscl_cmos__conb_1"),
    "cell check, tap (no short)": _stage_sim(flow.tap_of("cmos")),
    "cell check, replica bias": _stage_sim("acscl_scl__bias_1"),
    "sizing bench": _sizing,
    "block": _block,
    "STSCL report": _stscl_report,
    "kit comparison": _compare,
    "device facts": _devices,
    "STSCL mismatch, Monte Carlo": _mismatch,
    "STSCL mismatch, draw check": _draws,
    "Liberty, CMOS grid loop": _liberty("acscl_cmos__inv_1"),
    "Liberty, STSCL driver edges": _liberty("acscl_scl__buf_1"),
}


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_every_deck_runs_one_thread(kind, decks, records, build_dir, tmp_path):
    with pytest.raises(Recorded):
        KINDS[kind](Path(build_dir), tmp_path)
    assert decks, f"{kind}: no deck reached the runner"
    for d in decks:
        assert d["cmd"][:2] == ["ngspice", "-b"] and d["deck"].strip()
        sets = re.findall(r"^\s*set\s+num_threads\s*=\s*(\d+)", d["init"], re.M)
        assert sets and sets[-1] == str(SIM.threads) == "1", f"{kind}: {d['cwd']}/.spiceinit sets threads {sets}"


def test_ngspice_is_started_in_one_place():
    """Only the runner names the ngspice command (so no deck can bypass its one thread)."""
    hits = [f"{p.relative_to(ROOT)}:{i}" for p in sorted((ROOT / "acscl").rglob("*.py"))
            for i, line in enumerate(p.read_text().splitlines(), 1) if re.search(r"""\[\s*["']ngspice["']""", line)]
    assert [h.split(":")[0] for h in hits] == ["acscl/verify/sim.py"], hits


def test_the_runner_sets_one_thread(tmp_path):
    """A real run through the runner: ngspice reports the one thread it was given."""
    deck = "* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads=$num_threads\n.endc\n.end\n"
    out = sim.ngspice(deck, tmp_path, tmp_path / "log", "threads").stdout
    assert re.search(r"^threads=1$", out, re.M), out[-500:]


# ------------------------------------------------------------------------------ a hung tool
def _hangs(cmd, cwd, log=None, *args, **kw):
    """A tool that never ends, with a short guard."""
    return tools.run(["sleep", "30"], cwd, log, timeout=0.3)


def test_a_hung_tool_is_named_not_a_result(tmp_path):
    with pytest.raises(tools.ToolHung, match=rf"^tool hung: sleep {re.escape(str(tmp_path.resolve()))}$"):
        tools.run(["sleep", "30"], tmp_path, tmp_path / "log", timeout=0.3)
    assert "hung" in (tmp_path / "log").read_text()


def test_a_hung_drc_tool_is_not_a_drc_result(tmp_path, monkeypatch, records, build_dir):
    name = "acscl_cmos__nand2_1"
    same_style = [c.name for c in library.CELLS.values() if c.style == "cmos"]
    b = _own_build(same_style, Path(build_dir), tmp_path, full=(name,))
    monkeypatch.setattr(magic, "run", _hangs)
    rec = flow.check(name, b, progress=lambda m: None, done=("layout",))
    assert rec["error"]["stage"] == "drc" and rec["error"]["hung"] is True
    assert rec["error"]["message"].startswith("tool hung: sleep ")
    assert not rec["clean"] and not {"drc_clean", "magic_drc_errors", "klayout_drc_errors", "lvs", "sim"} & set(rec)
    with pytest.raises(flow.StageError, match="tool hung: sleep ") as e:
        flow.run_stage("extract", name, b)
    assert isinstance(e.value.__cause__, tools.ToolHung)
    assert not (flow.cell_dir(name, b) / "extract.json").exists()


# ------------------------------------------------------------------------------ own folders
def test_a_worker_writes_only_into_its_own_folder(tmp_path):
    """A neighbour or the bias cell not laid out yet is generated into the caller's folder."""
    b, mine = tmp_path / "build", tmp_path / "mine"
    tap = flow.tap_of("cmos")
    cells = flow._gds_cells([tap], b, mine / "neighbours")
    assert tap in cells and (mine / "neighbours" / f"{tap}.gds").exists()
    bias = flow.bias_files(mine / "bias", b, mine / "log")
    assert Path(bias["bias_rc"]).resolve().is_relative_to(mine.resolve())
    assert not b.exists(), sorted(str(p) for p in b.rglob("*"))


# ------------------------------------------------------------------------------ hash seeds
LAYOUT = ("import sys; from pathlib import Path; from acscl import cells; from acscl.flow import stage_layout\n"
          "for n in sys.argv[2:]:\n"
          "    d = Path(sys.argv[1]) / n; d.mkdir(parents=True)\n"
          "    stage_layout(cells.get(n), d)\n")
SEEDED = ["acscl_cmos__aoi21_1", "acscl_scl__ao21_1"]


def test_layout_is_the_same_bytes_under_any_hash_seed(tmp_path):
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT))
        subprocess.run([sys.executable, "-c", LAYOUT, str(tmp_path / seed), *SEEDED], check=True, env=env)
    for n in SEEDED:
        for ext in ("gds", "lef"):
            a, b = (tmp_path / s / n / f"{n}.{ext}" for s in ("1", "2"))
            assert a.read_bytes() == b.read_bytes(), f"{n}.{ext} differs between hash seeds 1 and 2"


def test_hash_seed_is_pinned():
    assert re.search(r"^export PYTHONHASHSEED\s*:?=\s*0$", (ROOT / "Makefile").read_text(), re.M)
    assert re.search(r"^export PYTHONHASHSEED=0$", (ROOT / ".ci" / "run").read_text(), re.M)


# ------------------------------------------------------------------------------ the kit and the tools
def _acscl(args, **env):
    return subprocess.run([sys.executable, "-m", "acscl", *args], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), **env))


def test_a_wrong_kit_root_is_named(tmp_path):
    p = _acscl(["devices"], PDK_ROOT=str(tmp_path / "nokit"))
    assert p.returncode == 2 and "kit sky130A missing" in p.stderr and "nokit" in p.stderr, p.stderr


def test_a_wrong_kit_name_is_named():
    p = _acscl(["devices"], PDK="nokit")
    assert p.returncode == 2 and "PDK=nokit" in p.stderr and "sky130A only" in p.stderr, p.stderr


def _tools_used() -> set[str]:
    pat = re.compile(r"""\brun\(\s*\[\s*["']([\w.-]+)["']""")
    return {m for d in ("acscl", "flow", "tests") for p in (ROOT / d).rglob("*.py")
            for m in pat.findall(p.read_text())} - {"sleep", "make"}  # the test's stand-in and make itself


def test_every_tool_run_is_checked_and_listed():
    tools_line = re.search(r"^TOOLS\s*:=\s*(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    used = _tools_used()
    assert used and used <= set(tools_line), f"run but not checked by `make tools`: {sorted(used - set(tools_line))}"
    readme = (ROOT / "README.md").read_text()
    assert not [t for t in tools_line if f"`{t}`" not in readme], "README must list every tool"
    assert "PDK_ROOT" in readme


def test_make_tools_names_a_missing_tool(tmp_path):
    """`make tools` with every tool on PATH but one: it names that one and fails."""
    tools_line = re.search(r"^TOOLS\s*:=\s*(.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in tools_line[:-1] + ["make"]:
        (bin_ / t).symlink_to(shutil.which(t))
    (bin_ / "python3").symlink_to(sys.executable)
    env = dict(os.environ, PATH=str(bin_))
    p = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "tools"], capture_output=True, text=True, env=env)
    assert p.returncode != 0 and f"not on PATH: {tools_line[-1]}" in p.stdout + p.stderr, p.stdout + p.stderr
    ok = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "tools"], capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr


@pytest.mark.parametrize("case, env, says", [
    ("Python 3.13", {"PYTHON": "/usr/bin/python3"}, "needs Python 3.11"),
    ("no PDK_ROOT", {"PDK_ROOT": ""}, "PDK_ROOT is not set"),
    ("a kit root without sky130A", {"PDK_ROOT": "/nokit"}, "no sky130A under PDK_ROOT"),
])
def test_make_tools_names_a_wrong_python_or_kit(case, env, says):
    """The other kinds `make tools` checks, each just wrong: it fails and says which."""
    p = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "tools", *(f"{k}={v}" for k, v in env.items()
                        if k == "PYTHON")], capture_output=True, text=True,
                       env=dict(os.environ, **{k: v for k, v in env.items() if k != "PYTHON"}))
    assert p.returncode != 0 and says in p.stdout + p.stderr, f"{case}: {p.stdout + p.stderr}"


def test_requirements_hold_only_what_is_imported():
    imported = {m for d in ("acscl", "flow", "tests") for p in (ROOT / d).rglob("*.py")
                for m in re.findall(r"^\s*(?:import|from)\s+(\w+)", p.read_text(), re.M)}
    dist = {"klayout": "klayout", "liberty-parser": "liberty", "sky130-hdl21": "sky130_hdl21"}
    for line in (ROOT / "requirements.txt").read_text().split():
        name = line.split("==")[0]
        assert dist.get(name, name.replace("-", "_")) in imported, f"requirements.txt: {name} is not imported"
