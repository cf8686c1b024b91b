"""The committed Liberty and Verilog views (views/lib, views/verilog) and how they are made.

  * the Liberty comes from the extracted netlist, its header follows the spec and the kit;
  * (c) a fresh characterisation (into build/, never views/) equals the committed Liberty within
    gates.liberty_regen_rel / liberty_regen_abs_ps, figure by figure;
  * the characteriser writes nothing without the extracted netlist; a schematic Liberty is marked;
  * OpenSTA reads the three corners and times paths through both kinds of arc.
The Verilog model: tests/test_08d_verilog.py.

The files are read with bench/indep's reader (libread.py), not with the writer's own.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import compare  # noqa: E402  (bench/indep)
import libread as L  # noqa: E402

from cellsynth import BUILD, cdl, kit, paths  # noqa: E402
from cellsynth.spec import corner as spec_corner  # noqa: E402
from cellsynth.spec import gate, spec  # noqa: E402
from conftest import BUFS, GATES, LIBRARY  # noqa: E402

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
        ours = L.numbers(L.delay_template(lb)["complex"][k][0])[0]
        theirs = L.numbers(kt["complex"][k][0])[0]
        assert ours == theirs and len(ours) == 7, k
        for g in L.groups(lb, "power_lut_template"):
            if k in g["complex"]:
                assert L.numbers(g["complex"][k][0])[0] == theirs, (g["name"], k)


@pytest.mark.parametrize("corner", CORNERS)
def test_cells_pins_and_arcs(corner):
    from cellsynth.char.cells import ddpl_cell
    lb = lib(corner)
    assert cells(lb)
    for cell in cells(lb):
        sch = cdl.load(cell["name"])
        want = {p: d for p, d in sch.pininfo.items() if p not in SUPPLIES}
        got = {p["name"]: p["attrs"]["direction"] for p in L.groups(cell, "pin")}
        assert got == {p: {"I": "input", "O": "output"}[d] for p, d in want.items()}
        r = L.ddpl_roles(cell)
        d = ddpl_cell(cell["name"])
        # the evaluation arcs are those of the schematic's networks (cells/ddpl.yaml + CDL)
        assert {(o, x) for o in r["outputs"] for x in r["arcs"][o]} == set(d.arcs()), cell["name"]
        assert r["pairs"] == [list(p) for p in d.pairs] and r["outputs"] == list(d.outputs)
        # CK is the clock pin; the rails are data (STA must not carry the clock into them)
        assert L.group(cell, "pin", r["CK"])["attrs"].get("clock") == "true"
        for rail in r["rails"]:
            assert "clock" not in L.group(cell, "pin", rail)["attrs"]
        for o in r["outputs"]:
            out = L.group(cell, "pin", o)
            assert "function" not in out["attrs"], "DDPL is not boolean in the voltage domain"
            for related, dd in [(x, "rise") for x in r["arcs"][o]] + [(r["CK"], "fall")]:
                tg = L.timing(cell, o, related)
                if related == r["CK"]:
                    # precharge: launched by the CK fall (an edge arc has no timing_sense)
                    assert tg["attrs"]["timing_type"] == "falling_edge"
                    assert "timing_sense" not in tg["attrs"]
                else:
                    assert tg["attrs"]["timing_sense"] == "positive_unate"
                    assert tg["attrs"]["timing_type"] == "combinational"
                assert sorted(g["type"] for g in tg["groups"]) == [f"cell_{dd}", f"{dd}_transition"]
                pg = L.power(cell, o, related)
                assert [g["type"] for g in pg["groups"]] == [f"{dd}_power"]
        assert L.groups(cell, "leakage_power") and "cell_leakage_power" in cell["attrs"]
        # every table is 7x7 (an input pin's hidden power: 7x1 on its transition); an input
        # rail's constraint arcs (tests/test_08e_constraints.py), where the file has them, are
        # 4x4 on the kit's constraint axes
        for pin in L.groups(cell, "pin"):
            for g in L.groups(pin, "timing") + L.groups(pin, "internal_power"):
                cons = g["attrs"].get("timing_type") in L.CONSTRAINT_TYPES
                assert not cons or pin["name"] in r["rails"], (pin["name"], g["attrs"])
                for tab in g["groups"]:
                    t = L.table(tab)
                    n = 4 if cons else 7
                    assert len(t["index_1"]) == n and all(len(row) == n for row in t["values"])
                    assert len(t["values"]) == (n if "index_2" in t else 1), (pin["name"], tab["type"])
        # pin capacitances: the nominal value inside its range, the range non-empty
        for pin in [r["CK"]] + r["rails"]:
            g = L.group(cell, "pin", pin)
            for dd in ("rise", "fall"):
                lo, hi = L.numbers(g["complex"][f"{dd}_capacitance_range"][0])[0]
                assert 0 < lo <= float(g["attrs"][f"{dd}_capacitance"]) <= hi, (pin, dd)
        # energy of every edge of a DDPL cycle: CK rise as CK's hidden power; a rail whose rise
        # closes no network in some order (a two-input gate) has hidden rise power too
        hp = L.hidden_power(cell, r["CK"])
        assert [x["type"] for x in hp["groups"]] == ["rise_power"]
        hidden = {x for _l, _w, seq in d.orders() for x, outs in d.events(seq) if not outs}
        for rail in r["rails"]:
            g = [x for x in L.groups(L.group(cell, "pin", rail), "internal_power")
                 if not x["attrs"].get("related_pin")]
            assert [[y["type"] for y in x["groups"]] for x in g] == ([["rise_power"]] if rail in hidden else []), rail


@pytest.mark.parametrize("corner", CORNERS)
def test_header_states_the_precharge_condition(corner):
    """The header says which condition the precharge arcs were measured in, with its figures
    (one line per CK transition), and how a cycle's energy is summed."""
    text = lib_text(corner)
    head = text[:text.index("*/")]
    assert "PRECHARGE CONDITION" in head and "chain condition" in head
    lb = L.parse(text)
    t = L.delay_template(lb)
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

