"""Finishing of a routed cell: same-net gaps below the spacing filled (no notch, no sliver),
pieces below their minimum area grown, pin shapes chosen.  In a mirrored cell half A is
finished and its image follows; a piece on the axis only changes symmetrically; a cross net
(routed whole, cellsynth.route) is finished where it lies, and an image is added only where
it keeps its spacings too."""
from .geom import Rect
from .netlist import LayoutError
from .route import _dist, _touch, _clean_join
from .tech import tech

SUPPLIES = ("VDD", "VSS")
FILL_ROUNDS = 4          # passes of the gap filler (a count)
GROW_STEPS = 4           # lengths tried when a piece grows to its minimum area (a count)


def fill_notches(s, name, axis=None, netmap=None, free=()):
    """A net's shapes on a layer closer than the spacing (a notch, or two pieces of one net)
    get the gap between them filled where that keeps every other net at its spacing and
    GatPoly off Activ (KLayout's space check on the net's merged shapes finds the gaps)."""
    import klayout.db as db
    t = tech()
    space = {"Metal1": t("M1.b"), "Metal2": t("M2.b"), "GatPoly": t("Gat.b")}
    act = _region(r for r in s.rects if r.layer == "Activ")
    for _ in range(FILL_ROUNDS):
        added = 0
        for layer, sp in space.items():
            nets = sorted({r.net for r in s.rects if r.layer == layer and r.net})
            for net in nets:
                mine = _region(r for r in s.rects if r.layer == layer and r.net == net).merged()
                others = _region(r for r in s.rects if r.layer == layer and r.net != net)
                for ep in mine.space_check(sp).each():
                    b = ep.bbox()
                    g = t.grid
                    b = db.Box(b.left // g * g, b.bottom // g * g, -(-b.right // g) * g, -(-b.top // g) * g)
                    if b.width() == 0 or b.height() == 0:
                        continue
                    mirrored = axis is not None and net not in free
                    if mirrored and b.left >= axis:
                        continue
                    f = db.Region(b)
                    if not (others & f.sized(sp - 1)).is_empty():
                        continue
                    if layer == "GatPoly" and not (act & f.sized(t("Gat.d") - 1)).is_empty():
                        continue
                    r = Rect(layer, b.left, b.bottom, b.right, b.top, net)
                    m = None
                    if mirrored and r.x1 <= axis and netmap:
                        m = r.mirrored(2 * axis)
                        m.net = netmap.get(net, net)
                        if free and not _clear_of(m, s.rects, sp):
                            continue           # a cross net stands at the image
                    s.rects.append(r)
                    added += 1
                    if m is not None:
                        s.rects.append(m)
        if not added:
            return


def _region(rects):
    import klayout.db as db
    reg = db.Region()
    for r in rects:
        reg.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return reg


def min_areas(s, name, axis=None, netmap=None, free=()):
    """Grow every Metal1 / Metal2 / GatPoly piece below its minimum area (M1.d, Mn.d, Gat.e)
    where the rules allow (where they do not, the own check reports it).  In a mirrored cell half A
    grows and its image follows; a piece on the axis grows along y only."""
    import klayout.db as db
    t = tech()
    rules = {"Metal1": ("M1.d", t("M1.b")), "Metal2": ("M2.d", t("M2.b")), "GatPoly": ("Gat.e", t("Gat.b"))}
    for layer, (rule, space) in rules.items():
        rects = [r for r in s.rects if r.layer == layer]
        by_net = {}
        for r in rects:
            by_net.setdefault(r.net, []).append(r)
        for net, rs in sorted(by_net.items()):
            reg = db.Region()
            for r in rs:
                reg.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
            for poly in reg.merged().each():
                need = t.area(rule) - poly.area()
                if need <= 0:
                    continue
                b = poly.bbox()
                mirrored = axis is not None and net not in free
                if mirrored and b.left >= axis:
                    continue                   # the image of a piece of half A
                on_axis = mirrored and b.right > axis
                mine = [r for r in rs if db.Box(r.x0, r.y0, r.x1, r.y1).inside(b)]
                grown = grow(mine, need, layer, net, rects, space, only_y=on_axis,
                              limit=axis if mirrored and not on_axis else None)
                if grown is None:
                    continue       # the own check finds it, and the repair rounds move the route
                m = None
                if mirrored and not on_axis:
                    m = grown.mirrored(2 * axis)
                    m.net = netmap.get(net, net)
                    if free and not _clear_of(m, rects, space):
                        continue               # a cross net stands at the image
                s.rects.append(grown)
                rects.append(grown)
                if m is not None:
                    s.rects.append(m)
                    rects.append(m)


def _clear_of(r, rects, space):
    """r keeps `space` to every shape of its layer of another net (a cross net's shapes are not
    symmetric: an image must be checked on its own)."""
    return all(o.layer != r.layer or o.net == r.net or (not _touch(r, o) and _dist(r, o) >= space)
               for o in rects)


def grow(mine, need, layer, net, rects, space, only_y=False, limit=None, rule_area=None):
    """A rectangle extending one of `mine` until the piece holds its minimum area, clear of
    every other shape of the layer by `space` (of its own net too, unless it touches it)."""
    import klayout.db as db
    t = tech()
    base = _region(mine).merged()
    target = base.area() + need
    steps = GROW_STEPS
    for r0 in sorted(mine, key=lambda r: (-(r.w * r.h), r.x0, r.y0)):
        for horiz in ((False,) if only_y else (False, True)):
            side = r0.h if horiz else r0.w
            d0 = t.snap_up(-(-need // side))
            for k in range(steps):
                d = d0 + k * d0
                for sgn in (1, -1):
                    if horiz:
                        r = Rect(layer, r0.x0 - (d if sgn < 0 else 0), r0.y0, r0.x1 + (d if sgn > 0 else 0), r0.y1, net)
                    else:
                        r = Rect(layer, r0.x0, r0.y0 - (d if sgn < 0 else 0), r0.x1, r0.y1 + (d if sgn > 0 else 0), net)
                    if limit is not None and r.x1 > limit - space // 2:
                        continue
                    if (base + db.Region(db.Box(r.x0, r.y0, r.x1, r.y1))).merged().area() < target:
                        continue
                    if all((o.net == net and _touch(o, r)) or (not _touch(r, o) and _dist(r, o) >= space)
                           for o in rects):
                        return r
    return None


def pins(s, sub):
    """Each signal pin: its pin pad (chosen by the router on a 0.48 k track) and the Metal1
    joined to it (the piece a router can reach the pin on); the label sits on the pad."""
    for p in sub.pins:
        if p in SUPPLIES:
            continue
        pads = s.pins.get(p)
        if not pads:
            raise LayoutError(f"{sub.name}: pin {p} has no pin pad")
        rest = [r for r in s.rects if r.layer == "Metal1" and r.net == p and r is not pads[0]]
        piece, grew = [pads[0]], True
        while grew:
            grew = False
            for r in list(rest):
                if any(_touch(r, q) for q in piece):
                    piece.append(r)
                    rest.remove(r)
                    grew = True
        s.pins[p] = piece
