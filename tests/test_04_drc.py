"""3. Kit DRC (run_drc.py --no_density, full deck): zero violations on the cell and on the
abutment array, counted from the report; a Metal1 space 5 nm below M1.b is one violation."""
import pytest

import damage
from cellsynth import spec
from cellsynth.layout import to_gds
from cellsynth.signoff import drc
from cellsynth.tech import tech
from conftest import LIBRARY


def drc_gate(count):
    return count <= spec.gate("drc_errors_max")


@pytest.mark.parametrize("cell", LIBRARY)
def test_cell_drc_clean(signoff_report, cell):
    r = signoff_report["cells"][cell]["drc"]
    assert r["count"] == 0 and drc_gate(r["count"]), r


def test_abutment_array_drc_clean(signoff_report):
    r = signoff_report["array"]
    assert set(LIBRARY) <= set(r["cells"])
    assert r["count"] == 0, r


def test_drc_command_is_full_deck():
    cmd = " ".join(drc.command("x.gds", "x", "/tmp/x"))
    assert "--no_density" in cmd
    for f in ("--disable_extra_rules", "--precheck_drc", "--table"):
        assert f not in cmd


KINDS = {"M1.b": damage.metal1_space,      # a space
         "M1.a": damage.metal1_narrow,     # a width
         "Gat.c": damage.endcap_short}     # an extension


@pytest.mark.parametrize("rule", sorted(KINDS))
def test_rule_just_past_limit_fails(tmp_path, buf, rule):
    """5 nm past the limit: the gate fails with that rule alone, a single violation."""
    gds = to_gds(KINDS[rule](buf, 5), tmp_path / "dmg.gds")
    v, _, rc = drc.run(gds, "ddpl_buf_x1", tmp_path / "drc")
    assert dict(v) == {rule: 1} and rc == 1 and not drc_gate(sum(v.values())), v


def test_space_exactly_at_rule_passes(tmp_path, buf):
    gds = to_gds(damage.metal1_space(buf, 0), tmp_path / "at.gds")
    v, _, rc = drc.run(gds, "ddpl_buf_x1", tmp_path / "drc")
    assert sum(v.values()) == 0 and rc == 0 and drc_gate(0), v


def test_width_and_end_cap_sit_exactly_at_rule(buf, signoff_report):
    """The cell itself draws the XA run at M1.a and the gate end caps at Gat.c, and its DRC is
    clean: the pass side of those two limits (no second DRC run of the same layout)."""
    t = tech()
    run = next(r for r in buf.shapes.rects if r.layer == "Metal1" and r.net == "XA" and r.w > r.h)
    assert run.h == t("M1.a")
    assert any(r.layer == "GatPoly" and r.net == "XA" and r.y0 == buf.placement.bands["n"][0] - t("Gat.c")
               for r in buf.shapes.rects)
    assert signoff_report["cells"]["ddpl_buf_x1"]["drc"]["count"] == 0


def test_report_counting(tmp_path):
    """The count comes from the report's items, per rule."""
    (tmp_path / "r.lyrdb").write_text(
        "<report-database><categories/><items>"
        "<item><category>'M1.b'</category></item><item><category>'M1.b'</category></item>"
        "<item><category>'Gat.d'</category></item></items></report-database>")
    assert drc.count(tmp_path / "r.lyrdb") == {"M1.b": 2, "Gat.d": 1}
