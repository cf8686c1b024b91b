"""Deliberately broken copies of a generated cell (negative controls).  Each takes a freshly
built cellsynth.layout.Cell, breaks one thing and returns it; the tests write it to a GDS of
their own and expect the gate that guards that thing to fail."""
import copy

from cellsynth.tech import tech


def _fresh(c):
    return copy.deepcopy(c)


def _clear(box, rects, space, skip=()):
    from cellsynth.route import _dist, _touch
    return all(o in skip or (not _touch(box, o) and _dist(box, o) >= space) for o in rects)


def metal1_space(c, below_nm):
    """A Metal1 rect of one net stretched along x towards the facing rect of another net until
    their space is M1.b - below_nm (the nearest such pair whose stretch comes near nothing else)."""
    from cellsynth.geom import Rect
    from cellsynth.route import _touch
    c = _fresh(c)
    t = tech()
    sp = t("M1.b")
    m1 = [r for r in c.shapes.rects if r.layer == "Metal1" and 0 < r.y0 and r.y1 < c.height]
    best = None
    for a in m1:
        for b in m1:
            if a.net == b.net or min(a.y1, b.y1) - max(a.y0, b.y0) < a.h:
                continue
            for side in (1, -1):
                gap = (b.x0 - a.x1) if side > 0 else (a.x0 - b.x1)
                if gap < sp + below_nm or gap > sp + t("M1.a") * 4:
                    continue
                if side > 0:
                    ext = Rect("Metal1", a.x1, a.y0, b.x0 - sp + below_nm, a.y1, a.net)
                else:
                    ext = Rect("Metal1", b.x1 + sp - below_nm, a.y0, a.x0, a.y1, a.net)
                rest = [o for o in c.shapes.rects if o.layer == "Metal1" and o is not b and o is not a
                        and not (o.net == a.net and _touch(o, ext))]
                if not _clear(ext, rest, sp + t.grid):
                    continue
                key = (gap, a.x0, a.y0, side)
                if best is None or key < best[0]:
                    best = (key, a, ext)
    assert best, "no facing Metal1 pair"
    _, a, ext = best
    a.x0, a.x1 = min(a.x0, ext.x0), max(a.x1, ext.x1)
    return c


def precharge_removed(c, dev="MPA"):
    """The gate of MPA (precharge of rail A) deleted: no device, its source and drain merge."""
    c = _fresh(c)
    c.shapes.rects = [r for r in c.shapes.rects
                      if not (r.layer == "GatPoly" and getattr(r, "finger", None) is not None
                              and r.finger.dev.name == dev)]
    return c


def axis_straps_removed(c):
    """A mirrored cell's shared supply straps drawn back to their contact columns (the pieces
    devices.axis_straps adds toward the channel deleted): the halves' Metal1 faces across the
    axis again."""
    c = _fresh(c)
    pl = c.placement
    (pe, pw), (ne, nw) = pl.bands["p"], pl.bands["n"]
    drop = [r for r in c.shapes.rects if r.layer == "Metal1" and r.x0 < pl.axis < r.x1 and
            ((r.net == "VDD" and r.y0 == pe - pw) or (r.net == "VSS" and r.y1 == ne + nw))]
    assert len(drop) == 2, drop
    c.shapes.rects = [r for r in c.shapes.rects if r not in drop]
    return c


def only_contact_removed(c, net="XA"):
    """The only contact of a gate node (Cont on GatPoly) removed."""
    c = _fresh(c)
    poly = [r for r in c.shapes.rects if r.layer == "GatPoly" and r.net == net]
    conts = [r for r in c.shapes.rects if r.layer == "Cont" and r.net == net and
             any(p.x0 <= r.x0 and r.x1 <= p.x1 and p.y0 <= r.y0 and r.y1 <= p.y1 for p in poly)]
    assert len(conts) == 1, conts
    c.shapes.rects.remove(conts[0])
    return c


def inputs_swapped(c, a="A", b="A_N"):
    c = _fresh(c)
    p = c.shapes.pins
    p[a], p[b] = p[b], p[a]
    return c