def not_characterised(text):
    """{cell: [(i, j), ...]} named in a Liberty header as not characterised at its corner."""
    out = {}
    for m in re.finditer(r"^ NOT CHARACTERISED at this corner \(UNMET\.md\): (\S+), at (.*):$", text, re.M):
        out[m.group(1)] = [tuple(int(x) for x in p) for p in re.findall(r"\[(\d+)\]\[(\d+)\]", m.group(2))]
    return out


# The Makefile's BUFS (the buffers) are regenerated whole here; the gates (the Makefile's GATES,
# characterised by `make liberty` with the other CELLS) cost about 10x a buffer
# per corner and are regenerated at the points of char_regen (tests/cases/char_indep.yaml) by
# test_gates_regenerated_points_match_committed.  `make liberty-check` (UDPL_CHAR_FULL=1)
# regenerates every cell whole in this test.
FULL_CELLS = BUFS
REGEN_CASES = yaml.safe_load((CASES / "char_indep.yaml").read_text())["char_regen"]


def _only(lb, names):
    """A copy of a parsed library with only the cells `names`."""
    return dict(lb, groups=[g for g in lb["groups"] if g["type"] != "cell" or g["name"] in names])


def test_regenerated_liberty_matches_committed():
    for c in CORNERS:
        lib_text(c)
    names = sorted({c["name"] for c in cells(lib("typ"))}) if os.environ.get("UDPL_CHAR_FULL") == "1" \
        else FULL_CELLS
    for cell in names:
        assert paths.extracted(cell).is_file(), \
            f"{paths.extracted(cell)} missing: the extraction (make all) comes first"
    out = REGEN / "lib"
    for p in out.glob("*.lib"):
        p.unlink()
    r = py(["-m", "cellsynth.char", "--out", str(out), "--runs", str(BUILD / "runs" / "char_regen"),
            "--jobs", str(REGEN_JOBS), *names])
    assert r.returncode == 0, r.stdout + r.stderr
    rel, abs_ps = gate("liberty_regen_rel"), gate("liberty_regen_abs_ps")
    bad = []
    for c in CORNERS:
        fresh = out / paths.liberty(c).name
        assert fresh.is_file(), r.stdout
        assert all(k == "extracted" for k, _ in L.header_netlists(fresh.read_text()).values())
        # the constraint arcs (not made by this command: `--constraints`) are compared by
        # tests/test_08e_constraints.py at their own regenerated points
        bad += [f"{c}: {x}" for x in compare.regen_failures(L.without_constraints(_only(lib(c), names)),
                                                            L.read(fresh), rel, abs_ps)]
    assert not bad, f"{len(bad)} figures differ (run `make liberty` and commit):\n" + "\n".join(bad[:40])


