"""2. The generated layout: byte-identical rebuilds, the mirrored halves, pins on the x-grid,
the row conventions, and no kit cell equal to ours."""
import hashlib

import pytest

import damage
from cellsynth import paths
from cellsynth.layout import build, to_gds
from cellsynth.signoff import abut, xor
from cellsynth.tech import tech


def test_same_inputs_same_bytes(tmp_path):
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    to_gds(build("ddpl_buf_x1"), a)
    to_gds(build("ddpl_buf_x1"), b)
    assert hashlib.sha256(a.read_bytes()).digest() == hashlib.sha256(b.read_bytes()).digest()


def test_halves_mirror_each_other(buf):
    """Every shape of one half has its mirror image in the other, with the complementary net."""
    assert buf.netmap, "ddpl_buf_x1 is drawn as mirrored halves"
    shapes = {(r.layer, r.x0, r.y0, r.x1, r.y1, r.net) for r in buf.shapes.rects}
    for r in buf.shapes.rects:
        if r.layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2") and r.net:
            m = r.mirrored(buf.axis2)
            if r.layer == "Activ":      # the nets of Activ pieces are not compared
                assert any((m.layer, m.x0, m.y0, m.x1, m.y1) == x[:5] for x in shapes), r
                continue
            assert (m.layer, m.x0, m.y0, m.x1, m.y1, buf.netmap.get(r.net, r.net)) in shapes, r


def test_devices_are_pmos_over_nmos(buf):
    bands = buf.placement.bands
    assert bands["n"][0] + bands["n"][1] < bands["p"][0] - bands["p"][1]
    assert buf.width % tech().r("site_width") == 0
    assert buf.height == tech().r("height")


def test_pins_cover_the_metal1_x_grid(buf):
    t = tech()
    g = t.r("pins", "x_grid")
    via_half = t("V1.a") // 2 + t("V1.c")
    for net, rs in buf.shapes.pins.items():
        if net in ("VDD", "VSS"):
            continue
        assert any(any(r.x0 + via_half <= k * g <= r.x1 - via_half for k in range(1, buf.width // g))
                   for r in rs), net


def test_row_conventions_hold(signoff_report):
    assert signoff_report["cells"]["ddpl_buf_x1"]["row_faults"] == []


@pytest.mark.parametrize("net", ["VSS", "VDD"])
def test_rail_detour_is_caught(tmp_path, buf, net):
    p = to_gds(damage.rail_detour(buf, net), tmp_path / "dmg.gds")
    faults = abut.row_faults(p, "ddpl_buf_x1")
    assert any(net in f for f in faults), faults


def test_no_kit_cell_equal(signoff_report):
    assert signoff_report["cells"]["ddpl_buf_x1"]["kit_equal"] == []


def test_xor_finds_a_copied_kit_cell(tmp_path):
    """Positive control of the originality check: a kit cell copied under its name is found."""
    import klayout.db as db
    from cellsynth import kit
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    out = db.Layout()
    out.dbu = ly.dbu
    out.create_cell("copy_of_inv").copy_tree(ly.cell("sg13g2_inv_1"))
    out.write(str(tmp_path / "copy.gds"))
    assert "sg13g2_inv_1" in xor.equal_kit_cells(tmp_path / "copy.gds", "copy_of_inv")
