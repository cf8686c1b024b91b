"""Channel router for a two-row cell: Metal1 and GatPoly in the channel between the NMOS and
PMOS bands, one half routed and mirrored onto its complement.

Nets are drawn as
  * rail columns: a diffusion of VDD (PMOS row) or VSS (NMOS row) strapped to its rail;
  * column nets: a diffusion net present in both rows of one column (a vertical Metal1 strap);
  * channel nets: every net with a gate terminal.  Each gets one horizontal track in the
    channel: its gate contact(s) sit on that track, a Metal1 run joins them to the net's strap,
    a GatPoly bridge joins gates of a net that crosses the mirror axis (contacted on the axis).
Tracks are assigned by trying every assignment of the half's channel nets (there are few) and
keeping the one whose geometry passes the spacing rules (checked here, with the kit's rule
values, on the mirrored whole) with the least Metal1; the kit's DRC signs the result off."""
import itertools
import math

from . import devices
from .geom import Rect, Shapes
from .place import DiffCol, GateCol
from .tech import nm, tech

SUPPLY = {"p": "VDD", "n": "VSS"}


class RouteError(SystemExit):
    pass


def _dist(a, b):
    dx = max(0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0, a.y0 - b.y1, b.y0 - a.y1)
    overlap = a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1
    return -1.0 if overlap else math.hypot(dx, dy)


def spacing_faults(rects, layer_a, layer_b, space, same_net_ok=True, only=None):
    """Pairs of rects (of different nets) closer than `space` (touching counts as a short)."""
    A = [r for r in rects if r.layer == layer_a and (only is None or only(r))]
    B = A if layer_b == layer_a else [r for r in rects if r.layer == layer_b]
    out = []
    for i, a in enumerate(A):
        for b in (A[i + 1:] if B is A else B):
            if same_net_ok and a.net == b.net:
                continue
            d = _dist(a, b)
            if d < space or (d == 0 and a.net != b.net):
                out.append((a, b, d))
    return out


