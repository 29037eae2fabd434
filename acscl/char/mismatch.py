"""reports/stscl_mismatch.md (+ .json twin, + .png): STSCL cells under device mismatch.

Monte Carlo with the kit's mismatch sections (`<process>_mm` of sky130.lib.spice, MC_MM_SWITCH=1):
every device instance draws its own threshold shift, and `.option seed=N` in each deck fixes the
draws. A deck holds SAMPLES_PER_DECK copies of the bench: ngspice's time for a run grows faster
than its samples, so a few per run cost less per sample than many. Each deck has a seed of its
own, derived from the cell, corner, mode and deck index, so no two decks draw alike and a rerun
draws the same.

A row has one replica-bias cell. Its VBN and VBP reach only gates, so it draws no DC current from
the cells: SAMPLES mismatched copies of the extracted bias cell are solved first (operating points,
fed I_REF = I_SS and VREF = VDD - V_SW), and sample k of every cell takes copy k's VBN and VBP as
ideal sources. (With the bias cells in the same deck, ngspice restarts their loops by gmin stepping
at every point of a DC sweep, which makes such a deck many times slower.)

Modes, SAMPLES samples each, of every STSCL logic cell and both converters at every STSCL corner:
- loop: the cell mismatched, VBN/VBP of its own mismatched bias copy. DC sweep. The yield figure
  of the specification is on this mode.
- delay: as loop, loaded by FO4 library buffers (tocmos: inverters), in a transient.
- ideal: the cell mismatched, VBN/VBP at the nominal bias cell's values. DC sweep.
- load, tail, pair: as ideal, with mismatch on one group of the cell's devices only (the others
  given mult = QUIET, which the kit's models use only to scale mismatch): load = gate on VBP,
  tail = gate on VBN, pair = every other device (the input pairs; a converter's inverter and
  mirror). Their variances give each group's share.
- bias: the cell without mismatch on its own bias copy's VBN/VBP: the shift every cell of a row
  shares.
- chain (gates only): SIM.mc_chain_stages copies of the gate in series, each instance its own
  draw, all on the VBN/VBP of the sample's mismatched bias copy (as loop). Stage 1's first pair
  takes the measured input, stage k + 1's first pair stage k's Z/Z_N, the other inputs of every
  stage the sensitizing values. Each stage is loaded by the next stage only, the last by nothing:
  in DC a load draws no current (its pair's gates), so fanout loads would not change the levels.
  A two-point DC sweep (the input at -V_SW and +V_SW).

Per sample: the swing in both output states (the differential output at a differential input of
+V_SW and -V_SW on the first pair, the other inputs at values that let it through), and from a
full sweep the input offset (where the output crosses zero) and the gain (largest |dV_out/dV_in|);
or the FO4 delay (mean of both edges). Chain: each stage's differential output times the sign the
gate's function gives it, in both states; a stage's value is the lesser of the two (negative: the
stage resolved the wrong way), the sample's chain figure the least stage value, and a sample fails
when a stage is below the floor or of the wrong sign (verdicts.mismatch_chain). The swing floor is
4 n U_T with n of the library buffer's pair fitted at the corner with the nominal models (as
reports/stscl_cells)."""
from __future__ import annotations

import dataclasses
import math
import os
import re
import time
import zlib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import cells as library
from .. import netlist as schematic
from ..flow import BUILD, bias_files, cell_dir, check_all
from ..flow_bench import made_by
from ..logic import evaluate
from ..report import spec_hash as _hash, twin
from ..tech import SIM, STSCL_VDD
from ..corners import STSCL_VSW, Corner, corners
from ..verify.sim import _header, _op, bias_sources, inst, ngspice, subckt_ports
from ..verify.subckt import logical_lines, node_net
from ..verify.tools import ToolError
from ..verify.verdicts import VerdictError, mismatch_chain
from .bench import sensitizing
from .devices import slope_factor, ut

SAMPLES = 200              # samples per cell, corner and mode (the specification asks for 200 or more)
SAMPLES_PER_DECK = 10      # copies of the bench in one ngspice run
BIAS_PER_DECK = 25         # bias cells in one operating-point run
SEED = 1                   # base of every deck's seed: the report's draws
QUIET = 1e12               # mult that makes a device's mismatch negligible (sigma / 1e6)
SIGMAS = 3                 # the yield figure: mean - 3 sigma of the swing above 4 n U_T
AGREE = 3                  # the short form agrees with the report within 3 standard errors
SWEEP_STEPS = 50           # steps of the DC sweep of the input across +-V_SW (loop and ideal)
DELAY_WINDOW = 8           # the transient holds each input state 8 x (V_SW / I_SS) 10 fF
MODES = ("loop", "ideal", "delay", "load", "tail", "pair", "bias", "chain")
SWEPT = ("loop", "ideal")  # modes with a full sweep (offset, gain); the others take its two ends
GROUPS = ("load", "tail", "pair")
CHAIN_DIGITS = 7           # a chain stage's value is kept, judged and written to 0.1 uV
UNIT = "acscl_scl__buf_1"  # the FO4 load, the bias-only mode's cell, and the pair the floor is fitted on
CMOS_LOAD = "acscl_cmos__inv_1"


def cells() -> list[str]:
    """Every STSCL logic cell and both converters."""
    return [n for n, c in library.CELLS.items() if c.style == "stscl" and c.kind == "logic"]


def gates() -> list[str]:
    """The cells the yield figure is on: every STSCL logic cell but the converters."""
    return [n for n in cells() if not library.get(n).single]


def spec_hash() -> str:
    return _hash([library.get(n) for n, c in library.CELLS.items() if c.style == "stscl"], corners("stscl"),
                 SIM, SAMPLES, SAMPLES_PER_DECK, BIAS_PER_DECK, SEED, QUIET, SIGMAS, AGREE, SWEEP_STEPS, DELAY_WINDOW, MODES,
                 CHAIN_DIGITS, modules=("char/mismatch.py", "char/devices.py", "verify/sim.py", "verify/verdicts.py", "flow.py"))


def mm(corner: Corner) -> Corner:
    """The corner with the kit's mismatch section of its process."""
    return dataclasses.replace(corner, process=f"{corner.process}_mm")


def seed(base: int, *key) -> int:
    """A deck's seed: fixed for its cell, corner, mode and index, different between decks."""
    return 1 + (base * 1_000_003 + zlib.crc32("|".join(map(str, key)).encode())) % (2 ** 31 - 2)


