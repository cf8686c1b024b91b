"""12. Symmetry is measured, not assumed: on the Magic-extracted netlist, the total capacitance
of each complementary pair (gate: within spec pair_cap_mismatch_rel or _abs_af) and every
coupling between the two halves (gate: dynamic nodes within cross_half_coupling_af_max).
Hand-written netlists (tests/cases/symmetry_*.spice) just past each limit on each side; the
real cell end to end; a damaged copy with one rail of a pair lengthened must fail."""
import json
import re

import pytest

import damage
from cellsynth import cdl, spec, symmetry
from conftest import CASES, LIBRARY, ROOT, run_py

CELL = "ddpl_buf_x1"
# the mirror map the layout draws for ddpl_buf_x1 (one half -> its image; shared nets fixed)
BUF_NETMAP = {"Y": "Y_N", "XA": "XAN", "A": "A_N", "CK": "CK", "VDD": "VDD", "VSS": "VSS"}
# every dual-rail cell of the suite (cells/<name>.cdl); the gates must pass on each
SUITE_DUAL_RAIL = LIBRARY      # the library's cells (all dual-rail), each in cells/suite.yaml


def case(name, netmap=BUF_NETMAP, **kw):
    ext = symmetry.parse(CASES / f"symmetry_{name}.spice")
    return symmetry.measure(ext, cdl.load(CELL), netmap, **kw)


def pair(res, a):
    return next(p for p in res["pairs"] if p["a"] == a)


def coupling(res, a, b):
    return next(c for c in res["cross"] if {c["a"], c["b"]} == {a, b})


# ------------------------------------------------------------------------ parser and names

def test_limits_are_the_spec_gates():
    lim = symmetry.limits()
    assert lim == {k: float(spec.gate(k)) for k in symmetry.GATES}
    assert lim == {"pair_cap_mismatch_rel": 0.01, "pair_cap_mismatch_abs_af": 10.0,
                   "cross_half_coupling_af_max": 10.0}


def test_spice_values_in_af():
    assert symmetry.to_af("0.00654f") == 6.54
    assert symmetry.to_af("0.0001p") == 100.0
    assert symmetry.to_af("80a") == 80.0
    assert symmetry.to_af("8e-17") == 80.0
    assert symmetry.to_af("0") == 0.0
    assert symmetry.to_af("1.5fF") == 1500.0      # trailing unit letters ignored, as in SPICE
    with pytest.raises(ValueError):
        symmetry.to_af("f0")


def test_parser_reads_magic_netlist():
    ext = symmetry.parse(CASES / "symmetry_parser.spice")
    assert ext.name == CELL and ext.ports == ["A", "A_N", "CK", "Y", "Y_N", "VDD", "VSS"]
    assert len(ext.devices) == 9                       # one PMOS in two fingers
    x7 = next(d for d in ext.devices if d.name == "X7")  # its w= is on a '+' line
    assert (x7.d, x7.g, x7.s, x7.b, x7.model, x7.w, x7.l) == \
        ("a_134_60#", "CK", "VDD", "VDD", "sg13_lv_pmos", 0.5, 0.13)
    assert len(ext.caps) == 9
    assert ("VSS", "Y", 80.0) in ext.caps and ("VDD", "Y_N", 100.0) in ext.caps
    assert all(a < b for a, b, _ in ext.caps)


def test_internal_nodes_matched_by_device_terminals():
    """Fingers merged, drain/source either way, a Magic name that is another schematic net's
    name overruled by the devices, a floating node kept under its Magic name."""
    res = case("parser")
    assert res["names"] == {"XA": "XAN", "a_134_60#": "XA"}
    assert res["matched_by"] == "device terminals, model, W and L"
    assert res["layout_only_nodes"] == ["a_9_9#"]
    assert res["totals_af"]["Y"] == 310.0 and res["totals_af"]["Y_N"] == 300.0
    assert coupling(res, "XA", "XAN")["c_af"] == 4.0
    assert coupling(res, "A", "XAN")["c_af"] == 0.0


def test_wrong_devices_are_an_error_not_a_guess():
    with pytest.raises(symmetry.SymmetryError, match="do not match|no counterpart"):
        case("wrong_devices")


def test_halves_and_dynamic_nodes():
    res = case("coupling_10af")
    assert res["halves"] == {"A": ["A", "XA", "Y"], "B": ["A_N", "XAN", "Y_N"]}
    assert res["dynamic"] == {"XA": "A", "XAN": "B"}
    assert [(p["a"], p["b"], p["mirrored"]) for p in res["pairs"]] == \
        [("A", "A_N", True), ("XA", "XAN", True), ("Y", "Y_N", True)]
    # the map given both ways, or the other way round, names the same halves
    both = dict(BUF_NETMAP, **{v: k for k, v in BUF_NETMAP.items()})
    assert case("coupling_10af", both)["halves"] == res["halves"]
    x_of = {"Y": 1, "Y_N": 9, "XA": 2, "XAN": 8, "A": 3, "A_N": 7}
    rev = {v: k for k, v in BUF_NETMAP.items()}
    assert case("coupling_10af", rev, x_of=x_of)["halves"] == res["halves"]