def points_failures(lb, text, fresh, rel, abs_ps):
    """A committed library against a regeneration of some of its points (points.json of
    `python3 -m cellsynth.char --points`): the netlist in the header is the one regenerated
    (same sha256); every arc's delay, transition and energy at each point, the chain source of
    each point's transition (header), the leakage, within the regeneration gate; every pin
    charge case of the points inside the committed capacitance range (its allowance)."""
    name, corner = fresh["cell"], fresh["corner"]
    cell = L.group(lb, "cell", name)
    unit = L.time_unit_ns(lb)
    abs_t = abs_ps * 1e-3 / unit
    bad = []
    nets = re.findall(rf"^\s+{name}: (\S+) (\S+) sha256 ([0-9a-f]+)", text, re.M)
    if [(k, s) for k, _p, s in nets] != [("extracted", fresh["netlist"]["sha256"])]:
        bad.append(f"{name} {corner}: header netlist {nets}, regenerated from sha256 {fresh['netlist']['sha256']}")
    for ij, p in fresh["points"].items():
        i, j = (int(x) for x in ij.split(","))
        for a in p["arcs"]:
            d = a["edge"]
            for kind, f, is_time in ((f"cell_{d}", "delay", True), (f"{d}_transition", "transition", True),
                                     (f"{d}_power", "energy", False)):
                g = L.timing(cell, a["pin"], a["related_pin"]) if is_time else L.power(cell, a["pin"], a["related_pin"])
                v = L.table(L.group(g, kind))["values"][i][j]
                if not compare.within(v, a[f], rel, abs_t if is_time else 0.0):
                    bad.append(f"{name} {corner} {a['related_pin']}->{a['pin']} {kind}[{i}][{j}]: "
                               f"committed {v:g}, regenerated {a[f]:g}")
        for pin, cases in p["pincap"].items():
            g = L.group(cell, "pin", pin)
            for d, vals in cases.items():
                lo, hi = L.numbers(g["complex"][f"{d}_capacitance_range"][0])[0]
                for x in vals:
                    if not (lo - compare.allowance(lo, rel) <= x <= hi + compare.allowance(hi, rel)):
                        bad.append(f"{name} {corner} {pin} {d}: regenerated case {x:g} outside ({lo}, {hi})")
    head = text[:text.index("*/")]
    lines = [x for x in head.splitlines() if re.match(rf"^\s+{name} CK transition ", x)]
    for i, ch in fresh["chain"].items():
        m = re.search(r"rails fall (\S+) ns after CK, transition (\S+) ns$", lines[int(i)]) \
            if int(i) < len(lines) else None
        if not m or not (compare.within(float(m.group(1)), ch["delay"], rel, abs_t)
                         and compare.within(float(m.group(2)), ch["transition"], rel, abs_t)):
            bad.append(f"{name} {corner} chain source [{i}]: header {m and m.groups()}, regenerated {ch}")
    for lk in L.groups(cell, "leakage_power"):
        when = lk["attrs"]["when"]
        if not compare.within(float(lk["attrs"]["value"]), fresh["leakage"][when], rel):
            bad.append(f"{name} {corner} leakage {when}: committed {lk['attrs']['value']}, "
                       f"regenerated {fresh['leakage'][when]:g}")
    if not compare.within(float(cell["attrs"]["cell_leakage_power"]), fresh["cell_leakage"], rel):
        bad.append(f"{name} {corner} cell_leakage_power: committed {cell['attrs']['cell_leakage_power']}")
    return bad


