"""The engine's own geometric check: a fast DRC of a cell with klayout.db Regions, no kit deck.

Every value comes from the rule table (cellsynth.tech); the checks copy the kit's decks
(libs.tech/klayout/tech/drc/rule_decks, the file in the table's `deck:` column): the same
layers, the same derived layers (N+/P+ Activ, gates), the same KLayout check with the same
metric, angle limit, projection limit and rectangle filter, so a layout this check passes the
kit passes on these rules, and a violation carries the kit's rule ID and, in the cases tried
(tests/test_04b_geomcheck.py), the kit's count.

    check(gds_path, cell)       -> {rule_id: count}, empty when clean
    check_layout(layout, cell)  the same on a klayout.db.Layout in memory
    python3 -m cellsynth.signoff.geomcheck GDS CELL   -> prints the counts, exit 1 if any

Rules (kit IDs; Metal2 rules as the kit outputs them, M2.a/M2.b for the table's Mn.a/Mn.b):
  <layer>_Offgrid  every vertex on the grid (geometry/3_1_offgrid.drc names the rule after the
                   kit's layer variable, e.g. metal1_drw_Offgrid, gatpoly_drw_Offgrid)
  width            Act.a Gat.a M1.a M2.a; Cnt.a, V1.a exact squares
  space or notch   Act.b Gat.b Cnt.b M1.b V1.b M2.b; M1.e (wide Metal1, parallel run)
  feol             Gat.c Gat.d Cnt.c Cnt.d Cnt.e Cnt.f
  enclosure        M1.c M1.c1 V1.c V1.c1 M2.c M2.c1
  area             Act.d Gat.e M1.d M2.d
  implant, well    pSD.c pSD.i pSD.j NW.c NW.d
Layers the generator never draws (SRAM, ThickGateOx, EdgeSeal, nSD:block, PWell:block,
varicap text) are taken as absent, which is what the kit's derivations reduce to without them.
"""
import math
import sys
import time
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import kit
from ..tech import tech

EUCLIDIAN = db.Region.Euclidian
PROJECTION = db.Region.Projection
STRAIGHT = math.degrees(math.pi)        # angle_limit(180) of the kit's "overlaps as errors" checks
# the kit's endcap rules (M1.c1, V1.c1, M2.c1): one side, or two opposite sides, may fall short
ENDCAP_FILTER = db.Region.RectFilter(db.Region.OneSideAllowed.to_i() | db.Region.TwoOppositeSidesAllowed.to_i())
# geometry/3_1_offgrid.drc checks every drawn polygon layer but Recog, text and the like
OFFGRID_EXEMPT = ("text", "recog", "boundary")
# the rule IDs checked here besides the <layer>_Offgrid ones
RULES = ("Act.a", "Gat.a", "M1.a", "M2.a", "Cnt.a", "V1.a",
         "Act.b", "Gat.b", "Cnt.b", "M1.b", "V1.b", "M2.b", "M1.e",
         "Gat.c", "Gat.d", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
         "M1.c", "M1.c1", "V1.c", "V1.c1", "M2.c", "M2.c1",
         "Act.d", "Gat.e", "M1.d", "M2.d",
         "pSD.c", "pSD.i", "pSD.j", "NW.c", "NW.d")


def covers(rule):
    """Whether a kit rule ID is one this check reproduces (grid: on the layers of our map)."""
    return rule in RULES or rule in {offgrid_rule(n) for n in tech().layers if _offgrid_checked(n)}


def offgrid_rule(layer_name):
    """The kit's name for the grid rule of one of our layers: Metal1 -> metal1_drw_Offgrid,
    Metal1.pin -> metal1_pin_Offgrid (layers_def.drc: <name>_<purpose>, drawing is 'drw')."""
    base, _, purpose = layer_name.lower().partition(".")
    return f"{base}_{purpose or 'drw'}_Offgrid"


def _offgrid_checked(layer_name):
    return not any(w in layer_name.lower().split(".") for w in OFFGRID_EXEMPT)


