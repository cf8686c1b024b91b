"""Symmetry of dual-rail cells, measured on the Magic-extracted netlist (not assumed from the
mirrored drawing).

    python3 -m cellsynth.symmetry CELL [CELL ...] [--cdl-dir DIR] [--report FILE]

For each cell: the layout is built (cellsynth.layout.build), written to
build/symmetry/<cell>/<cell>.gds and extracted by Magic (cellsynth.extract.extract, `cthresh 0`)
into build/symmetry/<cell>/<cell>.pex.spice, a run folder of its own (the default extraction
path belongs to other stages).  Then, on the extracted netlist:

- Internal nets are named as in the schematic.  The layout labels only the pins, so Magic
  names internal nodes itself (a_134_60#).  They are matched to the schematic's nets by the
  devices' terminals: a graph match with the pins fixed (parallel devices and fingers merged,
  drain and source interchangeable, model, W and L part of each device), by colour refinement
  and then backtracking.  A node that touches no device (a floating piece of metal) keeps its
  Magic name.  No match is an error, not a guess.
- Pairs and halves come from the layout's mirror map (netmap_of: every net of one half -> its
  image; shared nets such as CK, VDD, VSS map to themselves).  The left one of a pair, by the
  drawn shapes' mean x, is half A (without shapes: the map's order).  Pins X / X_N that the
  map does not pair (a cell drawn unmirrored, whose map is empty, or pins that each map to
  themselves) are paired by name and reported, but not gated: the spec's limit is for
  mirrored pairs.  Internal nets not in the map take the half of the nets they drive (as a
  gate, onto a drain/source) or share a channel with; a net claimed by both halves is shared.
- Dynamic nodes: nets (not pins, not supplies) on the drain or source of a PMOS gated by CK.
- For each pair (n, m): the total capacitance of each (every C line touching it, to any node,
  VDD and VSS included), their difference in aF and relative to the larger; every coupling
  capacitor between a net of half A and a net of half B.

Gates (spec gates.*, read through cellsynth.spec.gate):
  mirrored pair:  fails when |C_n - C_m| > max(pair_cap_mismatch_rel * max(C_n, C_m),
                  pair_cap_mismatch_abs_af)
  DDPL cell:      fails when a coupling between a dynamic node of half A and one of half B
                  exceeds cross_half_coupling_af_max
Reports: build/symmetry/<cell>.md, build/symmetry/symmetry.md (the cells of this run) and
build/symmetry/symmetry.json; --report FILE also writes the combined Markdown there.
Exit status 1 when a gate fails or a cell could not be measured.
"""
import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from . import BUILD, CELLS
from .cdl import Mos

SUPPLIES = ("VDD", "VSS")
CLOCK = "CK"
GATES = ("pair_cap_mismatch_rel", "pair_cap_mismatch_abs_af", "cross_half_coupling_af_max")


class SymmetryError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------- netlist

@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    caps: list = field(default_factory=list)      # (a, b, aF), a < b


# SPICE scale suffixes, in aF (capacitances) or in um (lengths)
_SCALE = {"a": Decimal("1e-18"), "f": Decimal("1e-15"), "p": Decimal("1e-12"),
          "n": Decimal("1e-9"), "u": Decimal("1e-6"), "m": Decimal("1e-3"), "": Decimal(1),
          "k": Decimal("1e3"), "meg": Decimal("1e6"), "g": Decimal("1e9")}
_NUM = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$", re.I)