def test_unmirrored_cell_pairs_pins_by_name():
    """Empty mirror map: pairs X / X_N from the pins, reported but not gated (the spec's pair
    limit is for mirrored pairs); the dynamic nodes take the half of the rail they drive, so
    the cross-half gate still holds."""
    res = case("coupling_11af", {})
    assert res["mirrored"] is False
    assert [(p["a"], p["b"], p["gated"], p["ok"]) for p in res["pairs"]] == \
        [("A", "A_N", False, None), ("Y", "Y_N", False, None)]
    assert res["dynamic"] == {"XA": "A", "XAN": "B"}
    assert coupling(res, "XA", "XAN")["ok"] is False and not res["ok"]
    assert pair(case("abs_fail", {}), "Y")["ok"] is None
    assert not pair(case("abs_fail", {}, gate_unmirrored=True), "Y")["ok"]


# -------------------------------------------------------------- gates, just past each limit

@pytest.mark.parametrize("name, c_y, c_yn, ok", [
    ("rel_pass", 2000.0, 2020.0, True),      # 20 aF <= 1 % of 2020 (20.2)
    ("rel_fail", 2000.0, 2021.0, False),     # 21 aF >  1 % of 2021 (20.21)
    ("abs_pass", 300.0, 309.5, True),        # 9.5 aF <= 10 aF
    ("abs_fail", 300.0, 310.5, False),       # 10.5 aF > 10 aF
])
def test_pair_mismatch_gate_each_side_of_each_limit(name, c_y, c_yn, ok):
    res = case(name)
    p = pair(res, "Y")
    assert (p["c_a_af"], p["c_b_af"]) == (c_y, c_yn)
    assert p["ok"] is ok and res["ok"] is ok
    assert [f[:10] for f in res["failures"]] == ([] if ok else ["pair Y/Y_N"])
    lim = symmetry.limits()
    rel_side = lim["pair_cap_mismatch_rel"] * max(c_y, c_yn) > lim["pair_cap_mismatch_abs_af"]
    assert rel_side is name.startswith("rel")           # each case tests the limit it names
    # the other pairs of the case are balanced and pass
    assert all(q["ok"] for q in res["pairs"] if q["a"] != "Y")


@pytest.mark.parametrize("name, c, ok", [("coupling_10af", 10.0, True),
                                         ("coupling_11af", 11.0, False)])
def test_cross_half_coupling_gate(name, c, ok):
    res = case(name)
    x = coupling(res, "XA", "XAN")
    assert (x["a"], x["b"], x["c_af"], x["dynamic"], x["ok"]) == ("XA", "XAN", c, True, ok)
    assert all(p["ok"] for p in res["pairs"])
    assert res["ok"] is ok
    # couplings of the halves that are not between dynamic nodes are listed, not gated
    assert coupling(res, "A", "A_N") == {"a": "A", "b": "A_N", "c_af": 5.0, "dynamic": False,
                                         "ok": None}


def test_gate_arithmetic():
    lim = symmetry.limits()
    assert symmetry.pair_figures("Y", "Y_N", 2000.0, 2020.0, lim)["ok"]
    assert not symmetry.pair_figures("Y", "Y_N", 2000.0, 2021.0, lim)["ok"]
    assert symmetry.pair_figures("Y", "Y_N", 0.0, 10.0, lim)["ok"]
    assert not symmetry.pair_figures("Y", "Y_N", 0.0, 10.01, lim)["ok"]
    assert symmetry.coupling_figures("XA", "XAN", 10.0, True, lim)["ok"]
    assert not symmetry.coupling_figures("XA", "XAN", 10.01, True, lim)["ok"]
    assert symmetry.coupling_figures("XA", "XAN", 500.0, False, lim)["ok"] is None


def test_markdown_lists_every_cross_half_coupling():
    res = case("coupling_11af")
    md = symmetry.markdown(res)
    assert "| XA | XAN | 11.00 | yes | FAIL |" in md
    for c in res["cross"]:
        assert f"| {c['a']} | {c['b']} | {c['c_af']:.2f} |" in md
    assert "| Y / Y_N | 300.00 | 300.00 | 0.00 | 0.00 | 10.00 | pass |" in md
    assert "Verdict: **FAIL**" in md


