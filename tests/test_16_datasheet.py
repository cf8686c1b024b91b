"""16. One-page datasheets (cellsynth/views/datasheet.py, issue 6 item 8): the committed
reports/datasheets/<cell>.md equals one regenerated into build/ from the committed inputs (as
the LEF); the committed balance summary against a fresh balance run, with its just-past cases;
the page follows its inputs; the plots are SVG drawn from the balance traces."""
import copy
import json
import re
import shutil
import xml.dom.minidom

import pytest

from cellsynth import BUILD, paths
from cellsynth.balance import report
from cellsynth.views import datasheet as ds
from tests.conftest import GATES, LIBRARY, run_py

CELL = "ddpl_buf_x1"
REGEN = BUILD / "datasheets" / "regen"


@pytest.fixture(scope="module")
def fresh_balance():
    if not ds.BALANCE_JSON.exists():      # `make all` writes it (make balance); else run it
        r = run_py(["-m", "cellsynth.balance", CELL])
        assert ds.BALANCE_JSON.exists(), r.stdout + r.stderr
    return ds.fresh_summary()


@pytest.mark.parametrize("cell", LIBRARY)
def test_committed_datasheet_equals_regenerated(cell):
    p = ds.write(cell, REGEN)
    assert p.read_text() == (ds.OUT / f"{cell}.md").read_text(), \
        f"reports/datasheets/{cell}.md is stale: run make datasheets"


@pytest.mark.parametrize("cell", LIBRARY)
def test_regeneration_is_deterministic(cell):
    assert ds.render(cell) == ds.render(cell)


def test_every_cell_in_the_committed_balance_summary(fresh_balance):
    """Every cell of the library has its balance figures in the committed summary, and each
    gate's CI point (the one `make all` runs) agrees with it (test below)."""
    committed = json.loads(ds.BALANCE_SUMMARY.read_text())
    assert set(LIBRARY) <= set(committed["points"])
    assert set(LIBRARY) <= set(fresh_balance["points"])


def test_a_gate_missing_from_the_fresh_figures_is_caught(fresh_balance):
    committed = json.loads(ds.BALANCE_SUMMARY.read_text())
    c = copy.deepcopy(fresh_balance)
    gate = next(g for g in c.get("partial", []) or [x for x in LIBRARY if x != CELL])
    c["points"].pop(gate)
    assert any(gate in m for m in ds.compare_balance(committed, c))


def test_cycle_energy_weights_arcs_by_their_share():
    """A gate's cycle energy counts each evaluation arc by its share of the rail orders (the
    Liberty header's closure), not every arc once."""
    f = ds.corner_figures("ddpl_and2_x1", "typ", ds.beside.data()["sheet_point"])
    flat = dict(f, fractions={k: 1.0 for k in f["fractions"]})
    assert ds.cycle_energy_pj(f, 10) < ds.cycle_energy_pj(flat, 10)
    assert f["fractions"][("A", "Y")] == 0.25 and f["fractions"][("B", "Y")] == 0.625


def test_committed_balance_summary_matches_a_fresh_run(fresh_balance):
    committed = json.loads(ds.BALANCE_SUMMARY.read_text())
    assert ds.compare_balance(committed, fresh_balance) == []
    want = {(p["temp_c"], p["mf"]) for p in committed["points"][CELL]}
    assert want == {(-40, 3.0), (27, 3.0), (125, 3.0), (27, 1.0), (27, 2.0), (27, 4.0), (27, 5.0)}


@pytest.mark.parametrize("name,factor,ok", [
    ("E_avg_fJ", 0.99, True), ("E_avg_fJ", 1.01, False), ("E_avg_fJ", -1.01, False),
    ("NED", 0.99, True), ("NED", 1.01, False), ("NSD", 1.01, False),
])
def test_balance_summary_just_past(fresh_balance, name, factor, ok):
    c = copy.deepcopy(fresh_balance)
    p = next(p for p in c["points"][CELL] if p["temp_c"] == 27 and p["mf"] == 3.0)
    v = p[name]
    tol = (report.E_REL * abs(v) if name.startswith("E_")
           else max(report.FIG_REL * abs(v), report.FIG_ABS))
    p[name] = v + factor * tol * 0.999 if ok else v + factor * tol
    bad = ds.compare_balance(c, fresh_balance)
    assert (bad == []) if ok else (len(bad) == 1 and name in bad[0]), bad


def test_datasheet_follows_its_inputs(tmp_path):
    """A Liberty whose typ A->Y rise delay at the stated point is 1 % slower gives another
    page, with that figure in it."""
    for c in ds.CORNERS:
        shutil.copy(paths.liberty(c), tmp_path / paths.liberty(c).name)
    lib = tmp_path / paths.liberty("typ").name
    t = lib.read_text()
    f = ds.corner_figures(CELL, "typ", ds.beside.data()["sheet_point"])
    old = f["arcs"][("A", "Y", "rise")]["delay"]
    m = re.search(r'related_pin : "A";.*?cell_rise', t, re.S)
    i = t.index(f"{old:.6g}", m.end())
    lib.write_text(t[:i] + f"{old * 1.01:.6g}" + t[i + len(f"{old:.6g}"):])
    page = ds.render(CELL, lib_dir=tmp_path)
    assert page != (ds.OUT / f"{CELL}.md").read_text()
    assert f"| A -> Y rise: delay [ps] | {old * 1010:.1f} |" in page


def test_datasheet_holds_what_the_issue_asks_for():
    t = (ds.OUT / f"{CELL}.md").read_text()
    for pin in ("A", "A_N", "CK", "Y", "Y_N"):
        assert re.search(rf"^\| {pin} \| (input|output)", t, re.M), pin
    for s in ("## Function (DDPL)", "| 0 | 0 | 0 | 0 |", "rises after A", "## Headline",
              "typ (mos_tt", "slow (mos_ss", "fast (mos_ff", "slower of the two rail orders",
              "A->Y rise (second)", "NED at 27 C by mismatch factor: MF 1", "MF 5",
              "## Beside the kit's sg13g2_buf_1", f"../../build/datasheets/{CELL}_idd.svg",
              f"../../build/datasheets/{CELL}_cv.svg"):
        assert s in t, s
    for temp in (-40, 27, 125):
        assert re.search(rf"^\| {temp} \| 3 \| ", t, re.M), temp


@pytest.mark.parametrize("cell", GATES)
def test_gate_plots_are_drawn(tmp_path, fresh_balance, cell):
    p1, p2 = ds.plots(cell, tmp_path)
    d1 = xml.dom.minidom.parse(str(p1))
    assert len(d1.getElementsByTagName("polyline")) >= 2 * 16     # 2 load cases x 16 transitions


def test_plots_are_svg_of_every_trace(tmp_path, fresh_balance):
    p1, p2 = ds.plots(CELL, tmp_path)
    d1 = xml.dom.minidom.parse(str(p1))
    d2 = xml.dom.minidom.parse(str(p2))
    n = next(p for p in fresh_balance["points"][CELL] if p["temp_c"] == 27 and p["mf"] == 3.0)
    assert len(d1.getElementsByTagName("polyline")) == 16      # 2 load cases x 4 transitions x 2
    assert len(d2.getElementsByTagName("polyline")) == 1
    assert p1.read_text() == ds.plots(CELL, tmp_path / "again")[0].read_text()
    assert n["E_avg_fJ"] > 0
