"""The committed Liberty and Verilog views (views/lib, views/verilog) and how they are made.

  * the Liberty comes from the extracted netlist, its header follows the spec and the kit;
  * (c) a fresh characterisation (into build/, never views/) equals the committed Liberty within
    gates.liberty_regen_rel / liberty_regen_abs_ps, figure by figure;
  * the characteriser writes nothing without the extracted netlist; a schematic Liberty is marked;
  * OpenSTA reads the three corners and times paths through both kinds of arc;
  * the Verilog model compiles, is current, and behaves as DDPL with the Liberty's delays.

The files are read with bench/indep's reader (libread.py), not with the writer's own.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import compare  # noqa: E402  (bench/indep)
import libread as L  # noqa: E402

from cellsynth import BUILD, cdl, kit, paths  # noqa: E402
from cellsynth.spec import corner as spec_corner  # noqa: E402
from cellsynth.spec import gate, spec  # noqa: E402

CORNERS = list(spec()["corners"])
CASES = ROOT / "tests" / "cases"
REGEN = BUILD / "test_char" / "regen"
REGEN_JOBS = 2          # bench/indep runs one ngspice beside it: at most 3 at a time
SUPPLIES = ("VDD", "VSS")


def py(args, **kw):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, **kw)


def lib_text(corner):
    p = paths.liberty(corner)
    assert p.is_file(), f"{p} missing: run `make liberty`"
    return p.read_text()


def lib(corner):
    return L.parse(lib_text(corner))


def cells(lb):
    return L.groups(lb, "cell")


# ----------------------------------------------------------------------------------------
# What the committed Liberty says about itself
# ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_from_the_extracted_netlist(corner):
    text = lib_text(corner)
    nets = L.header_netlists(text)
    lb = L.parse(text)
    assert set(nets) == {c["name"] for c in cells(lb)}, nets
    for cell, (kind, path) in nets.items():
        assert kind == "extracted", f"{cell}: Liberty made from the {kind} netlist: never commit it"
        assert ROOT / path == paths.extracted(cell), path
    assert "DEVELOPMENT ONLY" not in text


@pytest.mark.parametrize("corner", CORNERS)
def test_header_follows_spec_and_kit(corner):
    lb = lib(corner)
    c = spec_corner(corner)
    a = lb["attrs"]
    assert lb["name"] == f"{paths.LIBRARY}_{corner}"
    assert float(a["nom_voltage"]) == c["vdd_v"]
    assert float(a["nom_temperature"]) == c["temp_c"]
    oc = L.group(lb, "operating_conditions", lb["name"])["attrs"]
    assert float(oc["voltage"]) == c["vdd_v"] and float(oc["temperature"]) == c["temp_c"]
    assert a["default_operating_conditions"] == lb["name"]
    # units, thresholds and process as the kit's Liberty of the same corner
    kit_text = kit.stdcell_lib(corner).read_text()
    kit_head = L.parse(kit_text[:kit_text.index("\n  cell (")] + "\n}\n")
    ka = kit_head["attrs"]
    assert float(ka["nom_voltage"]) == c["vdd_v"] and float(ka["nom_temperature"]) == c["temp_c"]
    for k in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "nom_process",
              "delay_model", "slew_derate_from_library",
              "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert a[k] == ka[k], f"{k}: {a[k]} vs the kit's {ka[k]}"
    assert lb["complex"]["capacitive_load_unit"] == kit_head["complex"]["capacitive_load_unit"]
    # the table axes are the kit's own 7x7 axes (the same numbers the kit's cells use)
    kt = L.group(kit_head, "lu_table_template", "TIMING_DELAY_7x7ds1")
    for k in ("index_1", "index_2"):
        ours = L.numbers(L.groups(lb, "lu_table_template")[0]["complex"][k][0])[0]
        theirs = L.numbers(kt["complex"][k][0])[0]
        assert ours == theirs and len(ours) == 7, k
        for g in L.groups(lb, "power_lut_template"):
            if k in g["complex"]:
                assert L.numbers(g["complex"][k][0])[0] == theirs, (g["name"], k)


@pytest.mark.parametrize("corner", CORNERS)
def test_cells_pins_and_arcs(corner):
    lb = lib(corner)
    assert cells(lb)
    for cell in cells(lb):
        sch = cdl.load(cell["name"])
        want = {p: d for p, d in sch.pininfo.items() if p not in SUPPLIES}
        got = {p["name"]: p["attrs"]["direction"] for p in L.groups(cell, "pin")}
        assert got == {p: {"I": "input", "O": "output"}[d] for p, d in want.items()}
        r = L.ddpl_roles(cell)
        # CK is the clock pin; the rails are data (STA must not carry the clock into them)
        assert L.group(cell, "pin", r["CK"])["attrs"].get("clock") == "true"
        for h in (0, 1):
            assert "clock" not in L.group(cell, "pin", r[f"R{h}"])["attrs"]
        for h in (0, 1):
            out = L.group(cell, "pin", r[f"O{h}"])
            assert "function" not in out["attrs"], "DDPL is not boolean in the voltage domain"
            for related, d in ((r[f"R{h}"], "rise"), (r["CK"], "fall")):
                tg = L.timing(cell, out["name"], related)
                if related == r["CK"]:
                    # precharge: launched by the CK fall (an edge arc has no timing_sense)
                    assert tg["attrs"]["timing_type"] == "falling_edge"
                    assert "timing_sense" not in tg["attrs"]
                else:
                    assert tg["attrs"]["timing_sense"] == "positive_unate"
                    assert tg["attrs"]["timing_type"] == "combinational"
                assert sorted(g["type"] for g in tg["groups"]) == [f"cell_{d}", f"{d}_transition"]
                pg = L.power(cell, out["name"], related)
                assert [g["type"] for g in pg["groups"]] == [f"{d}_power"]
        assert L.groups(cell, "leakage_power") and "cell_leakage_power" in cell["attrs"]
        # every table is 7x7 (the CK pin's hidden power: 7x1 on its transition)
        for pin in L.groups(cell, "pin"):
            for g in L.groups(pin, "timing") + L.groups(pin, "internal_power"):
                for tab in g["groups"]:
                    t = L.table(tab)
                    assert len(t["index_1"]) == 7 and all(len(row) == 7 for row in t["values"])
                    assert len(t["values"]) == (7 if "index_2" in t else 1), (pin["name"], tab["type"])
        # pin capacitances: the nominal value inside its range, the range non-empty
        for pin in (r["CK"], r["R0"], r["R1"]):
            g = L.group(cell, "pin", pin)
            for d in ("rise", "fall"):
                lo, hi = L.numbers(g["complex"][f"{d}_capacitance_range"][0])[0]
                assert 0 < lo <= float(g["attrs"][f"{d}_capacitance"]) <= hi, (pin, d)
        # energy of every edge of a DDPL cycle: CK rise as CK's hidden power
        hp = L.hidden_power(cell, r["CK"])
        assert [x["type"] for x in hp["groups"]] == ["rise_power"]


@pytest.mark.parametrize("corner", CORNERS)
def test_header_states_the_precharge_condition(corner):
    """The header says which condition the precharge arcs were measured in, with its figures
    (one line per CK transition), and how a cycle's energy is summed."""
    text = lib_text(corner)
    head = text[:text.index("*/")]
    assert "PRECHARGE CONDITION" in head and "chain condition" in head
    lb = L.parse(text)
    (t,) = L.groups(lb, "lu_table_template")
    i1 = L.numbers(t["complex"]["index_1"][0])[0]
    for cell in cells(lb):
        got = re.findall(rf"^\s+{cell['name']} CK transition (\S+) ns: rails fall (\S+) ns after CK, "
                         r"transition (\S+) ns$", head, re.M)
        assert [float(g[0]) for g in got] == i1, got
        assert all(float(d) > 0 and float(s) > 0 for _, d, s in got), got
    assert "Energy of one DDPL" in head and "cell_leakage_power x period" in head


