"""Schematic analysis for the layout engine: fingers (m, nf and folding), complementary pin
pairs, and the mirror map of a dual-rail cell found by graph isomorphism.

Nothing here is read from a placement file: the CDL alone decides.
  * fingers(sub, wmax): every device as one or more fingers no wider than its row band
    (m copies, at least nf fingers each, more where W exceeds the band), widths on the grid.
  * complementary pairs: pins X and X_N.
  * mirror(sub): an involution sigma of the circuit (devices and nets) that swaps every output
    pair, swaps or fixes each input pair, fixes the supplies and the other pins, and maps no
    device to itself.  Found by backtracking (limited by a count of steps), trying the
    swap sets with the most swapped pairs first.  With it the cell is drawn as half A and its
    mirror image; without it the cell is drawn as one piece.
"""
from dataclasses import dataclass, field
from itertools import combinations

from .tech import nm, tech

SUPPLIES = ("VDD", "VSS")
SEARCH_STEPS = 200000      # limit of the isomorphism search, by count


class LayoutError(SystemExit):
    """The engine cannot draw this schematic: the message names the device or net."""


@dataclass
class Finger:
    name: str          # device name, with /k for the k-th finger
    dev: object        # cellsynth.cdl.Mos
    kind: str          # 'p' or 'n'
    d: str
    g: str
    s: str
    w: int             # nm
    l: int             # nm

    def terms(self):
        return (self.d, self.s)


def check_devices(sub):
    """Devices the engine cannot draw in any try: stop with file, line and device."""
    t = tech()
    for dev in sub.devices:
        if nm(dev.w) < t("Act.a"):
            raise LayoutError(f"{sub.path}:{dev.line}: {dev.name}: W={dev.w}u is below Act.a "
                              f"({t.rules['Act.a'].um}u)")
        if nm(dev.l) < t("Gat.a"):
            raise LayoutError(f"{sub.path}:{dev.line}: {dev.name}: L={dev.l}u is below Gat.a "
                              f"({t.rules['Gat.a'].um}u)")