# ------------------------------------------------------------------ netlists with mismatch on chosen devices
def _group(gate: str) -> str:
    return {"VBP": "load", "VBN": "tail"}.get(gate, "pair")


def quiet(text: str, keep: tuple[str, ...] | None) -> str:
    """A netlist whose MOS devices keep their mismatch only in the groups `keep` (None: all keep
    it); every other device gets mult = QUIET. Continuation lines are joined first."""
    out = []
    for line in logical_lines(text):
        toks = line.split()
        model = next((t for t in toks[1:] if "sky130_fd_pr__" in t and "fet" in t), None)
        if toks and toks[0][:1].upper() == "X" and model and keep is not None:
            if _group(node_net(toks[2])) not in keep:
                line = re.sub(r"\s+mult\s*=\s*'?[^\s']+'?", "", line) + f" mult={QUIET:g}"
        out.append(line)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ what every job shares
@dataclasses.dataclass
class Shared:
    bias: dict                 # bias_files(): the extracted bias cell, the decap schematic
    nominal: dict              # corner -> {"VBN": v, "VBP": v} of the nominal bias cell
    n: dict                    # corner -> slope factor of the buffer's pair
    draws: dict                # corner -> [{"VBN": v, "VBP": v}] of the mismatched bias cells, one per sample


def _bias_deck(corner: Corner, bias: dict, count: int, deck_seed: int) -> str:
    """count bias cells, each fed I_REF = I_SS and VREF = VDD - V_SW, in the mismatch section."""
    deck = _header(mm(corner), [bias["bias_rc"]]) + f".option seed={deck_seed}\n"
    deck += f"VDD VPWR 0 DC {corner.vdd}\nVREF VREF 0 DC {corner.vdd - corner.vsw}\n"
    ports = subckt_ports(bias["bias_rc"], bias["bias_name"])
    for k in range(count):
        deck += f"IREF{k} VPWR VBN{k} DC {corner.iss:.6g}\n"
        deck += inst(f"B{k}", bias["bias_name"], ports, {"VPWR": "VPWR", "VGND": "0", "VNB": "0", "VBN": f"VBN{k}",
                                                          "VBP": f"VBP{k}", "VREF": "VREF"})
    deck += ".control\nop\nprint " + " ".join(f"v(VBN{k}) v(VBP{k})" for k in range(count)) + "\nquit\n.endc\n.end\n"
    return deck


def bias_draw(corner: Corner, bias: dict, index: int, count: int, base: int, wd: Path) -> list[dict]:
    """One deck of mismatched bias cells: each one's VBN and VBP."""
    deck = _bias_deck(corner, bias, count, seed(base, "bias", corner.name, index))
    v = _op(deck, wd, wd / "tools.log", "bias_mc", bias["bias_name"], corner.name)
    out = []
    for k in range(count):
        if f"v(vbn{k})" not in v or f"v(vbp{k})" not in v:
            raise ToolError(f"ngspice: {bias['bias_name']} {corner.name}: bias sample {k} of deck {index} not printed")
        out.append({"VBN": v[f"v(vbn{k})"], "VBP": v[f"v(vbp{k})"]})
    return out


def prepare(wd: Path, build_dir: Path, corner_list: list[Corner], samples: int, base: int, ex) -> Shared:
    """The bias cell extracted once; at each corner its nominal VBN/VBP, n of the pair and the
    VBN/VBP of `samples` mismatched copies (decks run on the pool ex)."""
    log = wd / "tools.log"
    bias = bias_files(wd / "bias", build_dir, log)
    pair = next(x for x in library.get(UNIT).devices if x.g == "A")
    nominal, n, futs = {}, {}, {}
    for c in corner_list:
        deck = _header(c, [bias["bias_rc"]]) + bias_sources(c, bias["bias_rc"], bias["bias_name"])
        deck += ".control\nop\nprint v(VBN) v(VBP)\n.endc\n.end\n"
        v = _op(deck, wd / c.name, log, "bias_op", bias["bias_name"], c.name)
        nominal[c.name] = {"VBN": v["v(vbn)"], "VBP": v["v(vbp)"]}
        n[c.name] = slope_factor(c, pair.w, pair.l, wd / c.name / "fit", log)["n"]
        for i in range(math.ceil(samples / BIAS_PER_DECK)):
            cnt = min(BIAS_PER_DECK, samples - i * BIAS_PER_DECK)
            futs[(c.name, i)] = ex.submit(bias_draw, c, bias, i, cnt, base, wd / c.name / f"draws{i:02d}")
    draws = {c.name: [] for c in corner_list}
    for (c, i), f in sorted(futs.items()):
        draws[c] += f.result()
    return Shared(bias, nominal, n, draws)


# ------------------------------------------------------------------ one deck
@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    mode: str
    index: int        # deck index within the cell, corner and mode
    first: int        # the deck's first sample: sample k takes the bias cell of draw first + k
    count: int        # samples in this deck
    seed: int


def _kind(spec) -> str:
    if "A" in spec.single:
        return "fromcmos"
    if spec.single:
        return "tocmos"
    return "gate"


KEEP = {"loop": None, "ideal": None, "delay": None, "bias": (), "load": ("load",), "tail": ("tail",), "pair": ("pair",),
        "chain": None}


