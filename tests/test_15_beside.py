"""15. Each DDPL cell beside its nearest kit cell on one bench (cellsynth/beside.py, issue 6
item 7): the committed reports/beside_kit.{json,md} against a fresh run, the comparison's
just-past cases, one convention for both cells (extractor, drivers, load, corner)."""
import copy
import json
import re

import pytest

from cellsynth import beside, kit, paths
from cellsynth.spec import corner as spec_corner
from cellsynth.spec import spec

CELL = "ddpl_buf_x1"


@pytest.fixture(scope="module")
def fresh():
    return beside.collect([CELL])


@pytest.fixture(scope="module")
def committed():
    return json.loads(beside.REPORT_JSON.read_text())


def test_committed_figures_match_a_fresh_run(committed, fresh):
    com = {"bench": committed["bench"], "cells": {CELL: committed["cells"][CELL]}}
    assert beside.compare(com, fresh) == []


def test_report_is_the_json_rendered(committed):
    assert beside.REPORT_MD.read_text() == beside.render(committed)


def _just_past(fresh, path, factor):
    c = copy.deepcopy(fresh)
    node = c
    for k in path[:-1]:
        node = node[k]
    v = node[path[-1]]
    tol = beside.tolerances()
    is_time = any(p in ("delay", "transition", "input_transition") for p in path)
    lim = max(tol["rel"] * abs(v), tol["abs_s"] if is_time else 0.0)
    node[path[-1]] = v + factor * lim
    return c


@pytest.mark.parametrize("path", [
    ("cells", CELL, "ours", "arcs", "A->Y rise (first)", "delay", "mean"),
    ("cells", CELL, "ours", "arcs", "CK->Y fall", "delay", "mean"),
    ("cells", CELL, "theirs", "arcs", "A->X rise", "delay", "mean"),
    ("cells", CELL, "ours", "energy", "cycle", "internal", "mean"),
    ("cells", CELL, "theirs", "energy", "toggle_fall", "supply", "mean"),
])
def test_just_past_the_tolerance_fails_just_inside_passes(fresh, path):
    assert beside.compare(_just_past(fresh, path, 0.99), fresh) == []
    bad = beside.compare(_just_past(fresh, path, 1.01), fresh)
    assert len(bad) == 1 and bad[0].startswith("/".join(path)), bad
    bad = beside.compare(_just_past(fresh, path, -1.01), fresh)
    assert len(bad) == 1, bad


def test_a_missing_or_extra_figure_fails(fresh):
    c = copy.deepcopy(fresh)
    del c["cells"][CELL]["theirs"]["arcs"]["A->X fall"]
    assert any("not in the committed" in m for m in beside.compare(c, fresh))
    assert any("missing in the fresh" in m for m in beside.compare(fresh, c))


def test_one_convention_for_both_cells(fresh):
    """Both netlists are our Magic extraction; both decks: the same corner, the kit driver on
    every input, the same load on every output, the cell's own VDD and VSS sources."""
    pair = beside.kit_of(CELL)
    b = beside.data()["bench"]
    cor = spec_corner(b["corner"])
    drv = spec()["balance"]["input_driver"]
    for cell in (CELL, pair["kit"]):
        d = paths.run_dir("beside", cell)
        deck = (d / "deck.sp").read_text()
        man = json.loads((d / "manifest.json").read_text())
        net = paths.extracted(cell)
        assert f".include {net.resolve()}" in deck
        assert net.read_text().startswith(f"* {cell}: Magic extraction")
        assert f".lib {kit.ngspice_models_dir()}/cornerMOSlv.lib {cor['section']}" in deck
        assert f".temp {cor['temp_c']}" in deck and f".param vdd={cor['vdd_v']}" in deck
        for p in man["inputs"]:
            assert re.search(rf"^Xdrv_{p.lower()} .* drv_{drv}$", deck, re.M), (cell, p)
            assert re.search(rf"^Xdrv_{p.lower()} src_{p.lower()} in_{p.lower()} ", deck, re.M) or \
                re.search(rf"^Xdrv_{p.lower()} in_{p.lower()} src_{p.lower()} ", deck, re.M)
        for o in man["outputs"]:
            assert re.search(rf"^Cl_{o.lower()} out_{o.lower()} 0 {b['load_pf'] * 1e-12:.6g}$",
                             deck, re.M)
        assert "Vdd_dut vdd_dut 0 {vdd}" in deck and "Vss_dut vss_dut 0 0" in deck
        assert man["load_f"] == pytest.approx(b["load_pf"] * 1e-12)
    r = fresh["cells"][CELL]
    assert r["ours"]["load_pf"] == r["theirs"]["load_pf"] == b["load_pf"]


def test_the_figures_the_issue_asks_for(fresh):
    r = fresh["cells"][CELL]
    o, k = r["ours"], r["theirs"]
    assert set(o["arcs"]) == {"A->Y rise (first)", "A->Y rise (second)", "A_N->Y_N rise (first)",
                              "A_N->Y_N rise (second)", "CK->Y fall", "CK->Y_N fall"}
    assert set(k["arcs"]) == {"A->X rise", "A->X fall"}
    assert set(o["energy"]) == {"cycle"}
    assert set(k["energy"]) == {"cycle", "toggle_rise", "toggle_fall"}
    # the kit Liberty's own figures at the nearest table point: the bench's edges are the
    # kit driver's (about 20 ps), the load the bench's
    lp = k["liberty"]["point"]
    assert lp == {"transition_ns": 0.0186, "load_pf": beside.data()["bench"]["load_pf"]}
    assert set(k["liberty"]["arcs"]) == {"A->X rise", "A->X fall"}
    # area from the LEF SIZE: ours from views/lef, the kit's from the kit LEF
    assert o["area"]["area_um2"] == pytest.approx(3.84 * 3.78, abs=1e-3)
    assert k["area"]["area_um2"] == pytest.approx(1.92 * 3.78, abs=1e-3)
    # kit-facts: the extraction adds about 5 % delay and 25 % energy to buf_1 against its
    # Liberty (schematic): the same convention must show it here
    for a in ("A->X rise", "A->X fall"):
        assert 1.0 < k["arcs"][a]["delay"]["mean"] / k["liberty"]["arcs"][a]["delay"] < 1.15
    e_lib = sum(v["energy"] for v in k["liberty"]["arcs"].values())
    assert 1.1 < k["energy"]["cycle"]["internal"]["mean"] / e_lib < 1.4
    # our bench against our Liberty at the same point (the evaluation arc, slower order)
    assert o["arcs"]["A->Y rise (first)"]["delay"]["mean"] == pytest.approx(
        o["liberty"]["arcs"]["A->Y rise"]["delay"], rel=0.05)
    # DDPL energy per cycle does not depend on the data on this bench either
    e = o["energy"]["cycle"]["internal"]
    assert (e["max"] - e["min"]) / e["mean"] < 1e-3


def test_the_map_is_data():
    d = beside.data()
    want = {"ddpl_buf_x1": "sg13g2_buf_1", "ddpl_buf_x2": "sg13g2_buf_2",
            "ddpl_and2_x1": "sg13g2_and2_1", "ddpl_xor2_x1": "sg13g2_xor2_1"}
    assert {c: e["kit"] for c, e in d["cells"].items()} == want
    lef = kit.stdcell_lef().read_text()
    for c, e in d["cells"].items():
        assert f"MACRO {e['kit']}\n" in lef
        info = beside.kit_pininfo(e["kit"])
        ins = {p for p, v in info.items() if v == "I"}
        assert ins == {e["kit_toggle"], *e.get("kit_static", {})}, c
        assert (paths.cdl(c)).exists()
