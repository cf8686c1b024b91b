"""Device primitives: MOS fingers, Cont and Via1 stacks, ntap/ptap tie strips, the dantenna diode.

Every dimension comes from the rule table (cellsynth.tech); nothing here is a layout number."""
from .geom import Shapes
from .tech import tech


def contact_column(s, x_c, y_lo, y_hi, net, on="Activ"):
    """Contacts centred on x_c, as many as fit in [y_lo, y_hi] (the region that encloses them
    already has its enclosure subtracted), spaced Cnt.b and centred.  Returns their rects."""
    t = tech()
    a, b = t("Cnt.a"), t("Cnt.b")
    n = max(1, (y_hi - y_lo + b) // (a + b))
    span = n * a + (n - 1) * b
    y = y_lo + t.snap_down((y_hi - y_lo - span) // 2)
    out = []
    for _ in range(n):
        out.append(s.add("Cont", x_c - a // 2, y, x_c + a // 2, y + a, net))
        y += a + b
    return out


def contact(s, x_c, y_c, net):
    a = tech()("Cnt.a")
    return s.add("Cont", x_c - a // 2, y_c - a // 2, x_c + a // 2, y_c + a // 2, net)


def poly_contact(s, x_c, y_c, net, pad_x0=None, pad_x1=None):
    """Cont on GatPoly with its GatPoly pad (Cnt.d around the contact, widened to pad_x0/x1)."""
    t = tech()
    c = contact(s, x_c, y_c, net)
    e = t("Cnt.d")
    x0 = c.x0 - e if pad_x0 is None else min(pad_x0, c.x0 - e)
    x1 = c.x1 + e if pad_x1 is None else max(pad_x1, c.x1 + e)
    s.add("GatPoly", x0, c.y0 - e, x1, c.y1 + e, net)
    return c


def via1(s, x_c, y_c, net):
    """Via1 with Metal1 and Metal2 pads (V1.c/V1.c1, M2.c/M2.c1: endcaps along x)."""
    t = tech()
    a = t("V1.a")
    v = s.add("Via1", x_c - a // 2, y_c - a // 2, x_c + a // 2, y_c + a // 2, net)
    s.add("Metal1", v.x0 - t("V1.c1"), v.y0 - t("V1.c"), v.x1 + t("V1.c1"), v.y1 + t("V1.c"), net)
    s.add("Metal2", v.x0 - t("M2.c1"), v.y0 - t("M2.c"), v.x1 + t("M2.c1"), v.y1 + t("M2.c"), net)
    return v


def mos_gate(s, x0, l, y_act0, y_act1, y_poly0, y_poly1, net):
    """A MOS finger's gate: GatPoly from y_poly0 to y_poly1 crossing the active y_act0..y_act1.
    The end caps (Gat.c) are checked here: the caller extends the poly, never the rule."""
    t = tech()
    assert y_act0 - y_poly0 >= t("Gat.c") and y_poly1 - y_act1 >= t("Gat.c"), "Gat.c end cap"
    assert l >= t("Gat.a"), "Gat.a"
    return s.add("GatPoly", x0, y_poly0, x0 + l, y_poly1, net)


def tie_strip(s, kind, x0, x1, net):
    """ptap (kind 'p', substrate tie under VSS) or ntap (kind 'n', NWell tie under VDD):
    Activ along the cell, contacts on the row's pitch, the rail above them."""
    t = tech()
    ya = t.r("tap", "ptap_activ" if kind == "p" else "ntap_activ")
    s.add("Activ", x0, ya[0], x1, ya[1], net)
    a = t("Cnt.a")
    x = x0 + t.r("tap", "cont_x0")
    yc = (ya[0] + ya[1]) // 2
    while x + a + t("Cnt.c") <= x1:
        contact(s, x + a // 2, yc, net)
        x += t.r("tap", "cont_pitch")
    if kind == "p":
        y = t.r("psd", "ptap_y")
        e = t.r("psd", "x_ext")
        s.add("pSD", x0 - e, y[0], x1 + e, y[1], net)


def dantenna(s, x0, y0, w, h, net):
    """Antenna diode (N+ Activ in PWell, no pSD, under the kit's diode recognition layer, which
    its LVS deck reads as 'dantenna') with a contact column and its Metal1 pad."""
    t = tech()
    assert w >= t("Act.a") and h >= t("Act.a")
    s.add("Activ", x0, y0, x0 + w, y0 + h, net)
    s.add("Recog.diode", x0, y0, x0 + w, y0 + h, net)
    cs = contact_column(s, x0 + w // 2, y0 + t("Cnt.c"), y0 + h - t("Cnt.c"), net)
    s.add("Metal1", cs[0].x0, cs[0].y0 - t("M1.c1"), cs[-1].x1, cs[-1].y1 + t("M1.c1"), net)
    return cs


def axis_shields(s, axis, net):
    """GatPoly lines of a data-independent net on the mirror axis of a dual-rail cell,
    wherever the axis is free of Activ and GatPoly (the placer leaves the axis a break wide
    enough for one): they stand between the two halves' gates and polys on the plane where
    those would face each other (the halves' dynamic nodes couple there, see
    cellsynth.symmetry).  Each keeps Gat.d from every Activ and Gat.b from every GatPoly
    already drawn; the router joins it to its net.  Returns [(net, Rect)]; a free stretch
    too short for a contact pad gets none."""
    t = tech()
    half = t("Gat.a") // 2
    x0, x1 = axis - half, axis + half
    keep = {"Activ": t("Gat.d"), "GatPoly": t("Gat.b")}
    blocked = sorted((r.y0 - keep[r.layer], r.y1 + keep[r.layer]) for r in s.rects
                     if r.layer in keep and r.x1 > x0 - keep[r.layer] and r.x0 < x1 + keep[r.layer])
    free, y = [], 0
    for b0, b1 in blocked:
        if b0 > y:
            free.append((y, b0))
        y = max(y, b1)
    free.append((y, t.r("height")))
    pad = t("Cnt.a") + 2 * t("Cnt.d")
    out = []
    for lo, hi in free:
        lo, hi = t.snap_up(lo), t.snap_down(hi)
        if hi - lo >= pad:
            out.append((net, s.add("GatPoly", x0, lo, x1, hi, net)))
    return out


def axis_straps(s, pl):
    """A mirrored cell whose halves share a supply diffusion on the axis: the Metal1 strap of
    its contact column, in each row, drawn on along the axis to the channel edge of that row's
    band.  It stands between the two halves' Metal1 where their routes come to the row's
    channel side (Magic's Metal1 sidewall coupling stops at the first conductor between two
    edges; poly does not shield metal).  Returns the added rects (fixed shapes: the router
    keeps other nets' Metal1 off them)."""
    from .place import ROWS
    out = []
    for r in ROWS:
        edge, w = pl.bands[r]
        to = edge + w if r == "n" else edge - w          # the band's channel side
        for m in [q for q in s.rects if q.layer == "Metal1" and q.net in ("VDD", "VSS")
                  and q.x0 < pl.axis < q.x1 and min(edge, to) <= q.cy <= max(edge, to)]:
            if r == "n" and m.y1 < to:
                out.append(s.add("Metal1", m.x0, m.y1, m.x1, to, m.net))
            elif r == "p" and m.y0 > to:
                out.append(s.add("Metal1", m.x0, to, m.x1, m.y0, m.net))
    return out


def mos_rows(pl, cover=1):
    """The placed fingers and diffusions of a Placement (cellsynth.place): Activ under every
    gate and in every diffusion slot (stepped where neighbours differ in width: the wider part
    stops Gat.d before the narrower gate), GatPoly of every finger (end caps Gat.c), the
    contact columns and their Metal1 straps (endcaps M1.c1); with cover > 1 the contacts take
    1/cover of the finger (a supply's at its rail, a signal's at the channel).
    Returns (shapes, terminals): terminals are cellsynth.route.Term, one per strap and one
    per gate finger."""
    from .place import DSlot, GSlot, ROWS
    from .route import Term
    t = tech()
    s = Shapes()
    terms = []
    a, ce = t("Cnt.a"), t("Cnt.c")
    sl = pl.slots
    for k, sd in enumerate(sl):
        if isinstance(sd, GSlot):
            for r in ROWS:
                f = sd.col.f[r]
                if f is None:
                    continue
                y0, y1 = pl.active_y(r, f.w)
                x0 = sd.x0 + t.snap_down((sd.l - f.l) // 2)
                # the Activ spans the whole slot: a finger shorter than its column's longest
                # meets its diffusions with a longer source and drain
                s.add("Activ", sd.x0, y0, sd.x0 + sd.l, y1, f.s)
                g = mos_gate(s, x0, f.l, y0, y1, y0 - t("Gat.c"), y1 + t("Gat.c"), f.g)
                g.finger = f
                terms.append(Term(f.g, "GatPoly", g, f"gate of {f.name}"))
            continue
        prv = sl[k - 1] if k > 0 else None
        nxt = sl[k + 1] if k + 1 < len(sl) else None
        for r in ROWS:
            net = sd.net[r]
            if net is None:
                continue
            wl, wr = sd.wl[r], sd.wr[r]
            left = _edge(prv, sd, r, wl, -1)
            right = _edge(nxt, sd, r, wr, +1)
            hs = [h for h in (wl, wr) if h]
            lo, hi = min(hs), max(hs)
            y0, y1 = pl.active_y(r, lo)
            s.add("Activ", left, y0, right, y1, net)
            if hi != lo:
                wy0, wy1 = pl.active_y(r, hi)
                if wl > wr:
                    s.add("Activ", left, wy0, right - (t("Gat.d") if isinstance(nxt, GSlot) else 0), wy1, net)
                else:
                    s.add("Activ", left + (t("Gat.d") if isinstance(prv, GSlot) else 0), wy0, right, wy1, net)
            if not sd.contact[r]:
                continue
            if lo < a + 2 * ce:          # dog-bone: Activ around the contact, Act.c from the gates
                y0, y1 = pl.active_y(r, a + 2 * ce)
                s.add("Activ", sd.x - a // 2 - ce, y0, sd.x + a // 2 + ce, y1, net)
            if cover > 1:                # part of the height only, leaving Metal1 tracks over the row:
                h = max(a + 2 * ce, t.snap_up((y1 - y0) // cover))   # a supply's at its rail,
                toward_rail = net in ("VDD", "VSS")                   # a signal's at the channel
                if (r == "n") == toward_rail:
                    y1 = y0 + h
                else:
                    y0 = y1 - h
            cs = contact_column(s, sd.x, y0 + ce, y1 - ce, net)
            m = s.add("Metal1", sd.x - a // 2, cs[0].y0 - t("M1.c1"), sd.x + a // 2, cs[-1].y1 + t("M1.c1"), net)
            terms.append(Term(net, "Metal1", m, f"diffusion {net}"))
    return s, terms


def _edge(nb, sd, r, w, side):
    """x of a diffusion slot's active edge on one side: the neighbouring gate's edge, the
    neighbouring slot's contact centre (a row carried through a break), or the island end."""
    from .place import GSlot
    t = tech()
    if w and isinstance(nb, GSlot):
        return nb.x0 if side > 0 else nb.x0 + nb.l
    if w and nb is not None:
        return nb.x
    return sd.x + side * (t("Cnt.a") // 2 + t("Cnt.c"))
