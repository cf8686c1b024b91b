"""Two-row placer: PMOS over NMOS, gate columns left to right, one half mirrored about the axis.

Input: the parsed CDL (cellsynth.cdl.Subckt) and the cell's placement data (cells/<cell>.yaml).
Output: a Placement: diffusion columns and gate columns with their x positions and nets, the
device rows' y extents, and the cell width.  All distances come from the rule table."""
from dataclasses import dataclass, field

import yaml

from . import CELLS
from .tech import nm, tech


@dataclass
class DiffCol:
    nets: dict            # row ('p'/'n') -> net, or None when the row has no diffusion here
    x_c: int = 0          # contact centre
    heights: dict = field(default_factory=dict)   # row -> (left device width, right device width)
    edge: dict = field(default_factory=dict)      # row -> 'L' island start, 'R' island end, 'S' shared
    pin: bool = False


@dataclass
class GateCol:
    devs: dict            # row -> Mos or None
    x0: int = 0
    l: int = 0

    def net(self, row):
        d = self.devs.get(row)
        return d.g if d else None


@dataclass
class Placement:
    cell: str
    cols: list            # left half: DiffCol / GateCol alternating, left to right
    width: int
    rows: dict            # row -> (y_lo, y_hi) of the rail-side aligned active band (max width)
    rail_edge: dict       # row -> y of the active edge on the rail side
    netmap: dict          # net of the left half -> net of the mirrored half
    devmap: dict
    subckt: object = None

    @property
    def axis2(self):
        """Twice the mirror axis x (the axis is the cell's centre line)."""
        return self.width

    def active_y(self, row, w):
        """y-range of a device of width w in a row, aligned to the rail side."""
        e = self.rail_edge[row]
        return (e, e + w) if row == "n" else (e - w, e)


def load_cell_data(cell):
    return yaml.safe_load((CELLS / f"{cell}.yaml").read_text())


def _terms(d):
    return [d.d, d.s]


def _orient(devs):
    """Left/right diffusion nets of each device in a row so that neighbours share a net."""
    out = []
    for i, d in enumerate(devs):
        if d is None:
            out.append((None, None))
            continue
        a, b = _terms(d)
        prev = out[-1][1] if out else None
        nxt = devs[i + 1] if i + 1 < len(devs) else None
        if prev is not None and prev in (a, b):
            left = prev
        elif nxt is not None and (a in _terms(nxt)) and (b not in _terms(nxt)):
            left = b
        elif nxt is not None and (b in _terms(nxt)):
            left = a
        else:
            left = a
        right = b if left == a else a
        out.append((left, right))
    return out


def row_bands():
    """The rail-side edges of the NMOS and PMOS actives, from the rules and row conventions."""
    t = tech()
    rail_half = t.r("rail", "width") // 2
    h = t.r("height")
    ptap = t.r("tap", "ptap_activ")
    ntap = t.r("tap", "ntap_activ")
    n_bot = max(ptap[1] + t("Act.b"),
                ptap[1] + t("Gat.d") + t("Gat.c"),
                t.r("psd", "ptap_y")[1] + t("pSD.d"),
                t.r("psd", "ptap_y")[1] + t("pSD.j"),
                rail_half + t("M1.b") + t("M1.c1") - t("Cnt.c"))
    p_top = min(ntap[0] - t("Act.b"),
                ntap[0] - t("Gat.d") - t("Gat.c"),
                h - rail_half - t("M1.b") - t("M1.c1") + t("Cnt.c"),
                t.r("psd", "pmos_y")[1] - t("pSD.c"),
                t.r("psd", "pmos_y")[1] - t("pSD.i"),
                t.r("nwell", "y")[1] - t("NW.c"))
    return t.snap_up(n_bot), t.snap_down(p_top)