def write_deck(job: Job, shared: Shared, wd: Path, build_dir: Path) -> tuple[str, dict]:
    """The deck of one job and what its columns mean. Files it includes are written into wd.
    The bias cells draw no DC current from a cell (VBN and VBP reach gates only), so a sample's
    VBN and VBP are ideal sources at the values of its own mismatched bias cell (loop, bias,
    delay, chain) or of the nominal one (ideal and the groups)."""
    spec = library.get(job.cell)
    corner = next(c for c in corners("stscl") if c.name == job.corner)
    vdd, vsw, iss = corner.vdd, corner.vsw, corner.iss
    kind = _kind(spec)
    tran = job.mode == "delay"
    stages = SIM.mc_chain_stages if job.mode == "chain" else 1
    if stages > 1 and kind != "gate":
        raise ToolError(f"{job.cell}: the chain mode is for gates, not a {kind} converter")
    wd.mkdir(parents=True, exist_ok=True)
    rc = cell_dir(job.cell, build_dir) / "ext_rc" / f"{job.cell}.spice"
    if not rc.exists():
        raise ToolError(f"{job.cell}: no extracted netlist {rc} (run `make` first)")
    dut = wd / "dut.spice"
    dut.write_text(quiet(rc.read_text(), KEEP[job.mode]))
    files = [dut]
    dports = subckt_ports(dut, job.cell)
    if tran:
        load = library.get(CMOS_LOAD if kind == "tocmos" else UNIT)
        lname = schematic.load_name(load)
        lsch = schematic.write(load, wd / "load.sch.spice", lname)
        lports = subckt_ports(lsch, lname)
        files.append(lsch)
    tau0 = vsw / iss * 10e-15          # the report's time unit: V_SW / I_SS into 10 fF
    ramp, t_up, t_dn = tau0 / 2, tau0, tau0 + DELAY_WINDOW * tau0
    lo, hi = (0.0, vdd) if kind == "fromcmos" else (-vsw, vsw)
    deck = _header(mm(corner), files) + f".option seed={job.seed}\nVDD VPWR 0 DC {vdd}\n"
    # the measured input GIN: swept (DC), stepped up at t_up and down at t_dn (transient); a
    # differential pair about VDD - V_SW / 2, or the full-swing input of fromcmos
    deck += (f"VG GIN 0 DC {lo} PWL(0 {lo} {t_up:.6g} {lo} {t_up + ramp:.6g} {hi} {t_dn:.6g} {hi} "
             f"{t_dn + ramp:.6g} {lo})\n")
    signs = []
    if kind == "fromcmos":
        side, inputs = {}, {"A": "GIN"}
    else:
        deck += f"BGP GP 0 V = {vdd - vsw / 2} + v(GIN) / 2\nBGN GN 0 V = {vdd - vsw / 2} - v(GIN) / 2\n"
        pin = [p for p in spec.inputs if not p.endswith("_N")][0]
        side = sensitizing(spec, pin) or {}
        inputs = {pin: "GP", f"{pin}_N": "GN"}
        if stages > 1:
            # each stage's expected sign at GIN = +V_SW: -1 per inverting stage before and at it
            step = 1 if evaluate(spec, {**side, pin: 1})[spec.outputs[0]] == "1" else -1
            signs = [step ** (j + 1) for j in range(stages)]
    for p, v in side.items():
        deck += f"VS{p} S{p} 0 DC {vdd - vsw * (1 - v)}\nVS{p}N S{p}N 0 DC {vdd - vsw * v}\n"
        inputs[p], inputs[f"{p}_N"] = f"S{p}", f"S{p}N"
    own = job.mode in ("loop", "bias", "delay", "chain")
    if not own:
        nb = shared.nominal[corner.name]
        deck += f"VBN VBN 0 DC {nb['VBN']:.7g}\nVBP VBP 0 DC {nb['VBP']:.7g}\n"
    outs = []
    for k in range(job.count):
        bn, bp = ("VBN", "VBP") if not own else (f"VBN{k}", f"VBP{k}")
        if own:
            d = shared.draws[corner.name][job.first + k]
            deck += f"VBN{k} {bn} 0 DC {d['VBN']:.7g}\nVBP{k} {bp} 0 DC {d['VBP']:.7g}\n"
        rails = {"VPWR": "VPWR", "VGND": "0", "VNB": "0", "VBN": bn, "VBP": bp}
        if kind == "tocmos":
            nets = {**rails, **inputs, "X": f"X{k}"}
            outs.append((f"o{k}", f"X{k}", None))
            deck += inst(f"D{k}", job.cell, dports, nets)
        elif stages > 1:
            drive = dict(inputs)
            for j in range(stages):
                z, zn = f"Z{k}_{j}", f"ZN{k}_{j}"
                deck += inst(f"D{k}_{j}", job.cell, dports, {**rails, **drive, "Z": z, "Z_N": zn})
                outs.append((f"o{k}_{j}", z, zn))
                drive.update({pin: z, f"{pin}_N": zn})
        else:
            nets = {**rails, **inputs, "Z": f"Z{k}", "Z_N": f"ZN{k}"}
            outs.append((f"o{k}", f"Z{k}", f"ZN{k}"))
            deck += inst(f"D{k}", job.cell, dports, nets)
        if tran:
            for j in range(SIM.fanout):
                if kind == "tocmos":
                    deck += inst(f"L{k}_{j}", lname, lports, {"A": f"X{k}", "Y": f"y{k}_{j}", "VPWR": "VPWR",
                                                              "VGND": "0", "VPB": "VPWR", "VNB": "0"})
                else:
                    deck += inst(f"L{k}_{j}", lname, lports, {**rails, "A": f"Z{k}", "A_N": f"ZN{k}",
                                                              "Z": f"lz{k}_{j}", "Z_N": f"lzn{k}_{j}"})
    lets = "".join(f"let {o} = v({p})" + (f" - v({n})" if n else "") + "\n" for o, p, n in outs)
    cols = " ".join(o for o, _, _ in outs)
    deck += ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    if tran:
        deck += f"tran {tau0 / 20:.4g} {t_dn + DELAY_WINDOW * tau0:.6g}\n" + lets + f"wrdata tran.dat {cols}\n"
    # tocmos's output is clamped at the rails: its groups are told apart by the offset, so swept
    swept = job.mode in SWEPT or (kind == "tocmos" and job.mode in GROUPS)
    if not tran:
        deck += f"dc VG {lo} {hi} {(hi - lo) / (SWEEP_STEPS if swept else 1):.6g}\n" + lets + f"wrdata dc.dat {cols}\n"
    deck += "quit\n.endc\n.end\n"
    meta = {"kind": kind, "vdd": vdd, "count": job.count, "tran": tran, "swept": swept,
            "t_up": t_up + ramp / 2, "t_dn": t_dn + ramp / 2, "signs": signs}
    return deck, meta


