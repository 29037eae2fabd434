"""Device facts the STSCL cells rest on, measured with the kit's models (reports/stscl_devices.md):
the subthreshold slope factor n of nfet_01v8 at the pair and tail L, U_T and the swing floor
4 n U_T at each corner, and the VBP at which a load (drain tied to bulk) drops V_SW at I_SS. Its twin
reports/stscl_devices.json holds every number with the spec hash it was made from."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..cells import stscl
from ..flow_bench import made_by
from ..report import spec_hash as _hash, twin
from ..tech import SIM, STSCL_VDD
from ..corners import STSCL_VSW, Corner, corners
from ..size.table import unit
from ..verify.sim import _header, ngspice

K_Q = 8.617333e-5  # Boltzmann constant over electron charge, V/K
ISS_SWEEP = [1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9]
VDS_FIT = 0.15
FIT_RANGE = (1e-12, 10e-9)


def ut(temp_c: float) -> float:
    return K_Q * (temp_c + 273.15)


def _sweep(deck: str, cwd: Path, log: Path, name: str, cols: int) -> np.ndarray:
    ngspice(deck, cwd, log, name)
    data = np.loadtxt(Path(cwd).resolve() / f"{name}.dat")
    return data.reshape(-1, data.shape[-1])[:, :2 * cols]


def _dev(name, d, g, s, b, model, w, l):
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} ad={w * 0.29:.4g} as={w * 0.29:.4g} "
            f"pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}\n")


def slope_factor(corner: Corner, w: float, l: float, cwd: Path, log: Path) -> dict:
    deck = _header(corner, []) + f"VD D 0 DC {VDS_FIT}\nVG G 0 DC 0\n" + _dev("M", "D", "G", "0", "0", "nfet_01v8", w, l)
    deck += ".control\ndc VG 0 0.7 0.002\nwrdata fit.dat -i(VD)\n.endc\n.end\n"
    data = _sweep(deck.replace("fit.dat", f"fit_{l}.dat"), cwd, log, f"fit_{l}", 1)
    vg, idd = data[:, 0], data[:, 1]
    sel = (idd > FIT_RANGE[0]) & (idd < FIT_RANGE[1])
    if sel.sum() < 5:
        raise ValueError(f"nfet_01v8 {w}/{l} at {corner.name}: too few points between 1 pA and 10 nA")
    slope = np.polyfit(vg[sel], np.log(idd[sel]), 1)[0]
    n = 1 / (slope * ut(corner.temp))
    return {"n": n, "vg_range": (float(vg[sel].min()), float(vg[sel].max()))}


def load_vbp(corner: Corner, model: str, w: float, l: float, cwd: Path, log: Path) -> dict[float, float | None]:
    """VBP at which the load carries I_SS with V_SW across it (drain = bulk = VDD - V_SW)."""
    vdd = STSCL_VDD
    deck = _header(corner, []) + f"VDD VPWR 0 DC {vdd}\nVD D 0 DC {vdd - STSCL_VSW}\nVG G 0 DC 0\n"
    deck += _dev("L", "D", "G", "VPWR", "D", model, w, l)
    deck += f".control\ndc VG -0.4 {vdd} 0.002\nwrdata ld.dat i(VD)\n.endc\n.end\n"
    data = _sweep(deck, cwd, log, "ld", 1)
    vg, i = data[:, 0], np.abs(data[:, 1])
    out = {}
    for iss in ISS_SWEEP:
        # the load's current falls as VBP rises: the VBP where it crosses I_SS
        above = np.where(i >= iss)[0]
        if len(above) == 0 or above[-1] + 1 >= len(vg):
            out[iss] = None
            continue
        k = above[-1]
        f = (math.log(i[k]) - math.log(iss)) / (math.log(i[k]) - math.log(i[k + 1]))
        out[iss] = float(vg[k] + f * (vg[k + 1] - vg[k]))
    return out


def spec_hash() -> str:
    return _hash(stscl.unit_pair(), unit(), corners("stscl"), STSCL_VDD, STSCL_VSW, ISS_SWEEP, VDS_FIT,
                 FIT_RANGE, modules=("char/devices.py",))


def run_all(out: Path, build_dir: Path, progress=print, command: str = "make devices") -> Path:
    wd = Path(build_dir) / "devices"
    log = wd / "tools.log"
    pw, pl = stscl.unit_pair()
    tw, tl = unit()["tail"]
    _, lw, ll = unit()["load"]
    temps = {c.process: c for c in corners("stscl")}
    L = ["# STSCL device facts (sky130_fd_pr models, ngspice)", "",
         f"STSCL supply {STSCL_VDD} V, target swing V_SW = {STSCL_VSW} V.", "",
         "## Subthreshold slope factor of nfet_01v8", "",
         f"ln(Id) against V_GS fitted where 1 pA < Id < 10 nA, V_DS = {VDS_FIT} V; n = 1 / (slope U_T).", "",
         "| corner | device W/L | n | U_T mV | 4 n U_T mV | V_SW margin mV |", "|---|---|---|---|---|---|"]
    floors, entries = [], []
    for proc, c in sorted(temps.items()):
        for w, l, what in ((pw, pl, "pair"), (tw, tl, "tail")):
            r = slope_factor(c, w, l, wd / f"{proc}_{l}", log)
            progress(f"devices: slope factor {what} {w}/{l} {proc} {c.temp:.0f} C: n = {r['n']:.3f}")
            floor = SIM.stscl_floor_nut * r["n"] * ut(c.temp)
            floors.append(floor)
            entries.append({"what": f"slope {what} {w}/{l} {proc}", "process": proc, "temp": c.temp, "device": what,
                            "w": w, "l": l, "n": r["n"], "ut": ut(c.temp), "floor": floor,
                            "ok": bool(STSCL_VSW > floor)})
            L.append(f"| {proc} {c.temp:.0f} C | {what} {w}/{l} | {r['n']:.3f} | {ut(c.temp) * 1e3:.2f} | "
                     f"{floor * 1e3:.1f} | {(STSCL_VSW - floor) * 1e3:+.1f} |")
    L += ["", f"V_SW = {STSCL_VSW * 1e3:.0f} mV is above the highest floor ({max(floors) * 1e3:.1f} mV) by "
              f"{(STSCL_VSW - max(floors)) * 1e3:.1f} mV.", "",
          "## Load bias: VBP that makes a load drop V_SW at I_SS", "",
          f"Load W/L {lw}/{ll}, drain tied to bulk, drain held at VDD - V_SW = {STSCL_VDD - STSCL_VSW:.2f} V, "
          "as the replica sets it. '-' means out of the sweep (-0.4 V .. VDD).", "",
          "| corner | device | " + " | ".join(f"{i * 1e9:g} nA" for i in ISS_SWEEP) + " |",
          "|---|---|" + "---|" * len(ISS_SWEEP)]
    for proc, c in sorted(temps.items()):
        for model in ("pfet_01v8", "pfet_01v8_hvt"):
            r = load_vbp(c, model, lw, ll, wd / f"{proc}_{model}", log)
            progress(f"devices: load bias {model} {proc} {c.temp:.0f} C")
            entries.append({"what": f"vbp {model} {proc}", "process": proc, "temp": c.temp, "model": model,
                            "vbp": {f"{i:g}": r[i] for i in ISS_SWEEP}})
            L.append(f"| {proc} {c.temp:.0f} C | {model} | " +
                     " | ".join("-" if r[i] is None else f"{r[i]:.3f}" for i in ISS_SWEEP) + " |")
    L += ["", "The load is not a resistor: its current falls exponentially with VBP, so the replica, "
              "not a fixed VBP, sets the swing at each I_SS.", "", made_by(command), ""]
    out.mkdir(parents=True, exist_ok=True)
    p = out / "stscl_devices.md"
    twin(p, spec_hash(), {"entries": entries})
    p.write_text("\n".join(L))
    return p