# ------------------------------------------------------------------------------ end to end

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """ddpl_buf_x1: built, written to a GDS of its own, extracted by Magic, measured."""
    from cellsynth.layout import build      # here: the parser and gate tests need no engine
    d = tmp_path_factory.mktemp("sym_buf")
    c = build(CELL)
    res = symmetry.run_layout(c, cdl.load(CELL), d / f"{CELL}.gds", d / f"{CELL}.pex.spice")
    return c, res


def test_end_to_end_report_has_the_pairs(measured):
    c, res = measured
    assert symmetry.netmap_of(c)                               # drawn mirrored
    assert [(p["a"], p["b"]) for p in res["pairs"]] == [("A", "A_N"), ("XA", "XAN"), ("Y", "Y_N")]
    assert all(p["mirrored"] and p["gated"] for p in res["pairs"])
    assert sorted(res["names"].values()) == ["XA", "XAN"]      # Magic's own names matched
    assert res["dynamic"] == {"XA": "A", "XAN": "B"}
    md = symmetry.markdown(res)
    for p in ("A / A_N", "XA / XAN", "Y / Y_N"):
        assert f"| {p} |" in md
    assert any(x["dynamic"] and {x["a"], x["b"]} == {"XA", "XAN"} for x in res["cross"])


def test_end_to_end_gate_agrees_with_the_numbers(measured):
    """Totals recomputed here from the netlist's C lines; the verdict follows from them.
    (Today's cell has about 112 aF between XA and XAN: the cross-half gate fails on it.)"""
    _, res = measured
    ext = symmetry.parse(res["netlist"])
    ren = {k: v for k, v in res["names"].items()}
    total = {}
    for a, b, v in ext.caps:
        for n in (a, b):
            n = ren.get(n, n)
            total[n] = total.get(n, 0.0) + v
    lim = symmetry.limits()
    bad = []
    for p in res["pairs"]:
        ca, cb = total[p["a"]], total[p["b"]]
        assert abs(p["c_a_af"] - ca) < 1e-6 and abs(p["c_b_af"] - cb) < 1e-6
        ok = abs(ca - cb) <= max(lim["pair_cap_mismatch_rel"] * max(ca, cb),
                                 lim["pair_cap_mismatch_abs_af"])
        assert p["ok"] is ok
        bad += [] if ok else [p]
    for x in res["cross"]:
        if x["dynamic"]:
            assert x["ok"] is (x["c_af"] <= lim["cross_half_coupling_af_max"])
            bad += [] if x["ok"] else [x]
    assert res["ok"] is (not bad) and len(res["failures"]) == len(bad)
    # the mirrored drawing gives equal pairs today
    assert all(p["ok"] for p in res["pairs"])


def test_axis_shield_keeps_the_dynamic_nodes_apart(measured):
    """ddpl_buf_x1 meets the cross-half gate: a GatPoly line of CK on the mirror axis across
    the channel (devices.axis_shields) stands between the inverters' XA and XAN gates, which
    faced each other there (25 aF without it, 112 aF in the hand placement)."""
    c, res = measured
    axis = c.placement.axis
    shields = [r for r in c.shapes.rects if r.layer == "GatPoly" and r.net == "CK"
               and r.x0 < axis < r.x1 and r.cx == axis]
    assert shields, "no shield on the axis"
    x = coupling(res, "XA", "XAN")
    assert x["dynamic"] and x["ok"] and x["c_af"] <= symmetry.limits()["cross_half_coupling_af_max"]
    assert res["ok"], res["failures"]


def test_damaged_rail_fails_the_pair_gate(measured, tmp_path):
    """One rail of the pair Y / Y_N lengthened by ~1 um of Metal1 (M1.b kept to every other
    net): the extracted totals differ past the limit; Y moves more than Y_N (which may couple to
    the detour), and the pair Y / Y_N moves more than any other pair."""
    c, clean = measured
    dmg = damage.rail_detour_pair(c, "Y")
    res = symmetry.run_layout(dmg, cdl.load(CELL), tmp_path / "dmg.gds", tmp_path / "dmg.pex.spice")
    p, p0 = pair(res, "Y"), pair(clean, "Y")
    assert p["c_a_af"] - p0["c_a_af"] > p["c_b_af"] - p0["c_b_af"] >= 0
    assert p["ok"] is False and not res["ok"]
    assert any(f.startswith("pair Y/Y_N") for f in res["failures"])
    # the damaged pair moves most (a detour in the channel also couples to its neighbours)
    assert max(res["pairs"], key=lambda q: q["diff_af"])["a"] == "Y"


