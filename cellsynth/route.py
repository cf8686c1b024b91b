"""Router: a negotiated-congestion maze router (PathFinder) on a grid of GatPoly, Metal1 and
Metal2, whose every resource is checked against the rule table.

Grid.  x-lines at every diffusion contact, every gate and every Metal1 pin track (0.48 k);
y-lines at the rails, the contacts, the gate tips and a lattice (half the Metal1 pitch).
Resources: a wire between two neighbouring nodes of a layer (its rectangle is the segment
widened to the layer's minimum width), a contact (GatPoly-Metal1: Cont with its GatPoly and
Metal1 pads), a via (Metal1-Metal2: Via1 with both pads), and a pin pad (Metal1 at a pin track,
room for a Via1).  A resource is legal for a net when, against the fixed shapes (devices,
rails, ties), it keeps every spacing of its layers (M1.b, M1.e beside wide metal, Gat.b,
Gat.d and Cnt.e to Activ, Cnt.b, V1.b, Mn.b) to every shape of another net (notches within
a net are closed afterwards, see cellsynth.finish).  Two resources
conflict when their shapes break a spacing; nets negotiate them: each round every net is
routed again (A* from its connected part to the nearest unconnected terminal) at a cost that
grows with the other nets occupying conflicting resources and with each resource's history
of conflict, until no conflict is left, the round limit is reached, or STALL rounds pass
without a new fewest count of conflicts (both counts).  Every
round is polynomial in the grid size: the cost of the engine grows polynomially.

Mirrored cells: only half A and the axis nets are routed; every resource a net takes, its
mirror image is taken by the image net, and a resource whose image it conflicts with is not
legal for a net that is not its own image.  The cross nets of a mirrored cell (nets the mirror
moves that touch both halves: an XOR's input rails) are routed whole, with no image: a rail
and its image cannot both cross the axis as each other's images.  The other nets then also
pay for a cross net on the image of a resource they take.
"""
import heapq
import math
from collections import defaultdict
from dataclasses import dataclass, field

from .geom import Rect
from .netlist import LayoutError
from .tech import tech

LAYERS = ("GatPoly", "Metal1", "Metal2")
ROUNDS = 120            # negotiation rounds (a count)
STALL = 25              # rounds without a new fewest-conflicts count before a try gives up (a count)
COST = {"GatPoly": 4, "Metal1": 1, "Metal2": 3}     # cost per nm of wire, by layer
VIA_COST = {"cont": 2, "via1": 3}                   # cost of a contact / via, in Metal1 pitches
PRESENT = ((0.5, 1.6, False), (0.5, 1.3, False), (0.5, 1.15, False), (0.5, 1.3, True))
#   PathFinder schedules (one per try of the layout): first present-congestion factor, its
#   growth per round, and whether a round routes again only the nets in conflict
HISTORY = 1.0           # history cost added per round of conflict, in Metal1 pitches
OCCUPIED = 4            # cost of a resource another net holds, in Metal1 pitches
HASH_PITCHES = 1        # spatial-hash cell: this many of the widest spacing look-around


@dataclass
class Term:
    net: str
    layer: str
    rect: Rect
    what: str = ""


@dataclass
class Resource:
    kind: str           # 'wire', 'cont', 'via1', 'pin'
    a: int              # node ids
    b: int
    rects: list         # [(layer, Rect)]
    base: int           # cost
    key: tuple = ()


def _dist(a, b):
    dx = max(0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0, a.y0 - b.y1, b.y0 - a.y1)
    return math.hypot(dx, dy)


def _cheb(a, b):
    """Gap between two boxes in the larger of x and y (how square growth sees it)."""
    return max(0, a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def _touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _clean_join(a, b):
    """Two touching shapes join without a sliver: one spans the other across x or y."""
    return (a.x0 <= b.x0 and b.x1 <= a.x1) or (b.x0 <= a.x0 and a.x1 <= b.x1) or \
        (a.y0 <= b.y0 and b.y1 <= a.y1) or (b.y0 <= a.y0 and a.y1 <= b.y1)


def gap_box(a, b):
    """The rectangle between two shapes that do not touch (their facing sides, or the box
    spanning both where they face only diagonally)."""
    if max(a.y0, b.y0) < min(a.y1, b.y1):
        return Rect(a.layer, min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1), a.net)
    if max(a.x0, b.x0) < min(a.x1, b.x1):
        return Rect(a.layer, max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0), a.net)
    return Rect(a.layer, min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1), a.net)


