"""Declarative cell specs: function, topology (devices), sizes, style. Validated on construction."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .tech import GRID, rule

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
}
NAME_RE = re.compile(r"^acscl_(cmos|scl)__([a-z0-9]+)_(\d+)$")
MODELS_DIR = Path(__file__).parent / "cells" / "models"

POWER = {
    "cmos": ("VPWR", "VGND", "VPB", "VNB"),
    "stscl": ("VPWR", "VGND", "VNB", "VBN", "VBP"),
}


class SpecError(ValueError):
    """A spec that cannot be built; the message names cell, field and rule."""

    def __init__(self, cell: str, fld: str, why: str):
        super().__init__(f"{cell}: field '{fld}': {why}")
        self.cell, self.field = cell, fld


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    @property
    def is_n(self) -> bool:
        return self.model.startswith("nfet")


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str                      # logic | tap | fill | tie
    inputs: tuple = ()
    outputs: tuple = ()
    devices: tuple = ()
    width_sites: int | None = None  # fixed width (fill, tap); logic cells take what their layout needs
    single: tuple = ()              # STSCL cell pins at full CMOS swing, single-ended (converters)
    notes: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def style(self) -> str:
        return "cmos" if self.name.startswith("acscl_cmos__") else "stscl"

    @property
    def function(self) -> str:
        return NAME_RE.match(self.name).group(2)

    @property
    def drive(self) -> int:
        return int(NAME_RE.match(self.name).group(3))

    @property
    def power(self) -> tuple:
        """Supply and bias pins. A tap is what joins the wells to the rails, so it has no
        separate VPB/VNB: they are VPWR/VGND in it."""
        if self.kind == "tap":
            return tuple(p for p in POWER[self.style] if p not in ("VPB", "VNB"))
        if self.kind == "spacer":  # rails only: it parts an STSCL row region from a CMOS one
            return ("VPWR", "VGND")
        return POWER[self.style]

    @property
    def ports(self) -> tuple:
        return tuple(self.inputs) + tuple(self.outputs) + self.power

    @property
    def model_file(self) -> Path:
        return MODELS_DIR / f"{self.name}.v"

    @property
    def has_logic(self) -> bool:
        return self.kind == "logic"

    def validate(self) -> "CellSpec":
        n = self.name
        if not NAME_RE.match(n):
            raise SpecError(n, "name", "must be acscl_cmos__<function>_<drive> or acscl_scl__<function>_<drive>")
        if self.kind not in ("logic", "tap", "fill", "tie", "decap", "spacer", "bias"):
            raise SpecError(n, "kind", f"unknown kind {self.kind!r}")
        if self.style == "stscl":
            for group, fld in ((self.inputs, "inputs"), (self.outputs, "outputs")):
                group = [p for p in group if p not in self.single]
                plain = [p for p in group if not p.endswith("_N")]
                for p in plain:
                    if f"{p}_N" not in group:
                        raise SpecError(n, fld, f"differential pin {p} has no {p}_N")
                if len(plain) * 2 != len(group):
                    raise SpecError(n, fld, "every STSCL signal is a pair <name>, <name>_N")
        nets = set(self.ports)
        for d in self.devices:
            if d.model not in MODELS:
                raise SpecError(n, f"devices.{d.name}.model", f"unknown device {d.model!r} (known: {', '.join(MODELS)})")
            if d.l < rule("poly.1a") - 1e-9:
                raise SpecError(n, f"devices.{d.name}.l", f"L {d.l} below poly.1a {rule('poly.1a')}")
            for fld, v in (("w", d.w), ("l", d.l)):
                if abs(v / GRID - round(v / GRID)) > 1e-6:
                    raise SpecError(n, f"devices.{d.name}.{fld}", f"{v} is off the {GRID} um manufacturing grid")
            if d.w < rule("difftap.2") - 1e-9:
                raise SpecError(n, f"devices.{d.name}.w", f"W {d.w} below difftap.2 {rule('difftap.2')}")
            if d.d == d.s and self.kind != "decap":
                raise SpecError(n, f"devices.{d.name}", f"drain and source both on {d.d!r}: the device does "
                                "nothing (only a decap's gate capacitors are drawn so)")
            nets.update((d.d, d.g, d.s, d.b))
        used = {t for d in self.devices for t in (d.d, d.g, d.s, d.b)}
        for p in tuple(self.inputs) + tuple(self.outputs):
            if p not in used:
                raise SpecError(n, "inputs" if p in self.inputs else "outputs", f"pin {p} touches no device")
        if self.kind in ("logic", "tie") and not self.model_file.exists():
            raise SpecError(n, "model", f"missing Verilog model {self.model_file.name} (the golden for simulation)")
        if self.kind in ("fill", "spacer") and not self.width_sites:
            raise SpecError(n, "width_sites", "a fill cell states its width")
        return self


def nfet(name, d, g, s, w, l=0.15, b="VNB") -> Device:
    return Device(name, "nfet_01v8", d, g, s, b, w, l)


def pfet(name, d, g, s, w, l=0.15, b="VPB", model="pfet_01v8_hvt") -> Device:
    return Device(name, model, d, g, s, b, w, l)

