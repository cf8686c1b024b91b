"""Placer: fingers into gate columns (PMOS over NMOS), the column order and every finger's
orientation computed, diffusion shared along the rows wherever neighbours allow.

  1. Columns: a PMOS and an NMOS finger with the same gate net share a column (one straight
     poly); the remaining fingers pair up, those with a diffusion net in common first; the
     rest stand alone (the other row is empty there).
  2. Order: every order of the columns is scored by the diffusion breaks it needs (a dynamic
     programme over the fingers' orientations, both rows at once), then by wire length
     (span of each net in columns; nets that cross a mirror axis count their distance to it).
     Exhaustive up to EXACT_MAX columns; beyond, two starts (greedy insertion, the spectral
     order of the net graph), each improved by local search limited by a count.  Ties are
     broken by the names: the same CDL gives the same order.
  3. Slots: diffusion (D) and gate (G) slots left to right; a break is two D slots; each D
     slot's contact decided (a net that reaches anything else gets contacts, a stack's inner
     node none); x positions from the rules (Cnt.f, Cnt.c, Act.b, Gat.b, Act.c, Gat.d).
All distances come from the rule table."""
from collections import defaultdict
from dataclasses import dataclass, field
import random
from itertools import permutations

from .netlist import LayoutError
from .tech import tech

ROWS = ("p", "n")
EXACT_MAX = 7              # columns ordered exhaustively up to this many
LOCAL_STEPS = 400          # improving moves of the local search for larger cells (a count)
KICKS = 8                  # kicks of the iterated local search (a count)
REACH = 12                 # a local move spans at most this many places (a count)
PATHS_KEPT = 4             # orientation paths kept per end state of the row programme, for
                           # orders searched exhaustively (a count; beyond EXACT_MAX columns one)
SEED = 1                   # its generator's seed: the same CDL gives the same order
DIGITS = 9                 # the spectral order's values rounded (ties then go by name: the same on every machine)


@dataclass
class Column:
    f: dict                # row -> Finger or None

    def gate(self, r):
        return self.f[r].g if self.f[r] else None


@dataclass
class DSlot:
    net: dict                                  # row -> net or None
    contact: dict = field(default_factory=dict)  # row -> bool
    wl: dict = field(default_factory=dict)     # row -> width of the finger on the left (0: none)
    wr: dict = field(default_factory=dict)     # row -> width of the finger on the right
    x: int = 0                                 # contact centre (or slot centre)
    island_l: dict = field(default_factory=dict)  # row -> True where an active island starts here
    island_r: dict = field(default_factory=dict)  # row -> True where an active island ends here


