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