class Router:
    def __init__(self, pl):
        self.pl = pl
        self.t = tech()
        t = self.t
        self.a = t("Cnt.a")
        self.pin_nets = set(pl.subckt.pins) - {"VDD", "VSS"}
        self.grid = t.r("pins", "x_grid")
        self.pinw = max(self.a, t("V1.a") + 2 * t("V1.c"))
        # contact centres allowed in the channel
        self.y_lo = pl.rows["n"][1] + t("Cnt.e") + self.a // 2
        self.y_hi = pl.rows["p"][0] - t("Cnt.e") - self.a // 2
        pitch = self.a + 2 * t("Cnt.d") + t("Gat.b")
        self.tracks = []
        y = self.y_hi
        while y >= self.y_lo:
            self.tracks.append(t.snap_down(y))
            y -= pitch
        if not self.tracks:
            raise RouteError(f"{pl.cell}: no routing track fits between the device rows")

    # ---------------------------------------------------------------- devices
    def devices(self, s):
        """Actives, diffusion contacts, rail straps and column straps of the left half."""
        t, pl, a = self.t, self.pl, self.a
        f, ce = t("Cnt.f"), t("Cnt.c")
        self.strap = {}        # column net -> its vertical Metal1 rect
        self.contacts = {}     # (col index, row) -> contact rects
        for i, c in enumerate(pl.cols):
            if isinstance(c, GateCol):
                for r, d in c.devs.items():
                    if d is not None:
                        y0, y1 = pl.active_y(r, nm(d.w))
                        s.add("Activ", c.x0, y0, c.x0 + c.l, y1, d.s)
                continue
            for r in ("p", "n"):
                net = c.nets[r]
                if net is None:
                    continue
                wl, wr = c.heights[r]
                xl = c.x_c - a // 2 - (ce if c.edge[r] == "L" else f)
                xr = c.x_c + a // 2 + (ce if c.edge[r] == "R" else f)
                hs = [h for h in (wl, wr) if h]
                lo, hi = min(hs), max(hs)
                y0, y1 = pl.active_y(r, nm(lo))
                s.add("Activ", xl, y0, xr, y1, net)
                if hi != lo:    # a step: the wider device's diffusion stops Gat.d before the other gate
                    y0, y1 = pl.active_y(r, nm(hi))
                    if wl > wr:
                        s.add("Activ", xl, y0, xr - t("Gat.d"), y1, net)
                    else:
                        s.add("Activ", xl + t("Gat.d"), y0, xr, y1, net)
                y0, y1 = pl.active_y(r, nm(lo))
                cs = devices.contact_column(s, c.x_c, y0 + ce, y1 - ce, net)
                self.contacts[(i, r)] = cs
                m0, m1 = cs[0].y0 - t("M1.c1"), cs[-1].y1 + t("M1.c1")
                if net == SUPPLY[r]:
                    rail = t.r("rail", "width") // 2
                    if r == "n":
                        s.add("Metal1", c.x_c - a // 2, 0, c.x_c + a // 2, m1, net)
                    else:
                        s.add("Metal1", c.x_c - a // 2, m0, c.x_c + a // 2, t.r("height"), net)
                else:
                    s.add("Metal1", c.x_c - a // 2, m0, c.x_c + a // 2, m1, net)
            # column net: the same net in both rows -> vertical strap
            np_, nn = c.nets["p"], c.nets["n"]
            if np_ and np_ == nn and np_ not in SUPPLY.values():
                w = self.pinw if np_ in self.pin_nets else a
                lo = self.contacts[(i, "n")][0].y0 - t("M1.c1")
                hi = self.contacts[(i, "p")][-1].y1 + t("M1.c1")
                self.strap[np_] = s.add("Metal1", c.x_c - w // 2, lo, c.x_c - w // 2 + w, hi, np_)
        return s

    # ---------------------------------------------------------------- gates
    def gate_terms(self):
        """Gate terminals of the left half: net -> [(gate col, part)], part in full/p/n;
        and the full-height gate polys (drawn whatever the tracks)."""
        terms = {}
        for c in self.pl.cols:
            if not isinstance(c, GateCol):
                continue
            gp, gn = c.net("p"), c.net("n")
            if gp and gp == gn:
                terms.setdefault(gp, []).append((c, "full"))
            else:
                for r, g in (("p", gp), ("n", gn)):
                    if g:
                        terms.setdefault(g, []).append((c, r))
        return terms

    def gate_base(self, s, terms):
        t, pl = self.t, self.pl
        for net, lst in terms.items():
            for c, part in lst:
                if part == "full":
                    s.add("GatPoly", c.x0, pl.rail_edge["n"] - t("Gat.c"),
                          c.x0 + c.l, pl.rail_edge["p"] + t("Gat.c"), net)

    def _free_x(self, x_want, half_w, net, y0, y1, others):
        """Nearest centre x to x_want (on the grid) where a Metal1 piece of half-width half_w,
        y0..y1, keeps M1.b from every rect in `others` of another net."""
        t = self.t
        step = t.grid
        for k in range(0, self.pl.width // step):
            for sgn in ((1,) if k == 0 else (1, -1)):
                x = x_want + sgn * k * step
                r = Rect("Metal1", x - half_w, y0, x + half_w, y1, net)
                if all(o.net == net or _dist(r, o) >= t("M1.b") for o in others):
                    return x
        raise RouteError(f"{self.pl.cell}: no room for a contact of {net}")

    def items(self, net, lst, y, axis_x):
        """Geometry of one channel net on the track at y (left half only)."""
        t, pl, a = self.t, self.pl, self.a
        s = Shapes()
        pad_h = a // 2 + t("Cnt.d")
        straps = [r for n, r in self.strap.items() if n != net]
        strap = self.strap.get(net)
        xs = []
        is_axis = pl.netmap.get(net) == net
        m1y0, m1y1 = y - a // 2, y + a // 2
        for c, part in lst:
            gc = c.x0 + c.l // 2
            if part in ("p", "n"):      # the split gate's stem, from the rail-side end cap to the track
                if part == "p":
                    s.add("GatPoly", c.x0, y - pad_h, c.x0 + c.l, pl.rail_edge["p"] + t("Gat.c"), net)
                else:
                    s.add("GatPoly", c.x0, pl.rail_edge["n"] - t("Gat.c"), c.x0 + c.l, y + pad_h, net)
            if is_axis:
                continue
            # the contact: nearest free spot to the gate, clear of other nets' straps
            # a run to a strap has its Metal1 end caps along x; a lone pin along y
            hw = a // 2 + (t("M1.c1") if strap is not None else 0)
            cx = self._free_x(gc, hw, net, y - a // 2 - t("M1.c1"), y + a // 2 + t("M1.c1"), straps)
            devices.poly_contact(s, cx, y, net, pad_x0=c.x0, pad_x1=c.x0 + c.l)
            xs.append(cx)
        if is_axis:
            x0 = min(c.x0 for c, _ in lst)
            s.add("GatPoly", x0, y - pad_h, axis_x, y + pad_h, net)
            devices.contact(s, axis_x, y, net)
            xs.append(axis_x)
        if strap is not None:
            lo = min(xs + [strap.cx]) - a // 2 - t("M1.c1")
            hi = max(xs + [strap.cx]) + a // 2 + t("M1.c1")
            lo, hi = min(lo, strap.x0), max(hi, strap.x1)
            s.add("Metal1", lo, m1y0, hi, m1y1, net)
        elif net in self.pin_nets:
            s.pins[net] = [self._pin_rect(s, net, xs, y, straps, axis_x if is_axis else None)]
        else:
            lo, hi = min(xs) - a // 2 - t("M1.c1"), max(xs) + a // 2 + t("M1.c1")
            s.add("Metal1", lo, m1y0, hi, m1y1, net)
        return s

    def _pin_rect(self, s, net, xs, y, straps, axis_x):
        """An input pin's Metal1: over its contact, covering the nearest x-grid line with room
        for a Via1 (V1.a, V1.c1) and at least M1.d of area; on the axis it is symmetric."""
        t, a = self.t, self.a
        h2 = a // 2 + t("M1.c1")
        need = t("V1.a") // 2 + t("V1.c1")
        cx = xs[0]
        best = None
        for g in sorted({(cx // self.grid) * self.grid, -(-cx // self.grid) * self.grid},
                        key=lambda g: abs(g - cx)):
            lo = min(cx - a // 2, g - need)
            hi = max(cx + a // 2, g + need)
            if axis_x is not None:
                half = max(axis_x - lo, hi - axis_x)
                lo, hi = axis_x - half, axis_x + half
            # M1.d: a pin too small grows along y (its neighbours in x are straps)
            hh = max(h2, t.snap_up(-(-t.area("M1.d") // (2 * (hi - lo)))))
            r = Rect("Metal1", lo, y - hh, hi, y + hh, net)
            if all(_dist(r, o) >= t("M1.b") for o in straps):
                best = r
                break
        if best is None:
            raise RouteError(f"{self.pl.cell}: pin {net} cannot reach the Metal1 x-grid")
        s.rects.append(best)
        return best

    # ---------------------------------------------------------------- all
    def faults(self, rects):
        t = self.t
        f = spacing_faults(rects, "GatPoly", "GatPoly", t("Gat.b"))
        f += spacing_faults(rects, "Metal1", "Metal1", t("M1.b"))
        f += spacing_faults(rects, "GatPoly", "Activ", t("Gat.d"), same_net_ok=False, only=lambda r: r.channel)
        conts = [r for r in rects if r.layer == "Cont" and r.channel]
        acts = [r for r in rects if r.layer == "Activ"]
        f += [(c, a, _dist(c, a)) for c in conts for a in acts if _dist(c, a) < t("Cnt.e")]
        return f

    def route(self):
        pl = self.pl
        base = Shapes()
        self.devices(base)
        terms = self.gate_terms()
        self.gate_base(base, terms)
        axis_x = pl.axis2 // 2
        nets = sorted(terms)
        # the nets of the mirrored half are images of these: route the half, check the whole
        opts = {}
        for n in nets:
            opts[n] = []
            for y in self.tracks:
                try:
                    it = self.items(n, terms[n], y, axis_x)
                except RouteError:
                    continue
                for r in it.rects:
                    r.channel = r.layer in ("GatPoly", "Cont") and not _is_stem(r, terms[n])
                opts[n].append((y, it))
            if not opts[n]:
                raise RouteError(f"{pl.cell}: net {n} fits on no track")
        best = None
        for combo in itertools.product(*(opts[n] for n in nets)):
            s = Shapes()
            s.extend(base)
            for _, it in combo:
                s.extend(it)
            whole = self.mirror(s)
            if self.faults(whole.rects):
                continue
            cost = sum(r.w for r in whole.rects if r.layer == "Metal1")
            if best is None or cost < best[0]:
                best = (cost, whole, {n: y for n, (y, _) in zip(nets, combo)})
        if best is None:
            raise RouteError(f"{pl.cell}: no track assignment passes the spacing rules")
        self.assignment = best[2]
        return best[1]

    def mirror(self, s):
        """The half and its mirror image about the axis, nets renamed by the device map."""
        pl = self.pl
        out = Shapes()
        seen = set()

        def put(r):
            key = (r.layer, r.x0, r.y0, r.x1, r.y1, r.net)
            if key not in seen:
                seen.add(key)
                out.rects.append(r)
        for r in s.rects:
            put(r)
            m = r.mirrored(pl.axis2)
            m.net = pl.netmap.get(r.net, r.net)
            put(m)
        for net, rs in s.pins.items():
            out.pins.setdefault(net, []).extend(rs)
            mnet = pl.netmap.get(net, net)
            if mnet != net:
                for r in rs:
                    m = r.mirrored(pl.axis2)
                    m.net = mnet
                    out.pins.setdefault(mnet, []).append(m)
        return out


def _is_stem(r, lst):
    return any(r.x0 == c.x0 and r.x1 == c.x0 + c.l for c, part in lst)


def route(pl):
    rt = Router(pl)
    s = rt.route()
    # column nets that are pins: their strap is the pin shape
    for net, r in rt.strap.items():
        if net in rt.pin_nets:
            s.pins.setdefault(net, []).append(r)
            mnet = pl.netmap.get(net, net)
            if mnet != net:
                m = r.mirrored(pl.axis2)
                m.net = mnet
                s.pins.setdefault(mnet, []).append(m)
    return s, rt