def test_gates_regenerated_points_match_committed():
    """The gates' committed tables at the points of char_regen (both ends of both axes and the
    datasheet's point at typ, the datasheet's point at slow and fast) against a fresh
    characterisation of those points; the header names the netlist in build/extract (its
    sha256).  Each point is one transient of its own, made by code that does not depend on the
    point: a change of the characteriser or of the netlist shows at these points."""
    out = REGEN / "points"
    bad = []
    rel, abs_ps = gate("liberty_regen_rel"), gate("liberty_regen_abs_ps")
    for run in REGEN_CASES:
        for p in out.glob("*.points.json"):
            p.unlink()
        r = py(["-m", "cellsynth.char", *GATES, "--out", str(out), "--runs", str(BUILD / "runs" / "char_regen"),
                "--jobs", str(REGEN_JOBS), "--corners", *run["corners"],
                "--points", *[f"{i},{j}" for i, j in run["points"]]])
        assert r.returncode == 0, r.stdout + r.stderr
        for c in run["corners"]:
            for g in GATES:
                if g in not_characterised(lib_text(c)):
                    continue                # test_not_characterised_points_still_fail
                fresh = json.loads((out / f"{g}_{c}.points.json").read_text())
                assert "failed" not in fresh, fresh
                bad += points_failures(lib(c), lib_text(c), fresh, rel, abs_ps)
    assert not bad, f"{len(bad)} figures differ (run `make liberty` and commit):\n" + "\n".join(bad[:40])


def test_every_cell_at_every_corner_or_unmet():
    """Every cell of the Makefile's CELLS is in every corner's Liberty, or the header
    names it as not characterised there, and UNMET.md has a row that names the cell and the
    corner."""
    unmet = (ROOT / "UNMET.md").read_text()
    rows = [r for r in unmet.splitlines() if r.startswith("|")]
    for c in CORNERS:
        have = {x["name"] for x in cells(lib(c))}
        nc = not_characterised(lib_text(c))
        assert not (have & set(nc)), (c, have & set(nc))
        for cell in LIBRARY:
            assert cell in have or cell in nc, f"{cell} missing from the {c} Liberty"
            if cell in nc:
                assert any(cell in r and c in r for r in rows), f"UNMET.md has no row for {cell} at {c}"


def test_hidden_power_ranges_are_in_unmet():
    """An input pin's hidden power that the header states as varying with the load beyond the
    arc gate (HIDDEN POWER RANGE) has a row in UNMET.md naming the cell and 'hidden power'; the
    table value lies inside its stated range."""
    rows = [r for r in (ROOT / "UNMET.md").read_text().splitlines() if r.startswith("|")]
    for c in CORNERS:
        text = lib_text(c)
        for m in re.finditer(r"^\s+(\S+) (\S+) (rise|fall)_power index_1\[(\d+)\]: (\S+) \.\. (\S+) "
                             r"\(table (\S+)\)$", text[:text.index("*/")], re.M):
            cell, pin, d, i, lo, hi, v = m.groups()
            assert float(lo) <= float(v) <= float(hi), m.group(0)
            g = [x for x in L.groups(L.group(L.group(lib(c), "cell", cell), "pin", pin), "internal_power")
                 if not x["attrs"].get("related_pin")][0]
            assert L.table(L.group(g, f"{d}_power"))["values"][0][int(i)] == pytest.approx(float(v), rel=1e-5)
            assert any(cell in r and "hidden power" in r for r in rows), f"UNMET.md: no row for {cell} hidden power"