def place(subckt, data=None):
    t = tech()
    data = data or load_cell_data(subckt.name)
    devmap = dict(data["mirror"])
    devmap.update({v: k for k, v in list(devmap.items())})
    half = [{r: (subckt.device(c[r]) if c.get(r) else None) for r in ("p", "n")}
            for c in data["columns"]]
    for col in half:
        for r, d in col.items():
            if d is not None and d.kind != r:
                raise SystemExit(f"{subckt.path}:{d.line}: {d.name} placed in the {r.upper()} row")
    orient = {r: _orient([c[r] for c in half]) for r in ("p", "n")}
    pins = set(subckt.pins) - {"VDD", "VSS"}

    # nets of the mirrored half, from the device map
    netmap = {}
    for a, b in devmap.items():
        da, db = subckt.device(a), subckt.device(b)
        for x, y in ((da.d, db.d), (da.g, db.g), (da.s, db.s)):
            netmap[x] = y

    # columns: diffusions between gates; a break when either row cannot share
    cols = []
    n = len(half)
    for i in range(n + 1):
        left = {r: (orient[r][i - 1][1] if i > 0 else None) for r in ("p", "n")}
        right = {r: (orient[r][i][0] if i < n else None) for r in ("p", "n")}
        shared = all(left[r] is None or right[r] is None or left[r] == right[r] for r in ("p", "n")) \
            and 0 < i < n
        wl = {r: (half[i - 1][r].w if i > 0 and half[i - 1][r] else 0) for r in ("p", "n")}
        wr = {r: (half[i][r].w if i < n and half[i][r] else 0) for r in ("p", "n")}
        if shared:
            cols.append(DiffCol({r: left[r] or right[r] for r in ("p", "n")},
                                heights={r: (wl[r], wr[r]) for r in ("p", "n")},
                                edge={r: "S" for r in ("p", "n")}))
        else:
            if i > 0:
                cols.append(DiffCol(dict(left), heights={r: (wl[r], 0) for r in ("p", "n")},
                                    edge={r: "R" for r in ("p", "n")}))
            if i < n:
                cols.append(DiffCol(dict(right), heights={r: (0, wr[r]) for r in ("p", "n")},
                                    edge={r: "L" for r in ("p", "n")}))
        if i < n:
            cols.append(GateCol(half[i]))
    for c in cols:
        if isinstance(c, DiffCol):
            c.pin = any(v in pins for v in c.nets.values())

    # x positions
    a, f, ce = t("Cnt.a"), t("Cnt.f"), t("Cnt.c")
    margin = t.snap_up(max(t("Act.b"), t("Gat.b"), t("M1.b")) // 2)
    grid = t.r("pins", "x_grid")
    x = margin          # left edge of the next thing
    aligned = False
    prev = None
    for c in cols:
        if isinstance(c, DiffCol):
            if isinstance(prev, DiffCol):      # island break: Activ space, and room for M1
                x = prev.x_c + a // 2 + ce + t("Act.b")
                x = max(x, prev.x_c + a // 2 + t("M1.b") - ce)
            xc = x + (f if isinstance(prev, GateCol) else ce) + a // 2
            if c.pin and not aligned:         # first pin column onto the Metal1 x-grid
                xc = -(-xc // grid) * grid
                aligned = True
            c.x_c = xc
            x = xc + a // 2 + f
        else:
            lens = {d.l for d in c.devs.values() if d is not None}
            if len(lens) != 1:
                raise SystemExit(f"{subckt.path}: gate column mixes channel lengths {lens}")
            c.l = nm(lens.pop())
            c.x0 = x
            x = c.x0 + c.l
        prev = c
    last = cols[-1]
    # the axis: the mirrored half's last diffusion faces this one; an axis net (one that the
    # mirror maps to itself, e.g. CK) gets a contact on the axis between the two
    axis_nets = [k for k, v in netmap.items() if k == v and k in pins]
    if axis_nets:
        half_w = last.x_c + a // 2 + t("M1.b") + a // 2
    else:
        half_w = last.x_c + a // 2 + ce + t("Act.b") // 2
    site2 = 2 * t.r("site_width")
    width = -(-(2 * half_w) // site2) * site2
    n_bot, p_top = row_bands()
    wmax = {r: max(nm(d.w) for col in half for d in [col[r]] if d) for r in ("p", "n")}
    rows = {"n": (n_bot, n_bot + wmax["n"]), "p": (p_top - wmax["p"], p_top)}
    _check_rows(rows)
    return Placement(subckt.name, cols, width, rows, {"n": n_bot, "p": p_top},
                     netmap, devmap, subckt)


def _check_rows(rows):
    """The device bands must sit inside the conventions' wells and implants."""
    t = tech()
    nw = t.r("nwell", "y")
    psd = t.r("psd", "pmos_y")
    if rows["n"][1] > nw[0] - t("NW.d"):
        raise SystemExit(f"NMOS band reaches y={rows['n'][1]}: NW.d to the NWell edge {nw[0]}")
    if rows["n"][1] > psd[0] - t("pSD.j"):
        raise SystemExit(f"NMOS gates reach y={rows['n'][1]}: pSD.j to the pSD edge {psd[0]}")
    if rows["p"][0] < nw[0] + t("NW.c") or rows["p"][0] < psd[0] + t("pSD.i"):
        raise SystemExit(f"PMOS band starts at y={rows['p'][0]}: NW.c / pSD.i")
