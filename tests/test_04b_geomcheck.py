"""4b. The engine's own geometric check (cellsynth.signoff.geomcheck) against the kit DRC: nothing
on the kit's cells and on ours, the damaged copies under the kit's rule IDs (the at-limit copies
clean), and small cases drawn here reported exactly as the kit DRC reports them."""
import gdstk
import klayout.db as db
import pytest

import damage
from cellsynth import kit
from cellsynth.layout import to_gds
from cellsynth.signoff import drc, geomcheck
from cellsynth.tech import tech
from conftest import run_py

KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]
BASE = "sg13g2_inv_1"          # the drawn cases sit beside a kit cell: its ties hold LU.a/LU.b
TOP = "case"


def kit_cell_gds(name, path):
    """One kit cell (and its subcells) copied into a GDS of its own with klayout.db."""
    src = db.Layout()
    src.read(str(kit.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(name).copy_tree(src.cell(name))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cells_clean(tmp_path, name):
    assert geomcheck.check(kit_cell_gds(name, tmp_path / f"{name}.gds"), name) == {}


def test_our_cell_clean(tmp_path, buf):
    assert geomcheck.check(to_gds(buf, tmp_path / "x.gds"), "ddpl_buf_x1") == {}


def test_cli(tmp_path, buf):
    gds = to_gds(buf, tmp_path / "x.gds")
    ok = run_py(["-m", "cellsynth.signoff.geomcheck", str(gds), "ddpl_buf_x1"])
    bad = run_py(["-m", "cellsynth.signoff.geomcheck",
                  str(to_gds(damage.metal1_space(buf, 5), tmp_path / "d.gds")), "ddpl_buf_x1"])
    assert ok.returncode == 0 and "0 violations" in ok.stdout, ok.stdout + ok.stderr
    assert bad.returncode == 1 and "'M1.b': 1" in bad.stdout, bad.stdout + bad.stderr


KINDS = {"M1.b": damage.metal1_space,      # the same damaged copies as test_04_drc, where the
         "M1.a": damage.metal1_narrow,     # kit DRC reports exactly {rule: 1} for each
         "Gat.c": damage.endcap_short}


@pytest.mark.parametrize("rule", sorted(KINDS))
def test_damaged_copy_reported_under_kit_rule(tmp_path, buf, rule):
    gds = to_gds(KINDS[rule](buf, 5), tmp_path / "dmg.gds")
    assert geomcheck.check(gds, "ddpl_buf_x1") == {rule: 1}


@pytest.mark.parametrize("rule", sorted(KINDS))
def test_at_limit_copy_clean(tmp_path, buf, rule):
    gds = to_gds(KINDS[rule](buf, 0), tmp_path / "at.gds")
    assert geomcheck.check(gds, "ddpl_buf_x1") == {}


def test_in_memory_layout_same_as_file(tmp_path, buf):
    gds = to_gds(damage.metal1_space(buf, 5), tmp_path / "dmg.gds")
    ly = db.Layout()
    ly.read(str(gds))
    assert geomcheck.check_layout(ly, "ddpl_buf_x1") == geomcheck.check(gds, "ddpl_buf_x1") == {"M1.b": 1}


# ---- small cases drawn with gdstk beside a kit cell: each holds one feature just past its rule
# and its twin exactly at the rule (which must pass), in free space to the right of the cell.

def um(nm):
    return nm / 1000


def rect(cell, name, x0, y0, x1, y1):
    l, d = tech().layer(name)
    cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=l, datatype=d))


def base_cell():
    """A new top cell holding the kit cell's shapes, and the x where free space starts."""
    lib = gdstk.read_gds(str(kit.stdcell_gds()))
    src = next(c for c in lib.cells if c.name == BASE)
    top = gdstk.Cell(TOP)
    top.add(*[p.copy() for p in src.get_polygons()])
    t = tech()
    x = round(max(p.bounding_box()[1][0] for p in top.polygons) * 1000) + t("NW.b") + t("NW.d")
    return top, t.snap_up(x)