def test_not_characterised_points_still_fail():
    """The points a header names as not characterised still stop the characteriser (the cell is
    left out of that corner for a reason that holds, not by a stale file)."""
    out = REGEN / "failing"
    seen = 0
    for c in CORNERS:
        for cell, pts in not_characterised(lib_text(c)).items():
            for p in out.glob("*.points.json"):
                p.unlink()
            r = py(["-m", "cellsynth.char", cell, "--out", str(out), "--runs", str(BUILD / "runs" / "char_regen"),
                    "--jobs", str(REGEN_JOBS), "--corners", c, "--points", *[f"{i},{j}" for i, j in pts]])
            assert r.returncode == 0, r.stdout + r.stderr
            fresh = json.loads((out / f"{cell}_{c}.points.json").read_text())
            assert sorted(tuple(f[:2]) for f in fresh.get("failed", [])) == sorted(pts), fresh
            seen += 1
    assert seen == sum(len(not_characterised(lib_text(c))) for c in CORNERS)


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
    t = L.delay_template(lb)
    i1 = [x.strip() for x in t["complex"]["index_1"][0].strip('"').split(",")]
    i2 = [x.strip() for x in t["complex"]["index_2"][0].strip('"').split(",")]
    zeros = [[0.0] * len(i2) for _ in i1]
    cap = {"mean": 0.0, "min": 0.0, "max": 0.0}
    c = spec_corner("typ")
    o, rail = r["outputs"][0], r["arcs"][r["outputs"][0]][0]
    res = {"cell": cell["name"], "corner": "typ", "section": c["section"], "vdd_v": c["vdd_v"],
           "temp_c": c["temp_c"], "netlist": {"kind": "schematic", "source": "cells/x.cdl", "sha256": "0"},
           "index_text": [i1, i2], "clock": r["CK"], "inputs": r["rails"],
           "outputs": r["outputs"], "pins": {p: {"rise": cap, "fall": cap} for p in [r["CK"]] + r["rails"]},
           "arcs": [{"pin": o, "related_pin": rail, "edge": "rise", "timing_sense": "positive_unate",
                     "timing_type": "combinational", "delay": zeros, "transition": zeros, "energy": zeros}],
           "leakage": {"!CK": 0.0}, "cell_leakage": 0.0}
    text = writer.library_text("typ", [res])
    assert writer.DEV_MARK in L.parse(text)["attrs"]["comment"]
    assert L.header_netlists(text)[cell["name"]][0] == "schematic"


# ----------------------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------------------

def _lib_cells():
    p = paths.liberty("typ")
    return [c["name"] for c in cells(L.read(p))] if p.is_file() else ["(no Liberty)"]


@pytest.mark.parametrize("name", _lib_cells())
def test_opensta_reads_every_corner_and_times_both_arcs(tmp_path, name):
    lb = lib("typ")
    cell = L.group(lb, "cell", name)
    r = L.ddpl_roles(cell)
    t = L.delay_template(lb)
    i1, i2 = (L.numbers(t["complex"][k][0])[0] for k in ("index_1", "index_2"))
    i, j = 1, 1                      # a table point: no interpolation between the two
    ports = r["rails"] + [r["CK"]] + r["outputs"]
    (tmp_path / "top.v").write_text(
        "module top (" + ", ".join(p.lower() for p in ports) + ");\n"
        f"  input {', '.join(p.lower() for p in r['rails'] + [r['CK']])};\n"
        f"  output {', '.join(p.lower() for p in r['outputs'])};\n"
        f"  {cell['name']} u0 (" + ", ".join(f".{p}({p.lower()})" for p in ports) + ");\n"
        "endmodule\n")
    digits = 6
    period = 20.0                    # the precharge arc is launched at the CK fall, period / 2
    corners = [c for c in CORNERS if L.groups(lib(c), "cell", name)]     # see UNMET.md
    tcl = [f"define_corners {' '.join(corners)}"]
    tcl += [f"read_liberty -corner {c} {paths.liberty(c)}" for c in corners]
    tcl += ["read_verilog top.v", "link_design top",
            f"set_input_transition {i1[i]} [all_inputs]", f"set_load {i2[j]} [all_outputs]"]
    checks = []
    for c in corners:
        for o in r["outputs"]:
            for rail in r["arcs"][o]:
                checks.append((c, rail, o, "rise", "cell_rise"))
            checks.append((c, r["CK"], o, "fall", "cell_fall"))
    # evaluation arcs: unconstrained paths from the rail ports (no clock yet)
    for c, frm, to, d, _ in checks:
        if frm == r["CK"]:
            continue
        tcl.append(f'puts "CHECK {c} {frm} {to} {d}"')
        tcl.append(f"report_checks -unconstrained -corner {c} -from [get_ports {frm.lower()}] "
                   f"-{d}_to [get_ports {to.lower()}] -digits {digits}")
    # precharge arcs (falling_edge): a clock on CK (propagated, so that the CK pin sees the
    # input transition), the outputs constrained; the path starts at the CK fall, period / 2
    tcl += [f"create_clock -name CK -period {period} -waveform {{0 {period / 2}}} "
            f"[get_ports {r['CK'].lower()}]",
            "set_propagated_clock [all_clocks]",
            f"set_output_delay 0 -clock CK [get_ports {{{' '.join(o.lower() for o in r['outputs'])}}}]"]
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
    libs = {c: lib(c) for c in corners}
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