# ----------------------------------------------------------------------------------------
# (c) regenerated == committed
# ----------------------------------------------------------------------------------------

def test_regenerated_liberty_matches_committed():
    for c in CORNERS:
        lib_text(c)
    for cell in {c["name"] for c in cells(lib("typ"))}:
        assert paths.extracted(cell).is_file(), \
            f"{paths.extracted(cell)} missing: the extraction (make all) comes first"
    out = REGEN / "lib"
    for p in out.glob("*.lib"):
        p.unlink()
    r = py(["-m", "cellsynth.char", "--out", str(out), "--runs", str(BUILD / "runs" / "char_regen"),
            "--jobs", str(REGEN_JOBS)])
    assert r.returncode == 0, r.stdout + r.stderr
    rel, abs_ps = gate("liberty_regen_rel"), gate("liberty_regen_abs_ps")
    bad = []
    for c in CORNERS:
        fresh = out / paths.liberty(c).name
        assert fresh.is_file(), r.stdout
        assert all(k == "extracted" for k, _ in L.header_netlists(fresh.read_text()).values())
        bad += [f"{c}: {x}" for x in compare.regen_failures(lib(c), L.read(fresh), rel, abs_ps)]
    assert not bad, f"{len(bad)} figures differ (run `make liberty` and commit):\n" + "\n".join(bad[:40])