def _nmos(cell, x, y, gap, t):
    """An NMOS-like stripe: GatPoly across an Activ with a Cont on each side, the left one `gap`
    from the gate, the right one at exactly Cnt.f; each Cont under its own Metal1 pad."""
    c, enc, gl = t("Cnt.a"), t("Cnt.c"), t("Gat.a")
    w = c + 2 * enc + 2 * t("Cnt.b")                  # Activ height: room for Gat.e
    left = (x + enc, x + enc + c)
    g0 = left[1] + gap
    right = (g0 + gl + t("Cnt.f"), g0 + gl + t("Cnt.f") + c)
    rect(cell, "Activ", x, y, right[1] + enc, y + w)
    rect(cell, "GatPoly", g0, y - t("Gat.c"), g0 + gl, y + w + t("Gat.c"))
    cy = y + w // 2 - c // 2
    for x0, x1 in (left, right):
        rect(cell, "Cont", x0, cy, x1, cy + c)
        e = t("M1.c1")
        h = t.snap_up(-(-t.area("M1.d") // (c + 2 * e)))     # pad tall enough for M1.d
        rect(cell, "Metal1", x0 - e, cy + c // 2 - h // 2, x1 + e, cy + c // 2 - h // 2 + h)


def draw_cnt_f(cell, x, y, t):
    _nmos(cell, x, y, t("Cnt.f") - t.grid, t)


def draw_gat_d(cell, x, y, t):
    a = t("Act.b") * 2
    for k, gap in enumerate((t("Gat.d") - t.grid, t("Gat.d"))):
        y0 = y + k * 4 * a
        rect(cell, "Activ", x, y0, x + a, y0 + a)
        rect(cell, "GatPoly", x + a + gap, y0, x + a + gap + a, y0 + a)


def draw_m1_d(cell, x, y, t):
    rect(cell, "Metal1", x, y, x + 160, y + 260)            # a lone 0.16 x 0.26 um pad
    w = 200                                                 # its twin: 0.20 x 0.45 um, exactly M1.d
    rect(cell, "Metal1", x + 4 * w, y, x + 5 * w, y + t.area("M1.d") // w)


def _u(cell, x, y, notch, t):
    w, arm = t("M1.a") + 4 * t.grid, t("M1.e_w") * 3
    pts = [(x, y), (x + 2 * w + notch, y), (x + 2 * w + notch, y + arm), (x + w + notch, y + arm),
           (x + w + notch, y + w), (x + w, y + w), (x + w, y + arm), (x, y + arm)]
    l, d = t.layer("Metal1")
    cell.add(gdstk.Polygon([(um(a), um(b)) for a, b in pts], layer=l, datatype=d))


def draw_m1_b(cell, x, y, t):
    _u(cell, x, y, t("M1.b") - 2 * t.grid, t)         # a 0.17 um notch
    _u(cell, x + 4 * t("M1.e_w"), y, t("M1.b"), t)


def draw_grid(cell, x, y, t):
    s = t("M1.e_w") + t("M1.b")
    rect(cell, "Metal1", x + 1, y, x + 1 + s, y + s)   # 1 nm off the grid in x
    rect(cell, "Metal1", x + 3 * s, y, x + 4 * s, y + s)


CASES = {"Cnt.f": draw_cnt_f, "Gat.d": draw_gat_d, "M1.d": draw_m1_d, "M1.b": draw_m1_b,
         geomcheck.offgrid_rule("Metal1"): draw_grid}


def case_gds(rule, path):
    t = tech()
    top, x = base_cell()
    CASES[rule](top, x, t.r("tap", "ptap_activ")[1] + t("pSD.j") + t("NW.d"), t)
    return write(top, path)


def write(top, path):
    lib = gdstk.Library("case", unit=1e-6, precision=1e-9)
    lib.add(top)
    lib.write_gds(str(path))
    return path


def test_base_cell_alone_clean(tmp_path):
    assert geomcheck.check(write(base_cell()[0], tmp_path / "base.gds"), TOP) == {}


@pytest.mark.parametrize("rule", sorted(CASES))
def test_drawn_case_same_as_kit(tmp_path, rule):
    """geomcheck reports only that rule, and the kit DRC (full deck) reports the same counts."""
    gds = case_gds(rule, tmp_path / "case.gds")
    mine = geomcheck.check(gds, TOP)
    kit_v, _, _ = drc.run(gds, TOP, tmp_path / "drc")
    assert list(mine) == [rule] and mine == dict(kit_v), (mine, dict(kit_v))


# ---- two samplers, one kit run each: many rules at once, every feature in its own slot.

def draw_many(cell, x, y, t):
    """Activ, GatPoly, Cont, Via1, Metal2 and wide-Metal1 features, each past one rule (nm)."""
    slots = iter(range(x, x + 40 * 1300, 1300))
    R = lambda name, *box: rect(cell, name, *box)

    def stack(x, v0, m1, m2, v=t("V1.a")):     # a Via1 at (x + v0[0], y + v0[1]) in its pads
        R("Via1", x + v0[0], y + v0[1], x + v0[0] + v, y + v0[1] + v)
        R("Metal1", x + m1[0], y + m1[1], x + m1[2], y + m1[3])
        R("Metal2", x + m2[0], y + m2[1], x + m2[2], y + m2[3])
    x = next(slots)                     # Act.a (0.14 wide), Act.d (0.3 x 0.3)
    R("Activ", x, y, x + 140, y + 1000); R("Activ", x + 600, y, x + 900, y + 300)
    x = next(slots)                     # Cnt.b: two contacts 0.17 apart on one Activ
    R("Activ", x, y, x + 630, y + 300); R("Metal1", x + 20, y + 20, x + 610, y + 280)
    R("Cont", x + 70, y + 70, x + 230, y + 230); R("Cont", x + 400, y + 70, x + 560, y + 230)
    x = next(slots)                     # Cnt.e: a GatPoly contact 0.135 from Activ (and Gat.d)
    R("GatPoly", x, y, x + 300, y + 300); R("Cont", x + 70, y + 70, x + 230, y + 230)
    R("Metal1", x + 20, y + 20, x + 280, y + 400); R("Activ", x + 365, y, x + 765, y + 400)
    x = next(slots)                     # Cnt.a: a 0.15 square contact on a GatPoly pad
    R("GatPoly", x, y, x + 300, y + 300); R("Cont", x + 75, y + 75, x + 225, y + 225)
    R("Metal1", x + 20, y + 20, x + 280, y + 400)
    x = next(slots)                     # Gat.a (0.12 wide), Gat.e (0.25 x 0.3)
    R("GatPoly", x, y, x + 120, y + 1000); R("GatPoly", x + 600, y, x + 850, y + 300)
    x = next(slots)                     # grid: GatPoly 1 nm off in y
    R("GatPoly", x, y + 1, x + 300, y + 401)
    x = next(slots)                     # a via stack exactly at V1.c/V1.c1/M2.c/M2.c1/M2.d: clean
    stack(x, (10, 50), (0, 0, 210, 450), (5, 0, 205, 720))
    x = next(slots)                     # V1.a: a 0.18 via
    stack(x, (15, 55), (0, 0, 210, 450), (5, 0, 205, 720), v=180)
    x = next(slots)                     # V1.b: vias 0.21 apart
    stack(x, (100, 100), (0, 0, 800, 400), (0, 0, 800, 400)); stack(x, (500, 100), (0, 0, 800, 400), (0, 0, 800, 400))
    x = next(slots)                     # V1.c (and V1.c1): Metal1 enclosure 0.005 on the left
    stack(x, (5, 100), (0, 0, 300, 450), (0, 0, 300, 720))
    x = next(slots)                     # V1.c1: short of 0.05 on three sides
    stack(x, (10, 50), (0, 0, 210, 270), (0, 0, 300, 720)); R("Metal1", x, y - 400, x + 210, y)
    x = next(slots)                     # M2.a (0.19 wide)
    R("Metal2", x, y, x + 190, y + 2000)
    x = next(slots)                     # M2.b: 0.20 apart
    R("Metal2", x, y, x + 300, y + 600); R("Metal2", x + 500, y, x + 800, y + 600)
    x = next(slots)                     # M2.c: the via flush with the Metal2 edge
    stack(x, (0, 100), (-10, 0, 300, 450), (0, 0, 400, 800))
    x = next(slots)                     # M2.c1: 0.005 on two adjacent sides
    stack(x, (5, 5), (-100, -100, 300, 450), (0, 0, 400, 800))
    x = next(slots)                     # M2.d: 0.2 x 0.7
    R("Metal2", x, y, x + 200, y + 700)
    x = next(slots)                     # M1.e: 0.4 and 0.16 wide lines 0.2 apart, run 2 um ...
    R("Metal1", x, y, x + 400, y + 2000); R("Metal1", x + 600, y, x + 760, y + 2000)
    x = next(slots)                     # ... and a run of exactly 1 um: clean
    R("Metal1", x, y, x + 400, y + 1000); R("Metal1", x + 600, y, x + 760, y + 2000)


def boxes(cell, name):
    l, d = tech().layer(name)
    return [(p, [round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1])])
            for p in cell.polygons if (p.layer, p.datatype) == (l, d)]


def draw_implants(cell, x, y, t):
    """Copies of the base cell beside it, each with its PMOS pSD or its NWell moved: pSD.c and
    pSD.i, pSD.j, NW.c, NW.d."""
    src, _ = base_cell()
    nwell = boxes(src, "NWell")[0][1]
    psd = max(boxes(src, "pSD"), key=lambda b: b[1][3])[1]
    act = [b for _, b in boxes(src, "Activ") if psd[1] <= b[1] and b[3] <= psd[3]]     # PMOS
    nact = [b for _, b in boxes(src, "Activ") if b[1] > 0 and b[3] < nwell[1]]        # NMOS
    ptop, pbot, ntop = max(b[3] for b in act), min(b[1] for b in act), max(b[3] for b in nact)
    d = 50                                                        # nm past each rule
    moves = [("pSD", psd, (psd[0], psd[1], psd[2], ptop + t("pSD.c") - 2 * d)),
             ("pSD", psd, (psd[0], ntop + t("pSD.j") - d, psd[2], psd[3])),
             ("NWell", nwell, (nwell[0], pbot - t("NW.c") + d, nwell[2], nwell[3])),
             ("NWell", nwell, (nwell[0], ntop + t("NW.d") - d, nwell[2], nwell[3]))]
    pitch = t.snap_up(nwell[2] - nwell[0] + t("NW.b") * 4)
    for k, (name, old, new) in enumerate(moves, 1):
        dx = k * pitch
        for p in src.polygons:
            b = [round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1])]
            if (p.layer, p.datatype) == tech().layer(name) and b == old:
                rect(cell, name, new[0] + dx, new[1], new[2] + dx, new[3])
            else:
                cell.add(p.copy().translate(um(dx), 0))


