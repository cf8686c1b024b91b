"""The input rails' constraint arcs (issue 6 item 2): "DDPL inputs are low while CK is low" is
checked by setup_rising / hold_rising arcs to CK (cellsynth/char/constraints.py).

  * the stored results (build/runs/char/<cell>/extracted/<corner>/constraints.json) exist for
    every cell at every corner, from the extraction now, on the kit's CONSTRAINT_4x4 axes (read
    here from the kit's Liberty), their search as stated (passing end, final interval width);
  * the Liberty with them (tests/cons_lib.py: the committed file once it has them, until then
    the committed file with the stored results added) holds them as stated: a CONSTRAINT_4x4
    template on the kit's axes, per input rail setup_rising / fall_constraint and hold_rising /
    rise_constraint related to CK, the stored values, every other figure unchanged;
  * --rewrite (library_text) and --constraints-into (add_constraints) write the same text;
  * a regeneration of some points equals the stored tables (within the regeneration gate);
  * OpenSTA reads it and reports a setup violation on a DDPL input rail that arrives too late
    (and a hold violation on one that rises too early), none with a legal arrival.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import cons_lib as C  # noqa: E402
from cons_lib import CORNERS, L  # noqa: E402

import compare  # noqa: E402  (bench/indep)

from cellsynth import BUILD, kit, paths  # noqa: E402
from cellsynth.spec import gate, spec  # noqa: E402

CASES = ROOT / "tests" / "cases"
REGEN_POINTS = [("ddpl_buf_x1", "typ", (3, 3)), ("ddpl_and2_x1", "typ", (0, 0))]


def _make_words(var, mk):
    m = re.search(rf"^{var}\s*\?=\s*(.+)$", (ROOT / mk).read_text(), re.M)
    return m.group(1).split()


CELLS = _make_words("CELLS", "Makefile") + _make_words("GATES", "mk/balance.mk")


def kit_constraint_axes(corner):
    text = kit.stdcell_lib(corner).read_text()
    head = L.parse(text[:text.index("\n  cell (")] + "\n}\n")
    t = L.group(head, "lu_table_template", "CONSTRAINT_4x4")
    assert t["attrs"]["variable_1"] == "constrained_pin_transition"
    assert t["attrs"]["variable_2"] == "related_pin_transition"
    return [L.numbers(t["complex"][k][0])[0] for k in ("index_1", "index_2")]


def stored(cell, corner):
    f = C.RUNS / cell / "extracted" / corner / "constraints.json"
    assert f.is_file(), f"{f} missing: run `make constraints`"
    return json.loads(f.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_stored_constraints_every_cell(corner):
    from cellsynth.char.cells import ddpl_cell
    unmet = [r for r in (ROOT / "UNMET.md").read_text().splitlines() if r.startswith("|")]
    ax = kit_constraint_axes(corner)
    for cell in CELLS:
        r = stored(cell, corner)
        assert r["netlist"]["sha256"] == C.sha256(paths.extracted(cell)), f"{cell} {corner}: stale"
        if "failed" in r:
            assert any(cell in x and corner in x and "constraint" in x for x in unmet), \
                f"{cell} {corner}: constraints not characterised and no UNMET.md row: {r['failed'][:1]}"
            continue
        assert [r["index_1"], r["index_2"]] == ax
        d = ddpl_cell(cell)
        got = sorted((a["pin"], a["timing_type"], a["table"]) for a in r["constraints"])
        assert got == sorted((x, t, tab) for x in d.inputs for t, tab in
                             (("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint")))
        s = r["search"]
        for a in r["constraints"]:
            assert a["related_pin"] == d.clock
            for i in range(4):
                for j in range(4):
                    lo, hi = a["interval"][i][j]
                    assert a["values"][i][j] == hi, "the table holds the passing end"
                    if a["bounded"][i][j]:
                        w = s["base_ns"] + (a_ramp(corner, ax[0][i]) + a_ramp(corner, ax[1][j])) / 2
                        assert 0 < hi - lo <= 2 * w / (s["copies"] + 1) ** s["steps"] * (1 + 1e-9)
                    if a["timing_type"] == "setup_rising":
                        # the rail must be low when CK rises: its fall comes before CK's rise
                        assert a["values"][i][j] > 0 and a["bounded"][i][j], (cell, a["pin"], i, j)


def a_ramp(corner, tr):
    from cellsynth.char.deck import ramp_ns
    return ramp_ns(tr, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_holds_the_constraints(corner):
    path = C.cons_lib(corner)
    text = path.read_text()
    lb = L.parse(text)
    t = L.group(lb, "lu_table_template", "CONSTRAINT_4x4")
    assert t["attrs"]["variable_1"] == "constrained_pin_transition"
    assert t["attrs"]["variable_2"] == "related_pin_transition"
    ax = kit_constraint_axes(corner)
    assert [L.numbers(t["complex"][k][0])[0] for k in ("index_1", "index_2")] == ax
    assert "CONSTRAINT ARCS" in text[:text.index("*/")]
    cells = C.current_cells(corner)
    assert {"ddpl_buf_x1", "ddpl_buf_x2"} <= set(cells), cells
    for name in cells:
        cell = L.group(lb, "cell", name)
        r = L.ddpl_roles(cell)
        res = stored(name, corner)
        assert C.criterion(text) == {**res["criterion"], "settled": res["settled_fraction"]}
        for pin in [r["CK"]] + r["outputs"]:
            assert not [g for g in L.groups(L.group(cell, "pin", pin), "timing")
                        if g["attrs"].get("timing_type") in L.CONSTRAINT_TYPES], pin
        for a in res["constraints"]:
            g = L.constraint(cell, a["pin"], a["timing_type"], r["CK"])
            assert [x["type"] for x in g["groups"]] == [a["table"]]
            assert g["groups"][0]["name"] == "CONSTRAINT_4x4"
            tab = L.table(g["groups"][0])
            assert [tab["index_1"], tab["index_2"]] == ax
            for i, row in enumerate(a["values"]):
                assert tab["values"][i] == pytest.approx(row, rel=1e-5, abs=1e-9)
    # every other figure as in the committed file
    committed = L.parse(paths.liberty(corner).read_text())
    assert compare.regen_failures(L.without_constraints(committed), L.without_constraints(lb), 0, 0) == []


def test_rewrite_and_constraints_into_write_the_same_text():
    """library_text with constraint results (`--rewrite`) equals the text without them with
    the constraints added (`--constraints-into`)."""
    from cellsynth.spec import corner as spec_corner
    from cellsynth.views import liberty as writer
    from cellsynth.views import liberty_cons as lc
    from cellsynth.char import grid
    cons = stored("ddpl_buf_x1", "typ")
    txt = [list(x) for x in grid.axis_text("typ")]
    zeros = [[0.0] * len(txt[1]) for _ in txt[0]]
    cap = {"mean": 0.0, "min": 0.0, "max": 0.0}
    c = spec_corner("typ")
    res = {"cell": "ddpl_buf_x1", "corner": "typ", "section": c["section"], "vdd_v": c["vdd_v"],
           "temp_c": c["temp_c"], "netlist": cons["netlist"], "index_text": txt, "clock": "CK",
           "inputs": ["A", "A_N"], "outputs": ["Y", "Y_N"],
           "pins": {p: {"rise": cap, "fall": cap} for p in ("CK", "A", "A_N")},
           "arcs": [{"pin": "Y", "related_pin": "A", "edge": "rise", "timing_sense": "positive_unate",
                     "timing_type": "combinational", "delay": zeros, "transition": zeros, "energy": zeros}],
           "leakage": {"!CK": 0.0}, "cell_leakage": 0.0}
    plain = writer.library_text("typ", [res])
    full = writer.library_text("typ", [dict(res, cons=cons)])
    assert full != plain and lc.add_constraints(plain, {"ddpl_buf_x1": cons}) == full


def test_regenerated_points_equal_the_stored_tables():
    """A fresh search of a few points (their own runs folder) gives the stored values within
    the regeneration gate: the decks and the search do not depend on the point's neighbours."""
    rel, abs_ps = gate("liberty_regen_rel"), gate("liberty_regen_abs_ps")
    out = BUILD / "test_cons" / "points"
    bad = []
    for cell, corner, (i, j) in REGEN_POINTS:
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        r = subprocess.run([sys.executable, "-m", "cellsynth.char", cell, "--constraints", "--corners", corner,
                            "--points", f"{i},{j}", "--jobs", "1", "--runs", str(BUILD / "runs" / "cons_regen"),
                            "--out", str(out)], cwd=ROOT, env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        fresh = json.loads((out / f"{cell}_{corner}.constraints.points.json").read_text())
        assert fresh["netlist"]["sha256"] == stored(cell, corner)["netlist"]["sha256"]
        for a in stored(cell, corner)["constraints"]:
            f = next(x for x in fresh["points"][f"{i},{j}"]
                     if x["pin"] == a["pin"] and x["kind"] == a["kind"])
            if not compare.within(a["values"][i][j], f["value"], rel, abs_ps * 1e-3) \
                    or f["bounded"] != a["bounded"][i][j]:
                bad.append(f"{cell} {corner} {a['pin']} {a['kind']}[{i}][{j}]: stored "
                           f"{a['values'][i][j]:.6g}, regenerated {f['value']:.6g}")
    assert not bad, "\n".join(bad)


# ----------------------------------------------------------------------------------------
# OpenSTA: a rail arriving too late (too early) is a setup (hold) violation
# ----------------------------------------------------------------------------------------

PERIOD = 20.0


def sta_check(tmp_path, input_delay, kind, pin="u0/A"):
    """OpenSTA on tests/cases/sta_ddpl_gates3.v with the constraint Liberty (typ), every input
    port at `input_delay` after CK's rise, 0.0186 ns transitions (the constraint tables' first
    point, no interpolation): the setup (max) or hold (min) check ending at `pin`."""
    lib = C.cons_lib("typ")
    tcl = [f"read_liberty {kit.stdcell_lib('typ')}", f"read_liberty {lib}",
           f"read_verilog {CASES / 'sta_ddpl_gates3.v'}", "link_design ddpl_gates3",
           f"create_clock -name CK -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports ck]",
           "set_propagated_clock [all_clocks]",
           "set_input_transition 0.0186 [all_inputs]",
           f"set_input_delay {input_delay} -clock CK [get_ports {{a a_n b b_n c c_n}}]",
           f"report_checks -to [get_pins {pin}] -path_delay {'max' if kind == 'setup' else 'min'} "
           "-format json"]
    (tmp_path / "run.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert not re.search(r"(?i)\b(error|warning)\b", log), log
    m = re.search(r"^\{.*\}\s*$", log, re.M | re.S)      # the JSON report
    assert m, log
    checks = json.loads(m.group(0))["checks"]
    assert len(checks) == 1, log
    return checks[0], log


def _table(kind, rail="A"):
    lb = L.parse(C.cons_lib("typ").read_text())
    g = L.constraint(L.group(lb, "cell", "ddpl_buf_x1"), rail, f"{kind}_rising")
    return L.table(g["groups"][0])["values"][0][0]


@pytest.mark.parametrize("kind,bad", [("setup", False), ("setup", True), ("hold", False), ("hold", True)],
                         ids=["setup_legal", "setup_too_late", "hold_legal", "hold_too_early"])
def test_opensta_reports_a_rail_too_late_or_too_early(tmp_path, kind, bad):
    """u0/A (ddpl_buf_x1's rail A, port a): the legal arrival (spec block_reg4.input_delay_ns
    after CK rises) meets both checks; a rail arriving half its setup before the next CK rise
    violates setup (its fall is checked against fall_constraint), one rising 0.1 ns before CK
    rises (the hold at this point is above -0.1 ns) violates hold.  The check's margin is the
    table's value (first table point: no interpolation)."""
    v = _table(kind)
    legal = spec()["block_reg4"]["input_delay_ns"]
    if kind == "setup":
        delay = PERIOD - v / 2 if bad else legal
    else:
        assert v > -0.1, v
        delay = -0.1 if bad else legal
    c, log = sta_check(tmp_path, delay, kind)
    assert c["endpoint"] == "u0/A" and c["type"] == "check" and c["path_type"] == ("max" if kind == "setup" else "min"), log
    assert c["target_clock_edge"] == "rise", log
    assert c["margin"] * 1e9 == pytest.approx(v, abs=1e-3), log
    assert (c["slack"] < 0) == bad, log