@dataclass
class GSlot:
    col: Column
    x0: int = 0
    l: int = 0

    @property
    def xc(self):
        """The slot's routing line: on the grid, inside the gate."""
        return self.x0 + tech().snap_down(self.l // 2)


@dataclass
class Placement:
    slots: list
    width: int
    bands: dict            # row -> (y of the rail-side edge, widest finger)
    axis: int = None       # mirror axis x (None: not mirrored)
    n_half: int = 0        # slots of half A (mirrored cells)
    shield: bool = False   # the gates beside the axis carry dynamic nodes: a line of a
                           # data-independent net between them (devices.axis_shields)

    def active_y(self, r, w):
        e = self.bands[r][0]
        return (e, e + w) if r == "n" else (e - w, e)

    def dslots(self):
        return [s for s in self.slots if isinstance(s, DSlot)]

    def gslots(self):
        return [s for s in self.slots if isinstance(s, GSlot)]


# ------------------------------------------------------------------ columns
def columns(fs):
    P = [f for f in fs if f.kind == "p"]
    N = [f for f in fs if f.kind == "n"]
    cols = []
    for g in sorted({f.g for f in P} & {f.g for f in N}):
        ps = [f for f in P if f.g == g]
        ns = [f for f in N if f.g == g]
        for a, b in zip(ps, ns):
            cols.append(Column({"p": a, "n": b}))
            P.remove(a)
            N.remove(b)
    # leftovers: pair those sharing a diffusion net first
    while P and N:
        best = None
        for a in P:
            for b in N:
                share = len(set(a.terms()) & set(b.terms()))
                key = (-share, a.name, b.name)
                if best is None or key < best[0]:
                    best = (key, a, b)
        _, a, b = best
        cols.append(Column({"p": a, "n": b}))
        P.remove(a)
        N.remove(b)
    cols += [Column({"p": a, "n": None}) for a in P]
    cols += [Column({"p": None, "n": b}) for b in N]
    return cols


# ------------------------------------------------------------------ order
def score(order, axis_nets=(), avoid=()):
    """(breaks, (axis penalty, wire length, density), orientations) of a column order.  A
    finger's orientation 0 puts its d on the left, 1 its s.  Dynamic programme over both rows'
    orientations; among the orientations with the fewest breaks, the shortest wire length
    (for cells of up to EXACT_MAX columns: PATHS_KEPT paths per state)."""
    states = {(None, None): [(0, ())]}     # (right net of the last P finger, of the last N finger)
    keep = PATHS_KEPT if len(order) <= EXACT_MAX else 1
    for c in order:
        nxt = {}
        for (rp, rn), (cost, path) in ((k, v) for k, kept in states.items() for v in kept):
            for op in ((0, 1) if c.f["p"] else (None,)):
                for on in ((0, 1) if c.f["n"] else (None,)):
                    brk = False
                    right = {}
                    for r, o, last in (("p", op, rp), ("n", on, rn)):
                        f = c.f[r]
                        if f is None:
                            right[r] = None
                            continue
                        left = f.d if o == 0 else f.s
                        right[r] = f.s if o == 0 else f.d
                        if last is not None and last != left:
                            brk = True
                    key = (right["p"], right["n"])
                    nxt.setdefault(key, []).append((cost + (1 if brk else 0), path + ((op, on),)))
        # per state the `keep` best (fewest breaks, then by name): the wire length, not
        # additive along the row, picks among them at the end
        states = {k: sorted(v)[:keep] for k, v in nxt.items()}
    # nets in `avoid` (a mirrored cell's dynamic nodes) should not face their images across
    # the axis, at the end of half A: neither a diffusion of one (its strap would face the
    # image's a break apart) nor a gate of one beside an axis that the halves share (the end
    # nets are axis nets: the two polys one contact apart).  Either costs more than any
    # order's breaks (cellsynth.symmetry measures the coupling; a break elsewhere in the half
    # is the cheaper cure)
    last = order[-1] if order and avoid else None
    face = len(order) + 1

    def facing(key):
        if last is None:
            return False
        if any(n in avoid for n in key):
            return True
        return all(n is None or n in axis_nets for n in key) and any(last.gate(r) in avoid for r in ROWS)
    cands = [(cost + (face if facing(key) else 0), sum(1 for n in key if n in avoid), path)
             for key, kept in states.items() for cost, path in kept]
    least = min(c[:2] for c in cands)
    best = min((*_wirelength(order, path, axis_nets), path) for b, pen, path in cands if (b, pen) == least)
    wl, dens, path = best
    return least[0], (least[1], wl, dens), path


def key(sc, objective):
    """The comparison key of a score (breaks, (axis penalty, wire length, density), path):
    'width' puts the fewest diffusion breaks first, then the wire length; 'density' the fewest
    nets over any point of the row first (the channel's track demand; then the fewest points at that count, a
    slope for the local search), then the breaks."""
    b, (pen, wl, dens), _ = sc
    return (b, pen, wl, dens) if objective == "width" else (dens, b, pen, wl)


def _wirelength(order, path, axis_nets):
    """(sum of the nets' spans, (the most spans over any point of the row, the number of
    points that have it)), in half columns."""
    span = {}
    for i, (c, (op, on)) in enumerate(zip(order, path)):
        for r, o in (("p", op), ("n", on)):
            f = c.f[r]
            if f is None:
                continue
            for net, pos in ((f.g, 2 * i + 1), (f.d if o == 0 else f.s, 2 * i), (f.s if o == 0 else f.d, 2 * i + 2)):
                lo, hi = span.get(net, (pos, pos))
                span[net] = (min(lo, pos), max(hi, pos))
    end = 2 * len(order)
    wl = 0
    for net, (lo, hi) in span.items():
        if net in ("VDD", "VSS"):
            continue
        if net in axis_nets:
            hi = end
        wl += hi - lo
    cover = [0] * (end + 1)
    for net, (lo, hi) in span.items():
        if net not in ("VDD", "VSS"):
            for x in range(lo, hi):
                cover[x] += 1
    top = max(cover)
    return wl, (top, cover.count(top))


def order_columns(cols, axis_nets=(), avoid=(), objective="width"):
    """The column order and orientations that minimise the objective (see key())."""
    cols = sorted(cols, key=lambda c: tuple(c.f[r].name if c.f[r] else "" for r in ROWS))
    best = None
    if len(cols) <= EXACT_MAX:
        for perm in permutations(range(len(cols))):
            o = [cols[i] for i in perm]
            sc = score(o, axis_nets, avoid)
            k = (key(sc, objective), perm)
            if best is None or k < best[0]:
                best = (k, o, sc[2])
        return best[1], best[2]
    # two starts, greedy insertion and the spectral order, each improved by local search
    # (limited by count); the better result is kept
    def cost(t):
        return key(score(t, axis_nets, avoid), objective)
    best = None
    for o in (_greedy(cols, axis_nets, avoid, objective), _spectral(cols)):
        o, cur = _local_search(o, cost(o), cost)
        if best is None or cur < best[0]:
            best = (cur, o)
    # iterated local search: the best order kicked (a segment moved elsewhere, from a
    # seeded generator) and searched again, kept where it improves (KICKS, a count)
    rng = random.Random(SEED)
    cur, o = best
    for _ in range(KICKS):
        n = len(o)
        i, j = sorted(rng.sample(range(n + 1), 2))
        seg, rest = o[i:j], o[:i] + o[j:]
        at = rng.randrange(len(rest) + 1)
        t, k = _local_search(rest[:at] + seg + rest[at:], None, cost)
        if k < cur:
            o, cur = t, k
    best = (cur, o)
    o = best[1]
    return o, score(o, axis_nets, avoid)[2]


def _greedy(cols, axis_nets, avoid, objective):
    """Columns inserted one by one (in name order) where the objective is least."""
    o = []
    for c in cols:
        cand = None
        for i in range(len(o) + 1):
            t = o[:i] + [c] + o[i:]
            k = key(score(t, axis_nets, avoid), objective)
            if cand is None or k < cand[0]:
                cand = (k, t)
        o = cand[1]
    return o


def _spectral(cols):
    """Columns in the order of the Fiedler vector of the net graph (clique model, each net
    of k columns weighted 1/(k-1); supplies left out): a linear arrangement that keeps
    connected columns close, the classic start for the minimum-cut ordering of a row."""
    import numpy as np
    n = len(cols)
    on = defaultdict(set)
    for i, c in enumerate(cols):
        for r in ROWS:
            f = c.f[r]
            if f is not None:
                for net in (f.g, f.d, f.s):
                    if net not in ("VDD", "VSS"):
                        on[net].add(i)
    lap = np.zeros((n, n))
    for net in sorted(on):
        m = sorted(on[net])
        if len(m) < 2:
            continue
        w = 1.0 / (len(m) - 1)
        for a in m:
            for b in m:
                if a != b:
                    lap[a, b] -= w
                    lap[a, a] += w
    v = np.linalg.eigh(lap)[1][:, 1]
    if v[int(np.argmax(np.abs(v)))] < 0:          # the sign of an eigenvector is arbitrary
        v = -v
    return [cols[i] for i in sorted(range(n), key=lambda i: (round(float(v[i]), DIGITS), i))]


def _local_search(o, cur, cost):
    """First-improvement local search over _moves, the scan resuming after the last move
    taken (a circular scan: every move is looked at between two improvements, none twice in
    a row); stops at a local optimum (a whole scan without improvement) or after LOCAL_STEPS
    improvements (a count).  cur: the cost of o (None: computed here)."""
    if cur is None:
        cur = cost(o)
    moves = _moves(len(o))
    at = 0
    for _ in range(LOCAL_STEPS):
        for n in range(len(moves)):
            m = moves[(at + n) % len(moves)]
            t = _apply(o, m)
            k = cost(t)
            if k < cur:
                o, cur = t, k
                at = (at + n + 1) % len(moves)
                break
        else:
            break
    return o, cur


def _moves(n):
    """The neighbours of an order of n columns, as (kind, i, j): two columns swapped, a
    segment reversed (2-opt), a column moved elsewhere, each within REACH places (every
    pair in a cell of up to REACH + 1 columns; the kicks of the iterated search move
    segments farther)."""
    out = []
    for i in range(n):
        for j in range(i + 1, min(n, i + REACH + 1)):
            out += [("swap", i, j), ("reverse", i, j)]
    out += [("move", i, j) for i in range(n) for j in range(max(0, i - REACH), min(n, i + REACH + 1)) if j != i]
    return out


def _apply(o, m):
    kind, i, j = m
    if kind == "swap":
        t = list(o)
        t[i], t[j] = t[j], t[i]
        return t
    if kind == "reverse":
        return o[:i] + o[i:j + 1][::-1] + o[j + 1:]
    rest = o[:i] + o[i + 1:]
    return rest[:j] + [o[i]] + rest[j:]


# ------------------------------------------------------------------ slots
def slots(order, path):
    """The slot sequence D G D G ... D with a double D at every break."""
    out = []
    last = {r: None for r in ROWS}       # (net, width) of the previous finger's right side
    for i, (c, (op, on)) in enumerate(zip(order, path)):
        left, right = {}, {}
        for r, o in (("p", op), ("n", on)):
            f = c.f[r]
            if f is None:
                left[r] = right[r] = None
                continue
            left[r] = f.d if o == 0 else f.s
            right[r] = f.s if o == 0 else f.d
        brk = any(last[r] is not None and left[r] is not None and last[r][0] != left[r] for r in ROWS)
        prevcol = out[-1].col if out else None
        if brk:
            a = DSlot({r: (last[r][0] if last[r] else None) for r in ROWS})
            b = DSlot({r: left[r] for r in ROWS})
            for r in ROWS:
                a.wl[r], a.wr[r] = (_w(prevcol, r), 0)
                b.wl[r], b.wr[r] = (0, _w(c, r))
                # a row that does not break carries its net through both slots
                if last[r] is not None and left[r] is not None and last[r][0] == left[r]:
                    a.wr[r] = b.wl[r] = min(_w(prevcol, r), _w(c, r))
                elif last[r] is not None and left[r] is None:
                    b.net[r] = None
                elif last[r] is None and left[r] is not None:
                    a.net[r] = None
            out += [a, b]
        else:
            d = DSlot({r: (left[r] if left[r] is not None else (last[r][0] if last[r] else None)) for r in ROWS})
            for r in ROWS:
                d.wl[r], d.wr[r] = _w(prevcol, r), _w(c, r)
            out.append(d)
        out.append(GSlot(c))
        for r in ROWS:
            last[r] = (right[r], _w(c, r)) if right[r] is not None else None
    d = DSlot({r: (last[r][0] if last[r] else None) for r in ROWS})
    for r in ROWS:
        d.wl[r], d.wr[r] = _w(out[-1].col, r), 0
    out.append(d)
    return out


def _w(col, r):
    if col is None or col.f[r] is None:
        return 0
    return col.f[r].w


def mark_contacts(sl, needs):
    """needs(net) -> True where the net reaches something besides this diffusion."""
    for s in sl:
        if isinstance(s, DSlot):
            for r in ROWS:
                n = s.net[r]
                if n is not None and not (s.wl[r] or s.wr[r]):
                    s.net[r] = None
                    n = None
                s.contact[r] = n is not None and (needs(n, s, r) or not (s.wl[r] and s.wr[r]))


def positions(sl, x_start):
    """x of every slot, left to right; x_start is the left edge of the first active.
    Returns the right edge of the last active."""
    t = tech()
    a, ce = t("Cnt.a"), t("Cnt.c")
    nxt_gate = None         # leftmost x0 of the next gate
    prev = None
    for s in sl:
        f = gate_space(s) if isinstance(s, DSlot) else 0
        if isinstance(s, GSlot):
            s.l = max(s.col.f[r].l for r in ROWS if s.col.f[r])
            s.x0 = nxt_gate
            gate_x1 = s.x0 + s.l
        elif prev is None:
            s.x = x_start + ce + a // 2
            nxt_gate = s.x + a // 2 + f
        elif isinstance(prev, DSlot):            # a break: islands Act.b apart
            s.x = prev.x + a + 2 * ce + t("Act.b")
            nxt_gate = s.x + a // 2 + f
        elif any(s.contact.values()):
            s.x = gate_x1 + f + a // 2
            nxt_gate = s.x + a // 2 + f
        else:                                    # a stack's inner node: gates Gat.b apart
            unequal = any(s.wl[r] and s.wr[r] and s.wl[r] != s.wr[r] for r in ROWS)
            gap = max(t("Gat.b"), t("Act.c") + t("Gat.d")) if unequal else t("Gat.b")
            s.x = gate_x1 + t.snap_down(gap // 2)
            nxt_gate = gate_x1 + gap
        prev = s
    return sl[-1].x + a // 2 + ce


def narrow(s, r):
    """A contacted diffusion whose fingers are narrower than a contact with its enclosure:
    drawn with a wider Activ around the contact (a dog-bone)."""
    t = tech()
    hs = [h for h in (s.wl[r], s.wr[r]) if h]
    return bool(s.contact.get(r)) and bool(hs) and min(hs) < t("Cnt.a") + 2 * t("Cnt.c")


def gate_space(s):
    """Gate edge to contact edge of a diffusion slot: Cnt.f, or for a dog-bone the Activ
    extension Act.c plus the contact's enclosure Cnt.c (its wider Activ faces the gate)."""
    t = tech()
    if any(narrow(s, r) for r in ROWS):
        return t("Act.c") + t("Cnt.c")
    return t("Cnt.f")


def row_bands(channel_extra=0):
    """Rail-side edges of the NMOS and PMOS actives (from the rules and row conventions) and
    the widest finger each row holds; channel_extra nm taken from the bands for routing."""
    t = tech()
    rail_half = t.r("rail", "width") // 2
    h = t.r("height")
    ptap, ntap = t.r("tap", "ptap_activ"), t.r("tap", "ntap_activ")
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
    n_top = min(t.r("nwell", "y")[0] - t("NW.d"), t.r("psd", "pmos_y")[0] - t("pSD.j"))
    p_bot = max(t.r("nwell", "y")[0] + t("NW.c"), t.r("psd", "pmos_y")[0] + t("pSD.i"))
    n_bot, p_top = t.snap_up(n_bot), t.snap_down(p_top)
    wn, wp = t.snap_down(n_top - n_bot), t.snap_down(p_top - p_bot)
    # the channel grows by channel_extra, shared between the rows in proportion to their bands
    cut_n = t.snap_down(channel_extra * wn // (wn + wp))
    cut_p = t.snap_down(channel_extra - cut_n)
    return {"n": (n_bot, wn - cut_n), "p": (p_top, wp - cut_p)}


def margins():
    """Distance from the cell edge to our nearest active / poly / metal: half of each space."""
    t = tech()
    return t.snap_up(max(t("Act.b"), t("Gat.b"), t("M1.b"), t("M2.b")) // 2 + t.grid // 2)


def place(fs, bands, sigma=None, reach=(), pins=(), objective="width"):
    """fs: the fingers to place (half A's when mirrored); sigma: mirror map (netlist.Mirror)
    or None; reach: nets that reach beyond their diffusions (pins, supplies, gate nets).
    Returns a Placement of the whole cell."""
    t = tech()
    cols = columns(fs)
    if not cols:
        raise LayoutError("no devices to place")
    axis_nets = sigma.axis_nets() if sigma is not None else ()
    avoid = {n for n, m in sigma.net.items() if n != m and n not in pins} if sigma is not None else ()
    order, path = order_columns(cols, axis_nets, avoid, objective)
    sl = slots(order, path)
    if sigma is not None:
        k = len(sl)
        sl = sl + _mirrored(sl, sigma)
        sl = _join_axis(sl, k)
    seen = defaultdict(int)
    for s in sl:
        if isinstance(s, DSlot):
            for r in ROWS:
                if s.net[r] is not None:
                    seen[s.net[r]] += 1
    mark_contacts(sl, lambda n, s, r: n in reach or seen[n] > 1)
    m = margins()
    site = t.r("site_width")
    if sigma is None:
        right = positions(sl, m)
        need = right + m
        W = -(-need // site) * site
        shift = t.snap_down((W - need) // 2)
        _shift(sl, shift)
        return Placement(sl, W, bands)
    right = positions(sl, m)
    axis_raw = _axis_x(sl)
    axis = -(-axis_raw // site) * site
    _shift(sl, axis - axis_raw)
    W = 2 * axis
    if right + (axis - axis_raw) + m > W:
        raise LayoutError("mirrored placement does not close at the axis")
    last = next(x for x in reversed(sl[:_half_len(sl)]) if isinstance(x, GSlot))
    return Placement(sl, W, bands, axis=axis, n_half=_half_len(sl),
                     shield=any(last.col.gate(r) in avoid for r in ROWS))


def _shift(sl, dx):
    for s in sl:
        if isinstance(s, GSlot):
            s.x0 += dx
        else:
            s.x += dx


def _mirrored(sl, sigma):
    """The mirror image of half A's slots: reversed, nets and devices by the mirror map."""
    out = []
    for s in reversed(sl):
        if isinstance(s, GSlot):
            f = {r: (sigma.finger(s.col.f[r]) if s.col.f[r] else None) for r in ROWS}
            out.append(GSlot(Column(f)))
        else:
            d = DSlot({r: (sigma.net[s.net[r]] if s.net[r] is not None else None) for r in ROWS})
            d.wl, d.wr = dict(s.wr), dict(s.wl)
            d.contact = dict(s.contact)
            out.append(d)
    return out


def _join_axis(sl, k):
    """Half A ends with a D slot at index k-1, its image starts at k: one shared slot where
    both rows carry the same net (or nothing), else a break across the axis (where the
    router's shield line can stand in the channel, devices.axis_shields)."""
    a, b = sl[k - 1], sl[k]
    if all(a.net[r] == b.net[r] for r in ROWS):
        m = DSlot(dict(a.net), contact={r: False for r in ROWS},
                  wl=dict(a.wl), wr=dict(b.wr))
        return sl[:k - 1] + [m] + sl[k + 1:]
    for r in ROWS:     # a row with the same net on both sides stays one island across
        if a.net[r] is not None and a.net[r] == b.net[r]:
            w = min(x for x in (a.wl[r], b.wr[r]) if x) if (a.wl[r] or b.wr[r]) else 0
            a.wr[r] = b.wl[r] = w
    return sl


def _axis_x(sl):
    n = len(sl)
    if n % 2:                          # odd: a shared slot in the middle
        return sl[n // 2].x
    a, b = sl[n // 2 - 1], sl[n // 2]
    return (a.x + b.x) // 2


def _half_len(sl):
    return (len(sl) + 1) // 2