def test_char_writes_nothing_without_the_extracted_netlist(tmp_path):
    out = tmp_path / "lib"
    r = py(["-m", "cellsynth.char", "--netlist", str(tmp_path / "none.pex.spice"), "--out", str(out),
            "--runs", str(tmp_path / "runs"), "ddpl_buf_x1"])
    assert r.returncode != 0
    assert "extracted netlist" in (r.stdout + r.stderr)
    assert not out.exists() or not list(out.iterdir())


def test_schematic_liberty_is_marked_not_for_commit():
    from cellsynth.views import liberty as writer
    lb = lib("typ")
    cell = cells(lb)[0]
    r = L.ddpl_roles(cell)
    (t,) = L.groups(lb, "lu_table_template")
    i1 = [x.strip() for x in t["complex"]["index_1"][0].strip('"').split(",")]
    i2 = [x.strip() for x in t["complex"]["index_2"][0].strip('"').split(",")]
    zeros = [[0.0] * len(i2) for _ in i1]
    cap = {"mean": 0.0, "min": 0.0, "max": 0.0}
    c = spec_corner("typ")
    res = {"cell": cell["name"], "corner": "typ", "section": c["section"], "vdd_v": c["vdd_v"],
           "temp_c": c["temp_c"], "netlist": {"kind": "schematic", "source": "cells/x.cdl", "sha256": "0"},
           "index_text": [i1, i2], "clock": r["CK"], "inputs": [r["R0"], r["R1"]],
           "outputs": [r["O0"], r["O1"]], "pins": {p: {"rise": cap, "fall": cap} for p in (r["CK"], r["R0"], r["R1"])},
           "arcs": [{"pin": r["O0"], "related_pin": r["R0"], "edge": "rise", "timing_sense": "positive_unate",
                     "timing_type": "combinational", "delay": zeros, "transition": zeros, "energy": zeros}],
           "leakage": {"!CK": 0.0}, "cell_leakage": 0.0}
    text = writer.library_text("typ", [res])
    assert writer.DEV_MARK in L.parse(text)["attrs"]["comment"]
    assert L.header_netlists(text)[cell["name"]][0] == "schematic"


# ----------------------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------------------

