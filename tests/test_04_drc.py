"""3. Kit DRC (run_drc.py --no_density, full deck): zero violations on the cell and on the
abutment array, counted from the report; a Metal1 space 5 nm below M1.b is one violation."""
import pytest

import damage
from cellsynth import spec
from cellsynth.layout import to_gds
from cellsynth.signoff import drc


def drc_gate(count):
    return count <= spec.gate("drc_errors_max")


def test_cell_drc_clean(signoff_report):
    r = signoff_report["cells"]["ddpl_buf_x1"]["drc"]
    assert r["count"] == 0 and drc_gate(r["count"]), r


def test_abutment_array_drc_clean(signoff_report):
    r = signoff_report["array"]
    assert "ddpl_buf_x1" in r["cells"]
    assert r["count"] == 0, r


def test_drc_command_is_full_deck():
    cmd = " ".join(drc.command("x.gds", "x", "/tmp/x"))
    assert "--no_density" in cmd
    for f in ("--disable_extra_rules", "--precheck_drc", "--table"):
        assert f not in cmd


@pytest.mark.parametrize("below,expect", [(5, "fail"), (0, "pass")])
def test_metal1_space_at_and_below_rule(tmp_path, buf, below, expect):
    """Just past the limit (5 nm below M1.b) the gate fails with M1.b; at the rule it passes."""
    c = damage.metal1_space(buf, below)
    gds = to_gds(c, tmp_path / "dmg.gds")
    v, _, rc = drc.run(gds, "ddpl_buf_x1", tmp_path / "drc")
    if expect == "fail":
        assert set(v) == {"M1.b"} and rc == 1 and not drc_gate(sum(v.values())), v
    else:
        assert sum(v.values()) == 0 and rc == 0 and drc_gate(0), v


def test_report_counting(tmp_path):
    """The count comes from the report's items, per rule."""
    (tmp_path / "r.lyrdb").write_text(
        "<report-database><categories/><items>"
        "<item><category>'M1.b'</category></item><item><category>'M1.b'</category></item>"
        "<item><category>'Gat.d'</category></item></items></report-database>")
    assert drc.count(tmp_path / "r.lyrdb") == {"M1.b": 2, "Gat.d": 1}