class _Cell:
    """Regions of one cell (all levels of hierarchy), rule values in database units."""

    def __init__(self, layout, cell, t):
        self.ly = layout
        self.cell = layout.cell(cell) if isinstance(cell, str) else cell
        if self.cell is None:
            raise ValueError(f"no cell {cell!r} in the layout")
        self.t = t
        self.nm = layout.dbu * 1000          # nanometres per database unit

    def d(self, rule):
        return round(self.t(rule) / self.nm)

    def nm_to_dbu(self, v):
        return round(v / self.nm)

    def area(self, rule):
        return round(self.t.area(rule) / self.nm ** 2)

    def reg(self, name, min_coherence=False):
        li = self.ly.find_layer(*self.t.layer(name))
        r = db.Region(self.cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.min_coherence = min_coherence
        return r


def _mc(r):
    """Merged with minimum coherence, as the kit's sg13g2_maximal.drc takes every input.  (The
    kit merges derived layers before a check; a klayout.db boolean's result may come in pieces,
    whose collinear edges would each count.)"""
    r = r.dup()
    r.min_coherence = True
    r = r.merged()
    r.min_coherence = True
    return r


def _squares(r, side):
    """Axis-parallel squares of exactly `side` (the kit's ext_rectangles(true, false, ==s, ==s))."""
    return db.Region([p for p in r.merged().each()
                      if p.is_box() and p.bbox().width() == side and p.bbox().height() == side])


def _cut_failures(cuts, metal, endcap, side=None):
    """Cuts the kit's M1.c1/V1.c1/M2.c1 universal check flags: not a rectangle, not covered by
    the metal, enclosure below `endcap` (projection, whole edges) on more than one side or on two
    adjacent sides, or (V1.c1) below `side` anywhere.  One count per cut."""
    flagged = {}
    parts = [cuts.non_rectangles(), cuts.interacting(cuts - metal)]
    ep = cuts.enclosed_check(metal, endcap, True, PROJECTION, rect_filter=ENDCAP_FILTER)
    parts.append(cuts.interacting(ep.first_edges()))
    if side is not None:
        parts.append(cuts.interacting(cuts.enclosed_check(metal, side, metrics=EUCLIDIAN).first_edges()))
    for part in parts:
        for p in part.each():
            flagged[p.to_s()] = p
    return len(flagged)


def _shared_point(ep):
    f, s = ep.first, ep.second
    if f.p1 == s.p1 or f.p1 == s.p2:
        return f.p1
    if f.p2 == s.p1 or f.p2 == s.p2:
        return f.p2
    return None


def _arms(ep):
    """The two edges of a pair meeting in a point as vectors out of the normalised pair, as the
    kit's filters take them (their angle: acos of the normalised scalar product)."""
    ep = ep.normalized()
    return ep.first.swapped_points().d(), ep.second.d()


def _straight(ep):
    """The kit drops pairs whose angle exceeds 180 degrees less 1e-6: exactly straight ones."""
    v1, v2 = _arms(ep)
    return v1.vprod(v2) == 0 and v1.sprod(v2) < 0


def _right_or_obtuse(ep):
    """Angle of 90 degrees or more."""
    v1, v2 = _arms(ep)
    return v1.sprod(v2) <= 0


def _kit_enclosed_straight(a, b, d):
    """Count of the kit's ext_enclosed(b, d, max_angle: 180) (sg13g2_maximal.drc) with its
    default consider_intersecting_edges/consider_touch_points: a projection enclosed check up to
    a straight angle, where the zero-distance pairs are replaced by the deck's own analysis of the
    intersecting edges (ext_enclosed_at_intersecting_edges, find_intersecting_edges_errors):
    one error per meeting point, pairs meeting at a straight angle dropped, crossing pairs kept,
    touch points counted twice."""
    eps = a.enclosed_check(b, d, metrics=PROJECTION, ignore_angle=STRAIGHT)
    zero = eps.with_distance(0, False)
    n = eps.with_distance(0, True).count()
    if zero.is_empty():
        return n
    hit = zero.edges()
    a1, b1 = _mc(a.interacting(hit)), _mc(b.interacting(hit))
    ep_square = a1.enclosed_check(b1, d, False, PROJECTION, None, 1, None)
    ep_wide = a1.enclosed_check(b1, d, False, PROJECTION, STRAIGHT, None, None)
    no_touch = set()
    for ep in ep_square.each():
        ip = _shared_point(ep)
        if ip is not None and not ep.first.is_degenerate() and not ep.second.is_degenerate():
            f, s = ep.first, ep.second
            if (f.contains(s.p1) and f.contains(s.p2)) or (s.contains(f.p1) and s.contains(f.p2)):
                no_touch.add(ip.to_s())
    candidates, touch, touch_errors, crossing = {}, {}, 0, 0
    for ep in ep_wide.each():
        ip = _shared_point(ep)
        if ip is None and ep.first.intersection_point(ep.second) is not None:
            crossing += 1
        if ip is not None and not ep.first.is_degenerate() and not ep.second.is_degenerate():
            k = ip.to_s()
            candidates[k] = ep
            if k in touch:
                touch_errors += 2
                del touch[k], candidates[k]
            elif k not in no_touch:
                touch[k] = ep
    straight = [ep for ep in candidates.values() if _straight(ep)]
    return n + len(candidates) - len(straight) + crossing + touch_errors


def _kit_overlaps_as_errors(kind, a, b, d, metrics):
    """Count of the kit's ext_enclosed / ext_separation(..., consider_overlaps_as_errors: true):
    the check up to a straight angle, zero distance when overlapping, then the deck's
    AbuttingEdges / IntersectingEdgeErrorFilter (a pair meeting in a point at 90 degrees or more,
    whose both edges touch an abutting stretch, is no error)."""
    eps = getattr(a, kind + "_check")(b, d, metrics=metrics, ignore_angle=STRAIGHT,
                                      zero_distance_mode=db.Region.IncludeZeroDistanceWhenOverlapping)
    abutting = db.Edges()
    for ep in eps.each():
        if ep.first.coincident(ep.second):
            abutting.insert(ep.first if ep.first.length() < ep.second.length() else ep.second)
    marks = abutting.extents(1)
    n = 0
    for ep in eps.each():
        ip = _shared_point(ep)
        if ip is not None and not ep.first.coincident(ep.second):
            pair = db.Edges([ep.first, ep.second])
            if pair.interacting(marks).count() == 2 and _right_or_obtuse(ep):
                continue
        n += 1
    return n


def _m1e_parallel_run(c):
    """M1.e's parallel-run length in dbu: the table's M1.e_cr if it holds one, else the kit's
    value for the same key family (M1_e_w -> M1_e_cr) from the JSON the table names."""
    t = c.t
    if "M1.e_cr" in t.rules:
        return c.d("M1.e_cr")
    import json
    key = t.rules["M1.e_w"].key.rsplit("_", 1)[0] + "_cr"
    values = json.loads((kit.kit_root() / t.table["json"]).read_text())["drc_rules"]
    return c.nm_to_dbu(float(values[key]) * 1000)


def check_layout(layout, cell):
    """Violations per kit rule ID in `cell` of `layout` (a klayout.db.Layout); {} when clean."""
    t = tech()
    c = _Cell(layout, cell, t)
    out = Counter()

    def put(rule, n):
        assert covers(rule), rule
        if n:
            out[rule] += n

    Act, Gat, Cnt = c.reg("Activ"), c.reg("GatPoly"), c.reg("Cont")
    M1, M2, V1 = c.reg("Metal1"), c.reg("Metal2"), c.reg("Via1")
    pSD, nSD, NW = c.reg("pSD"), c.reg("nSD"), c.reg("NWell")

    # ---- grid (geometry/3_1_offgrid.drc: ongrid(5.nm) on every drawn layer, merged)
    g = c.d("grid")
    for name in t.layers:
        if _offgrid_checked(name):
            put(offgrid_rule(name), c.reg(name).grid_check(g, g).count())

    # ---- widths (feol/5_5, 5_8, beol/5_16, 5_17: width(v, euclidian))
    for rule, r in (("Act.a", Act), ("Gat.a", Gat), ("M1.a", M1), ("M2.a", M2)):
        put(rule, r.width_check(c.d(rule), metrics=EUCLIDIAN).count())
    # Cnt.a (feol/5_14): square contacts whose side is not Cnt.a.  Non-square ones are ContBars
    # for the kit (CntB.* rules, sg13g2_maximal.drc); the generator never draws one, they are
    # reported here as Cnt.a.
    bars = Cnt.non_squares()
    cont_sq = (Cnt - bars).merged()
    put("Cnt.a", cont_sq.with_bbox_width(c.d("Cnt.a"), True).count() + bars.count())
    # V1.a (beol/5_19): bbox min or bbox max not V1.a (both counted, as the kit joins the two)
    put("V1.a", V1.with_bbox_min(c.d("V1.a"), True).count() + V1.with_bbox_max(c.d("V1.a"), True).count())

    # ---- spaces, notches included (space(v, euclidian) on the merged layer)
    for rule, r in (("Act.b", Act), ("Gat.b", Gat), ("Cnt.b", cont_sq), ("M1.b", M1), ("V1.b", V1),
                    ("M2.b", M2)):
        put(rule, r.space_check(c.d(rule), metrics=EUCLIDIAN).count())
    # M1.e (beol/5_16): Metal1 against its own parts wider than M1.e_w (sized down and up by
    # half of it), separation below M1.e where the projection is longer than the parallel run
    half = c.nm_to_dbu(t("M1.e_w") / 2)
    wide = M1.sized(-half).sized(half)
    put("M1.e", M1.separation_check(wide, c.d("M1.e"), metrics=EUCLIDIAN,
                                    min_projection=_m1e_parallel_run(c) + c.nm_to_dbu(1)).count())

    # ---- FEOL relations
    # Gat.d (feol/5_8): GatPoly.sep(Activ, euclidian)
    put("Gat.d", Gat.separation_check(Act, c.d("Gat.d"), metrics=EUCLIDIAN).count())
    # Gat.c (maximal): Activ.ext_enclosed(GatPoly) -- projection metric -- and GatPoly inside Activ
    put("Gat.c", _mc(Act).enclosed_check(_mc(Gat), c.d("Gat.c"), metrics=PROJECTION).count()
        + Gat.inside(Act).count())
    # Cnt.c, Cnt.d (feol/5_14): square Cont enclosed by Activ / by GatPoly, euclidian
    put("Cnt.c", cont_sq.enclosed_check(Act, c.d("Cnt.c"), metrics=EUCLIDIAN).count())
    put("Cnt.d", cont_sq.enclosed_check(Gat, c.d("Cnt.d"), metrics=EUCLIDIAN).count())
    # Cnt.e (feol/5_14): (square Cont and GatPoly).sep(Activ)
    put("Cnt.e", (cont_sq & Gat).merged().separation_check(Act, c.d("Cnt.e"), metrics=EUCLIDIAN).count())
    # Cnt.f (maximal): (Cnt.a squares and Activ).ext_separation(GatPoly), euclidian
    cont_a = _mc(_squares(_mc(Cnt), c.d("Cnt.a")))
    put("Cnt.f", _mc(cont_a & _mc(Act)).separation_check(_mc(Gat), c.d("Cnt.f"), metrics=EUCLIDIAN).count())

    # ---- cut enclosures
    # M1.c (maximal): Cont not Metal1, one count per piece
    put("M1.c", (_mc(Cnt) - _mc(M1)).count())
    put("M1.c1", _cut_failures(_mc(Cnt), _mc(M1), c.d("M1.c1")))
    # V1.c (beol/5_19): Via1 enclosed by Metal1, euclidian
    put("V1.c", V1.enclosed_check(M1, c.d("V1.c"), metrics=EUCLIDIAN).count())
    # V1.c1 (maximal): on the V1.a squares only
    put("V1.c1", _cut_failures(_mc(_squares(_mc(V1), c.d("V1.a"))), _mc(M1), c.d("V1.c1"), c.d("V1.c")))
    # M2.c (maximal): ext_enclosed(Metal2, max_angle: 180) -- projection metric
    put("M2.c", _kit_enclosed_straight(_mc(V1), _mc(M2), c.d("M2.c")))
    put("M2.c1", _cut_failures(_mc(V1), _mc(M2), c.d("M2.c1")))

    # ---- areas (maximal: ext_with_area < value, minimum coherence)
    for rule, r in (("Act.d", Act), ("Gat.e", Gat), ("M1.d", M1), ("M2.d", M2)):
        put(rule, _mc(r).with_area(None, c.area(rule), False).count())

    # ---- implants and well (maximal).  N+ Activ: Activ in nSD or outside pSD; P+ the rest.
    nact = _mc((_mc(Act) & _mc(nSD)) + (_mc(Act) - _mc(pSD)))
    pact = _mc(_mc(Act) - nact)
    gate = _mc(_mc(Act) & _mc(Gat))
    ngate = _mc(gate.not_outside(nact))
    pgate = _mc(gate.outside(ngate))
    # pSD.c: Activ in NWell enclosed by pSD (projection)
    put("pSD.c", _mc(_mc(Act) & _mc(NW)).enclosed_check(_mc(pSD), c.d("pSD.c"), metrics=PROJECTION).count())
    # pSD.i: PFET gate enclosed by pSD (projection); pSD.j: pSD space to NFET gate (euclidian)
    put("pSD.i", pgate.enclosed_check(_mc(pSD), c.d("pSD.i"), metrics=PROJECTION).count())
    put("pSD.j", _mc(pSD).separation_check(ngate, c.d("pSD.j"), metrics=EUCLIDIAN).count())
    # NW.c, NW.d: consider_overlaps_as_errors (angle limit 180, zero distance when overlapping)
    put("NW.c", _kit_overlaps_as_errors("enclosed", pact, _mc(NW), c.d("NW.c"), PROJECTION))
    put("NW.d", _kit_overlaps_as_errors("separation", _mc(NW), nact, c.d("NW.d"), EUCLIDIAN))
    return dict(sorted(out.items()))


def markers(layout, cell):
    """Where the rules a router's shapes can break are broken: [(rule, klayout.db.Box)] for
    the spaces and notches, the widths, GatPoly to Activ and the Cont rules, the end cap and
    the minimum areas (the same checks as check_layout, their markers instead of counts)."""
    t = tech()
    c = _Cell(layout, cell, t)
    Act, Gat, Cnt = c.reg("Activ"), c.reg("GatPoly"), c.reg("Cont")
    M1, M2, V1 = c.reg("Metal1"), c.reg("Metal2"), c.reg("Via1")
    cont_sq = (Cnt - Cnt.non_squares()).merged()
    out = []

    def put(rule, coll):
        out.extend((rule, x.bbox()) for x in coll.each())
    for rule, r in (("Act.b", Act), ("Gat.b", Gat), ("Cnt.b", cont_sq), ("M1.b", M1), ("V1.b", V1),
                    ("M2.b", M2)):
        put(rule, r.space_check(c.d(rule), metrics=EUCLIDIAN))
    for rule, r in (("Gat.a", Gat), ("M1.a", M1), ("M2.a", M2)):
        put(rule, r.width_check(c.d(rule), metrics=EUCLIDIAN))
    put("Gat.d", Gat.separation_check(Act, c.d("Gat.d"), metrics=EUCLIDIAN))
    put("Gat.c", _mc(Act).enclosed_check(_mc(Gat), c.d("Gat.c"), metrics=PROJECTION))
    put("Cnt.e", (cont_sq & Gat).merged().separation_check(Act, c.d("Cnt.e"), metrics=EUCLIDIAN))
    cont_a = _mc(_squares(_mc(Cnt), c.d("Cnt.a")))
    put("Cnt.f", _mc(cont_a & _mc(Act)).separation_check(_mc(Gat), c.d("Cnt.f"), metrics=EUCLIDIAN))
    for rule, r in (("Gat.e", Gat), ("M1.d", M1), ("M2.d", M2)):
        put(rule, _mc(r).with_area(None, c.area(rule), False))
    return out


def check(gds_path, cell):
    """Violations per kit rule ID in `cell` of the GDS at gds_path; {} when clean."""
    ly = db.Layout()
    ly.read(str(gds_path))
    return check_layout(ly, cell)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cellsynth.signoff.geomcheck GDS CELL", file=sys.stderr)
        return 2
    gds, cell = argv
    t0 = time.time()
    v = check(Path(gds), cell)
    n = sum(v.values())
    print(f"geomcheck {cell}: {n} violations {v} in {time.time() - t0:.2f} s")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
