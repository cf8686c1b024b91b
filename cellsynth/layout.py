"""Cell assembly, the engine's pipeline: CDL -> analysis (fingers, mirror map) -> placement ->
device geometry -> routing -> finishing (minimum areas, pins) -> rows, rails, ties, wells and
implants -> the engine's own geometric check -> GDS (gdstk, fixed timestamp: the same inputs
give the same bytes).

    python3 -m cellsynth.layout [--no-hints] [--cdl FILE] CELL [CELL ...]   -> build/gds/CELL.gds

A cell the engine cannot draw stops with a message naming the device or net, before anything
is written.  Tries, in order and by count, channels of growing height between the rows
(narrower fingers, more of them) until the routing closes and the own check is clean."""
import datetime
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import yaml

from . import cdl, devices, finish, netlist, paths
from .geom import Rect, Shapes
from .netlist import LayoutError
from .place import DSlot, GSlot, place, row_bands, margins
from .route import LAYERS, Router, Term
from .tech import tech

EPOCH = datetime.datetime.fromtimestamp(0, datetime.timezone.utc)   # fixed GDS timestamp
SUPPLIES = ("VDD", "VSS")
SHIELD_NETS = ("CK", "VSS")   # the net of the poly shield on a mirrored cell's axis: the first
                              # the cell has (a DDPL cell's clock is the same in both halves every
                              # cycle, and crosses the axis anyway; devices.axis_shields)
CHANNEL_STEPS = 4       # channel heights tried, a Metal1 pitch apart (a count)
COVERS = (1, 2)         # diffusion contacts over the whole finger, or over 1/2 of it
LATTICE_SHIFTS = (0, 4)  # routing lattice offsets tried: none, a quarter of the Metal1 pitch
OBJECTIVES = ("width", "density")   # placement objectives tried (cellsynth.place.key)
REPAIRS = 6             # repair rounds after the own check (a count)
REPAIR_COST = 8         # what a resource at a fault costs more, in Metal1 pitches
REPAIR_REACH = 1        # resources within this many M1.b of a fault are made dearer


@dataclass
class Cell:
    name: str
    shapes: Shapes
    width: int
    height: int
    placement: object
    router: object = None
    subckt: object = None
    netmap: dict = field(default_factory=dict)    # net -> mirror image ({} : not mirrored)
    mirror: object = None                         # netlist.Mirror or None
    tries: int = 0

    @property
    def axis2(self):
        return self.width


