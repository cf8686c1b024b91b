"""A timing model a block can use: OpenSTA on two chained DDPL buffers (tests/cases/sta_ddpl_chain2.v).

The kit's sg13g2_stdcell typ Liberty and ours are read, a clock is created on CK, and
`sta_problems` (one function, applied to both Liberty texts) checks that

  * the Liberty's CK is a clock pin (`clock : true`: OpenSTA's lib pin property is_clock), the
    rails are not;
  * every instance's CK pin carries the clock, and no DDPL data pin (A, A_N, Y, Y_N of any
    instance) carries one (OpenSTA's pin property `clocks`);
  * the path a -> u0/A -> u0/Y -> u1/A -> u1/Y -> y is a data path (an output_delay check whose
    launch clock path holds none of those pins);
  * the precharge of u1 is launched by the CK fall: its clock path ends at u1/CK and the data
    path starts at u1/Y.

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
NETLIST = CASES / "sta_ddpl_chain2.v"
TOP = "ddpl_chain2"
INSTANCES = ("u0", "u1")
PERIOD = 20.0                    # ns; any period: no figure of this test depends on it
MARK = "UDPL_JSON"


def old_form(text):
    """The Liberty before issue 6: CK -> output arcs combinational positive_unate, no
    `clock : true` on CK."""
    t, n = re.subn(r"^(\s*)timing_type : falling_edge;",
                   r"\1timing_sense : positive_unate;\n\1timing_type : combinational;", text, flags=re.M)
    t, m = re.subn(r"^\s*clock : true;\n", "", t, flags=re.M)
    assert n >= 2 and m >= 1, "the committed Liberty has no falling_edge arc / clock pin to undo"
    return t


def _roles(lib_text):
    cell = L.group(L.parse(lib_text), "cell", "ddpl_buf_x1")
    return L.ddpl_roles(cell)


def run_sta(lib_text, work):
    """OpenSTA on the chain with the kit's typ Liberty and lib_text; returns its log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "udpl.lib").write_text(lib_text)
    r = _roles(lib_text)
    data_pins = [f"{u}/{r[k]}" for u in INSTANCES for k in ("R0", "R1", "O0", "O1")]
    ck_pins = [f"{u}/{r['CK']}" for u in INSTANCES]
    tcl = [f"read_liberty {kit.stdcell_lib('typ')}",
           "read_liberty udpl.lib",
           f"read_verilog {NETLIST}",
           f"link_design {TOP}",
           f"create_clock -name CK -period {PERIOD} -waveform {{0 {PERIOD / 2}}} [get_ports ck]",
           "set_propagated_clock [all_clocks]",
           "set_input_delay 2 -clock CK [get_ports {a a_n}]",
           "set_output_delay 2 -clock CK [get_ports {y y_n}]"]
    for p in data_pins + ck_pins:
        tcl.append(f'set cl {{}}; foreach c [get_property [get_pins {p}] clocks] '
                   f'{{ lappend cl [get_name $c] }}; puts "UDPL_PIN {p} $cl"')
    for k in ("CK", "R0", "R1"):
        tcl.append(f'puts "UDPL_ISCLK {r[k]} '
                   f'[get_property [get_lib_pins ddpl_buf_x1/{r[k]}] is_clock]"')
    tcl += [f'puts "{MARK} data"',
            f"report_checks -from [get_ports a] -rise_through [get_pins u0/{r['O0']}] "
            f"-through [get_pins u1/{r['R0']}] -rise_to [get_ports y] -format json",
            f'puts "{MARK} precharge"',
            "report_checks -fall_to [get_ports y] -format json",
            f'puts "{MARK} end"']
    (work / "run.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    (work / "sta.log").write_text(log)
    assert p.returncode == 0, log
    return log, data_pins, ck_pins, r


def _json_block(log, name):
    m = re.search(rf"^{MARK} {name}\n(.*?)^{MARK} ", log, re.M | re.S)
    assert m, log
    return json.loads(m.group(1))


def sta_problems(lib_text, work):
    """What keeps the Liberty from timing a DDPL block correctly (empty when it does)."""
    log, data_pins, ck_pins, r = run_sta(lib_text, work)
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
    for k in ("CK", "R0", "R1"):
        want = "1" if k == "CK" else "0"
        if isclk.get(r[k]) != want:
            bad.append(f"lib pin ddpl_buf_x1/{r[k]} is_clock {isclk.get(r[k])}, expected {want}")
    # the evaluation path through both cells: a data path
    checks = _json_block(log, "data")["checks"]
    if len(checks) != 1:
        bad.append(f"a -> y: {len(checks)} paths reported")
    else:
        c = checks[0]
        src = [x["pin"] for x in c.get("source_path", [])]
        clk = [x["pin"] for x in c.get("source_clock_path", [])]
        want = [f"u0/{r['R0']}", f"u0/{r['O0']}", f"u1/{r['R0']}", f"u1/{r['O0']}"]
        if c.get("type") != "output_delay" or c.get("startpoint") != "a" or c.get("endpoint") != "y":
            bad.append(f"a -> y is not an input-to-output data check: {c.get('type')} "
                       f"{c.get('startpoint')} -> {c.get('endpoint')}")
        if [p for p in src if p in want] != want:
            bad.append(f"a -> y data path {src} does not go through {want}")
        if set(clk) & set(want):
            bad.append(f"a -> y: clock path {clk} holds DDPL data pins")
    # the precharge of u1: launched at the CK fall, clock network ends at CK
    checks = _json_block(log, "precharge")["checks"]
    if len(checks) != 1:
        bad.append(f"fall to y: {len(checks)} paths reported")
    else:
        c = checks[0]
        src = [x["pin"] for x in c.get("source_path", [])]
        clk = [x["pin"] for x in c.get("source_clock_path", [])]
        if c.get("source_clock_edge") != "fall":
            bad.append(f"precharge launched on the CK {c.get('source_clock_edge')} edge")
        if not clk or clk[-1] != f"u1/{r['CK']}":
            bad.append(f"precharge clock path {clk} does not end at u1/{r['CK']}")
        if not src or src[0] != f"u1/{r['O0']}":
            bad.append(f"precharge data path {src} does not start at u1/{r['O0']}")
    return bad


def committed():
    p = paths.liberty("typ")
    assert p.is_file(), f"{p} missing: run `make liberty`"
    return p.read_text()


def test_committed_liberty_times_a_ddpl_chain(tmp_path):
    bad = sta_problems(committed(), tmp_path)
    assert not bad, "\n".join(bad)


def test_old_form_fails_the_same_check(tmp_path):
    bad = sta_problems(old_form(committed()), tmp_path)
    assert bad, "the old Liberty form (CK -> Y combinational, no clock pin) passed"
    assert any("carries clock" in b for b in bad), bad


@pytest.mark.parametrize("undo", ["clock_pin", "edge_arc"])
def test_each_half_of_the_old_form_fails(tmp_path, undo):
    """Either half alone (only `clock : true` removed, or only the arcs made combinational)
    is caught too."""
    text = committed()
    if undo == "clock_pin":
        text = re.sub(r"^\s*clock : true;\n", "", text, flags=re.M)
    else:
        text = re.sub(r"^(\s*)timing_type : falling_edge;",
                      r"\1timing_sense : positive_unate;\n\1timing_type : combinational;", text, flags=re.M)
    assert text != committed()
    assert sta_problems(text, tmp_path)