def _table(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames: its columns by name."""
    if not path.exists():
        raise ToolError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 3:
        raise ToolError(f"ngspice: {path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in l.split()] for l in lines[1:]])
    except ValueError as e:
        raise ToolError(f"ngspice: {path}: unparsed line ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ToolError(f"ngspice: {path}: {data.shape} values under {len(names)} names")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def _crossing(x: np.ndarray, y: np.ndarray, level: float, after: float | None = None) -> float | None:
    """First x where y crosses level (after x = after), linearly interpolated."""
    d = y - level
    start = 0 if after is None else int(np.searchsorted(x, after))
    for i in range(max(start, 1), len(x)):
        if d[i - 1] == 0:
            return float(x[i - 1])
        if d[i - 1] * d[i] < 0:
            return float(x[i - 1] + (x[i] - x[i - 1]) * d[i - 1] / (d[i - 1] - d[i]))
    return None


def measure(meta: dict, wd: Path) -> list[dict]:
    """Per sample of a deck: the output at both ends of the sweep (hi, lo: the swing in both
    states; tocmos: the output levels), offset and gain of a full sweep, or the FO4 delay; in a
    chain, every stage's signed output in both states (chain_hi, chain_lo)."""
    mid = meta["vdd"] / 2 if meta["kind"] == "tocmos" else 0.0
    out = []
    if meta["tran"]:
        tr = _table(wd / "tran.dat")
        for k in range(meta["count"]):
            if f"o{k}" not in tr:
                raise ToolError(f"ngspice: {wd / 'tran.dat'}: no column o{k}")
            t, o = tr["time"], tr[f"o{k}"]
            up, dn = _crossing(t, o, mid, meta["t_up"]), _crossing(t, o, mid, meta["t_dn"])
            out.append({"delay": None if up is None or dn is None else ((up - meta["t_up"]) + (dn - meta["t_dn"])) / 2})
        return out
    dc = _table(wd / "dc.dat")
    sweep = next((v for k, v in dc.items() if not k.startswith("o")), None)
    if sweep is None:
        raise ToolError(f"ngspice: {wd / 'dc.dat'}: no sweep column")
    for k in range(meta["count"]):
        if meta["signs"]:
            ys = [dc.get(f"o{k}_{j}") for j in range(len(meta["signs"]))]
            if any(y is None for y in ys):
                raise ToolError(f"ngspice: {wd / 'dc.dat'}: no column of a stage of sample {k}")
            # each stage's output times its expected sign at GIN = +V_SW (hi) and -V_SW (lo)
            out.append({"chain_hi": [float(sg * y[-1]) for sg, y in zip(meta["signs"], ys)],
                        "chain_lo": [float(-sg * y[0]) for sg, y in zip(meta["signs"], ys)]})
            continue
        y = dc.get(f"o{k}")
        if y is None:
            raise ToolError(f"ngspice: {wd / 'dc.dat'}: no column o{k}")
        if meta["kind"] == "tocmos":
            s = {"x_hi": float(y[-1]), "x_lo": float(y[0])}
        else:
            s = {"hi": float(y[-1]), "lo": float(-y[0])}
        if meta["swept"]:
            s["offset"] = _crossing(sweep, y, mid)
            s["gain"] = float(np.max(np.abs(np.gradient(y, sweep))))
        out.append(s)
    return out


def run_job(job: Job, shared: Shared, root: Path, build_dir: Path) -> tuple[Job, list[dict], float]:
    t0 = time.time()
    wd = root / job.cell / job.corner / job.mode / f"deck{job.index:02d}"
    deck, meta = write_deck(job, shared, wd, build_dir)
    for old in ("dc.dat", "tran.dat"):     # an earlier run's data never stands for this one's
        (wd / old).unlink(missing_ok=True)
    ngspice(deck, wd, wd / "tools.log", "mc")
    return job, measure(meta, wd), time.time() - t0


def jobs(names: list[str], corner_names: list[str], samples: int, base: int, modes=MODES) -> list[Job]:
    """Every deck of every cell, corner and mode; the chain mode only for the gates."""
    out = []
    for cell in names:
        for c in corner_names:
            for mode in modes:
                if mode == "chain" and _kind(library.get(cell)) != "gate":
                    continue
                for i in range(math.ceil(samples / SAMPLES_PER_DECK)):
                    first = i * SAMPLES_PER_DECK
                    n = min(SAMPLES_PER_DECK, samples - first)
                    out.append(Job(cell, c, mode, i, first, n, seed(base, cell, c, mode, i)))
    return out


# ------------------------------------------------------------------ statistics
def stats(values: list[float | None]) -> dict:
    """n, mean, sigma (n - 1), least and greatest of the values that exist, and how many do not."""
    v = np.array([x for x in values if x is not None and math.isfinite(x)], dtype=float)
    missing = len(values) - len(v)
    if len(v) < 2:
        return {"n": int(len(v)), "missing": missing, "mean": None, "sigma": None, "min": None, "max": None}
    return {"n": int(len(v)), "missing": missing, "mean": float(v.mean()), "sigma": float(v.std(ddof=1)),
            "min": float(v.min()), "max": float(v.max())}


def upper95(k: int, n: int) -> float:
    """The one-sided 95% upper bound (Clopper-Pearson) on a fraction of which k of n samples were
    seen: the p at which k or fewer in n has probability 5%, by bisection on the binomial sum."""
    if not 0 <= k <= n or n < 1:
        raise ValueError(f"upper95: {k} of {n} samples")
    if k == n:
        return 1.0
    lo, hi = k / n, 1.0
    for _ in range(60):
        p = (lo + hi) / 2
        if sum(math.comb(n, i) * p ** i * (1 - p) ** (n - i) for i in range(k + 1)) > 0.05:
            lo = p
        else:
            hi = p
    return (lo + hi) / 2


def chain_stages(samples: list[dict]) -> list[list[float | None]]:
    """Per sample, each chain stage's value: the lesser of its two states' signed outputs, rounded
    to CHAIN_DIGITS; None where ngspice gave no finite number."""
    out = []
    for s in samples:
        row = []
        for h, l in zip(s["chain_hi"], s["chain_lo"]):
            v = min(h, l)
            row.append(round(v, CHAIN_DIGITS) if math.isfinite(v) else None)
        out.append(row)
    return out


def summarize_chain(samples: list[dict], corner: Corner, floor: float, cell: str) -> dict:
    """One gate's chain at one corner: every sample's stage values (stages, as judged), the chain
    figure (a sample's least stage value) and each stage's value in statistics, mean - SIGMAS
    sigma of the figure, and the verdict on the samples (verdicts.mismatch_chain): the count and
    fraction of samples below the floor (with the count's 95% upper bound, upper95), those with a
    stage of the wrong sign, the least stage value and where it is. A sample the verdict cannot
    judge leaves the counts None and names it (chain_error)."""
    stages = chain_stages(samples)
    e: dict = {"samples": len(samples), "floor": floor, "vsw": corner.vsw, "vdd": corner.vdd, "stages": stages}
    figs = [None if None in st else min(st) for st in stages]
    e["chain"] = stats(figs)
    e["stage"] = [stats([st[j] if j < len(st) else None for st in stages]) for j in range(SIM.mc_chain_stages)]
    e["three_sigma"] = (e["chain"]["mean"] - SIGMAS * e["chain"]["sigma"]) if e["chain"]["sigma"] is not None else None
    try:
        _, below, wrong, least, (i, j) = mismatch_chain(cell, corner.name, floor, stages)
    except VerdictError as x:
        e.update(chain_error=x.msg, below_floor_count=None, below_floor=None, below_floor_upper95=None,
                 wrong_count=None)
        return e
    e.update(below_floor_count=below, below_floor=below / len(samples),
             below_floor_upper95=upper95(below, len(samples)), wrong_count=wrong, least=least,
             least_at={"sample": i, "stage": j + 1})
    return e


def summarize(samples: list[dict], corner: Corner, floor: float) -> dict:
    """One cell, corner and mode: statistics of every quantity its samples carry; for a swing, the
    count and fraction of samples whose worse state is below the floor (with the count's 95% upper
    bound, upper95) and the fraction below 0.8 V_SW, and the lesser over both states of mean -
    SIGMAS sigma; for tocmos, the fraction whose output misses 10%/90% of VDD."""
    e: dict = {"samples": len(samples), "floor": floor, "vsw": corner.vsw, "vdd": corner.vdd}
    for key in ("hi", "lo", "x_hi", "x_lo", "offset", "gain", "delay"):
        if any(key in s for s in samples):
            e[key] = stats([s.get(key) for s in samples])
    if "hi" in e:
        worst = [min(s["hi"], s["lo"]) for s in samples]
        e["below_floor_count"] = sum(w < floor for w in worst)
        e["below_floor"] = e["below_floor_count"] / len(samples)
        e["below_floor_upper95"] = upper95(e["below_floor_count"], len(samples))
        e["below_08"] = sum(w < SIM.stscl_min_swing * corner.vsw for w in worst) / len(samples)
        ms = [e[st]["mean"] - SIGMAS * e[st]["sigma"] for st in ("hi", "lo") if e[st]["sigma"] is not None]
        e["three_sigma"] = min(ms) if len(ms) == 2 else None
    if "x_hi" in e:
        lo, hi = SIM.cmos_levels
        e["bad_levels"] = sum(s["x_hi"] < hi * corner.vdd or s["x_lo"] > lo * corner.vdd for s in samples) / len(samples)
    return e


def _var(e: dict) -> float | None:
    """The variance a group's share is taken of: the swing's (mean of both states), or for tocmos,
    whose output is clamped at the rails, the input offset's."""
    keys = ("hi", "lo") if "hi" in e else ("offset",)
    sig = [e.get(k, {}).get("sigma") for k in keys]
    return None if None in sig else sum(x * x for x in sig) / len(sig)


def shares(by_mode: dict[str, dict]) -> dict:
    """Each group's share of the summed group variances, and that sum over the variance with every
    device of the cell varying (ideal bias): near 1 when the groups add."""
    v = {g: _var(by_mode[g]) for g in GROUPS if g in by_mode}
    if len(v) != len(GROUPS) or None in v.values() or not sum(v.values()):
        return {}
    tot = sum(v.values())
    whole = _var(by_mode["ideal"]) if "ideal" in by_mode else None
    return {**{g: v[g] / tot for g in GROUPS}, "sum_over_whole": (tot / whole) if whole else None}


# ------------------------------------------------------------------ the check that draws are per instance
DRAW_DEVICES = 40      # identical nfets in the draw check's deck
DRAW_CURRENT = 1e-9    # each one's drain current (weak inversion: V_GS moves with its threshold)


def draw_deck(corner: Corner, deck_seed: int, count: int = DRAW_DEVICES) -> str:
    """count identical diode-connected nfet_01v8 (1 x 1 um) at DRAW_CURRENT in the corner's
    mismatch section: each device's V_GS carries its own threshold draw."""
    deck = _header(mm(corner), []) + f".option seed={deck_seed}\n"
    for k in range(count):
        deck += (f"I{k} 0 G{k} DC {DRAW_CURRENT:g}\nX{k} G{k} G{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 "
                 f"ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    deck += ".control\nop\nprint " + " ".join(f"v(G{k})" for k in range(count)) + "\nquit\n.endc\n.end\n"
    return deck


def draw_values(deck: str, corner: Corner, wd: Path, count: int = DRAW_DEVICES) -> list[float]:
    v = _op(deck, wd, wd / "tools.log", "draws", "nfet_01v8", corner.name)
    vgs = [v.get(f"v(g{k})") for k in range(count)]
    if None in vgs:
        raise ToolError(f"ngspice: draw check at {corner.name}: {vgs.count(None)} of {count} V_GS not printed")
    return vgs


def draw_check(corner: Corner, wd: Path, base: int = SEED) -> dict:
    """Identical devices in one deck draw differently (every V_GS distinct) and a deck run twice
    with its seed draws the same."""
    deck = draw_deck(corner, seed(base, "draws", corner.name))
    a, b = draw_values(deck, corner, wd / "a"), draw_values(deck, corner, wd / "b")
    distinct = len({round(x, 7) for x in a})
    return {"corner": corner.name, "devices": len(a), "distinct": distinct, "sigma": float(np.std(a, ddof=1)),
            "repeatable": a == b, "ok": distinct == len(a) and a == b}


# ------------------------------------------------------------------ the run and the report
def measure_all(names: list[str], corner_list: list[Corner], samples: int, base: int, root: Path,
                build_dir: Path, workers: int, modes=MODES, progress=print, shared: Shared | None = None) -> dict:
    """Every job on a pool of `workers` processes; the summaries by (cell, corner, mode), the bias
    draws' spread, the draw checks and the times. shared: prepare()'s, made here when not given."""
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=workers) as ex:
        shared = shared or prepare(root / "shared", build_dir, corner_list, samples, base, ex)
        checks = [ex.submit(draw_check, c, root / "shared" / c.name / "draw_check", base) for c in corner_list]
        todo = jobs(names, [c.name for c in corner_list], samples, base, modes)
        futs = [ex.submit(run_job, j, shared, root, build_dir) for j in todo]
        got: dict[tuple, list] = {}
        cpu = 0.0
        for i, f in enumerate(as_completed(futs), 1):
            job, res, secs = f.result()
            cpu += secs
            got.setdefault((job.cell, job.corner, job.mode), []).append((job.index, res))
            if i % max(1, len(todo) // 50) == 0 or i == len(todo):
                progress(f"mismatch: [{i}/{len(todo)}] decks, {time.time() - t0:.0f} s")
        draw = [f.result() for f in checks]
    entries = []
    for (cell, cname, mode), parts in got.items():
        corner = next(c for c in corner_list if c.name == cname)
        res = [s for _, r in sorted(parts) for s in r]
        floor = float(SIM.stscl_floor_nut * shared.n[cname] * ut(corner.temp))
        summary = summarize_chain(res, corner, floor, cell) if mode == "chain" else summarize(res, corner, floor)
        entries.append({"what": f"{cell}@{cname}:{mode}", "cell": cell, "corner": cname, "mode": mode, **summary})
    entries.sort(key=lambda e: (names.index(e["cell"]), [c.name for c in corner_list].index(e["corner"]),
                                MODES.index(e["mode"])))
    bias = {c: {"VBN": stats([d["VBN"] for d in v]), "VBP": stats([d["VBP"] for d in v]),
                "nominal": shared.nominal[c]} for c, v in shared.draws.items()}
    return {"entries": entries, "bias": bias, "draw_check": draw, "samples": samples, "seed": base,
            "workers": workers, "wall": time.time() - t0, "cpu": cpu, "n": {k: float(v) for k, v in shared.n.items()}}


def _mv(s: dict | None, scale: float = 1e3, fmt: str = ".0f") -> str:
    """mean / sigma of a statistic, scaled (mV by default)."""
    if not s or s.get("mean") is None:
        return "-"
    return f"{s['mean'] * scale:{fmt}} / {s['sigma'] * scale:{fmt}}"


def _pct(x: float | None) -> str:
    return "-" if x is None else f"{x * 100:.1f}"


def _below(e: dict) -> str:
    return f"{e['below_floor_count']} of {e['samples']} ({e['below_floor_upper95'] * 100:.1f})"


def _ratio(e: dict) -> str:
    return "-" if e.get("three_sigma") is None else f"{e['three_sigma'] / e['floor']:.2f}"


def chain_met(e: dict) -> bool:
    """A chain entry meets the figure: mean - SIGMAS sigma of its chain figure at or above the
    floor, and no sample below the floor or of the wrong sign."""
    return e.get("three_sigma") is not None and e["three_sigma"] >= e["floor"] and e.get("below_floor_count") == 0


def chain_lines(E: dict, gs: list[str], cn: list[str]) -> list[str]:
    """The chain section of the report: every gate at every corner with its chain entry."""
    n = SIM.mc_chain_stages
    L = [f"## A chain of {n}: the receiver's offset against the driver's swing", "",
         f"{n} copies of the gate in series, each instance its own draw, on the sample's mismatched bias copy (the "
         "replica bias in the loop, one bias cell for the chain as for a row). Stage 1's first pair takes "
         "+V_SW and -V_SW (a two-point DC sweep), each later stage's first pair the stage before's Z/Z_N, the other "
         "inputs the values that let it through; each stage is loaded by the next only (in DC a load's pair "
         "gates draw no current). A stage's value: its differential output times the sign the gate's function "
         "gives it, the lesser of the two states (negative: the stage resolved the wrong way). The chain "
         "figure of a sample: its least stage value. Stage columns: mean / sigma of each stage's value, mV. "
         f"Below floor: the samples with a stage below the floor or of the wrong sign (verdicts.mismatch_chain), "
         "with the one-sided 95% upper bound (Clopper-Pearson) on that fraction; wrong way: the samples with a "
         f"stage of the wrong sign. Met: mean - {SIGMAS} sigma of the chain figure at or above the floor and no "
         "sample below it.", "",
         "| cell | corner | " + " | ".join(f"stage {j + 1}" for j in range(n)) +
         f" | least mV | mean - {SIGMAS} sigma mV | floor mV | ratio | below floor: samples (95% upper bound %) | "
         "wrong way | met |", "|---|---|" + "---|" * n + "---|---|---|---|---|---|---|"]
    met = have = 0
    for g in gs:
        for c in cn:
            e = E.get((g, c, "chain"))
            if e is None:
                continue
            have += 1
            ok = chain_met(e)
            met += ok
            stage = " | ".join(_mv(st) for st in e["stage"])
            if e.get("chain_error"):
                L.append(f"| {g} | {c} | {stage} | - | - | {e['floor'] * 1e3:.0f} | - | not judged: "
                         f"{e['chain_error']} | - | NO |")
                continue
            fig = "-" if e["three_sigma"] is None else f"{e['three_sigma'] * 1e3:.0f}"
            L.append(f"| {g} | {c} | {stage} | {e['least'] * 1e3:.0f} | {fig} | {e['floor'] * 1e3:.0f} | "
                     f"{_ratio(e)} | {_below(e)} | {e['wrong_count']} | {'yes' if ok else 'NO'} |")
    return (L + ["", f"{met} of {have} gate-corners meet the chain figure.", ""]) if have else []


def lines(data: dict, names: list[str], corner_list: list[Corner]) -> list[str]:
    """reports/stscl_mismatch.md from the measurement."""
    E = {(e["cell"], e["corner"], e["mode"]): e for e in data["entries"]}
    cn = [c.name for c in corner_list]
    gs = [n for n in names if _kind(library.get(n)) == "gate"]
    L = ["# STSCL cells under device mismatch", "",
         f"Monte Carlo on the extracted R+C netlists with the kit's mismatch sections (`tt_mm`, `ss_mm` of "
         f"sky130.lib.spice, MC_MM_SWITCH = 1: each device instance draws its own threshold shift), "
         f"{data['samples']} samples per cell, corner and mode, {SAMPLES_PER_DECK} per ngspice run, each run with "
         f"its own `.option seed` derived from seed {data['seed']} and the run's cell, corner, mode and index. "
         f"Supply {STSCL_VDD} V, target swing {STSCL_VSW * 1e3:.0f} mV, at every STSCL corner.", "",
         "Bias. A row has one replica-bias cell; its VBN and VBP reach only gates, so it draws no DC current from "
         "the cells and a cell's DC state is that of the cell with ideal sources at the bias cell's outputs. "
         f"{data['samples']} copies of the extracted bias cell, mismatched, fed I_REF = I_SS and VREF = VDD - V_SW, "
         f"are solved in operating-point runs of {BIAS_PER_DECK}; sample k of every cell takes the VBN and VBP of "
         "bias copy k (the loop and delay columns). The ideal columns hold VBN and VBP at the nominal bias cell's "
         "values. The transient of the delay runs also has ideal sources at the sample's VBN and VBP: the kick "
         "of one cell's switching back onto its row's bias is not in it.", "",
         "Swing: the differential output with the measured input (the first pair, the other inputs at values "
         "that let it through) at +V_SW (state hi) and -V_SW (state lo), DC. Offset: the input at which the output "
         "crosses zero, gain: the largest |dV_out/dV_in|, both from a DC sweep of "
         f"{SWEEP_STEPS} steps across +-V_SW. FO4 delay: four library buffers as the load, the mean of both "
         f"edges, input zero crossing to output zero crossing. Floor: {SIM.stscl_floor_nut:g} n U_T with n of the "
         "buffer's pair fitted "
         "at the corner (as reports/stscl_cells). Groups: mismatch on one group of the cell's devices at a "
         f"time (the others given mult = {QUIET:g}, which the kit's models use only to scale mismatch), ideal bias: "
         "load = gate on VBP, tail = gate on VBN, pair = every other device (the input pairs; a converter's "
         "inverter and mirror).", "",
         f"## The yield figure: mean - {SIGMAS} sigma of the swing, replica bias in the loop", "",
         f"The specification asks for mean - {SIGMAS} sigma of the swing, in each output state, above "
         f"{SIM.stscl_floor_nut:g} n U_T at every "
         "corner, for every STSCL logic cell. Swing columns: mean / sigma, mV. Below floor: the samples "
         "whose worse state is below the floor, and the one-sided 95% upper bound (Clopper-Pearson) on that "
         "fraction; a swing skewed towards low values makes mean - 3 sigma read better than the samples, and "
         "this column is what the samples say.", "",
         f"| cell | corner | swing hi | swing lo | least mV | mean - {SIGMAS} sigma mV | floor mV | ratio | "
         f"below floor: samples (95% upper bound %) | below {SIM.stscl_min_swing:g} V_SW % | offset sigma mV | "
         "gain least | FO4 delay mean / sigma ns | met |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    met = 0
    for n in gs:
        for c in cn:
            e, d = E.get((n, c, "loop")), E.get((n, c, "delay"), {})
            if e is None:
                continue
            ok = e.get("three_sigma") is not None and e["three_sigma"] > e["floor"]
            met += ok
            least = min(e["hi"]["min"], e["lo"]["min"])
            L.append(f"| {n} | {c} | {_mv(e['hi'])} | {_mv(e['lo'])} | {least * 1e3:.0f} | "
                     f"{e['three_sigma'] * 1e3:.0f} | {e['floor'] * 1e3:.0f} | {_ratio(e)} | {_below(e)} | "
                     f"{_pct(e['below_08'])} | {e['offset']['sigma'] * 1e3:.1f} | {e['gain']['min']:.2f} | "
                     f"{_mv(d.get('delay'), 1e9, '.1f')} | {'yes' if ok else 'NO'} |")
    L += ["", f"{met} of {len(gs) * len(cn)} cell-corners meet the figure.", ""]
    L += chain_lines(E, gs, cn)
    L += ["## The cell alone: ideal VBN and VBP at their nominal values", "",
          f"| cell | corner | swing hi | swing lo | mean - {SIGMAS} sigma mV | ratio | below floor % | "
          f"below {SIM.stscl_min_swing:g} V_SW % | offset sigma mV | gain least |", "|---|---|---|---|---|---|---|---|---|---|"]
    for n in gs:
        for c in cn:
            e = E.get((n, c, "ideal"))
            if e:
                L.append(f"| {n} | {c} | {_mv(e['hi'])} | {_mv(e['lo'])} | {e['three_sigma'] * 1e3:.0f} | {_ratio(e)} | "
                         f"{_pct(e['below_floor'])} | {_pct(e['below_08'])} | {e['offset']['sigma'] * 1e3:.1f} | "
                         f"{e['gain']['min']:.2f} |")
    L += ["", "## The row's shift: one bias cell's spread", "",
          "VBN and VBP of the mismatched bias copies (mean / sigma, mV, beside the nominal), and the swing of each "
          "cell with only the bias cell mismatched: a shift every cell of the row shares, apart from the "
          "per-cell spread above. Swing sigma over the cells: least .. greatest.", "",
          "| corner | VBN nominal | VBN | VBP nominal | VBP | swing sigma hi mV | swing sigma lo mV |",
          "|---|---|---|---|---|---|---|"]
    for c in cn:
        b = data["bias"][c]
        sh = [E[(n, c, "bias")] for n in gs if (n, c, "bias") in E]
        rng = {st: f"{min(e[st]['sigma'] for e in sh) * 1e3:.1f} .. {max(e[st]['sigma'] for e in sh) * 1e3:.1f}"
               if sh else "-" for st in ("hi", "lo")}
        L.append(f"| {c} | {b['nominal']['VBN'] * 1e3:.1f} | {_mv(b['VBN'], fmt='.1f')} | {b['nominal']['VBP'] * 1e3:.1f} | "
                 f"{_mv(b['VBP'], fmt='.1f')} | {rng['hi']} | {rng['lo']} |")
    L += ["", "## Where the swing's variance comes from", "",
          "Each group's variance (mean of both states' sigma squared; tocmos: the input offset's) over the sum of "
          "the three; the last column is that sum over the variance with all of the cell's devices varying.", "",
          "| cell | corner | load % | tail % | pair % | parts / whole |", "|---|---|---|---|---|---|"]
    for n in names:
        for c in cn:
            sh = shares({m: E[(n, c, m)] for m in MODES if (n, c, m) in E})
            if sh:
                L.append(f"| {n} | {c} | {sh['load'] * 100:.0f} | {sh['tail'] * 100:.0f} | {sh['pair'] * 100:.0f} | "
                         + ("-" if sh["sum_over_whole"] is None else f"{sh['sum_over_whole']:.2f}") + " |")
    L += ["", "## Converters", "",
          "fromcmos: swing as the gates' (its input A swept 0 .. VDD; 'offset' is A's threshold, mean / sigma). "
          "tocmos: its output X at both ends of the input sweep (mean / sigma, mV) and the fraction of samples "
          f"whose X misses {SIM.cmos_levels[1]:.0%} / {SIM.cmos_levels[0]:.0%} of VDD; offset of the differential input.", "",
          "| cell | corner | mode | swing hi / X hi | swing lo / X lo | below floor % | "
          f"below {SIM.stscl_min_swing:g} V_SW % / X missed % | "
          "offset mV | gain least | FO4 delay ns |", "|---|---|---|---|---|---|---|---|---|---|"]
    for n in [x for x in names if x not in gs]:
        for c in cn:
            for m in ("loop", "ideal"):
                e = E.get((n, c, m))
                if not e:
                    continue
                d = E.get((n, c, "delay"), {}) if m == "loop" else {}
                if "hi" in e:
                    a, b, f1, f2 = _mv(e["hi"]), _mv(e["lo"]), _pct(e["below_floor"]), _pct(e["below_08"])
                else:
                    a, b, f1, f2 = _mv(e["x_hi"]), _mv(e["x_lo"]), "-", _pct(e["bad_levels"])
                L.append(f"| {n} | {c} | {m} | {a} | {b} | {f1} | {f2} | {_mv(e['offset'], fmt='.1f')} | "
                         f"{e['gain']['min']:.2f} | {_mv(d.get('delay'), 1e9, '.1f')} |")
    L += ["", "## Draws", "",
          f"{DRAW_DEVICES} identical nfet_01v8 (1 x 1 um, diode-connected at {DRAW_CURRENT * 1e9:g} nA) in one run of "
          "each corner's mismatch section, run twice with its seed.", "",
          "| corner | distinct V_GS | V_GS sigma mV | same draws when rerun |", "|---|---|---|---|"]
    for d in data["draw_check"]:
        L.append(f"| {d['corner']} | {d['distinct']} of {d['devices']} | {d['sigma'] * 1e3:.2f} | "
                 f"{'yes' if d['repeatable'] else 'NO'} |")
    L += ["", "## Sampling error and time", "",
          f"With n samples a mean carries a standard error of sigma / sqrt(n) and a sigma one of about "
          f"sigma / sqrt(2 (n - 1)); at n = {data['samples']} the mean - {SIGMAS} sigma figure is known to about "
          f"sqrt(1 + {SIGMAS}^2 / 2) sigma / sqrt(n) = {math.sqrt(1 + SIGMAS ** 2 / 2) / math.sqrt(data['samples']):.2f} sigma. "
          f"The landing check reruns a short form with other seeds and holds it to this report within "
          f"{AGREE} standard errors.", "",
          f"This run: {data['wall'] / 60:.1f} min on {data['workers']} worker(s) (one ngspice, one thread, per "
          f"worker), {data['cpu'] / 60:.1f} min of ngspice runs in all. {data['made_by']}", "",
          f"![mean - {SIGMAS} sigma over the floor](stscl_mismatch.png)", ""]
    return L


def plot(data: dict, names: list[str], corner_list: list[Corner], path: Path) -> Path:
    """(mean - 3 sigma) / floor of each gate at each corner, ideal, loop and chain, beside the limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    E = {(e["cell"], e["corner"], e["mode"]): e for e in data["entries"]}
    gs = [n for n in names if _kind(library.get(n)) == "gate"]
    fig, axes = plt.subplots(1, len(corner_list), figsize=(4 * len(corner_list), 4.5), sharey=True)
    axes = np.atleast_1d(axes)
    x = np.arange(len(gs))
    for ax, c in zip(axes, corner_list):
        for off, mode, col, label in ((-0.27, "ideal", "#9ecae1", "ideal bias"),
                                      (0.0, "loop", "#3182bd", "replica bias in the loop"),
                                      (0.27, "chain", "#08519c", f"chain of {SIM.mc_chain_stages}, least stage")):
            r = [E[(n, c.name, mode)]["three_sigma"] / E[(n, c.name, mode)]["floor"]
                 if E.get((n, c.name, mode), {}).get("three_sigma") is not None else 0 for n in gs]
            ax.bar(x + off, r, 0.27, color=col, label=label)
        ax.axhline(1.0, color="#d62728", lw=1.2, label="4 n U_T")
        ax.set_title(c.name, fontsize=9)
        ax.set_xticks(x, [n.split("__")[1] for n in gs], rotation=60, fontsize=8)
    axes[0].set_ylabel(f"(mean - {SIGMAS} sigma of the swing) / 4 n U_T")
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"STSCL swing under mismatch, {data['samples']} samples per bar", fontsize=10)
    fig.tight_layout()
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    tmp.replace(path)
    return path


def build(names: list[str], build_dir: Path, workers: int, progress=print) -> None:
    """The STSCL cells through the cell flow (as `make` runs it) when the build folder lacks the
    extraction of one of `names`; a cell that is then not clean is not measured: an error names it."""
    lack = [n for n in names if not (cell_dir(n, build_dir) / "ext_rc" / f"{n}.spice").exists()]
    if not lack:
        return
    progress(f"mismatch: {len(lack)} cell(s) not extracted in {build_dir} ({', '.join(lack[:3])}"
             f"{' ...' if len(lack) > 3 else ''}): the STSCL cells through the cell flow first")
    stscl = [n for n, c in library.CELLS.items() if c.style == "stscl"]
    with ProcessPoolExecutor(max_workers=workers) as ex:
        recs, _ = check_all(stscl, build_dir, ex, workers, progress=progress)
    bad = sorted(r["name"] for r in recs if r["name"] in names and not r["clean"])
    if bad:
        raise ToolError(f"mismatch: not clean, so not measured: {', '.join(bad)}")


def run(out: Path = Path("reports"), build_dir: Path = BUILD, progress=print) -> Path:
    """`make mismatch`: every STSCL logic cell and both converters at every STSCL corner, SAMPLES
    samples of each mode, over the cores this process may use; the report, its twin and the plot
    are written only when every run has finished."""
    names, cl = cells(), corners("stscl")
    workers = len(os.sched_getaffinity(0))
    build(names, Path(build_dir), workers, progress)
    data = measure_all(names, cl, SAMPLES, SEED, Path(build_dir) / "mismatch", Path(build_dir), workers,
                       progress=progress)
    data["made_by"] = made_by("make mismatch")
    out.mkdir(parents=True, exist_ok=True)
    p = out / "stscl_mismatch.md"
    text = "\n".join(lines(data, names, cl))
    plot(data, names, cl, out / "stscl_mismatch.png")
    twin(p, spec_hash(), data)
    tmp = p.with_suffix(".md.tmp")
    tmp.write_text(text)
    tmp.replace(p)
    return p