def test_opensta_reads_every_corner_and_times_both_arcs(tmp_path):
    lb = lib("typ")
    cell = cells(lb)[0]
    r = L.ddpl_roles(cell)
    (t,) = L.groups(lb, "lu_table_template")
    i1, i2 = (L.numbers(t["complex"][k][0])[0] for k in ("index_1", "index_2"))
    i, j = 1, 1                      # a table point: no interpolation between the two
    ports = [r["R0"], r["R1"], r["CK"], r["O0"], r["O1"]]
    (tmp_path / "top.v").write_text(
        "module top (" + ", ".join(p.lower() for p in ports) + ");\n"
        f"  input {r['R0'].lower()}, {r['R1'].lower()}, {r['CK'].lower()};\n"
        f"  output {r['O0'].lower()}, {r['O1'].lower()};\n"
        f"  {cell['name']} u0 (" + ", ".join(f".{p}({p.lower()})" for p in ports) + ");\n"
        "endmodule\n")
    digits = 6
    period = 20.0                    # the precharge arc is launched at the CK fall, period / 2
    tcl = [f"define_corners {' '.join(CORNERS)}"]
    tcl += [f"read_liberty -corner {c} {paths.liberty(c)}" for c in CORNERS]
    tcl += ["read_verilog top.v", "link_design top",
            f"set_input_transition {i1[i]} [all_inputs]", f"set_load {i2[j]} [all_outputs]"]
    checks = []
    for c in CORNERS:
        for h in (0, 1):
            checks.append((c, r[f"R{h}"], r[f"O{h}"], "rise", "cell_rise"))
            checks.append((c, r["CK"], r[f"O{h}"], "fall", "cell_fall"))
    # evaluation arcs: unconstrained paths from the rail ports (no clock yet)
    for c, frm, to, d, _ in checks:
        if frm == r["CK"]:
            continue
        tcl.append(f'puts "CHECK {c} {frm} {to} {d}"')
        tcl.append(f"report_checks -unconstrained -corner {c} -from [get_ports {frm.lower()}] "
                   f"-{d}_to [get_ports {to.lower()}] -digits {digits}")
    # precharge arcs (falling_edge): a clock on CK (propagated, so that the CK pin sees the
    # input transition), the output constrained; the path starts at the CK fall, period / 2
    tcl += [f"create_clock -name CK -period {period} -waveform {{0 {period / 2}}} "
            f"[get_ports {r['CK'].lower()}]",
            "set_propagated_clock [all_clocks]",
            f"set_output_delay 0 -clock CK [get_ports {{{r['O0'].lower()} {r['O1'].lower()}}}]"]
    for c, frm, to, d, _ in checks:
        if frm != r["CK"]:
            continue
        tcl.append(f'puts "CHECK {c} {frm} {to} {d}"')
        tcl.append(f"report_checks -corner {c} -{d}_to [get_ports {to.lower()}] -digits {digits}")
    checks = [x for x in checks if x[1] != r["CK"]] + [x for x in checks if x[1] == r["CK"]]
    (tmp_path / "run.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert not re.search(r"(?i)\b(error|warning)\b", log), log
    blocks = log.split("CHECK ")[1:]
    assert len(blocks) == len(checks), log
    libs = {c: lib(c) for c in CORNERS}
    for (c, frm, to, d, kind), b in zip(checks, blocks):
        m = re.search(r"([-0-9.]+)\s+data arrival time", b)
        assert m, b
        edge = "^" if d == "rise" else "v"
        assert re.search(rf"{re.escape(edge)} u0/{to} \(", b), f"{frm}->{to}: not a {d} at the output\n{b}"
        want = L.table(L.group(L.timing(L.group(libs[c], "cell", cell["name"]), to, frm), kind))["values"][i][j]
        if frm == r["CK"]:
            assert re.search(r"clock CK \(fall edge\)", b), f"{frm}->{to}: not launched at the CK fall\n{b}"
            assert float(m.group(1)) == pytest.approx(want + period / 2, abs=1.5 * 10 ** -digits)
            # the arc's own delay: the increment on the output pin's line
            m = re.search(rf"^\s*([-0-9.]+)\s+[-0-9.]+ v u0/{to} \(", b, re.M)
            assert m, b
        assert float(m.group(1)) == pytest.approx(want, abs=0.5 * 10 ** -digits), f"{c} {frm}->{to}\n{b}"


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
