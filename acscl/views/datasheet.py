"""Datasheet per cell (markdown): function, pins, size, transistors, and the Liberty's delay, energy
and leakage at every corner there is a .lib for; STSCL cells add swing and I_SS. Numbers come
from the layout (LEF), the spec, the Liberty files and reports/stscl_cells.md; none is made here.
Plots (delay against load) go to the build folder only."""
from __future__ import annotations

from pathlib import Path

from ..spec import CellSpec
from ..tech import SIM, STSCL_VDD, TEMPLATE as T
from ..corners import CORNERS, STSCL_VSW, corners
from . import lef as lefview
from . import libread
from .verilog import UNIT_CELL


def function_text(spec: CellSpec) -> str:
    if not spec.model_file.exists():
        return {"tap": "well tap (no logic)", "fill": "filler (no logic)", "decap": "bias decoupling (no logic)",
                "spacer": "spacer between an STSCL and a CMOS region (no logic)"}.get(spec.kind, spec.kind)
    lines = [l.strip().rstrip(";") for l in spec.model_file.read_text().splitlines()
             if l.strip().startswith(("assign", "wire f"))]
    return "; ".join(lines)


def _stscl_measured(reports: Path, cell: str, cols: tuple[str, ...]) -> list[dict]:
    """The cell's rows of the table of reports/stscl_cells.md whose header holds every one of cols
    (the gates' table or the flow's simulation table)."""
    p = reports / "stscl_cells.md"
    if not p.exists():
        return []
    rows, head = [], None
    for line in p.read_text().splitlines():
        if not line.startswith("|"):
            continue
        cols_ = [c.strip() for c in line.strip("|").split("|")]
        if cols_[0] == "cell":
            head = cols_ if all(c in cols_ for c in cols) else None
        elif head and cols_[0] == cell:
            rows.append(dict(zip(head, cols_)))
    return rows


def _eng(v: float, unit: str) -> str:
    for f, p in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")):
        if abs(v) < f * 1000 or p == "":
            return f"{v / f:.3g} {p}{unit}"
    return f"{v:.3g} {unit}"


def _svg(path: Path, title: str, series: list[tuple[str, list[float], list[float]]]) -> None:
    """A small line plot, x = load (fF), y = delay (ns)."""
    W, H, m, legend = 560, 300, 50, 90
    xs = [x for _, a, _ in series for x in a]
    ys = [y for _, _, b in series for y in b]
    if not xs:
        return
    x0, x1, y0, y1 = min(xs), max(xs) or 1, 0.0, max(ys) or 1
    sx = lambda x: m + (x - x0) / ((x1 - x0) or 1) * (W - 2 * m - legend)
    sy = lambda y: H - m - (y - y0) / ((y1 - y0) or 1) * (H - 2 * m)
    colors = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#7f7f7f"]
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-size="11">',
           f'<text x="{W / 2}" y="16" text-anchor="middle">{title}</text>',
           f'<line x1="{m}" y1="{H - m}" x2="{W - m - legend}" y2="{H - m}" stroke="black"/>',
           f'<line x1="{m}" y1="{m}" x2="{m}" y2="{H - m}" stroke="black"/>',
           f'<text x="{W / 2}" y="{H - 12}" text-anchor="middle">load (fF), {x0:.3g} to {x1:.3g}</text>',
           f'<text x="12" y="{H / 2}" transform="rotate(-90 12 {H / 2})" text-anchor="middle">delay (ns), 0 to {y1:.3g}</text>']
    for i, (name, a, b) in enumerate(series):
        c = colors[i % len(colors)]
        pts = " ".join(f"{sx(x):.1f},{sy(y):.1f}" for x, y in zip(a, b))
        out.append(f'<polyline fill="none" stroke="{c}" points="{pts}"/>')
        out.append(f'<text x="{W - m - legend + 8}" y="{m + 14 * i}" fill="{c}">{name}</text>')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out + ["</svg>"]) + "\n")


