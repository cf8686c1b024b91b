"""0. Device primitives, each on its own: geometry from the rule table, and what the kit's LVS
extracts from it."""
import gdstk

from cellsynth import devices, kit
from cellsynth.geom import Shapes
from cellsynth.tech import tech


def test_contact_column_fits_and_spaces():
    t = tech()
    s = Shapes()
    cs = devices.contact_column(s, 500, 0, 1000, "n")
    assert len(cs) == (1000 + t("Cnt.b")) // (t("Cnt.a") + t("Cnt.b"))
    for a, b in zip(cs, cs[1:]):
        assert b.y0 - a.y1 >= t("Cnt.b")
    assert all(c.w == c.h == t("Cnt.a") for c in cs)
    assert cs[0].y0 >= 0 and cs[-1].y1 <= 1000


def test_via1_enclosures():
    t = tech()
    s = Shapes()
    v = devices.via1(s, 0, 0, "n")
    m1 = s.on("Metal1")[0]
    m2 = s.on("Metal2")[0]
    assert v.w == t("V1.a")
    assert min(v.y0 - m1.y0, m1.y1 - v.y1) >= t("V1.c") and min(v.x0 - m1.x0, m1.x1 - v.x1) >= t("V1.c1")
    assert min(v.y0 - m2.y0, m2.y1 - v.y1) >= t("M2.c") and min(v.x0 - m2.x0, m2.x1 - v.x1) >= t("M2.c1")


def test_poly_contact_enclosure():
    t = tech()
    s = Shapes()
    c = devices.poly_contact(s, 0, 0, "g")
    p = s.on("GatPoly")[0]
    assert min(c.x0 - p.x0, p.x1 - c.x1, c.y0 - p.y0, p.y1 - c.y1) >= t("Cnt.d")


def test_dantenna_is_extracted_by_kit_lvs(tmp_path):
    """A dantenna primitive beside a substrate tie, extracted by the kit's LVS deck."""
    import subprocess
    t = tech()
    s = Shapes()
    W = 4 * t.r("site_width")
    devices.tie_strip(s, "p", 0, W, "VSS")
    h = t.r("rail", "width") // 2
    s.add("Metal1", 0, -h, W, h, "VSS")
    y0 = t.r("psd", "ptap_y")[1] + t("pSD.d") + t("Act.b")
    devices.dantenna(s, t.r("site_width"), y0, 2 * t.r("site_width"), 2 * t.r("site_width"), "A")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("prim_dantenna")
    for r in s.rects:
        l, d = t.layer(r.layer)
        c.add(gdstk.rectangle((r.x0 / 1e3, r.y0 / 1e3), (r.x1 / 1e3, r.y1 / 1e3), layer=l, datatype=d))
    m1 = [r for r in s.rects if r.layer == "Metal1" and r.net == "A"][0]
    c.add(gdstk.Label("A", (m1.cx / 1e3, m1.cy / 1e3), layer=8, texttype=25))
    c.add(gdstk.Label("VSS", (W / 2e3, 0), layer=8, texttype=25))
    lib.write_gds(str(tmp_path / "d.gds"))
    r = subprocess.run([kit.python_exe(), str(kit.kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")),
                        f"--layout={tmp_path / 'd.gds'}", "--topcell=prim_dantenna", "--net_only",
                        f"--run_dir={tmp_path}"], capture_output=True, text=True, cwd=tmp_path)
    net = (tmp_path / "d_extracted.cir").read_text()
    assert "dantenna" in net and " A " in net, net + r.stdout[-2000:]