def test_cli_writes_reports_and_exit_status(tmp_path):
    out = tmp_path / "build"
    rep = tmp_path / "combined.md"
    r = run_py(["-m", "cellsynth.symmetry", CELL, "--report", str(rep)],
               env={"UDPL_BUILD": str(out)})
    d = out / "symmetry"
    js = json.loads((d / "symmetry.json").read_text())
    assert CELL in js["cells"], (js["errors"], r.stderr)
    res = js["cells"][CELL]
    assert r.returncode == (0 if res["ok"] else 1), r.stdout + r.stderr
    assert (d / CELL / f"{CELL}.pex.spice").exists() and (d / CELL / f"{CELL}.gds").exists()
    assert "| XA / XAN |" in (d / f"{CELL}.md").read_text()
    assert rep.read_text() == (d / "symmetry.md").read_text()
    assert f"| {CELL} | 3 |" in rep.read_text()
    assert js["limits"] == symmetry.limits()


@pytest.mark.parametrize("env", [{"UDPL_KIT": "sky130A"}, {"PDK_ROOT": "/nonexistent"}])
def test_unknown_kit_is_nokit(tmp_path, env):
    out = tmp_path / "build"
    r = run_py(["-m", "cellsynth.symmetry", CELL], env=dict(env, UDPL_BUILD=str(out)))
    assert r.returncode != 0
    assert r.stderr.strip().splitlines()[-1].startswith("nokit:"), r.stderr
    assert not out.exists()


# -------------------------------------------------------------------------- the whole suite

@pytest.mark.parametrize("cell", SUITE_DUAL_RAIL)
def test_every_dual_rail_suite_cell_meets_the_pair_gate(cell, tmp_path):
    """Mirrored pairs within 1 % / 10 aF and the dynamic nodes' cross-half coupling within
    10 aF, on every signed dual-rail cell of the suite."""
    assert (ROOT / "cells" / f"{cell}.cdl").is_file(), f"no schematic cells/{cell}.cdl"
    res = symmetry.run_cell(cell, run=tmp_path)
    assert res["pairs"], f"{cell}: no complementary pairs found"
    # a failure passes only as a figure not yet met: UNMET.md names the cell and the pair
    assert [f for f in res["failures"] if not symmetry.unmet_listed(cell, f)] == [], res["failures"]
    # and a row of UNMET.md that lists one of this cell's pairs still fails (else remove it)
    for r in symmetry.unmet_rows(cell):
        for name in re.findall(r"`(\S+/\S+)`", r):
            assert any(f.startswith(f"pair {name}:") for f in res["failures"]), \
                f"{cell} {name} now meets the gate: remove it from UNMET.md"


def test_axis_straps_keep_buf_x2_under_the_coupling_gate(tmp_path):
    """ddpl_buf_x2 shares VDD and VSS on its axis; the shared straps drawn on through the row
    bands (devices.axis_straps) stand between XA's and XAN's Metal1 where they come to the
    channel.  The same layout with those two pieces deleted fails the gate (34.8 aF when
    written, against 5.2 aF)."""
    from cellsynth.layout import build
    c = build("ddpl_buf_x2")
    sub = cdl.load("ddpl_buf_x2")
    ok = symmetry.run_layout(c, sub, tmp_path / "ok.gds", tmp_path / "ok.pex.spice")
    bad = symmetry.run_layout(damage.axis_straps_removed(c), sub, tmp_path / "dmg.gds",
                              tmp_path / "dmg.pex.spice")
    lim = symmetry.limits()["cross_half_coupling_af_max"]
    assert coupling(ok, "XA", "XAN")["c_af"] <= lim and ok["ok"]
    assert coupling(bad, "XA", "XAN")["c_af"] > lim and not bad["ok"]


def test_unmet_listing_needs_the_cell_symmetry_and_the_pair():
    """`make symmetry --unmet` lets a failure pass only where UNMET.md names that cell, the word
    symmetry and that very pair in backquotes."""
    rows = ["| symmetry of ddpl_xor2_x1 | within 1 % | `A_N/A` 78 aF |"]
    f = "pair A_N/A: |2192.97 - 2271.10| = 78.13 aF > 22.71 aF"
    assert symmetry.unmet_listed("ddpl_xor2_x1", f, rows)
    assert not symmetry.unmet_listed("ddpl_and2_x1", f, rows)
    assert not symmetry.unmet_listed("ddpl_xor2_x1", f.replace("A_N/A", "Y/Y_N"), rows)
    assert not symmetry.unmet_listed("ddpl_xor2_x1", f, [rows[0].replace("symmetry", "balance")])
    # a row about another cell that mentions this one does not list it
    other = ["| symmetry of ddpl_xor2_x1 | x | `A_N/A`; ddpl_and2_x1's pairs are reported |"]
    assert not symmetry.unmet_listed("ddpl_and2_x1", f, other)
    assert symmetry.unmet_rows("ddpl_and2_x1", other) == []
    c = "cross-half coupling XY-XYN (dynamic nodes): 11.00 aF > 10 aF"
    assert not symmetry.unmet_listed("ddpl_xor2_x1", c, rows)
    assert symmetry.unmet_listed("ddpl_xor2_x1", c, [rows[0] + " `XY-XYN` |"])