def rail_detour(c, net="VSS"):
    """The rail cut in the middle and joined again through a loop outside the row."""
    c = _fresh(c)
    t = tech()
    h = t.r("rail", "width") // 2
    y = 0 if net == "VSS" else c.height
    rail = next(r for r in c.shapes.rects if r.layer == "Metal1" and r.net == net and r.y0 == y - h and r.x0 == 0)
    mid, gap = c.width // 2, t.r("site_width")
    c.shapes.rects.remove(rail)
    left = c.shapes.add("Metal1", 0, y - h, mid - gap // 2, y + h, net)
    c.shapes.add("Metal1", mid + gap // 2, y - h, c.width, y + h, net)
    off = -1 if net == "VSS" else 1
    c.shapes.add("Metal1", mid - gap, y + off * h, mid + gap, y + off * (2 * h + t("M1.b")), net)
    c.shapes.pins[net] = [left]
    return c


def metal1_narrow(c, below_nm):
    """A Metal1 stub on the VSS rail, below_nm narrower than M1.a, where it keeps M1.b from
    every other net."""
    from cellsynth.geom import Rect
    c = _fresh(c)
    t = tech()
    w = t("M1.a") - below_nm
    h = t.r("rail", "width") // 2
    others = [o for o in c.shapes.rects if o.layer == "Metal1" and o.net != "VSS"]
    for x0 in range(t.r("site_width"), c.width - t.r("site_width"), t.grid):
        stub = Rect("Metal1", x0, 0, x0 + w, h + t("M1.a"), "VSS")
        if _clear(stub, others, t("M1.e")) and \
                _clear(stub, [o for o in c.shapes.rects if o.layer == "Metal1" and o.net == "VSS" and o.y0 > h], t("M1.b")):
            c.shapes.rects.append(stub)
            return c
    raise AssertionError("no room for a stub on the VSS rail")


def endcap_short(c, below_nm, net="XA"):
    """The NMOS-side end cap of a gate of `net` (the output inverter of rail A) cut by below_nm."""
    c = _fresh(c)
    t = tech()
    gate = next(r for r in c.shapes.rects if r.layer == "GatPoly" and getattr(r, "finger", None) is not None
                and r.net == net and r.finger.kind == "n")
    gate.y0 += below_nm
    return c


def rail_detour_pair(c, net="Y", length=1000):
    """ONE rail of a complementary pair lengthened by a detour: a Metal1 wire as wide as one of
    the net's Metal1 rects (its narrow side) leaves that rect and runs `length` nm (about 1 um;
    3/4 or 1/2 of it where the longer finds no room) out of one of its edges, where it keeps M1.b from every Metal1 rect of another net (inside
    the cell when possible, else out past the cell's edge).  The wire is new metal: it overlaps
    no Metal1 of the net already drawn.  The mirrored rail is untouched, so the pair's
    capacitances differ."""
    c = _fresh(c)
    t = tech()
    space = t("M1.b")
    others = [r for r in c.shapes.rects if r.layer == "Metal1" and r.net != net]
    same = [r for r in c.shapes.rects if r.layer == "Metal1" and r.net == net]
    pins = {id(r) for rs in c.shapes.pins.values() for r in rs}

    def gap(a, b):
        dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
        dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(a, b):
        return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)

    for ln in (length, 3 * length // 4, length // 2):
        wire = _detour(c, net, ln, same, others, pins, space, gap, overlaps)
        if wire is not None:
            c.shapes.rects.append(wire)
            return c
    raise AssertionError(f"no room for a {length // 2} to {length} nm Metal1 detour on {net}")


def _detour(c, net, length, same, others, pins, space, gap, overlaps):
    t = tech()
    options = []
    for i, r in enumerate(same):
        w = min(r.w, r.h)
        xs = [t.snap_down(r.cx - w // 2), r.x0, r.x1 - w]       # centred, then at either end
        ys = [t.snap_down(r.cy - w // 2), r.y0, r.y1 - w]
        cand = [(r.x0 - length, y, r.x0, y + w) for y in ys] + \
               [(r.x1, y, r.x1 + length, y + w) for y in ys] + \
               [(x, r.y0 - length, x + w, r.y0) for x in xs] + \
               [(x, r.y1, x + w, r.y1 + length) for x in xs]
        for k, box in enumerate(cand):
            wire = type(r)("Metal1", *box, net)
            if any(overlaps(wire, o) for o in same) or \
                    any(gap(wire, o) < space for o in others):
                continue
            inside = 0 <= wire.x0 and wire.x1 <= c.width and 0 <= wire.y0 and wire.y1 <= c.height
            # away from the other signals' metal, so that the detour loads only its own rail
            near = min((gap(wire, o) for o in others if o.net not in ("VDD", "VSS")), default=0)
            options.append((not inside, -min(near, length), id(r) in pins, i, k, wire))
    return min(options, key=lambda o: o[:5])[-1] if options else None


# ---- damaged copies of an extracted netlist (the power-balance E gate's negative controls) ----

def _devices(lines):
    """[(index, name, d, g, s, b, model)] of the X-prefixed MOS lines of a Magic netlist."""
    out = []
    for i, l in enumerate(lines):
        t = l.split()
        if t and t[0][0] in "Xx" and len(t) > 5 and t[5].startswith("sg13_lv_"):
            out.append((i, t[0], t[1], t[2], t[3], t[4], t[5]))
    return out


def dynamic_node(text, rail, clock="CK", vss="VSS"):
    """The dynamic node of an input rail's half: the non-VSS terminal of the NMOS that the rail
    gates, which a PMOS gated by the clock precharges."""
    devs = _devices(text.splitlines())
    nodes = {n for _, _, d, g, s, _, m in devs if m == "sg13_lv_nmos" and g == rail
             for n in (d, s) if n != vss}
    pre = {n for _, _, d, g, s, _, m in devs if m == "sg13_lv_pmos" and g == clock
           for n in (d, s)}
    both = sorted(nodes & pre)
    if len(both) != 1:
        raise ValueError(f"no single dynamic node for rail {rail}: {both}")
    return both[0]


def netlist_without_precharge(text, rail, clock="CK"):
    """The netlist with the PMOS that precharges `rail`'s dynamic node removed."""
    node = dynamic_node(text, rail, clock)
    lines = text.splitlines()
    hit = [i for i, _, d, g, s, _, m in _devices(lines)
           if m == "sg13_lv_pmos" and g == clock and node in (d, s)]
    if len(hit) != 1:
        raise ValueError(f"{len(hit)} precharge PMOS on {node}")
    del lines[hit[0]]
    return "\n".join(lines) + "\n"


def netlist_with_extra_cap(text, rail, c_ff, vss="VSS"):
    """The netlist with an extra capacitor of c_ff fF from `rail`'s dynamic node to VSS."""
    node = dynamic_node(text, rail)
    lines = text.splitlines()
    end = max(i for i, l in enumerate(lines) if l.lower().startswith(".ends"))
    lines.insert(end, f"Cdamage {node} {vss} {c_ff:g}f")
    return "\n".join(lines) + "\n"


def output_node(text, out):
    """The dynamic node that drives output `out`: the gate of the PMOS that pulls `out` up
    (its pull-down may be gated by the inverted clock)."""
    gates = {g for _, _, d, g, s, _, m in _devices(text.splitlines())
             if out in (d, s) and m == "sg13_lv_pmos"}
    if len(gates) != 1:
        raise ValueError(f"no single node drives {out}: {sorted(gates)}")
    return gates.pop()


def netlist_eval_half(text, rail, out="Y"):
    """The netlist with every NMOS finger gated by `rail` that touches the dynamic node of output
    `out` at half width (W, AD, AS, PD, PS scaled): one evaluation branch at half width."""
    import re
    node = output_node(text, out)
    lines = text.splitlines()
    hit = 0
    for i, _, d, g, s, _, m in _devices(lines):
        if m == "sg13_lv_nmos" and g == rail and node in (d, s):
            def half(mo):
                k, v, u = mo.group(1), float(mo.group(2)), mo.group(3)
                return f"{k}={v / 2:.6g}{u}"
            lines[i] = re.sub(r"\b(w|ad|as)=([0-9.eE+-]+)([a-zA-Z]*)", half, lines[i])
            hit += 1
    if not hit:
        raise ValueError(f"no NMOS gated by {rail} on {node}")
    return "\n".join(lines) + "\n"


def cdl_damaged(text, kind, **kw):
    """A damaged copy of a hand-written CDL (the kit LVS against the real one must fail):
      swap      pins a and b exchanged on every device gate/terminal inside the subckt
                (e.g. A with B_N: the layout drawn from it has those inputs swapped)
      cut       the inner node `node` of a stack cut: the device `dev` reaches a new net
                node_CUT instead (the stack is open there)
      half      device `dev` at half width"""
    import re
    out = []
    for l in text.splitlines():
        t = l.split()
        if t and t[0][0] in "Mm" and len(t) > 5:
            if kind == "swap":
                a, b = kw["a"], kw["b"]
                t[1:5] = [b if x == a else a if x == b else x for x in t[1:5]]
            elif kind == "cut" and t[0] == kw["dev"]:
                t[1:4] = [f"{kw['node']}_CUT" if x == kw["node"] else x for x in t[1:4]]
            elif kind == "half" and t[0] == kw["dev"]:
                t = [re.sub(r"^W=([0-9.]+)u$", lambda mo: f"W={float(mo.group(1)) / 2:.3f}u", x)
                     for x in t]
            l = " ".join(t)
        out.append(l)
    return "\n".join(out) + "\n"