def fingers(sub, wmax):
    """wmax: row -> widest finger (nm) the row band holds."""
    t = tech()
    g = t.grid
    out = []
    for dev in sub.devices:
        w, l = nm(dev.w), nm(dev.l)
        if w < t("Act.a"):
            raise LayoutError(f"{sub.path}:{dev.line}: {dev.name}: W={dev.w}u is below Act.a")
        if l < t("Gat.a"):
            raise LayoutError(f"{sub.path}:{dev.line}: {dev.name}: L={dev.l}u is below Gat.a")
        nf = max(dev.nf, -(-w // wmax[dev.kind]))
        units = w // g
        if units // nf * g < t("Act.a"):
            raise LayoutError(f"{sub.path}:{dev.line}: {dev.name}: W={dev.w}u in {nf} fingers "
                              f"(row band {wmax[dev.kind] / 1000}u) is below Act.a per finger")
        widths = [(units // nf + (1 if k < units % nf else 0)) * g for k in range(nf)]
        for m in range(dev.m):
            for k, fw in enumerate(widths):
                tag = dev.name + (f"/m{m}" if dev.m > 1 else "") + (f"/f{k}" if nf > 1 else "")
                out.append(Finger(tag, dev, dev.kind, dev.d, dev.g, dev.s, fw, l))
    return out


def pairs(sub):
    """{X: X_N} for every pin X whose complement X_N is a pin too."""
    ps = set(sub.pins)
    return {p: p + "_N" for p in sub.pins if p + "_N" in ps}


def _outputs(sub, pr):
    return [p for p in pr if sub.pininfo.get(p, "") == "O" or sub.pininfo.get(p + "_N", "") == "O"]


@dataclass
class Mirror:
    net: dict                      # net -> image (self for axis nets)
    dev: dict                      # device name -> image device name
    half: list = field(default_factory=list)    # device names of half A
    swapped: tuple = ()            # the pin pairs swapped
    devs: dict = field(default_factory=dict)    # device name -> Mos
    routed: bool = True    # False: a net the mirror moves touches both halves (e.g. an input
    #                        rail of an XOR): such a net and its image cannot both cross the
    #                        axis as each other's images (they would meet on it)
    cross: tuple = ()      # those nets (pins: input rails that feed both halves): routed as
    #                        whole nets; every other net of the halves is routed as mirror images

    def finger(self, f):
        """The image of a finger of half A: the image device, nets through the map."""
        img = self.devs[self.dev[f.dev.name]]
        return Finger(img.name + f.name[len(f.dev.name):], img, f.kind,
                      self.net[f.d], self.net[f.g], self.net[f.s], f.w, f.l)

    def axis_nets(self):
        return sorted(n for n, m in self.net.items() if n == m)


def _attrs(d):
    return (d.kind, d.w, d.l, d.m, d.nf, d.b)


def mirror(sub):
    """The mirror map of a dual-rail cell, or None (not dual-rail, or halves not isomorphic)."""
    pr = pairs(sub)
    outs = _outputs(sub, pr)
    if not pr or not outs:
        return None
    ins = [p for p in pr if p not in outs]
    found = []
    # swap sets: every output pair; input pairs, most swapped first, then in name order
    for k in range(len(ins), -1, -1):
        for sw in combinations(sorted(ins), k):
            swapped = tuple(sorted(outs)) + sw
            fixed = {n: n for n in SUPPLIES}
            for p in sub.pins:
                if p not in fixed:
                    fixed[p] = p
            for p in swapped:
                fixed[p], fixed[pr[p]] = pr[p], p
            budget = [SEARCH_STEPS]
            m = _search(sub, fixed, budget)
            if m is not None:
                half = _halves(sub, m, swapped)
                if half is not None:
                    found.append(Mirror(m[0], m[1], half[0], swapped, {d.name: d for d in sub.devices},
                                        not half[1], tuple(half[1])))
                    if not half[1]:
                        return found[-1]
    return found[0] if found else None


def _signatures(sub):
    """Per net: the sorted list of (device attributes, terminal role) it touches, which an
    isomorphism must preserve."""
    sig = {}
    for d in sub.devices:
        for role, n in (("g", d.g), ("sd", d.d), ("sd", d.s), ("b", d.b)):
            sig.setdefault(n, []).append((_attrs(d), role))
    return {n: tuple(sorted(v)) for n, v in sig.items()}


def _search(sub, netmap, budget):
    devs = sub.devices
    by = {d.name: d for d in devs}
    order = _bfs_order(sub)
    nmap = dict(netmap)
    dmap = {}
    sigs = _signatures(sub)
    if any(sigs.get(a) != sigs.get(b) for a, b in netmap.items()):
        return None

    def bind(a, b, undo):
        if nmap.get(a, b) != b or nmap.get(b, a) != a or sigs.get(a) != sigs.get(b):
            return False
        if a not in nmap:
            nmap[a] = b
            undo.append(a)
        if b not in nmap:
            nmap[b] = a
            undo.append(b)
        return True

    def rec(i):
        budget[0] -= 1
        if budget[0] <= 0:
            return False
        while i < len(order) and order[i] in dmap:
            i += 1
        if i == len(order):
            return True
        d = by[order[i]]
        for e in devs:
            if e.name == d.name or e.name in dmap or _attrs(e) != _attrs(d):
                continue
            for ds, es in (((d.d, d.s), (e.d, e.s)), ((d.d, d.s), (e.s, e.d))):
                undo = []
                ok = all(bind(x, y, undo) for x, y in ((d.g, e.g), (ds[0], es[0]), (ds[1], es[1]), (d.b, e.b)))
                if ok:
                    dmap[d.name], dmap[e.name] = e.name, d.name
                    if rec(i + 1):
                        return True
                    del dmap[d.name], dmap[e.name]
                for x in undo:
                    del nmap[x]
                if ds[0] == ds[1]:
                    break
        return False

    if rec(0):
        for n in sub.nets():
            nmap.setdefault(n, n)
        return nmap, dmap
    return None


def _bfs_order(sub):
    """Devices in breadth-first order from the pins (a good order for the backtracking)."""
    seen, order = set(), []
    frontier = [p for p in sub.pins if p not in SUPPLIES]
    visited_nets = set(frontier)
    while frontier:
        nxt = []
        for n in frontier:
            for d in sub.devices:
                if d.name not in seen and n in (d.d, d.g, d.s):
                    seen.add(d.name)
                    order.append(d.name)
                    for m in (d.d, d.g, d.s):
                        if m not in visited_nets and m not in SUPPLIES:
                            visited_nets.add(m)
                            nxt.append(m)
        frontier = nxt
    order += [d.name for d in sub.devices if d.name not in seen]
    return order


def _halves(sub, m, swapped):
    """Half A: the devices reached from the first swapped output's non-_N pin through internal
    nets the mirror does not fix (input pins feed both halves and are not followed).  None
    when a device would be in both halves."""
    netmap, dmap = m
    by = {d.name: d for d in sub.devices}
    start = swapped[0]            # the first output pair's non-_N pin
    half, todo = set(), [start]
    seen_nets = {start}
    while todo:
        n = todo.pop()
        for d in sub.devices:
            if n in (d.d, d.g, d.s) and d.name not in half:
                if dmap[d.name] in half:
                    return None
                half.add(d.name)
                for x in (d.d, d.g, d.s):
                    if netmap[x] != x and x not in seen_nets and x not in sub.pins:
                        seen_nets.add(x)
                        todo.append(x)
    # devices not reached (e.g. dummies on fixed nets only): one of each orbit, by name
    for d in sorted(by):
        if d not in half and dmap[d] not in half:
            half.add(min(d, dmap[d]))
    if any((d in half) == (dmap[d] in half) for d in by):
        return None
    # a net the mirror moves must stay in one half to be routed as a mirror image: its image
    # is drawn in the other half, and the two could only meet by crossing the axis.  Those
    # that touch both halves (the cross nets) are routed whole
    cross = []
    for n, m in sorted(netmap.items()):
        if n != m and n not in ("VDD", "VSS"):
            sides = {by[d].name in half for d in by if n in (by[d].d, by[d].g, by[d].s)}
            if len(sides) > 1:
                cross.append(n)
    return [d.name for d in sub.devices if d.name in half], cross
