"""14. The engine's suite (cells/suite.yaml): every signed hand-written CDL laid out from the
CDL alone, kit DRC 0 and kit LVS match (build/reports/suite.json, written by `make suite`);
the cells not yet laid out clean are named in UNMET.md; the engine's failure classes that
the old spine had each lay out; a CDL the engine cannot draw stops with file and line."""
import json

import pytest

from cellsynth import BUILD, ROOT
from cellsynth.signoff.__main__ import suite_cells
from conftest import CASES, run_py

SIGNED, UNMET = suite_cells()


@pytest.fixture(scope="module")
def suite_report():
    p = BUILD / "reports" / "suite.json"
    if not p.exists():
        r = run_py(["-m", "cellsynth.signoff", "--suite"])
        assert p.exists(), r.stdout + r.stderr
    return json.loads(p.read_text())


@pytest.mark.parametrize("cell", sorted(SIGNED))
def test_suite_cell_drc_clean(suite_report, cell):
    r = suite_report["cells"][cell]
    assert r["drc"]["count"] == 0 and r["own_check"] == {}, r


@pytest.mark.parametrize("cell", sorted(SIGNED))
def test_suite_cell_lvs_match(suite_report, cell):
    assert suite_report["cells"][cell]["lvs"]["match"] is True


@pytest.mark.parametrize("cell", sorted(SIGNED))
def test_suite_cell_pins_take_a_via_on_a_track(suite_report, cell):
    assert suite_report["cells"][cell]["pins_off_grid"] == []


def test_pin_check_finds_a_pin_off_the_tracks(buf):
    """Negative control of the pin check: a pin shape moved half a track off the grid."""
    import copy
    from cellsynth.signoff.__main__ import pins_off_grid
    from cellsynth.tech import tech
    c = copy.deepcopy(buf)
    assert pins_off_grid(c) == []
    for r in c.shapes.pins["A"]:
        r.x0 += tech().r("pins", "x_grid") // 2
        r.x1 += tech().r("pins", "x_grid") // 2
    assert pins_off_grid(c) == ["A"]


def test_every_cdl_is_in_the_suite():
    """Nothing is left out silently: each CDL of cells/ and tests/cases/gen/ is signed or unmet."""
    cdls = {p.stem for p in (ROOT / "cells").glob("*.cdl")} | {p.stem for p in (CASES / "gen").glob("*.cdl")}
    assert cdls == set(SIGNED) | set(UNMET)
    assert not set(SIGNED) & set(UNMET)


def test_unmet_suite_cells_are_in_unmet_md():
    """(One test over the list, not one per cell: an empty list must not read as a skip.)"""
    text = (ROOT / "UNMET.md").read_text()
    assert [c for c in sorted(UNMET) if c not in text] == []


MIRRORED = ("ddpl_buf", "ddpl_xor2")


def test_dual_rail_cells_are_drawn_mirrored(suite_report):
    """Halves found by graph isomorphism (no placement file): the DDPL buffers and the XOR are
    drawn as mirror images (the XOR's input rails, which feed both halves, routed whole); the
    AND, whose halves are not isomorphic, and the static single-rail cells are not."""
    for c, r in suite_report["cells"].items():
        assert r["mirrored"] == c.startswith(MIRRORED), (c, r["mirrored"])


@pytest.mark.parametrize("cell,swapped,routed,cross", [
    ("ddpl_buf_x1", ("Y", "A"), True, ()),
    ("ddpl_xor2_x1", ("Y", "A"), False, ("A", "A_N")),
    ("ddpl_and2_x1", None, None, None)])
def test_mirror_map_by_isomorphism(cell, swapped, routed, cross):
    """The DDPL buffer's halves are the same circuit under Y<->Y_N, A<->A_N: placed and routed
    as mirror images.  The XOR's are the same under Y<->Y_N, A<->A_N (B and B_N fixed), each
    with its own inverter of the clock onto the shared CKN; A and A_N feed both halves (the
    cross nets, routed whole).  The AND's halves are not isomorphic."""
    from cellsynth import cdl, netlist
    m = netlist.mirror(cdl.load(cell))
    if swapped is None:
        assert m is None
    else:
        assert (m.swapped, m.routed, m.cross) == (swapped, routed, cross)


def test_no_placement_file_needed():
    """No library cell has a file of hints beside its CDL (cells/<cell>.yaml): the CDL alone
    lays it out.  Library-wide data (suite.yaml, beside.yaml) names no cell's file."""
    cells = {p.stem for p in (ROOT / "cells").glob("*.cdl")}
    assert [p.name for p in (ROOT / "cells").glob("*.yaml") if p.stem in cells] == []


def test_same_cdl_same_bytes(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    cdl = str(CASES / "gen" / "gen_nand3.cdl")
    for d in (a, b):
        r = run_py(["-m", "cellsynth.layout", "--cdl", cdl, "gen_nand3"], env={"UDPL_BUILD": str(d)})
        assert r.returncode == 0, r.stderr
    assert (a / "gds" / "gen_nand3.gds").read_bytes() == (b / "gds" / "gen_nand3.gds").read_bytes()


FAILURES = {   # the old engine's failure classes (issue 5), each a case that now lays out
    "case_long_l_odd.cdl": "case_long_l_odd",       # an L that is an odd multiple of 5 nm
    "case_one_row_column.cdl": "case_one_row_column",  # a column with a device in one row only
    "case_supply_gate.cdl": "case_supply_gate",     # gates tied to VDD / VSS (dummies)
    "case_fold.cdl": "case_fold",                   # a 3-stack with a 2 um PMOS: folding
}


@pytest.mark.parametrize("case", sorted(FAILURES))
def test_failure_class_now_lays_out(tmp_path, case):
    from cellsynth.layout import build, own_check
    c = build(FAILURES[case], CASES / case)
    assert own_check(c) == {}


def test_undrawable_cdl_stops_with_file_and_line(tmp_path):
    out = tmp_path / "build"
    r = run_py(["-m", "cellsynth.layout", "--cdl", str(CASES / "bad_narrow.cdl"), "bad_narrow"],
               env={"UDPL_BUILD": str(out)})
    assert r.returncode != 0 and "bad_narrow.cdl:" in r.stderr and "MN1" in r.stderr, r.stderr
    assert not out.exists()