def _liberty_section(spec: CellSpec, lib_dir: Path, plots: Path | None) -> list[str]:
    out = []
    for c in corners(spec.style):
        paths = libread.for_corner(lib_dir, c.name, spec.name)
        if not paths:
            out.append(f"- {c.name}: no Liberty file holds this cell yet")
            continue
        lib = libread.load(paths[0])
        cell = lib.cells.get(spec.name)
        if cell is None:
            out.append(f"- {c.name}: {paths[0].name} has no cell {spec.name}")
            continue
        pt = libread.fo4_point(lib, UNIT_CELL[spec.style], SIM.fanout)
        out += ["", f"### {c.name} ({paths[0].name})", ""]
        if cell.pin_cap:
            out.append("Input capacitance: " + ", ".join(f"{p} {_eng(v, 'F')}" for p, v in cell.pin_cap.items()))
            out.append("")
        if cell.arcs and pt:
            slew, load = pt
            out += [f"At FO{SIM.fanout} of {UNIT_CELL[spec.style]} (input slew {_eng(slew, 's')}, load {_eng(load, 'F')}; "
                    "each arc's slowest sensitizing state, the Liberty's unconditional group):", "",
                    "| arc | sense | rise delay | fall delay | rise transition | fall transition |", "|---|---|---|---|---|---|"]
            series = []
            for a in cell.arcs:
                vals = [_eng(a.tables[k].at(slew, load), "s") if k in a.tables else "-"
                        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                out.append(f"| {a.related} -> {a.pin} | {a.sense} | " + " | ".join(vals) + " |")
                for k in ("cell_rise", "cell_fall"):
                    if k in a.tables:
                        t = a.tables[k]
                        series.append((f"{a.related}->{a.pin} {k[5:]}", list(t.load * 1e15),
                                       [t.at(slew, x) * 1e9 for x in t.load]))
            if plots is not None and series:
                _svg(plots / f"{spec.name}__{c.name}_delay.svg", f"{spec.name} {c.name}, slew {_eng(slew, 's')}", series)
            if cell.energy:
                out += ["", "| internal energy | related | rise | fall |", "|---|---|---|---|"]
                for pin, rel, tabs in cell.energy:
                    e = [_eng(tabs[k].at(slew, load), "J") if k in tabs else "-" for k in ("rise_power", "fall_power")]
                    out.append(f"| {pin} | {rel or '-'} | {e[0]} | {e[1]} |")
        if cell.leakage is not None or cell.leakage_states:
            out += ["", f"Leakage (static power): {_eng(cell.leakage, 'W') if cell.leakage is not None else '-'}"]
            if cell.leakage_states:
                out += ["", "| state | power |", "|---|---|"] + [f"| {w or '(default)'} | {_eng(v, 'W')} |"
                                                                 for w, v in cell.leakage_states]
    return out


def sheet(spec: CellSpec, lef_text: str | None, lib_dir: Path, reports: Path, clean: bool,
          plots: Path | None = None) -> str:
    m = lefview.parse(lef_text).get(spec.name) if lef_text else None
    L = [f"# {spec.name}", "",
         f"Style: {'static CMOS' if spec.style == 'cmos' else 'STSCL (subthreshold source-coupled logic)'}; "
         f"kind: {spec.kind}; verified clean by the flow: {'yes' if clean else 'no (not in the library views)'}.", "",
         f"Function: `{function_text(spec)}`", ""]
    if spec.notes:
        L += [f"Notes: {spec.notes}", ""]
    if m:
        w, h = m.size
        L += ["## Size", "", f"{w:.3f} x {h:.3f} um = {w * h:.3f} um^2, {round(w / T.site)} sites of {T.site} um "
              f"on SITE {T.site_name}.", ""]
    L += ["## Pins", "", "| pin | direction | use | layer | antenna (um^2) |", "|---|---|---|---|---|"]
    if m:
        for p in m.pins.values():
            ant = ", ".join(f"{k[7:].lower()} {v:.4f}" for k, v in p.antenna.items()) or "-"
            L.append(f"| {p.name} | {p.direction} | {p.use} | {', '.join(p.layers)} | {ant} |")
    else:
        for p in spec.ports:
            L.append(f"| {p} | {'INPUT' if p in spec.inputs else 'OUTPUT' if p in spec.outputs else 'INOUT'} | - | - | - |")
    L += ["", "## Transistors", ""]
    if spec.devices:
        L += ["| name | model | drain | gate | source | bulk | W (um) | L (um) |", "|---|---|---|---|---|---|---|---|"]
        L += [f"| {d.name} | sky130_fd_pr__{d.model} | {d.d} | {d.g} | {d.s} | {d.b} | {d.w:g} | {d.l:g} |"
              for d in spec.devices]
    else:
        L.append("None.")
    if spec.style == "stscl" and spec.kind == "logic":
        L += ["", "## STSCL operating points", "",
              f"Supply {STSCL_VDD} V, target differential swing V_SW = {STSCL_VSW} V, tail current I_SS set by VBN:"
              " " + ", ".join(sorted({f"{c.iss * 1e9:g} nA" for c in corners('stscl')})) + "; static power VDD x I_SS.", ""]
        gate = ("corner", "swing mV", "step delay ns", "driven delay ns", "tau ns", "power nW")
        flow = ("corner", "pass", "worst margin")
        rows, sims = _stscl_measured(reports, spec.name, gate), _stscl_measured(reports, spec.name, flow)
        if rows:
            L += ["Measured on the extracted netlist (reports/stscl_cells.md):", "",
                  "Step delay: from an input ramp; driven delay: the input from a library buffer driving FO4; every load "
                  "and the driver the library buffer's extracted netlist.", "",
                  "| corner | I_SS | swing mV | step delay ns | driven delay ns | tau ns | power nW |",
                  "|---|---|---|---|---|---|---|"]
            for r in rows:
                L.append(f"| {r['corner']} | {_eng(CORNERS[r['corner']].iss, 'A')} | {r['swing mV']} | "
                         f"{r['step delay ns']} | {r['driven delay ns']} | {r['tau ns']} | {r['power nW']} |")
        elif sims:   # a converter: the flow's extracted simulation at each corner
            L += ["Extracted simulation in the cell flow (reports/stscl_cells.md: CMOS-side pins past 10% / 90% of "
                  "VDD, STSCL-side outputs past 0.8 V_SW):", "", "| corner | pass | worst margin |", "|---|---|---|"]
            L += [f"| {r['corner']} | {r['pass']} | {r['worst margin']} |" for r in sims]
        else:
            raise ValueError(f"{spec.name}: no row of reports/stscl_cells.md (run `make stscl-report`)")
    if spec.has_logic:
        L += ["", "## Timing, energy, leakage (Liberty)"] + _liberty_section(spec, lib_dir, plots)
    L += ["", "Views: lib/lef/acscl.lef, lib/verilog/, lib/spice/; regenerated by `make views`."
          + (" Delay plots are written to the build folder (datasheets/), not committed." if spec.has_logic else "")]
    return "\n".join(L) + "\n"


def index(rows: list[tuple[str, str, bool]]) -> str:
    L = ["# acscl datasheets", "", "| cell | function | in the library views |", "|---|---|---|"]
    L += [f"| [{n}]({n}.md) | `{f}` | {'yes' if c else 'no'} |" for n, f, c in rows]
    return "\n".join(L) + "\n"