class SpatialHash:
    def __init__(self, cell):
        self.cell = cell
        self.bins = defaultdict(list)

    def _keys(self, r, pad):
        c = self.cell
        for i in range((r.x0 - pad) // c, (r.x1 + pad) // c + 1):
            for j in range((r.y0 - pad) // c, (r.y1 + pad) // c + 1):
                yield (i, j)

    def add(self, r, item):
        for k in self._keys(r, 0):
            self.bins[k].append(item)

    def near(self, r, pad):
        seen = set()
        for k in self._keys(r, pad):
            for it in self.bins.get(k, ()):
                if id(it) not in seen:
                    seen.add(id(it))
                    yield it


class Rules:
    """The spacings the router keeps, from the rule table."""

    def __init__(self):
        t = tech()
        self.t = t
        self.same = {"GatPoly": t("Gat.b"), "Metal1": t("M1.b"), "Metal2": t("M2.b"),
                     "Cont": t("Cnt.b"), "Via1": t("V1.b")}
        self.wide_w = t("M1.e_w")
        self.wide_s = t("M1.e")
        self.width = {"GatPoly": t("Gat.a"), "Metal1": t("M1.a"), "Metal2": t("M2.a")}
        self.pad = max(self.same.values()) + self.wide_s
        # Via1 of different nets: farther apart than Magic merges cuts (rule table, magic
        # V1.merge).  At the kit's V1.b (exactly 220 nm) Magic read two cuts as one
        # (ddpl_xor2_x1: A_N to VDD) while the kit's LVS matched
        self.via1_merge = t.magic("V1.merge")

    def space(self, layer, a, b):
        if layer == "Metal1" and (min(a.w, a.h) > self.wide_w or min(b.w, b.h) > self.wide_w):
            return self.wide_s
        return self.same[layer]


class Router:
    """grid: xs, ys (sorted nm), fixed: [(layer, Rect with net)], terms: [Term],
    pins: {net}, bounds: (x0, x1) of the routable area, mirror: None or (axis, netmap),
    free: the cross nets of a mirrored cell (routed whole)."""

    def __init__(self, xs, ys, fixed, terms, pin_nets, bounds, pin_xs, mirror=None, name="", schedule=0,
                 free=()):
        self.t = tech()
        self.R = Rules()
        self.name = name
        self.xs, self.ys = list(xs), list(ys)
        self.nx, self.ny = len(xs), len(ys)
        self.fixed = fixed
        self.terms = terms
        self.pin_nets = set(pin_nets)
        self.bounds = bounds
        self.pin_xs = set(pin_xs)
        self.mirror = mirror
        self.free = set(free) if mirror is not None else set()
        self.schedule = PRESENT[schedule]
        self.nl = len(LAYERS)
        self.n_nodes = self.nl * self.nx * self.ny
        self._build()

    # ---------------------------------------------------------------- grid
    def nid(self, li, i, j):
        return (li * self.nx + i) * self.ny + j

    def node(self, n):
        if n >= self.n_nodes:
            return None
        li, rest = divmod(n, self.nx * self.ny)
        i, j = divmod(rest, self.ny)
        return li, i, j

    def _wire(self, layer, x0, y0, x1, y1):
        h = self.R.width[layer] // 2
        return Rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def _cont(self, x, y):
        t = self.t
        a = t("Cnt.a")
        c = Rect("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
        e = t("Cnt.d")
        p = Rect("GatPoly", c.x0 - e, c.y0 - e, c.x1 + e, c.y1 + e)
        m = Rect("Metal1", c.x0 - t("M1.c1"), c.y0 - t("M1.c"), c.x1 + t("M1.c1"), c.y1 + t("M1.c"))
        return [("Cont", c), ("GatPoly", p), ("Metal1", m)]

    def _via1(self, x, y):
        t = self.t
        a = t("V1.a")
        v = Rect("Via1", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
        m1 = Rect("Metal1", v.x0 - t("V1.c1"), v.y0 - t("V1.c"), v.x1 + t("V1.c1"), v.y1 + t("V1.c"))
        m2h = max(t("M2.a"), a + 2 * t("M2.c"))
        m2 = Rect("Metal2", v.x0 - t("M2.c1"), y - m2h // 2, v.x1 + t("M2.c1"), y - m2h // 2 + m2h)
        return [("Via1", v), ("Metal1", m1), ("Metal2", m2)]

    def pin_pad(self, x, y):
        """Metal1 on a pin track with room for a Via1 in either orientation (endcaps V1.c1 along
        x or y: what the block router's Via1 needs), tall enough to hold M1.d by itself."""
        t = self.t
        a = t("V1.a")
        hw = a // 2 + t("V1.c1")
        h = max(a + 2 * t("V1.c1"), -(-t.area("M1.d") // (2 * hw)))
        hh = t.snap_up(-(-h // 2))
        return Rect("Metal1", x - hw, y - hh, x + hw, y + hh)

    def _m2_tracks(self):
        """Lines of the grid that carry Metal2: kept apart by a via pad and a spacing, so
        that Metal2 on two tracks never comes closer than Mn.b."""
        t = self.t
        pad = t("V1.a") + 2 * t("M2.c1")
        keep = []
        for lines, step, axis in ((self.xs, pad + t("M2.b"), self.mirror[0] if self.mirror else None),
                                  (self.ys, t("M2.a") + t("M2.b"), None)):
            seq = sorted(lines) if axis is None else sorted((v for v in lines if v <= axis), reverse=True)
            out, last = set(), None
            for v in seq:
                if last is None or abs(v - last) >= step:
                    out.add(v)
                    last = v
            if axis is not None:
                out |= {2 * axis - v for v in out}
            keep.append(out)
        return keep

    def _build(self):
        t, R = self.t, self.R
        xs, ys = self.xs, self.ys
        m2x, m2y = self._m2_tracks()
        res = []
        cost = COST
        for li, layer in enumerate(LAYERS):
            ix = [i for i in range(self.nx) if layer != "Metal2" or xs[i] in m2x]
            jy = [j for j in range(self.ny) if layer != "Metal2" or ys[j] in m2y]
            for a, i in enumerate(ix):
                for b, j in enumerate(jy):
                    if a + 1 < len(ix):
                        i2 = ix[a + 1]
                        res.append(Resource("wire", self.nid(li, i, j), self.nid(li, i2, j),
                                            [(layer, self._wire(layer, xs[i], ys[j], xs[i2], ys[j]))],
                                            cost[layer] * (xs[i2] - xs[i]), (layer, i, j, i2, j)))
                    if b + 1 < len(jy):
                        j2 = jy[b + 1]
                        res.append(Resource("wire", self.nid(li, i, j), self.nid(li, i, j2),
                                            [(layer, self._wire(layer, xs[i], ys[j], xs[i], ys[j2]))],
                                            cost[layer] * (ys[j2] - ys[j]), (layer, i, j, i, j2)))
        unit = t("M1.a") + t("M1.b")
        for i in range(self.nx):
            for j in range(self.ny):
                x, y = xs[i], ys[j]
                res.append(Resource("cont", self.nid(0, i, j), self.nid(1, i, j), self._cont(x, y),
                                    VIA_COST["cont"] * unit, ("cont", i, j)))
                if x in m2x and y in m2y:
                    res.append(Resource("via1", self.nid(1, i, j), self.nid(2, i, j), self._via1(x, y),
                                        VIA_COST["via1"] * unit, ("via1", i, j)))
        self.pin_node = {}
        for i in range(self.nx):
            if xs[i] not in self.pin_xs:
                continue
            for j in range(self.ny):
                pn = self.n_nodes + len(self.pin_node)
                self.pin_node[(i, j)] = pn
                res.append(Resource("pin", self.nid(1, i, j), pn, [("Metal1", self.pin_pad(xs[i], ys[j]))],
                                    0, ("pin", i, j)))
        # legality against the fixed shapes
        fh = SpatialHash(HASH_PITCHES * R.pad)
        for layer, r in self.fixed:
            fh.add(r, (layer, r))
        live = []
        for rs in res:
            ok, touch = self._fixed_check(rs, fh)
            if ok and len(touch) <= 1:
                rs.touch = next(iter(touch)) if touch else None
                live.append(rs)
        self.res = live
        for k, rs in enumerate(live):
            rs.id = k
        self.by_key = {rs.key: rs for rs in live}
        # adjacency
        self.adj = defaultdict(list)
        for rs in live:
            self.adj[rs.a].append((rs.b, rs))
            self.adj[rs.b].append((rs.a, rs))
        # conflicts between resources, computed when a resource is first taken (cached)
        self.rh = SpatialHash(HASH_PITCHES * R.pad)
        for rs in live:
            for layer, r in rs.rects:
                self.rh.add(r, (rs, layer, r))
        self._conf = {}
        # mirror images.  The dynamic nodes of a mirrored cell (the nets the mirror moves that
        # are not pins) take no Metal2: above the channel a Metal2 route faces its image with
        # no conductor between (Metal1 and GatPoly have the axis's supply straps and shields,
        # finish.axis_straps, devices.axis_shields), and a dynamic node carries no more wire
        # than it needs.  A cell with cross nets is the exception: their crossings of the axis
        # take the channel's tracks too (the XOR's 18 devices did not close in its first 51
        # tries without Metal2 for its dynamic nodes); cellsynth.symmetry measures what couples
        self.img = None
        self.sensitive = set()
        if self.mirror is not None and not self.free:
            self.sensitive = {n for n, m in self.mirror[1].items() if n != m and n not in self.pin_nets}
        if self.mirror is not None:
            self.img = {}
            for rs in live:
                k = self._mirror_key(rs.key)
                m = self.by_key.get(k)
                self.img[rs.id] = m.id if m is not None else None

    def conflicts(self, k):
        """(resources that conflict with k for another net, resources a net must not hold
        together with k: contacts or vias too close, or shapes joining with a sliver)."""
        if k in self._conf:
            return self._conf[k]
        R = self.R
        rs = self.res[k]
        conf, bad = set(), set()
        for layer, r in rs.rects:
            for other, ol, orr in self.rh.near(r, R.pad):
                if other is rs or ol != layer:
                    continue
                sp = R.space(layer, r, orr) if layer in R.same else 0
                touch = _touch(r, orr)
                if touch or _dist(r, orr) < sp:
                    conf.add(other.id)
                    if layer in ("Cont", "Via1") or (touch and not _clean_join(r, orr)):
                        bad.add(other.id)
                elif layer == "Via1" and _cheb(r, orr) <= self.R.via1_merge:
                    conf.add(other.id)          # two nets: Magic would merge the cuts
        self._conf[k] = (conf, bad)
        return conf, bad

    def _mirror_key(self, key):
        kind = key[0]
        if kind in ("cont", "via1", "pin"):
            return (kind, self.nx - 1 - key[1], key[2])
        layer, i, j, i2, j2 = key
        m = self.nx - 1
        return (layer, m - i2, j, m - i, j2)

    def _fixed_check(self, rs, fh):
        """(legal, nets touched) of a resource against the fixed shapes."""
        R, t = self.R, self.t
        touch = set()
        x0, x1 = self.bounds
        for layer, r in rs.rects:
            if layer in LAYERS and (r.x0 < x0[layer] or r.x1 > x1[layer]):
                return False, touch
            for fl, fr in fh.near(r, R.pad):
                if fl == layer and layer in LAYERS:
                    # touching or closer than the spacing: legal only for that shape's net
                    if _touch(r, fr):
                        if not _clean_join(r, fr):
                            return False, touch      # a sliver where they join
                        touch.add(fr.net)
                    elif _dist(r, fr) < R.space(layer, r, fr):
                        # legal only for that shape's net, and only where the gap between
                        # them can be filled (cellsynth.finish closes it)
                        if not self._gap_fillable(layer, gap_box(r, fr), fr.net, fh):
                            return False, touch
                        touch.add(fr.net)
                elif fl == "Activ" and layer == "GatPoly":
                    if _touch(r, fr) or _dist(r, fr) < t("Gat.d"):
                        return False, touch
                elif fl == "Activ" and layer == "Cont":
                    if _touch(r, fr) or _dist(r, fr) < t("Cnt.e"):
                        return False, touch
                elif fl == layer and layer in ("Cont", "Via1"):
                    if _touch(r, fr) or _dist(r, fr) < R.same[layer]:
                        return False, touch
                    if layer == "Via1" and _cheb(r, fr) <= R.via1_merge:
                        touch.add(fr.net)       # legal only for that cut's net (Magic merge)
        return True, touch

    def _gap_fillable(self, layer, g, net, fh):
        R, t = self.R, self.t
        for fl, fr in fh.near(g, R.pad):
            if fl == layer and fr.net != net and (_touch(g, fr) or _dist(g, fr) < R.space(layer, g, fr)):
                return False
            if layer == "GatPoly" and fl == "Activ" and (_touch(g, fr) or _dist(g, fr) < t("Gat.d")):
                return False
        return True

    # ---------------------------------------------------------------- terminals
    def term_nodes(self, term):
        li = LAYERS.index(term.layer)
        r = term.rect
        out = set()
        for i, x in enumerate(self.xs):
            if r.x0 <= x <= r.x1:
                for j, y in enumerate(self.ys):
                    if r.y0 <= y <= r.y1:
                        out.add(self.nid(li, i, j))
        return out

    # ---------------------------------------------------------------- routing
    def reset(self, schedule=0):
        """Forget every route, history and penalty; take a negotiation schedule."""
        self.schedule = PRESENT[schedule]
        for a in ("use", "occ", "hist"):
            if hasattr(self, a):
                delattr(self, a)

    def route(self, nets):
        """nets: {net: [(node set, virtual)]}: each set a terminal, all to be joined; a
        terminal's nodes are connected among themselves unless it is virtual (the choice of a
        pin track, a crossing of the axis: reaching one node of it is enough).
        Returns {net: [resource]} or raises LayoutError naming the net."""
        if not hasattr(self, "use"):
            self.use = {}                      # net -> list of resource ids
            self.occ = [defaultdict(int) for _ in self.res]
            self.hist = [0.0] * len(self.res)
        hist = self.hist
        pres, grow, incremental = self.schedule
        order = sorted(nets, key=lambda n: (-len(nets[n]), n))
        todo = order
        fewest, since = None, 0
        for rnd in range(ROUNDS):
            for net in todo:
                self._ripup(net)
                path = self._route_net(net, nets[net], pres)
                if path is None:
                    raise LayoutError(f"{self.name}: net {net} cannot be routed "
                                      f"(a terminal is unreachable on the grid)")
                self._commit(net, path)
            bad = self._conflicts()
            if not bad:
                self.rounds = rnd + 1
                return {n: [self.res[k] for k in ids] for n, ids in self.use.items()}
            if fewest is None or len(bad) < fewest:
                fewest, since = len(bad), 0
            else:
                since += 1
                if since >= STALL:
                    break
            for k in bad:
                hist[k] += HISTORY
            pres *= grow
            # the next round routes again only the nets in conflict (and their images' owners)
            busy = {n for k in bad for n in self._users(k)}
            if self.mirror is not None:
                busy |= {self.mirror[1].get(n, n) for n in busy}
            todo = [n for n in order if n in busy] if incremental else order
        worst = sorted({n for k in bad for n in self._users(k)})
        raise LayoutError(f"{self.name}: routing does not close after {rnd + 1} rounds; "
                          f"nets still in conflict: {', '.join(worst)}")

    def resources_near(self, boxes, pad):
        """Ids of the resources in use whose shapes come within `pad` of any of the boxes
        (x0, y0, x1, y1)."""
        out = set()
        for ids in self.use.values():
            for k in ids:
                for _, r in self.res[k].rects:
                    if any(r.x0 - pad <= bx1 and bx0 <= r.x1 + pad and r.y0 - pad <= by1 and by0 <= r.y1 + pad
                           for bx0, by0, bx1, by1 in boxes):
                        out.add(k)
                        break
        return out

    def penalise(self, ids, cost):
        """Make resources dearer for every net (and their mirror images): a repair after the
        own check found a fault at them."""
        for k in ids:
            self.hist[k] += cost
            if self.img is not None and self.img[k] is not None:
                self.hist[self.img[k]] += cost

    def _users(self, k):
        return [n for n, ids in self.use.items() if k in ids]

    def _commit(self, net, ids):
        full = []
        for k in ids:
            full.append((net, k))
            if self.img is not None and net not in self.free:
                m = self.img[k]
                mnet = self.mirror[1].get(net, net)
                if m is None:
                    raise LayoutError(f"{self.name}: no mirror image of a resource of {net}")
                if m != k or mnet != net:
                    full.append((mnet, m))
        for n, k in full:
            self.use.setdefault(n, [])
            if k not in self.use[n]:
                self.use[n].append(k)
                self.occ[k][n] += 1
                for o in self.conflicts(k)[0]:
                    self.occ[o][n] += 1

    def _ripup(self, net):
        nets = [net]
        if self.mirror is not None and net not in self.free:
            m = self.mirror[1].get(net, net)
            if m != net:
                nets.append(m)
        for n in nets:
            for k in self.use.pop(n, []):
                self.occ[k][n] -= 1
                for o in self.conflicts(k)[0]:
                    self.occ[o][n] -= 1

    def _conflicts(self):
        bad = set()
        for n, ids in self.use.items():
            for k in ids:
                if any(v > 0 and m != n for m, v in self.occ[k].items()):
                    bad.add(k)
        return bad

    def _legal(self, rs, net):
        if rs.kind == "via1" and net in self.sensitive:
            return False            # a dynamic node of a mirrored cell stays off Metal2
        if rs.touch is not None and rs.touch != net:
            return False
        if self.img is not None and net not in self.free:
            mnet = self.mirror[1].get(net, net)
            m = self.img[rs.id]
            if m is None:
                return False
            if mnet != net and (m == rs.id or m in self.conflicts(rs.id)[0]):
                return False
            if rs.kind != "pin" and mnet != net:
                # half A's nets stay left of the axis
                axis = self.mirror[0]
                if max(r.x1 for _, r in rs.rects) > axis:
                    return False
        return True

    def _route_net(self, net, groups, pres):
        # the largest real terminal first (a rail for the supplies), virtual ones last
        groups = sorted(((set(g), v) for g, v in groups if g), key=lambda gv: (gv[1], -len(gv[0])))
        if len(groups) < 2:
            return []
        tree = set(groups[0][0])
        todo = groups[1:]
        used = []
        unit = self.t("M1.a") + self.t("M1.b")
        while todo:
            targets = set().union(*(g for g, _ in todo))
            tb = self._bbox(targets)
            forbid = set()
            for k in used:
                forbid |= self.conflicts(k)[1]
            hit, prev = self._search(net, tree, targets, tb, forbid, pres, unit)
            if hit is None and forbid:
                # boxed in by its own earlier connections: search again without that rule
                # (the finishing and the own check judge the result)
                hit, prev = self._search(net, tree, targets, tb, set(), pres, unit)
            if hit is None:
                return None
            n = hit
            path_nodes = [n]
            while n not in tree:
                p, k = prev[n]
                used.append(k)
                n = p
                path_nodes.append(n)
            tree.update(path_nodes)
            for g, virtual in groups:
                if g & tree and not virtual:
                    tree |= g
            todo = [(g, v) for g, v in todo if not (g & tree)]
        return used

    def _search(self, net, tree, targets, tb, forbid, pres, unit):
        """A* from the tree to the nearest target node; (hit node or None, predecessors)."""
        dist, prev, h = {}, {}, []
        for n in tree:
            dist[n] = 0
            heapq.heappush(h, (self._h(n, tb), 0, n))
        while h:
            f, d, n = heapq.heappop(h)
            if d > dist.get(n, math.inf):
                continue
            if n in targets:
                return n, prev
            for m, rs in self.adj.get(n, ()):
                if rs.id in forbid or not self._legal(rs, net):
                    continue
                occ = sum(1 for o, v in self.occ[rs.id].items() if v > 0 and o != net)
                if self.free and net not in self.free:
                    # the image this net's image takes: a cross net there is a conflict too
                    occ += sum(1 for o, v in self.occ[self.img[rs.id]].items() if v > 0 and o in self.free)
                c = rs.base + self.hist[rs.id] * unit + pres * occ * OCCUPIED * unit
                nd = d + c
                if nd < dist.get(m, math.inf):
                    dist[m] = nd
                    prev[m] = (n, rs.id)
                    heapq.heappush(h, (nd + self._h(m, tb), nd, m))
        return None, prev

    def _bbox(self, nodes):
        xs, ys = [], []
        for n in nodes:
            nd = self.node(n)
            if nd is None:
                continue
            xs.append(self.xs[nd[1]])
            ys.append(self.ys[nd[2]])
        if not xs:
            return None
        return min(xs), max(xs), min(ys), max(ys)

    def _h(self, n, tb):
        nd = self.node(n)
        if nd is None or tb is None:
            return 0
        x, y = self.xs[nd[1]], self.ys[nd[2]]
        x0, x1, y0, y1 = tb
        return max(0, x0 - x, x - x1) + max(0, y0 - y, y - y1)