SAMPLERS = {"many": (draw_many, {"Act.a", "Act.d", "Cnt.a", "Cnt.b", "Cnt.e", "Gat.a", "Gat.d",
                                 "Gat.e", "M1.e", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d", "V1.a",
                                 "V1.b", "V1.c", "V1.c1", geomcheck.offgrid_rule("GatPoly")}),
            "implants": (draw_implants, {"pSD.c", "pSD.i", "pSD.j", "NW.c", "NW.d"})}


def sampler_gds(name, path):
    t = tech()
    top, x = base_cell()
    SAMPLERS[name][0](top, x, t.r("tap", "ptap_activ")[1] + t("pSD.j") + t("NW.d"), t)
    return write(top, path)


@pytest.mark.parametrize("name", sorted(SAMPLERS))
def test_sampler_same_as_kit(tmp_path, name):
    """The kit DRC (full deck) reports exactly what geomcheck reports, count for count, and the
    rules the sampler aims at are all there."""
    gds = sampler_gds(name, tmp_path / "s.gds")
    mine = geomcheck.check(gds, TOP)
    kit_v, _, _ = drc.run(gds, TOP, tmp_path / "drc")
    assert mine == dict(kit_v), (mine, dict(kit_v))
    assert SAMPLERS[name][1] <= set(mine), mine