def tries():
    """The layouts tried, in order, until one closes and passes the own check (a count): the
    channel between the rows grows by a Metal1 pitch at a time (narrower fingers, more of
    them); for each height the placement that is narrowest, then the one with the fewest nets
    over any point (tried only where it differs); the diffusion contacts over the whole
    finger, then over a part of it (Metal1 tracks free over the rows); the routing lattice at
    two offsets, each with the router's negotiation schedules (cellsynth.route.PRESENT).
    Each try: (channel extra, lattice offset, schedule, contact cover, objective)."""
    from .route import PRESENT
    t = tech()
    p = t("M1.a") + t("M1.b")
    return [(k * p, p // d if d else 0, sch, cover, obj) for k in range(CHANNEL_STEPS) for obj in OBJECTIVES
            for cover in COVERS for d in LATTICE_SHIFTS for sch in range(len(PRESENT))]


def hints(cell, cdl_path=None):
    """Optional hints beside the schematic (<cell>.yaml next to its CDL), never required:
    first_try: N, the try (1-based, in the order of tries()) that closed last time.  The
    search starts there and goes on through the others in order (wrapping), so a stale hint
    costs time, never a layout."""
    from . import CELLS
    path = Path(cdl_path) if cdl_path else CELLS / f"{cell}.cdl"
    h = path.with_name(f"{cell}.yaml")
    if not h.is_file():
        return {}
    data = yaml.safe_load(h.read_text()) or {}
    unknown = set(data) - {"first_try"}
    if unknown:
        raise LayoutError(f"{h}: unknown hint(s) {', '.join(sorted(unknown))}")
    return data


def build(cell, cdl_path=None, use_hints=True):
    sub = cdl.load(cell, cdl_path)
    netlist.check_devices(sub)
    found = netlist.mirror(sub)
    errors = []
    cache = {}
    order = list(enumerate(tries()))
    first = int((hints(cell, cdl_path) if use_hints else {}).get("first_try", 1)) - 1
    if not 0 <= first < len(order):
        raise LayoutError(f"{cell}: hint first_try {first + 1} outside 1..{len(order)}")
    for k, (extra, off, sch, cover, obj) in order[first:] + order[:first]:
        if obj != OBJECTIVES[0] and _same_placement(sub, found, extra, obj, cache):
            continue
        try:
            c = _build(sub, found, extra, off, sch, cover, cache, obj)
            c.tries = k + 1
            return c
        except LayoutError as e:
            errors.append(str(e.code if hasattr(e, "code") else e))
    raise LayoutError(f"{sub.path}: {cell}: no layout closes in {len(errors)} tries:\n  "
                      + "\n  ".join(errors))


def _same_placement(sub, found, extra, obj, cache):
    """True where the placement of an objective is the first objective's (its tries would
    repeat the first's)."""
    a = _placement(sub, found, extra, OBJECTIVES[0], cache)
    b = _placement(sub, found, extra, obj, cache)
    return a.width == b.width and [repr(s) for s in a.slots] == [repr(s) for s in b.slots]


def _placement(sub, found, extra, obj, cache):
    if ("place", extra, obj) not in cache:
        cache[("place", extra, obj)] = _place(sub, found, extra, obj)
    return cache[("place", extra, obj)]


def _build(sub, found, extra, off=0, sch=0, cover=1, cache=None, obj=OBJECTIVES[0]):
    """One try.  found: the mirror map (netlist.Mirror) or None; the halves are placed and
    routed as mirror images, the map's cross nets (moved nets that touch both halves: an
    XOR's input rails) routed whole.  cache: the placements and routing grids of earlier tries
    (a try that differs only in the negotiation schedule reuses them)."""
    t = tech()
    cache = {} if cache is None else cache
    sig = found
    pl = _placement(sub, found, extra, obj, cache)
    key = ("grid", extra, obj, off, cover)
    if key not in cache:
        cache[key] = _devices_and_router(sub, sig, pl, off, cover)
    s, rails, rt, nets = cache[key]
    rt.reset(sch)
    W, H = pl.width, t.r("height")
    for k in range(REPAIRS + 1):
        used = rt.route(nets)
        c = _assemble(sub, sig, pl, s, rails, used, rt, W, H)
        v = own_check(c)
        if not v:
            return c
        # repair: the resources at the faults get dearer, every net is routed again
        marks = _markers(c)
        bad = rt.resources_near([(b.left, b.bottom, b.right, b.top) for _, b in marks], REPAIR_REACH * t("M1.b"))
        if not bad:
            break
        rt.penalise(bad, REPAIR_COST * (t("M1.a") + t("M1.b")))
    raise LayoutError(f"{sub.name}: own check after {k + 1} repair round(s): "
                      + ", ".join(f"{r} {n}" for r, n in sorted(v.items())))


def _place(sub, found, extra, obj=OBJECTIVES[0]):
    bands = row_bands(extra)
    wmax = {r: bands[r][1] for r in bands}
    fs = netlist.fingers(sub, wmax)
    reach = set(sub.pins) | {f.g for f in fs}
    if found is not None:
        half = set(found.half)
        return place([f for f in fs if f.dev.name in half], bands, sigma=found, reach=reach, pins=set(sub.pins),
                     objective=obj)
    return place(fs, bands, reach=reach, objective=obj)


def _devices_and_router(sub, sig, pl, off, cover):
    """The device shapes, rails and ties of a placement, and the router on its grid."""
    t = tech()
    W, H = pl.width, t.r("height")
    s, terms = devices.mos_rows(pl, cover)
    # rails and ties (row conventions)
    rail = t.r("rail", "width") // 2
    rails = [s.add("Metal1", 0, -rail, W, rail, "VSS"), s.add("Metal1", 0, H - rail, W, H + rail, "VDD")]
    terms += [Term(r.net, "Metal1", r, "rail") for r in rails]
    devices.tie_strip(s, "p", 0, W, "VSS")
    devices.tie_strip(s, "n", 0, W, "VDD")
    if sig is not None:                 # halves routed as mirror images: the shared supply
        devices.axis_straps(s, pl)      # straps on the axis through the row bands, and
    if sig is not None and pl.shield:   # where dynamic nodes' gates stand beside the axis, a
                                        # poly shield on it
        net = next(n for n in SHIELD_NETS if n in sub.pins)
        for net, sh in devices.axis_shields(s, pl.axis, net):
            terms.append(Term(net, "GatPoly", sh, "axis shield"))
    fixed = [(r.layer, r) for r in s.rects if r.layer in ("Activ", "GatPoly", "Cont", "Metal1")]
    rt, nets = _router(sub, sig, pl, terms, fixed, W, H, off)
    return s, rails, rt, nets


def _assemble(sub, sig, pl, base, rails, used, rt, W, H):
    """The device shapes, the routes and the finishing, wells, implants and the boundary."""
    t = tech()
    s = Shapes(list(base.rects), list(base.labels), {})
    for net, rs in used.items():
        for res in rs:
            for layer, r in res.rects:
                s.rects.append(Rect(layer, r.x0, r.y0, r.x1, r.y1, net))
            if res.kind == "pin":
                s.pins.setdefault(net, []).append(res.rects[0][1])
    free = set(sig.cross) if sig else set()
    finish.fill_notches(s, sub.name, pl.axis if sig else None, sig.net if sig else None, free)
    finish.min_areas(s, sub.name, pl.axis if sig else None, sig.net if sig else None, free)
    finish.pins(s, sub)
    nw = t.r("nwell", "y")
    e = t.r("nwell", "x_ext")
    s.add("NWell", -e, nw[0], W + e, nw[1], "VDD")
    ps = t.r("psd", "pmos_y")
    e = t.r("psd", "x_ext")
    s.add("pSD", -e, ps[0], W + e, ps[1], "")
    s.add(t.row["boundary_layer"], 0, 0, W, H, "")
    s.pins["VSS"] = [rails[0]]
    s.pins["VDD"] = [rails[1]]
    return Cell(sub.name, s, W, H, pl, rt, sub, dict(sig.net) if sig else {}, sig)


def _grid(pl, W, H, fixed_terms, off=0):
    """x- and y-lines of the routing grid (symmetric about the axis of a mirrored cell)."""
    t = tech()
    xs = set()
    for sd in pl.slots:
        xs.add(sd.xc if isinstance(sd, GSlot) else sd.x)
    pitch = t.r("pins", "x_grid")
    pin_xs = {k * pitch for k in range(1, W // pitch)}
    xs |= pin_xs
    if pl.axis is not None:
        left = {x for x in xs if x <= pl.axis} | {pl.axis}
        xs = left | {2 * pl.axis - x for x in left}
    xs = sorted(x for x in xs if 0 < x < W)
    ys = {0, H}
    for term in fixed_terms:
        r = term.rect
        if term.layer == "Metal1" and term.what != "rail":
            ys.add(t.snap_down((r.y0 + r.y1) // 2))
        if term.layer == "GatPoly":
            ys.add(r.y0)
            ys.add(r.y1)
    step = (t("M1.a") + t("M1.b")) // 2
    lo = t.r("rail", "width") // 2 + t("M1.e") + t("M1.a") // 2
    y = lo + t.snap_down(off)
    while y <= H - lo:
        ys.add(y)
        y += step
    return xs, sorted(ys), pin_xs


def _router(sub, sig, pl, terms, fixed, W, H, off=0):
    """The router on the cell's grid and each net's terminals (node sets)."""
    t = tech()
    xs, ys, pin_xs = _grid(pl, W, H, terms, off)
    ml = {"GatPoly": t("Gat.b"), "Metal1": t("M1.b"), "Metal2": t("M2.b")}
    bounds = ({k: t.snap_up(v // 2) for k, v in ml.items()}, {k: W - t.snap_up(v // 2) for k, v in ml.items()})
    mirror = (pl.axis, sig.net) if sig is not None else None
    free = set(sig.cross) if sig is not None else set()
    rt = Router(xs, ys, fixed, terms, [p for p in sub.pins if p not in SUPPLIES], bounds, pin_xs,
                mirror, sub.name, free=free)
    nets = {}
    axis_i = xs.index(pl.axis) if sig is not None else None
    for term in terms:
        if term.net in free:
            pass                  # a cross net: every terminal, in both halves
        elif sig is not None and term.rect.x0 >= pl.axis and not (term.rect.x0 <= pl.axis <= term.rect.x1):
            continue              # half B: the image of a term of half A
        elif sig is not None and sig.net.get(term.net, term.net) != term.net and term.rect.x1 > pl.axis:
            continue
        nodes = rt.term_nodes(term)
        if not nodes:
            raise LayoutError(f"{sub.name}: {term.what} of net {term.net} has no grid node")
        nets.setdefault(term.net, []).append((nodes, False))
    for net in list(nets):
        if net in sub.pins and net not in SUPPLIES:
            pn = {n for (i, j), n in rt.pin_node.items() if sig is None or net in free or xs[i] <= pl.axis}
            nets[net].append((pn, True))
        if sig is not None and sig.net.get(net, net) == net and net not in SUPPLIES:
            crosses = any(term.net == net and term.rect.x0 <= pl.axis <= term.rect.x1 for term in terms)
            if not crosses:
                nets[net].append(({rt.nid(li, axis_i, j) for li in range(len(LAYERS)) for j in range(len(ys))}, True))
    for p in sub.pins:
        if p not in nets and (sig is None or sig.net.get(p, p) == p or p in _half_nets(sub, sig)):
            raise LayoutError(f"{sub.name}: pin {p} reaches no device terminal")
    return rt, nets


def _half_nets(sub, sig):
    half = set(sig.half)
    out = set()
    for d in sub.devices:
        if d.name in half:
            out.update((d.d, d.g, d.s))
    return out


def own_check(c):
    """The engine's own geometric check (cellsynth.signoff.geomcheck) on the cell in memory:
    {rule: count}, empty when clean."""
    from .signoff import geomcheck
    return geomcheck.check_layout(_layout(c), c.name)


def _layout(c):
    import klayout.db as db
    t = tech()
    ly = db.Layout()
    ly.dbu = 1 / 1000
    top = ly.create_cell(c.name)
    for r in c.shapes.rects:
        top.shapes(ly.layer(*t.layer(r.layer))).insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return ly


def _markers(c):
    from .signoff import geomcheck
    return geomcheck.markers(_layout(c), c.name)


def to_gds(c, path):
    t = tech()
    lib = gdstk.Library("udpl_cellsynth", unit=1e-6, precision=1e-9)
    gc = lib.new_cell(c.name)
    for r in sorted(c.shapes.rects, key=lambda r: (r.layer, r.x0, r.y0, r.x1, r.y1)):
        l, d = t.layer(r.layer)
        gc.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=l, datatype=d))
    lp, dp = t.layer(t.row["pins"]["pin_layer"])
    lt, dt = t.layer(t.row["pins"]["text_layer"])
    for net in sorted(c.shapes.pins):
        rs = c.shapes.pins[net]
        for r in sorted(rs, key=lambda r: (r.x0, r.y0, r.x1, r.y1)):
            gc.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=lp, datatype=dp))
        r = rs[0]
        gc.add(gdstk.Label(net, (r.cx / 1000, r.cy / 1000), layer=lt, texttype=dt))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    lib.write_gds(str(tmp), timestamp=EPOCH)
    if path.exists() and path.read_bytes() == tmp.read_bytes():
        tmp.unlink()            # the same bytes: the file (and its time, which make and
        return path             # extract.ensure compare) stays as it is
    os.replace(tmp, path)       # whole or not at all: a reader in a parallel stage never sees half
    return path


def main(argv):
    """python3 -m cellsynth.layout [--no-hints] [--cdl FILE] CELL ...  (everything is checked
    before a byte is written; --no-hints ignores <cell>.yaml beside the CDL)"""
    use_hints = "--no-hints" not in argv
    argv = [a for a in argv if a != "--no-hints"]
    cdl_path = None
    if argv[:1] == ["--cdl"]:
        cdl_path, argv = argv[1], argv[2:]
    from . import kit
    kit.kit_root()
    cells = [build(c, cdl_path, use_hints) for c in (argv or ["ddpl_buf_x1"])]
    for c in cells:
        p = to_gds(c, paths.gds(c.name))
        os.utime(p)             # `make layout` made it now (to_gds keeps the time of equal bytes)
        print(f"{c.name}: {c.width / 1000:.2f} x {c.height / 1000:.2f} um -> {p}")


if __name__ == "__main__":
    main(sys.argv[1:])