def spice_value(text):
    """'0.00654f' -> Decimal('6.54E-18') (SI); trailing unit letters are ignored as in SPICE."""
    m = _NUM.fullmatch(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: '{text}'")
    return Decimal(m.group(1)) * _SCALE[(m.group(2) or "").lower()]


def to_af(text):
    return float(round(spice_value(text) * Decimal("1e18"), 6))


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        raw = re.sub(r"\s+\$.*$", "", raw).rstrip()
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            out.append(s)
    return out


def parse(src, cell=None):
    """The one subcircuit (or `cell`) of an extracted netlist (a path or the text itself):
    X devices (D G S B model w= l= [m=]) and C lines (a b value).  Anything else is an error."""
    text = Path(src).read_text() if isinstance(src, Path) or "\n" not in str(src) else src
    where = str(src) if isinstance(src, Path) or "\n" not in str(src) else "netlist"
    subs, cur = {}, None
    for line in _logical_lines(text):
        t = line.split()
        head = t[0].lower()
        if head == ".subckt":
            cur = Netlist(t[1], t[2:])
            continue
        if head.startswith(".ends"):
            if cur is None:
                raise SymmetryError(f"{where}: .ends without .subckt")
            subs[cur.name] = cur
            cur = None
            continue
        if head.startswith("."):
            continue                      # .include, .end, ... outside the devices
        if cur is None:
            raise SymmetryError(f"{where}: '{line}' outside a .subckt")
        k = head[0]
        if k == "x":
            if len(t) < 6:
                raise SymmetryError(f"{where}: device '{line}': expected D G S B model")
            p = {}
            for kv in t[6:]:
                a, _, v = kv.partition("=")
                p[a.lower()] = v
            try:
                w = float(spice_value(p["w"]) * Decimal("1e6"))
                ln = float(spice_value(p["l"]) * Decimal("1e6"))
                mult = int(float(spice_value(p.get("m", "1")) * 1))
            except (KeyError, ValueError) as e:
                raise SymmetryError(f"{where}: device '{t[0]}': bad or missing w/l/m ({e})")
            cur.devices.append(Mos(t[0], t[1], t[2], t[3], t[4], t[5], w, ln, mult))
        elif k == "c":
            if len(t) != 4:
                raise SymmetryError(f"{where}: capacitor '{line}': expected C a b value")
            try:
                v = to_af(t[3])
            except ValueError as e:
                raise SymmetryError(f"{where}: capacitor '{t[0]}': {e}")
            a, b = sorted(t[1:3])
            cur.caps.append((a, b, v))
        else:
            raise SymmetryError(f"{where}: unexpected element '{line}'")
    if cur is not None:
        raise SymmetryError(f"{where}: .subckt {cur.name} has no .ends")
    if not subs:
        raise SymmetryError(f"{where}: no .subckt")
    if cell is None:
        if len(subs) != 1:
            raise SymmetryError(f"{where}: {len(subs)} subcircuits, name one of {sorted(subs)}")
        return next(iter(subs.values()))
    if cell not in subs:
        raise SymmetryError(f"{where}: no .subckt {cell}")
    return subs[cell]


# ------------------------------------------------------------------ internal nets by devices

def _kind(model):
    m = model.lower()
    if "pmos" in m:
        return "p"
    if "nmos" in m:
        return "n"
    raise SymmetryError(f"unknown device model '{model}'")


def _merged(devs):
    """{(kind, g, (x, y), b): (W_total_nm, L_nm)}: fingers and parallel devices as one edge,
    drain and source unordered."""
    out = {}
    for d in devs:
        key = (_kind(d.model), d.g, tuple(sorted((d.d, d.s))), d.b)
        w, ls = out.get(key, (0, set()))
        out[key] = (w + round(d.w * 1000) * d.m, ls | {round(d.l * 1000)})
    return {k: (w, tuple(sorted(ls))) for k, (w, ls) in out.items()}


def _schematic_devs(sub):
    return list(sub.devices)


def _nodes(merged):
    s = set()
    for (k, g, ds, b) in merged:
        s.update((g, b, *ds))
    return s


def _refine(graphs, fixed, sizes):
    """Colour refinement over several merged-device graphs at once (colours comparable)."""
    col = [{n: ("pin", n) if n in fixed else ("int", 0) for n in _nodes(g)} for g in graphs]
    ncls = None
    for _ in range(max(len(c) for c in col) + 2):
        sigs = []
        for g, c in zip(graphs, col):
            inc = {n: [] for n in c}
            for (k, gt, ds, b), (w, ls) in g.items():
                sz = (w, ls) if sizes else ()
                x, y = ds
                inc[gt].append(("g", k, sz, tuple(sorted((c[x], c[y]))), c[b]))
                inc[x].append(("ds", k, sz, c[gt], c[y], c[b]))
                inc[y].append(("ds", k, sz, c[gt], c[x], c[b]))
                inc[b].append(("b", k, sz, c[gt], tuple(sorted((c[x], c[y])))))
            sigs.append({n: (c[n], tuple(sorted(inc[n], key=repr))) for n in c})
        palette = {s: i for i, s in enumerate(sorted({s for sg in sigs for s in sg.values()},
                                                     key=repr))}
        new = [{n: ("pin", n) if n in fixed else ("int", palette[s]) for n, s in sg.items()}
               for sg in sigs]
        k = len(palette)
        col = new
        if k == ncls:
            break
        ncls = k
    return col


def match_nets(ext, sub, sizes=True):
    """{extracted node: schematic net} for every node that touches a device (pins to
    themselves).  Raises SymmetryError when the device graphs do not match."""
    pins = set(sub.pins)
    if sorted(ext.ports) != sorted(sub.pins):
        raise SymmetryError(f"{sub.name}: extracted ports {ext.ports} differ from the "
                            f"schematic's pins {sub.pins}")
    ge, gs = _merged(ext.devices), _merged(_schematic_devs(sub))

    def key(k, v):
        return (k, v) if sizes else (k, ())
    target = {key(k, v) for k, v in gs.items()}
    if len(ge) != len(gs):
        raise SymmetryError(f"{sub.name}: {len(ge)} distinct devices extracted (fingers and "
                            f"parallel merged), {len(gs)} in the schematic")
    ce, cs = _refine([ge, gs], pins, sizes)
    unknown = sorted((n for n in ce if n not in pins), key=lambda n: (sum(
        1 for x in cs.values() if x == ce[n]), n))
    snets = [n for n in cs if n not in pins]
    if len(unknown) != len(snets):
        raise SymmetryError(f"{sub.name}: {len(unknown)} internal nodes extracted "
                            f"({', '.join(unknown)}), {len(snets)} internal nets in the "
                            f"schematic ({', '.join(sorted(snets))})")
    cand = {n: sorted((s for s in snets if cs[s] == ce[n]), key=lambda s: (s != n, s))
            for n in unknown}
    for n, c in cand.items():
        if not c:
            raise SymmetryError(f"{sub.name}: extracted node {n} has no counterpart in the "
                                f"schematic (its devices differ)")
    by_node = {n: [] for n in ce}
    for k in ge:
        for n in _nodes({k: 0}):
            by_node[n].append(k)
    f = {p: p for p in pins}
    used = set()

    def consistent(n):
        for (k, g, ds, b) in by_node[n]:
            nodes = (g, b, *ds)
            if all(x in f for x in nodes):
                mk = (k, f[g], tuple(sorted(f[x] for x in ds)), f[b])
                if key(mk, ge[(k, g, ds, b)]) not in target:
                    return False
        return True

    def complete():
        return all(key((k, f[g], tuple(sorted(f[x] for x in ds)), f[b]), v) in target
                   for (k, g, ds, b), v in ge.items())

    def solve(i):
        if i == len(unknown):
            return complete()
        n = unknown[i]
        for s in cand[n]:
            if s in used:
                continue
            f[n] = s
            used.add(s)
            if consistent(n) and solve(i + 1):
                return True
            del f[n]
            used.discard(s)
        return False

    if not solve(0):
        raise SymmetryError(f"{sub.name}: the extracted devices do not match the schematic's "
                            f"(no assignment of {', '.join(unknown)})")
    return dict(f)


def schematic_names(ext, sub):
    """(names, note): the node map and how it was found (sizes first, then structure only)."""
    try:
        return match_nets(ext, sub, sizes=True), "device terminals, model, W and L"
    except SymmetryError as first:
        try:
            return match_nets(ext, sub, sizes=False), \
                f"device terminals and model only (sizes differ: {first})"
        except SymmetryError:
            raise first


# ------------------------------------------------------------------------- pairs and halves

def netmap_of(c):
    """The layout's mirror map: the new engine's c.netmap, else the placer's."""
    m = getattr(c, "netmap", None)
    if m is None:
        m = c.placement.netmap
    return dict(m or {})


def mean_x(c):
    """{net: area-weighted mean x (nm) of its drawn shapes} of a layout Cell ({} without
    shapes: the halves then follow the mirror map's order)."""
    acc = {}
    for r in getattr(getattr(c, "shapes", None), "rects", []):
        if r.net:
            a = max(r.w * r.h, 1)
            s, w = acc.get(r.net, (0.0, 0.0))
            acc[r.net] = (s + a * (r.x0 + r.x1) / 2, w + a)
    return {n: s / w for n, (s, w) in acc.items()}


def dynamic_nodes(sub, clock=CLOCK):
    """Nets (not pins, not supplies) on the drain or source of a PMOS gated by the clock."""
    pins = set(sub.pins) | set(SUPPLIES)
    out = set()
    for m in sub.devices:
        if m.kind == "p" and m.g == clock:
            out.update(x for x in (m.d, m.s) if x not in pins)
    return sorted(out)


def pairs_and_halves(sub, netmap, x_of=None):
    """(pairs [(a, b, mirrored)] with a in half A, halves {'A': set, 'B': set}).
    Pairs of the mirror map are mirrored; pins X / X_N that the map does not pair (an
    unmirrored cell, or pins that each map to themselves) are paired by name, not mirrored."""
    pins = list(sub.pins)
    pairs, A, B = [], set(), set()
    seen = set()
    for n, m in netmap.items():
        if n == m or frozenset((n, m)) in seen:
            continue
        seen.add(frozenset((n, m)))
        if x_of and n in x_of and m in x_of and x_of[n] != x_of[m]:
            a, b = (n, m) if x_of[n] < x_of[m] else (m, n)
        else:
            a, b = (m, n) if m in A or n in B else (n, m)
        pairs.append((a, b, True))
        A.add(a)
        B.add(b)
    if A & B:
        raise SymmetryError(f"{sub.name}: the mirror map puts {sorted(A & B)} in both halves")
    shared = {n for n, m in netmap.items() if n == m}
    for p in pins:
        q = p + "_N"
        if q in pins and not ({p, q} & (A | B)):
            pairs.append((p, q, False))
            if not ({p, q} & shared):
                A.add(p)
                B.add(q)
    _grow_halves(sub, A, B, shared)
    return sorted(pairs), {"A": A, "B": B}


def _grow_halves(sub, A, B, shared):
    """Internal nets of no half yet take the half of the nets they drive (as a gate, onto a
    drain/source) or share a channel with; claimed by both halves -> shared."""
    stop = set(sub.pins) | set(SUPPLIES) | shared
    free = {n for n in sub.nets() if n not in stop and n not in A and n not in B}
    while free:
        claims = {n: set() for n in free}
        for m in sub.devices:
            for x, y in ((m.d, m.s), (m.s, m.d)):
                if x in free:
                    for h, S in (("A", A), ("B", B)):
                        if y in S:
                            claims[x].add(h)
            if m.g in free:
                for h, S in (("A", A), ("B", B)):
                    if m.d in S or m.s in S:
                        claims[m.g].add(h)
        done = False
        for n, c in sorted(claims.items()):
            if c == {"A"}:
                A.add(n)
            elif c == {"B"}:
                B.add(n)
            elif c:
                shared.add(n)
            else:
                continue
            free.discard(n)
            done = True
        if not done:
            break


# ------------------------------------------------------------------------------- measuring

def limits():
    from .spec import gate
    return {k: float(gate(k)) for k in GATES}


def measure(ext, sub, netmap, x_of=None, lim=None, clock=CLOCK, gate_unmirrored=False):
    """Figures and verdicts of one cell: ext is the parsed extracted netlist, sub the
    schematic (cellsynth.cdl.Subckt), netmap the layout's mirror map, x_of optional mean x
    per net (decides which of a pair is half A).  The pair gate applies to mirrored pairs
    (the spec's wording); gate_unmirrored=True applies it to pairs by name as well."""
    lim = lim or limits()
    names, how = schematic_names(ext, sub)
    taken = set(names.values())
    ren = dict(names)
    for a, b, _ in ext.caps:
        for n in (a, b):
            if n not in ren:                # touches no device: keeps its Magic name
                ren[n] = n if n not in taken else f"layout:{n}"
    caps = {}
    for a, b, v in ext.caps:
        a, b = sorted((ren[a], ren[b]))
        if a != b:
            caps[(a, b)] = caps.get((a, b), 0.0) + v
    total = {}
    for (a, b), v in caps.items():
        total[a] = total.get(a, 0.0) + v
        total[b] = total.get(b, 0.0) + v
    total = {n: round(v, 6) for n, v in total.items()}
    pairs, halves = pairs_and_halves(sub, netmap, x_of)
    dyn = dynamic_nodes(sub, clock)
    dyn_half = {n: ("A" if n in halves["A"] else "B" if n in halves["B"] else "shared")
                for n in dyn}
    prs = []
    for a, b, mir in pairs:
        ca, cb = total.get(a, 0.0), total.get(b, 0.0)
        prs.append(pair_figures(a, b, ca, cb, lim, mir, mir or gate_unmirrored))
    cross = []
    for (a, b), v in sorted(caps.items()):
        if a in halves["A"] and b in halves["B"]:
            na, nb = a, b
        elif b in halves["A"] and a in halves["B"]:
            na, nb = b, a
        else:
            continue
        cross.append(coupling_figures(na, nb, v, na in dyn and nb in dyn, lim))
    cross.sort(key=lambda r: (-r["c_af"], r["a"], r["b"]))
    res = {"cell": sub.name, "mirrored": bool(netmap), "matched_by": how,
           "names": {k: v for k, v in sorted(names.items()) if k != v},
           "layout_only_nodes": sorted(n for n in ren if n not in names),
           "halves": {h: sorted(s) for h, s in halves.items()},
           "dynamic": {n: dyn_half[n] for n in dyn},
           "totals_af": dict(sorted(total.items())),
           "pairs": prs, "cross": cross, "limits": lim}
    res["failures"] = failures(res)
    res["ok"] = not res["failures"]
    return res


def pair_limit_af(ca, cb, lim):
    return max(lim["pair_cap_mismatch_rel"] * max(ca, cb), lim["pair_cap_mismatch_abs_af"])


def pair_figures(a, b, ca, cb, lim, mirrored=True, gated=True):
    diff = round(abs(ca - cb), 6)
    big = max(ca, cb)
    limit = pair_limit_af(ca, cb, lim)
    return {"a": a, "b": b, "c_a_af": ca, "c_b_af": cb, "diff_af": diff,
            "diff_rel": diff / big if big else 0.0, "limit_af": round(limit, 6),
            "mirrored": mirrored, "gated": gated, "ok": (diff <= limit) if gated else None}


def coupling_figures(a, b, c_af, dynamic, lim):
    return {"a": a, "b": b, "c_af": round(c_af, 6), "dynamic": dynamic,
            "ok": (c_af <= lim["cross_half_coupling_af_max"]) if dynamic else None}


def failures(res):
    """The gate, recomputed from the figures alone."""
    lim = res["limits"]
    out = []
    for p in res["pairs"]:
        limit = pair_limit_af(p["c_a_af"], p["c_b_af"], lim)
        if p["gated"] and p["diff_af"] > limit:
            out.append(f"pair {p['a']}/{p['b']}: |{p['c_a_af']:.2f} - {p['c_b_af']:.2f}| = "
                       f"{p['diff_af']:.2f} aF > {limit:.2f} aF")
    for c in res["cross"]:
        if c["dynamic"] and c["c_af"] > lim["cross_half_coupling_af_max"]:
            out.append(f"cross-half coupling {c['a']}-{c['b']} (dynamic nodes): "
                       f"{c['c_af']:.2f} aF > {lim['cross_half_coupling_af_max']:g} aF")
    return out


def unmet_listed(cell, failure, rows=None):
    """Is this failure of the gate a figure listed as not yet met (a row of UNMET.md that names
    the cell and 'symmetry' in its first column and the pair or coupling, e.g. `A_N/A`)?"""
    what = re.match(r"(?:pair|cross-half coupling) (\S+?):?\s", failure + " ").group(1)
    return any(f"`{what}`" in r for r in unmet_rows(cell, rows))


def unmet_rows(cell, rows=None):
    """The rows of UNMET.md about this cell's symmetry: their first column names the cell and
    the word symmetry."""
    from . import ROOT
    if rows is None:
        rows = [r for r in (ROOT / "UNMET.md").read_text().splitlines() if r.startswith("|")]
    return [r for r in rows if cell in r.split("|")[1] and "symmetry" in r.split("|")[1].lower()]


# ---------------------------------------------------------------------------------- reports

def _f(v):
    return f"{v:.2f}"


def markdown(res, level=1):
    h = "#" * level
    L = [f"{h} Symmetry: {res['cell']}", ""]
    if res.get("netlist"):
        L.append(f"Extracted netlist `{res['netlist']}` (Magic, cthresh 0).")
    nm = ", ".join(f"{k} = {v}" for k, v in res["names"].items()) or "none"
    L += [f"Internal nets matched to the schematic by {res['matched_by']}: {nm}.",
          f"Halves ({'layout mirror map' if res['mirrored'] else 'not mirrored: pins X / X_N'}): "
          f"A = {', '.join(res['halves']['A'])}; B = {', '.join(res['halves']['B'])}.",
          "Dynamic nodes: " + (", ".join(f"{n} ({half})" for n, half in res["dynamic"].items())
                               or "none") + "."]
    if res["layout_only_nodes"]:
        L.append("Nodes in the extraction only (no device): "
                 + ", ".join(res["layout_only_nodes"]) + ".")
    lim = res["limits"]
    L += ["", f"Limits (spec gates): pair |C_n - C_m| <= max({lim['pair_cap_mismatch_rel']:g}"
          f" x max(C_n, C_m), {lim['pair_cap_mismatch_abs_af']:g} aF) for mirror images; "
          f"coupling between dynamic nodes of the two halves <= "
          f"{lim['cross_half_coupling_af_max']:g} aF."]
    if any(not p["gated"] for p in res["pairs"]):
        L.append("Pins X / X_N that are not mirror images of each other (by name) are "
                 "reported, not gated.")
    L += ["", f"{h}# Complementary pairs (total capacitance, aF)", "",
          "| pair | C_n | C_m | diff | diff % | limit | gate |", "|---|---|---|---|---|---|---|"]
    for p in res["pairs"]:
        g = "pass" if p["ok"] else ("FAIL" if p["gated"] else "not gated")
        name = f"{p['a']} / {p['b']}" + ("" if p["mirrored"] else " (by name)")
        L.append(f"| {name} | {_f(p['c_a_af'])} | {_f(p['c_b_af'])} | {_f(p['diff_af'])} | "
                 f"{100 * p['diff_rel']:.2f} | {_f(p['limit_af'])} | {g} |")
    L += ["", f"{h}# Cross-half couplings (aF)", "",
          "| half A | half B | C | dynamic pair | gate |", "|---|---|---|---|---|"]
    for c in res["cross"]:
        g = "-" if c["ok"] is None else ("pass" if c["ok"] else "FAIL")
        L.append(f"| {c['a']} | {c['b']} | {_f(c['c_af'])} | {'yes' if c['dynamic'] else 'no'} "
                 f"| {g} |")
    L += ["", f"Verdict: **{'PASS' if res['ok'] else 'FAIL'}**"
          + ("" if res["ok"] else ": " + "; ".join(res["failures"])), ""]
    return "\n".join(L)


def combined_markdown(results, errors=None):
    L = ["# Symmetry of dual-rail cells (extracted)", "",
         "| cell | pairs | worst pair diff aF (limit) | worst dynamic cross-half aF | verdict |",
         "|---|---|---|---|---|"]
    for r in results:
        wp = max(r["pairs"], key=lambda p: p["diff_af"] - p["limit_af"], default=None)
        wd = max((c for c in r["cross"] if c["dynamic"]), key=lambda c: c["c_af"], default=None)
        pw = f"{_f(wp['diff_af'])} ({_f(wp['limit_af'])}) {wp['a']}/{wp['b']}" if wp else "-"
        dw = f"{_f(wd['c_af'])} {wd['a']}-{wd['b']}" if wd else "-"
        L.append(f"| {r['cell']} | {len(r['pairs'])} | {pw} | {dw} | "
                 f"{'PASS' if r['ok'] else 'FAIL'} |")
    for cell, msg in (errors or {}).items():
        L.append(f"| {cell} | - | - | - | ERROR: {msg} |")
    L.append("")
    for r in results:
        L.append(markdown(r, level=2))
    return "\n".join(L)


# ------------------------------------------------------------------------------------- runs

def out_dir():
    return BUILD / "symmetry"


def run_layout(c, sub, gds, netlist, cdl_path=None):
    """Write Cell c to gds, extract it into netlist (Magic) and measure it."""
    from .extract import extract
    from .layout import to_gds
    to_gds(c, Path(gds))
    extract(sub.name, gds, sub.pins, netlist)
    res = measure(parse(Path(netlist), sub.name), sub, netmap_of(c), mean_x(c))
    res["netlist"] = str(netlist)
    return res


def run_cell(cell, cdl_dir=None, run=None):
    """Build, write, extract and measure one cell in run (default build/symmetry/<cell>/)."""
    from . import cdl
    from .layout import build
    path = Path(cdl_dir or CELLS) / f"{cell}.cdl"
    if not path.is_file():
        raise SymmetryError(f"{cell}: no schematic {path}")
    sub = cdl.load(cell, path)
    t0 = time.time()
    c = build(cell, path)
    run = Path(run or out_dir() / cell)
    res = run_layout(c, sub, run / f"{cell}.gds", run / f"{cell}.pex.spice")
    res["seconds"] = round(time.time() - t0, 2)
    return res


def write_reports(results, errors=None, report=None):
    d = out_dir()
    d.mkdir(parents=True, exist_ok=True)
    for r in results:
        (d / f"{r['cell']}.md").write_text(markdown(r))
    md = combined_markdown(results, errors)
    (d / "symmetry.md").write_text(md)
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(md)
    (d / "symmetry.json").write_text(json.dumps(
        {"limits": limits(), "cells": {r["cell"]: r for r in results},
         "errors": errors or {}}, indent=1) + "\n")
    return d / "symmetry.md"


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--cdl-dir", help="folder of the schematics (default cells/)")
    ap.add_argument("--report", help="also write the combined Markdown report here")
    ap.add_argument("--unmet", action="store_true",
                    help="a failure listed in UNMET.md (cell, 'symmetry', the pair) is reported, "
                         "not an exit status 1 (the one list of what is not yet met)")
    a = ap.parse_args(argv)
    results, errors = [], {}
    for cell in a.cells:
        try:
            r = run_cell(cell, a.cdl_dir)
        except kit.NoKit:
            raise
        except (Exception, SystemExit) as e:      # the layout engine stops with SystemExit
            errors[cell] = f"{type(e).__name__}: {e}"
            print(f"symmetry: {cell}: {e}", file=sys.stderr)
            continue
        results.append(r)
        worst = max((c["c_af"] for c in r["cross"] if c["dynamic"]), default=0.0)
        print(f"{cell:16s} pairs {len(r['pairs'])}  worst pair diff "
              f"{max((p['diff_af'] for p in r['pairs']), default=0.0):.2f} aF  dynamic "
              f"cross-half {worst:.2f} aF  {'pass' if r['ok'] else 'FAIL'}")
        open_ = []
        for f in r["failures"]:
            listed = a.unmet and unmet_listed(cell, f)
            print(f"  {f}" + ("  (UNMET.md)" if listed else ""))
            if not listed:
                open_.append(f)
        r["open"] = open_
    print(write_reports(results, errors, a.report))
    if errors or any(r["open"] for r in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
