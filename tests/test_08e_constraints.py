"""The input rails' constraint arcs (issue 6 item 2): "DDPL inputs are low while CK is low" is
checked by setup_rising / hold_rising arcs to CK (cellsynth/char/constraints.py).

  * the committed Liberty holds them for every input rail of every cell: a CONSTRAINT_4x4
    template on the kit's axes (read here from the kit's Liberty), setup_rising /
    fall_constraint and hold_rising / rise_constraint related to CK, the header's criterion that
    of cellsynth/char/constraints.yaml, each cell's netlist the extraction now;
  * --rewrite (library_text) and --constraints-into (add_constraints) write the same text;
  * a regeneration of some points equals the committed tables (within the regeneration gate);
  * OpenSTA reads it and reports a setup violation on a DDPL input rail that arrives too late
    (and a hold violation on one that rises too early), none with a legal arrival.
(The other figures of the Liberty: tests/test_08_liberty.py.)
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
from conftest import LIBRARY  # noqa: E402

CASES = ROOT / "tests" / "cases"
REGEN_POINTS = [("ddpl_buf_x1", "typ", (3, 3)), ("ddpl_and2_x1", "typ", (0, 0))]


CELLS = LIBRARY


def kit_constraint_axes(corner):
    text = kit.stdcell_lib(corner).read_text()
    head = L.parse(text[:text.index("\n  cell (")] + "\n}\n")
    t = L.group(head, "lu_table_template", "CONSTRAINT_4x4")
    assert t["attrs"]["variable_1"] == "constrained_pin_transition"
    assert t["attrs"]["variable_2"] == "related_pin_transition"
    return [L.numbers(t["complex"][k][0])[0] for k in ("index_1", "index_2")]


def committed_text(corner):
    return paths.liberty(corner).read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_constraints_every_cell(corner):
    """Every input rail of every cell in the committed Liberty has its setup_rising /
    fall_constraint and hold_rising / rise_constraint to CK, on a CONSTRAINT_4x4 template with
    the kit's CONSTRAINT_4x4 axes (read here from the kit's Liberty); no other pin has one; every
    setup is positive (the rail falls before CK rises); the header names the criterion of
    cellsynth/char/constraints.yaml and, for each cell, the netlist of the extraction now."""
    from cellsynth.char import constraints as cons
    from cellsynth.char.cells import ddpl_cell
    text = committed_text(corner)
    lb = L.parse(text)
    t = L.group(lb, "lu_table_template", "CONSTRAINT_4x4")
    assert t["attrs"]["variable_1"] == "constrained_pin_transition"
    assert t["attrs"]["variable_2"] == "related_pin_transition"
    ax = kit_constraint_axes(corner)
    assert [L.numbers(t["complex"][k][0])[0] for k in ("index_1", "index_2")] == ax
    assert "CONSTRAINT ARCS" in text[:text.index("*/")]
    crit = C.criterion(text)
    for k, v in cons.data()["criterion"].items():
        assert crit[k] == pytest.approx(v), k
    have = [g["name"] for g in L.groups(lb, "cell")]
    assert set(have) <= set(C.current_cells(corner)), "a cell's header netlist is not the extraction now"
    for name in have:
        cell = L.group(lb, "cell", name)
        d = ddpl_cell(name)
        for pin in [d.clock] + list(d.outputs):
            assert not [g for g in L.groups(L.group(cell, "pin", pin), "timing")
                        if g["attrs"].get("timing_type") in L.CONSTRAINT_TYPES], (name, pin)
        for x in d.inputs:
            for tt, tab in (("setup_rising", "fall_constraint"), ("hold_rising", "rise_constraint")):
                g = L.constraint(cell, x, tt, d.clock)
                assert [y["type"] for y in g["groups"]] == [tab], (name, x, tt)
                assert g["groups"][0]["name"] == "CONSTRAINT_4x4"
                tb = L.table(g["groups"][0])
                assert [tb["index_1"], tb["index_2"]] == ax
                if tt == "setup_rising":
                    assert all(v > 0 for row in tb["values"] for v in row), (name, x)


def test_rewrite_and_constraints_into_write_the_same_text():
    """library_text with constraint results (`--rewrite`) equals the text without them with
    the constraints added (`--constraints-into`).  The results: tests/cases/
    constraints_ddpl_buf_x1_typ.json (a constraints.json of `make constraints`)."""
    from cellsynth.spec import corner as spec_corner
    from cellsynth.views import liberty as writer
    from cellsynth.views import liberty_cons as lc
    from cellsynth.char import grid
    cons = json.loads((CASES / "constraints_ddpl_buf_x1_typ.json").read_text())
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


def test_regenerated_points_equal_the_committed_tables():
    """A fresh search of a few points (their own runs folder, from the extraction now) gives the
    committed values within the regeneration gate: the decks and the search do not depend on
    the point's neighbours, and the committed tables are those of this netlist and code."""
    rel, abs_ps = gate("liberty_regen_rel"), gate("liberty_regen_abs_ps")
    out = BUILD / "test_cons" / "points"
    bad = []
    for cell, corner, (i, j) in REGEN_POINTS:
        assert cell in C.current_cells(corner), f"{cell} {corner}: the committed Liberty is stale"
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        r = subprocess.run([sys.executable, "-m", "cellsynth.char", cell, "--constraints", "--corners", corner,
                            "--points", f"{i},{j}", "--jobs", "1", "--runs", str(BUILD / "runs" / "cons_regen"),
                            "--out", str(out)], cwd=ROOT, env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        fresh = json.loads((out / f"{cell}_{corner}.constraints.points.json").read_text())
        assert fresh["netlist"]["sha256"] == C.sha256(paths.extracted(cell))
        lcell = L.group(L.parse(committed_text(corner)), "cell", cell)
        for f in fresh["points"][f"{i},{j}"]:
            tt = "setup_rising" if f["kind"] == "setup" else "hold_rising"
            tb = L.table(L.constraint(lcell, f["pin"], tt, "CK")["groups"][0])
            v = tb["values"][i][j]
            if not compare.within(v, f["value"], rel, abs_ps * 1e-3):
                bad.append(f"{cell} {corner} {f['pin']} {f['kind']}[{i}][{j}]: committed "
                           f"{v:.6g}, regenerated {f['value']:.6g}")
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
