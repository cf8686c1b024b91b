"""Hand-written CDL: M lines (D G S B model W= L= [m=]), SI units, one .SUBCKT per cell.

Bad input stops with a message naming the file and the line, before anything is written:
an unknown model, a missing .ENDS, a pin that no device touches, a W or L off the kit's grid.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class CdlError(SystemExit):
    def __init__(self, path, line, msg):
        super().__init__(f"{path}:{line}: {msg}")
        self.path, self.line, self.msg = path, line, msg


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float      # um
    l: float      # um
    m: int = 1
    line: int = 0
    nf: int = 1      # fingers asked for (nf= or ng=); the layout may use more (folding)

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)
    path: str = ""

    def nets(self):
        s = set()
        for m in self.devices:
            s.update((m.d, m.g, m.s, m.b))
        return s

    def device(self, name):
        return next(m for m in self.devices if m.name == name)


def si_value(text):
    """'0.50u' -> 0.5e-6 (metres); plain numbers are metres."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def _lines(path):
    """Logical lines with their first physical line number ('+' continues a line)."""
    out = []
    for i, raw in enumerate(Path(path).read_text().splitlines(), 1):
        t = raw.strip()
        if t.startswith("+") and out:
            out[-1][1] += " " + t[1:]
        elif t.startswith("*.PININFO") or t.startswith("*.pininfo"):
            out.append([i, t])
        elif not t or t.startswith("*"):
            continue
        else:
            out.append([i, t])
    return out


def parse(path, grid_um=0.005):
    """All subcircuits of a CDL file, checked.  grid_um: the kit's manufacturing grid."""
    path = str(path)
    cells, cur = {}, None
    for ln, t in _lines(path):
        tok = t.split()
        head = tok[0].lower()
        if head.startswith("*.pininfo"):
            if cur is not None:
                for p in tok[1:]:
                    n, _, d = p.partition(":")
                    cur.pininfo[n] = d
            continue
        if head == ".subckt":
            if cur is not None:
                raise CdlError(path, ln, f".SUBCKT {tok[1]} inside {cur.name}: missing .ENDS")
            cur = Subckt(tok[1], tok[2:], path=path)
            cur.line = ln
            continue
        if head == ".ends":
            if cur is None:
                raise CdlError(path, ln, ".ENDS without .SUBCKT")
            _check(cur, path, ln)
            cells[cur.name] = cur
            cur = None
            continue
        if head.startswith("m"):
            if cur is None:
                raise CdlError(path, ln, f"device {tok[0]} outside a .SUBCKT")
            if len(tok) < 6:
                raise CdlError(path, ln, f"device {tok[0]}: expected D G S B model")
            model = tok[5]
            if model not in MODELS:
                raise CdlError(path, ln, f"unknown model '{model}' (known: {', '.join(MODELS)})")
            params = {}
            for p in tok[6:]:
                k, _, v = p.partition("=")
                params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise CdlError(path, ln, f"device {tok[0]}: no {k.upper()}=")
            try:
                w = si_value(params["w"]) * 1e6
                l = si_value(params["l"]) * 1e6
                mult = int(float(params.get("m", "1")))
                nf = int(float(params.get("nf", params.get("ng", "1"))))
            except ValueError as e:
                raise CdlError(path, ln, f"device {tok[0]}: bad value {e}")
            if mult < 1 or nf < 1:
                raise CdlError(path, ln, f"device {tok[0]}: m and nf must be at least 1")
            for k, v in (("W", w), ("L", l)):
                if abs(v / grid_um - round(v / grid_um)) > 1e-6:
                    raise CdlError(path, ln, f"device {tok[0]}: {k}={v:g}u is off the {grid_um:g} um grid")
            cur.devices.append(Mos(tok[0], tok[1], tok[2], tok[3], tok[4], model,
                                   round(w, 4), round(l, 4), mult, ln, nf))
            continue
        raise CdlError(path, ln, f"unsupported line '{tok[0]}'")
    if cur is not None:
        raise CdlError(path, cur.line, f".SUBCKT {cur.name} has no .ENDS")
    return cells


def _check(c, path, ln):
    if not c.devices:
        raise CdlError(path, c.line, f".SUBCKT {c.name} has no devices")
    used = c.nets()
    for p in c.pins:
        if p not in used:
            raise CdlError(path, c.line, f".SUBCKT {c.name}: pin {p} is not connected to any device")


def load(cell, path=None):
    from . import CELLS
    from .tech import tech
    path = path or CELLS / f"{cell}.cdl"
    cells = parse(path, grid_um=tech().rules["grid"].um)
    if cell not in cells:
        raise CdlError(str(path), 1, f"no .SUBCKT {cell}")
    return cells[cell]


def to_spice(c):
    """The subcircuit as an ngspice netlist (X-prefixed kit wrappers, um units)."""
    lines = [f".subckt {c.name} {' '.join(c.pins)}"]
    for m in c.devices:
        lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={m.w}u l={m.l}u ng=1 m={m.m}")
    lines.append(f".ends {c.name}")
    return "\n".join(lines) + "\n"
