"""A timing model a block can use: OpenSTA on DDPL cells in a chain on one CK: two buffers
(tests/cases/sta_ddpl_chain2.v) and a buffer, an AND and an XOR (tests/cases/sta_ddpl_gates3.v).

The kit's sg13g2_stdcell typ Liberty and ours are read, a clock is created on CK, and
`sta_problems` (one function, applied to every Liberty text) checks that

  * the Liberty's CK is a clock pin (`clock : true`: OpenSTA's lib pin property is_clock), the
    rails are not;
  * every instance's CK pin carries the clock, and no DDPL data pin (the input rails and the
    outputs of any instance) carries one (OpenSTA's pin property `clocks`);
  * the path from the first input port through every cell's A -> Y arc to the output y is a data
    path (an output_delay check whose launch clock path holds none of those pins);
  * the precharge of the last cell is launched by the CK fall: its clock path ends at its CK
    pin and the data path starts at its Y.

The committed Liberty (CK `clock : true`, precharge arcs `falling_edge`) must pass; the old form
(CK -> Y / Y_N combinational, CK without `clock : true`), made from the same text by
`old_form`, must fail.
"""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import libread as L  # noqa: E402  (bench/indep's reader)

from cellsynth import kit, paths  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 20.0                    # ns; any period: no figure of this test depends on it
MARK = "UDPL_JSON"
# the blocks: netlist, top, instances (cell of each), the input port of the data path
BLOCKS = {
    "chain2": {"netlist": CASES / "sta_ddpl_chain2.v", "top": "ddpl_chain2",
               "cells": {"u0": "ddpl_buf_x1", "u1": "ddpl_buf_x1"}, "start": "a"},
    "gates3": {"netlist": CASES / "sta_ddpl_gates3.v", "top": "ddpl_gates3",
               "cells": {"u0": "ddpl_buf_x1", "u1": "ddpl_and2_x1", "u2": "ddpl_xor2_x1"},
               "start": "a"},
}


def old_form(text):
    """The Liberty before issue 6: CK -> output arcs combinational positive_unate, no
    `clock : true` on CK."""
    t, n = re.subn(r"^(\s*)timing_type : falling_edge;",
                   r"\1timing_sense : positive_unate;\n\1timing_type : combinational;", text, flags=re.M)
    t, m = re.subn(r"^\s*clock : true;\n", "", t, flags=re.M)
    assert n >= 2 and m >= 1, "the committed Liberty has no falling_edge arc / clock pin to undo"
    return t


def _roles(lib_text, cell):
    return L.ddpl_roles(L.group(L.parse(lib_text), "cell", cell))