def test_odd_contact_is_cnt_a(tmp_path):
    """A Cont that is not a Cnt.a square is reported as Cnt.a, stricter than the kit: the kit
    sends non-square Cont to its ContBar rules (CntB.*), which pass small ones silently (Cont of
    0.16 um by 0.06 to 0.155 um in ddpl_buf_x1 and sg13g2_dfrbp_1 gave no kit violation at all)."""
    t = tech()
    top, x = base_cell()
    y = t.r("tap", "ptap_activ")[1] + t("pSD.j") + t("NW.d")
    c, e = t("Cnt.a"), t("Cnt.c")
    rect(top, "Activ", x, y, x + 2 * c + 2 * e, y + 2 * c + 2 * e)
    rect(top, "Metal1", x, y, x + 2 * c + 2 * e, y + 2 * c + 2 * e)
    rect(top, "Cont", x + e, y + e, x + e + c // 2, y + e + c)
    assert geomcheck.check(write(top, tmp_path / "c.gds"), TOP) == {"Cnt.a": 1}


def test_no_layout_constants_in_geomcheck():
    """Like the generator (test_01): no number but 0, 1, 2 and 1000 in geomcheck.py; every value
    comes from the rule table."""
    import ast
    from cellsynth import ROOT
    src = (ROOT / "cellsynth" / "signoff" / "geomcheck.py").read_text()
    bad = [f"{n.lineno}: {n.value}" for n in ast.walk(ast.parse(src))
           if isinstance(n, ast.Constant) and isinstance(n.value, (int, float))
           and not isinstance(n.value, bool) and n.value not in {0, 1, 2, 1000}]
    assert bad == []


def test_rule_ids_are_the_kits():
    """Every rule ID reported is one the kit's decks output (Metal2 as M2.*, not the table's Mn.*)."""
    root = kit.kit_root() / tech().table["drc_dir"]
    decks = "\n".join(p.read_text() for p in root.rglob("*.drc"))
    for r in geomcheck.RULES:
        assert f'"{r}"' in decks or f"'{r}'" in decks or r.startswith("M2.") and '"M#{met_no}.' in decks, r
