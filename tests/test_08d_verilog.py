"""The committed Verilog view (views/verilog): it compiles with the schematic's ports, is
current (made from the committed typ Liberty), and behaves as DDPL with the Liberty's delays:
the buffer (tests/cases/char_verilog_tb.v) and the two-input gates in every legal rail order
(tests/cases/char_verilog_gates_tb.v)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import libread as L  # noqa: E402

from cellsynth import cdl, paths  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUPPLIES = ("VDD", "VSS")


def py(args, **kw):
    import os
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, **kw)


def lib(corner):
    p = paths.liberty(corner)
    assert p.is_file(), f"{p} missing: run `make liberty`"
    return L.read(p)


def cells(lb):
    return L.groups(lb, "cell")


# ----------------------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------------------

def verilog_text():
    p = paths.verilog()
    assert p.is_file(), f"{p} missing: run `make verilog`"
    return p.read_text()


def test_verilog_is_current(tmp_path):
    out = tmp_path / "v.v"
    r = py(["-m", "cellsynth.views.verilog", "--out", str(out)])
    assert r.returncode == 0, r.stderr
    assert out.read_text() == verilog_text(), "views/verilog is stale: run `make verilog`"


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["plain", "power_pins"])
def test_verilog_compiles_with_the_schematic_ports(tmp_path, defines):
    text = verilog_text()
    assert re.search(r"^`timescale 1ns/1ps", text, re.M)
    p = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "x.vvp"), str(paths.verilog())],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    for cell in cells(lib("typ")):
        m = re.search(rf"module {cell['name']} \((.*?)\);", text, re.S)
        assert m, cell["name"]
        head = m.group(1)
        if defines:
            head = re.sub(r"`ifdef USE_POWER_PINS(.*?)`endif", r"\1", head, flags=re.S)
        else:
            head = re.sub(r"`ifdef USE_POWER_PINS.*?`endif", "", head, flags=re.S)
        ports = [x.strip() for x in head.split(",") if x.strip()]
        pins = cdl.load(cell["name"]).pins
        assert ports == (pins if defines else [p for p in pins if p not in SUPPLIES])


def test_verilog_behaviour_and_delays(tmp_path):
    text = verilog_text()
    m = re.search(r"table point index_1\[(\d+)\], index_2\[(\d+)\]", text)
    assert m, "the Verilog header must state its table point"
    i, j = int(m.group(1)), int(m.group(2))
    prec = re.search(r"^`timescale\s+\S+\s*/\s*(\d+)ps", text, re.M)
    step_ns = int(prec.group(1)) * 1e-3
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"),
                        str(paths.verilog()), str(CASES / "char_verilog_tb.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    ev = [(float(t), s, v) for t, s, v in re.findall(r"^E (\S+) (\S+) (\S)$", p.stdout, re.M)]
    assert ev, p.stdout
    cell = L.group(lib("typ"), "cell", "ddpl_buf_x1")
    d = {(o, frm): L.table(L.group(L.timing(cell, o, frm), k))["values"][i][j]
         for o, frm, k in (("Y", "A", "cell_rise"), ("Y_N", "A_N", "cell_rise"),
                           ("Y", "CK", "cell_fall"), ("Y_N", "CK", "cell_fall"))}

    def times(sig, val):
        return [t for t, s, v in ev if s == sig and v == val]

    ck_r, ck_f = times("CK", "1"), times("CK", "0")
    # cycle 1: both rails evaluate after their inputs, hold when the inputs fall, precharge
    a_r, an_r = times("A", "1"), times("A_N", "1")
    y_r, yn_r = times("Y", "1"), times("Y_N", "1")
    y_f, yn_f = times("Y", "0"), times("Y_N", "0")
    # the outputs start unknown and the first precharge (CK low from time 0) clears them
    assert y_f[0] < ck_r[0] and yn_f[0] < ck_r[0], ev
    y_f, yn_f = [t for t in y_f if t > ck_r[0]], [t for t in yn_f if t > ck_r[0]]
    assert len(y_r) == 1 and len(yn_r) == 2, ev          # Y_N rises in cycles 1 and 2, Y in 1
    assert y_r[0] == pytest.approx(a_r[0] + d[("Y", "A")], abs=step_ns)
    assert yn_r[0] == pytest.approx(an_r[0] + d[("Y_N", "A_N")], abs=step_ns)
    assert yn_r[1] == pytest.approx(an_r[1] + d[("Y_N", "A_N")], abs=step_ns)
    # nothing falls before CK falls (the dynamic nodes hold when the inputs go low)
    assert y_f[0] == pytest.approx(ck_f[0] + d[("Y", "CK")], abs=step_ns), ev
    assert yn_f[0] == pytest.approx(ck_f[0] + d[("Y_N", "CK")], abs=step_ns), ev
    assert yn_f[1] == pytest.approx(ck_f[1] + d[("Y_N", "CK")], abs=step_ns), ev
    # cycle 2: Y stays low while only A_N evaluates
    assert not [t for t in y_r if ck_r[1] <= t <= ck_f[1] + d[("Y", "CK")] + step_ns]
    # cycle 3: an unknown rail makes its output unknown until the precharge clears it
    y_x = times("Y", "x")
    assert any(ck_r[2] < t < ck_f[2] for t in y_x), ev
    assert any(t > ck_f[2] for t in y_f), ev


def test_verilog_gates_behaviour_and_delays(tmp_path):
    """The two-input gates' models in every legal rail order (tests/cases/char_verilog_gates_tb.v):
    each output rises once per cycle, the schematic's network's delay after the rail that closes
    it (cells.DdplCell.events), by the Liberty's cell_rise of that arc; falls at the CK fall by
    the Liberty's cell_fall; an unknown rail that can close a network makes its output unknown
    until the precharge."""
    from cellsynth.char.cells import ddpl_cell
    text = verilog_text()
    m = re.search(r"table point index_1\[(\d+)\], index_2\[(\d+)\]", text)
    i, j = int(m.group(1)), int(m.group(2))
    step_ns = int(re.search(r"^`timescale\s+\S+\s*/\s*(\d+)ps", text, re.M).group(1)) * 1e-3
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"),
                        str(paths.verilog()), str(CASES / "char_verilog_gates_tb.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    ev = [(float(tt), s, v) for tt, s, v in re.findall(r"^E (\S+) (\S+) (\S)$", p.stdout, re.M)]
    cyc = [(float(tt), w, [int(x) for x in rs.split()])
           for tt, w, rs in re.findall(r"^C (\S+) (\S+) ([0-9 ]+)$", p.stdout, re.M)]
    assert len(cyc) == 9, p.stdout
    rails = ("A", "A_N", "B", "B_N")
    ck_f = [tt for tt, s, v in ev if s == "CK" and v == "0"]
    for name in ("ddpl_and2_x1", "ddpl_xor2_x1"):
        d = ddpl_cell(name)
        cell = L.group(lib("typ"), "cell", name)
        for k, (t0, word, order) in enumerate(cyc[:8]):
            seq = [rails[x] for x in order]
            rise_t = {x: next(tt for tt, s, v in ev if s == x and v == "1" and tt >= t0) for x in seq}
            t_end = next(tt for tt in ck_f if tt > t0)
            for rail, outs in d.events(seq):
                for o in outs:
                    got = [tt for tt, s, v in ev if s == f"{name}.{o}" and v == "1" and t0 <= tt <= t_end]
                    want = rise_t[rail] + L.table(L.group(L.timing(cell, o, rail), "cell_rise"))["values"][i][j]
                    assert len(got) == 1 and got[0] == pytest.approx(want, abs=step_ns), \
                        f"{name} {word}: {o} rises at {got}, {rail} closes it: want {want:.3f}"
            for o in d.outputs:
                fall = [tt for tt, s, v in ev if s == f"{name}.{o}" and v == "0" and t_end <= tt < t_end + 5]
                want = t_end + L.table(L.group(L.timing(cell, o, d.clock), "cell_fall"))["values"][i][j]
                assert len(fall) == 1 and fall[0] == pytest.approx(want, abs=step_ns), (name, word, o, fall)
        # the x cycle: B high then A unknown: an output is unknown where a product of its
        # network holds A and otherwise only B (AND Y = A.B; XOR Y_N = A.B), else it stays 0
        t0 = cyc[8][0]
        xs = {s.split(".")[1] for tt, s, v in ev if s.startswith(name + ".") and v == "x" and tt > t0}
        want = {o for o in d.outputs if any("A" in p and p <= {"A", "B"} for p in d.network(o))}
        assert want, name
        assert xs == want, (name, xs, want)



# ----------------------------------------------------------------------------------------
# Constraint checks (issue 6 item 2), from the Liberty with the constraint arcs
# ----------------------------------------------------------------------------------------

def test_verilog_constraint_checks(tmp_path):
    """The Verilog written from the Liberty with constraint arcs (tests/cons_lib.py) carries,
    per input rail, $setup (and $hold where the hold is positive) with the Liberty's values at
    the stated constraint point, and its model flags violations (tests/cases/
    char_verilog_cons_tb.v): a rail falling after its setup, one rising before its (negative)
    hold allows, one still high when CK rises; every output X until CK falls; none in the legal
    cycles.  The committed file until views/lib has the arcs: test_verilog_is_current."""
    sys.path.insert(0, str(ROOT / "tests"))
    import cons_lib
    from cellsynth.char.cells import ddpl_cell
    lib_path = cons_lib.cons_lib("typ")
    out = tmp_path / "cons.v"
    r = py(["-m", "cellsynth.views.verilog", "--lib", str(lib_path), "--out", str(out)])
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    m = re.search(r"constraint point index_1\[(\d+)\], index_2\[(\d+)\]", text)
    assert m, "the Verilog header must state its constraint point"
    ci, cj = int(m.group(1)), int(m.group(2))
    lb = L.read(lib_path)
    val = {}
    for name in cons_lib.current_cells("typ"):
        cell = L.group(lb, "cell", name)
        d = ddpl_cell(name)
        body = re.search(rf"module {name} \(.*?endmodule", text, re.S).group(0)
        for rail in d.inputs:
            su = L.table(L.constraint(cell, rail, "setup_rising")["groups"][0])["values"][ci][cj]
            hd = L.table(L.constraint(cell, rail, "hold_rising")["groups"][0])["values"][ci][cj]
            val[(name, rail)] = (su, hd)
            assert re.search(rf"\$setup\(negedge {rail}, posedge {d.clock}, {su:.3f}, notifier\);", body), (name, rail)
            assert bool(re.search(rf"\$hold\(posedge {d.clock}, posedge {rail}, ", body)) == (round(hd, 3) > 0)
            assert f"TSU_{rail} = {su:.3f};" in body and f"THD_{rail} = {hd:.3f};" in body
    # the testbench's late fall and early rise are violations by the Liberty's figures
    su, hd = val[("ddpl_buf_x1", "A")]
    assert su > 0.01 and hd > -0.1, (su, hd)
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(out),
                        str(CASES / "char_verilog_cons_tb.v")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    viol = [(k, rail, float(t)) for k, rail, t in
            re.findall(r"^UDPL VIOLATION (\S+) ddpl_buf_x1 (\S+) (\S+)", p.stdout, re.M)]
    assert viol == [("setup", "A", 45.0), ("hold", "A", 65.0), ("hold", "A_N", 105.0)], p.stdout
    ev = [(float(t), s, v) for t, s, v in re.findall(r"^E (\S+) (\S+) (\S)$", p.stdout, re.M)]
    for t0, t1 in ((45, 55), (65, 75), (105, 115)):
        for o in ("Y", "Y_N"):
            # X from the violation (after the path delay) until CK falls (then the precharge)
            assert any(s == o and v == "x" and t0 <= t < t0 + 1 for t, s, v in ev), (o, t0, ev)
            assert not any(s == o and v != "x" and t0 <= t <= t1 for t, s, v in ev), (o, t0, ev)
    # the legal cycles evaluate: cycle 1 and 7, both rails rise
    for t0 in (5, 125):
        for o in ("Y", "Y_N"):
            assert any(s == o and v == "1" and t0 < t < t0 + 10 for t, s, v in ev), (o, t0, ev)