def run_sta(lib_text, work, block):
    """OpenSTA on a block with the kit's typ Liberty and lib_text; returns its log."""
    bl = BLOCKS[block]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "udpl.lib").write_text(lib_text)
    roles = {u: _roles(lib_text, c) for u, c in bl["cells"].items()}
    data_pins = [f"{u}/{p}" for u, r in roles.items() for p in r["rails"] + r["outputs"]]
    ck_pins = [f"{u}/{r['CK']}" for u, r in roles.items()]
    ins = [p for p in re.search(r"input\s+([^;]+);", bl["netlist"].read_text()).group(1).replace(" ", "").split(",")
           if p != "ck"]
    tcl = [f"read_liberty {kit.stdcell_lib('typ')}",
           "read_liberty udpl.lib",
           f"read_verilog {bl['netlist']}",
           f"link_design {bl['top']}",
           f"create_clock -name CK -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports ck]",
           "set_propagated_clock [all_clocks]",
           f"set_input_delay 2 -clock CK [get_ports {{{' '.join(ins)}}}]",
           "set_output_delay 2 -clock CK [get_ports {y y_n}]"]
    for p in data_pins + ck_pins:
        tcl.append(f'set cl {{}}; foreach c [get_property [get_pins {p}] clocks] '
                   f'{{ lappend cl [get_name $c] }}; puts "UDPL_PIN {p} $cl"')
    for u, r in roles.items():
        for k in [r["CK"]] + r["rails"]:
            tcl.append(f'puts "UDPL_ISCLK {bl["cells"][u]}/{k} '
                       f'[get_property [get_lib_pins {bl["cells"][u]}/{k}] is_clock]"')
    insts = list(roles)
    through = " ".join(f"-rise_through [get_pins {u}/{roles[u]['outputs'][0]}]" for u in insts)
    tcl += [f'puts "{MARK} data"',
            f"report_checks -from [get_ports {bl['start']}] {through} -rise_to [get_ports y] -format json",
            f'puts "{MARK} precharge"',
            "report_checks -fall_to [get_ports y] -format json",
            f'puts "{MARK} end"']
    (work / "run.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    (work / "sta.log").write_text(log)
    assert p.returncode == 0, log
    return log, data_pins, ck_pins, roles


def _json_block(log, name):
    m = re.search(rf"^{MARK} {name}\n(.*?)^{MARK} ", log, re.M | re.S)
    assert m, log
    return json.loads(m.group(1))


def sta_problems(lib_text, work, block="chain2"):
    """What keeps the Liberty from timing a DDPL block correctly (empty when it does)."""
    bl = BLOCKS[block]
    log, data_pins, ck_pins, roles = run_sta(lib_text, work, block)
    bad = []
    if re.search(r"(?i)\b(error|warning)\b", log):
        bad.append(f"OpenSTA reported: {log}")
    clocks = {m.group(1): m.group(2).split() for m in re.finditer(r"^UDPL_PIN (\S+) ?(.*)$", log, re.M)}
    for p in ck_pins:
        if clocks.get(p) != ["CK"]:
            bad.append(f"{p} carries {clocks.get(p)}, not the clock CK")
    for p in data_pins:
        if clocks.get(p, ["?"]):
            bad.append(f"DDPL data pin {p} carries clock(s) {clocks.get(p)}")
    # the Liberty's own word: CK is the clock pin (`clock : true`), the rails are not
    isclk = dict(re.findall(r"^UDPL_ISCLK (\S+) (\S+)$", log, re.M))
    for u, r in roles.items():
        for k in [r["CK"]] + r["rails"]:
            want = "1" if k == r["CK"] else "0"
            got = isclk.get(f"{bl['cells'][u]}/{k}")
            if got != want:
                bad.append(f"lib pin {bl['cells'][u]}/{k} is_clock {got}, expected {want}")
    # the evaluation path through every cell's true rails: a data path
    insts = list(roles)
    checks = _json_block(log, "data")["checks"]
    if len(checks) != 1:
        bad.append(f"{bl['start']} -> y: {len(checks)} paths reported")
    else:
        c = checks[0]
        src = [x["pin"] for x in c.get("source_path", [])]
        clk = [x["pin"] for x in c.get("source_clock_path", [])]
        want = [f"{u}/{p}" for u in insts for p in ("A", roles[u]["outputs"][0])]
        if c.get("type") != "output_delay" or c.get("startpoint") != bl["start"] or c.get("endpoint") != "y":
            bad.append(f"{bl['start']} -> y is not an input-to-output data check: {c.get('type')} "
                       f"{c.get('startpoint')} -> {c.get('endpoint')}")
        if [p for p in src if p in want] != want:
            bad.append(f"{bl['start']} -> y data path {src} does not go through {want}")
        if set(clk) & set(want):
            bad.append(f"{bl['start']} -> y: clock path {clk} holds DDPL data pins")
    # the precharge of the last cell: launched at the CK fall, clock network ends at CK
    last = insts[-1]
    checks = _json_block(log, "precharge")["checks"]
    if len(checks) != 1:
        bad.append(f"fall to y: {len(checks)} paths reported")
    else:
        c = checks[0]
        src = [x["pin"] for x in c.get("source_path", [])]
        clk = [x["pin"] for x in c.get("source_clock_path", [])]
        if c.get("source_clock_edge") != "fall":
            bad.append(f"precharge launched on the CK {c.get('source_clock_edge')} edge")
        if not clk or clk[-1] != f"{last}/{roles[last]['CK']}":
            bad.append(f"precharge clock path {clk} does not end at {last}/{roles[last]['CK']}")
        if not src or src[0] != f"{last}/{roles[last]['outputs'][0]}":
            bad.append(f"precharge data path {src} does not start at {last}/{roles[last]['outputs'][0]}")
    return bad


def committed():
    p = paths.liberty("typ")
    assert p.is_file(), f"{p} missing: run `make liberty`"
    return p.read_text()


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_committed_liberty_times_a_ddpl_chain(tmp_path, block):
    bad = sta_problems(committed(), tmp_path, block)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_old_form_fails_the_same_check(tmp_path, block):
    bad = sta_problems(old_form(committed()), tmp_path, block)
    assert bad, "the old Liberty form (CK -> Y combinational, no clock pin) passed"
    assert any("carries clock" in b for b in bad), bad


@pytest.mark.parametrize("undo", ["clock_pin", "edge_arc"])
@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_each_half_of_the_old_form_fails(tmp_path, undo, block):
    """Either half alone (only `clock : true` removed, or only the arcs made combinational)
    is caught too."""
    text = committed()
    if undo == "clock_pin":
        text = re.sub(r"^\s*clock : true;\n", "", text, flags=re.M)
    else:
        text = re.sub(r"^(\s*)timing_type : falling_edge;",
                      r"\1timing_sense : positive_unate;\n\1timing_type : combinational;", text, flags=re.M)
    assert text != committed()
    assert sta_problems(text, tmp_path, block)
