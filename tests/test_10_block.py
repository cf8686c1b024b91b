"""Item 8: the routed block blocks/ddpl_chain (cellsynth/block.py, mk/block.mk).

Two halves.  The first reads the block's sources (constraint.sdc, config.mk, sta.tcl) and
compares every value with ../shared/spec/library.yaml, with copies nudged just past the
comparison's tolerance on each side that must fail.  The second asserts on what `make block`
wrote under build/block/ddpl_chain/base/ (flow, DRC, LVS, STA); a session fixture runs
`make block` itself when those results are missing or older than the block's inputs.
"""
import copy
import fcntl
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from cellsynth.signoff import drc, lvs
from cellsynth import block, kit, paths
from cellsynth.spec import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SDC = (block.BLOCK_DIR / "constraint.sdc").read_text()
STA = (block.BLOCK_DIR / "sta.tcl").read_text()
CFG = (block.BLOCK_DIR / "config.mk").read_text()


# ----------------------------------------------------------------------------------------
# Sources against the spec
# ----------------------------------------------------------------------------------------

def test_sources_agree_with_spec():
    assert block.check_sources() == []


def test_committed_files_are_the_generators_output():
    assert SDC == block.render_sdc(), "run `make block-gen`"
    assert STA == block.render_sta(), "run `make block-gen`"


def test_expected_reads_every_block_value():
    e = block.expected()
    b = spec()[block.SPEC_KEY]
    for k in ("clock_port", "clock_period_ns", "clock_duty", "input_delay_ns", "output_delay_ns",
              "input_transition_ns", "output_load_pf"):
        assert e[k] == b[k]
    assert e["derate.early"] == b["derate"]["early"] and e["derate.late"] == b["derate"]["late"]
    for k, v in b["limits"].items():
        assert e[f"limits.{k}"] == v
    assert [c for c, _ in block.corner_table()] == b["sta_corners"]
    assert all(rc == spec()["corners"][c]["rc"] for c, rc in block.corner_table())


def test_sdc_parser_sees_every_value():
    f = block.parse_sdc(SDC)
    assert "?" not in f
    e = block.expected()
    assert f["clock_port"] == e["clock_port"] == "CK"
    assert f["clock_period_ns"] == e["clock_period_ns"]
    assert f["clock_duty"] == pytest.approx(e["clock_duty"], rel=1e-12)
    for k in ("input_delay_ns", "output_delay_ns", "input_transition_ns", "output_load_pf",
              "derate.early", "derate.late", "limits.max_transition_ns",
              "limits.max_capacitance_pf", "limits.max_fanout"):
        assert f[k] == pytest.approx(e[k], rel=1e-12), k


# Where each number stands in constraint.sdc, and the key its change must be reported under.
SDC_NUMBERS = [
    ("clock_period_ns", r"-period (\S+)"),
    ("clk_period_var", r"set clk_period (\S+)"),
    ("clock_rise_ns", r"-waveform \{(\S+) "),
    ("clock_duty", r"-waveform \{\S+ (\S+)\}"),
    ("input_delay_ns", r"set_input_delay (\S+)"),
    ("output_delay_ns", r"set_output_delay (\S+)"),
    ("input_transition_ns", r"set_input_transition (\S+)"),
    ("output_load_pf", r"set_load (\S+)"),
    ("derate.early", r"set_timing_derate -early (\S+)"),
    ("derate.late", r"set_timing_derate -late (\S+)"),
    ("limits.max_transition_ns", r"set_max_transition (\S+)"),
    ("limits.max_capacitance_pf", r"set_max_capacitance (\S+)"),
    ("limits.max_fanout", r"set_max_fanout (\S+)"),
]


def _nudge_text(text, rx, factor):
    m = re.search(rx, text)
    assert m, rx
    v = float(m.group(1))
    new = v + factor * block.REL_TOL * max(1.0, abs(v))
    return text[:m.start(1)] + repr(new) + text[m.end(1):]


@pytest.mark.parametrize("key,rx", SDC_NUMBERS, ids=[k for k, _ in SDC_NUMBERS])
@pytest.mark.parametrize("side", [+1, -1])
def test_sdc_value_just_past_fails(key, rx, side):
    bad = block.compare_sdc(_nudge_text(SDC, rx, 2.0 * side))
    assert bad and all(key in b for b in bad), bad


@pytest.mark.parametrize("key,rx", SDC_NUMBERS, ids=[k for k, _ in SDC_NUMBERS])
def test_sdc_value_within_tolerance_passes(key, rx):
    assert block.compare_sdc(_nudge_text(SDC, rx, 0.5)) == []


@pytest.mark.parametrize("old,new,key", [
    ("[get_ports CK]", "[get_ports A]", "clock_port"),
    ("-name CK", "-name ck", "clock_name"),
    ("set_input_delay 2 -clock CK", "set_input_delay 2 -clock A", "input_delay_clock"),
    ("set_output_delay 2 -clock CK", "set_output_delay 2 -clock X", "output_delay_clock"),
])
def test_sdc_names_changed_fail(old, new, key):
    assert old in SDC
    bad = block.compare_sdc(SDC.replace(old, new))
    assert any(key in b for b in bad), bad


@pytest.mark.parametrize("pattern", [r"set_timing_derate -late \S+\n", r"set_max_fanout \S+ .*\n",
                                     r"set_load \S+ .*\n"])
def test_sdc_line_missing_fails(pattern):
    assert re.search(pattern, SDC)
    assert block.compare_sdc(re.sub(pattern, "", SDC))


def test_sdc_unknown_or_repeated_command_fails():
    assert block.compare_sdc(SDC + "set_timing_derate -late 1.2\n")
    assert block.compare_sdc(SDC + "set_clock_uncertainty 0.1 [all_clocks]\n")


# the spec side: the committed files against a spec nudged just past, each value in turn
SPEC_PATHS = [("clock_period_ns",), ("clock_duty",), ("input_delay_ns",), ("output_delay_ns",),
              ("input_transition_ns",), ("output_load_pf",), ("derate", "early"),
              ("derate", "late"), ("limits", "max_transition_ns"),
              ("limits", "max_capacitance_pf"), ("limits", "max_fanout")]


@pytest.mark.parametrize("path", SPEC_PATHS, ids=[".".join(p) for p in SPEC_PATHS])
@pytest.mark.parametrize("side", [+1, -1])
def test_spec_nudged_just_past_fails(path, side):
    sp = copy.deepcopy(spec())
    d = sp[block.SPEC_KEY]
    for k in path[:-1]:
        d = d[k]
    v = float(d[path[-1]])
    d[path[-1]] = v + side * 2.0 * block.REL_TOL * max(1.0, abs(v))
    assert block.compare_sdc(SDC, sp), path


def test_spec_clock_port_changed_fails():
    sp = copy.deepcopy(spec())
    sp[block.SPEC_KEY]["clock_port"] = "CLK"
    assert block.compare_sdc(SDC, sp)


@pytest.mark.parametrize("change", ["rc", "drop", "add", "order"])
def test_sta_corners_follow_spec(change):
    sp = copy.deepcopy(spec())
    corners = sp[block.SPEC_KEY]["sta_corners"]
    if change == "rc":
        sp["corners"][corners[1]]["rc"] = "worst"
    elif change == "drop":
        corners.pop()
    elif change == "add":
        sp["corners"]["hot"] = dict(sp["corners"]["slow"])
        corners.append("hot")
    else:
        corners.reverse()
    assert block.compare_sta(STA) == []
    assert block.compare_sta(STA, sp)


@pytest.mark.parametrize("old,new", [("  slow  typ", "  slow  worst"), ("  fast  typ\n", ""),
                                     ("read_sdc $::env(UDPL_SDC)", "read_sdc other.sdc")])
def test_sta_script_changed_fails(old, new):
    assert old in STA
    assert block.compare_sta(STA.replace(old, new))


def test_config_parser_sees_both_variants():
    base = block.parse_config(CFG, "base")
    stand = block.parse_config(CFG, "standin")
    assert base["ADDITIONAL_TYP_LIBS"].endswith("udpl_cellsynth_typ.lib")
    assert "ADDITIONAL_TYP_LIBS" not in stand
    assert base["VERILOG_FILES"].endswith("ddpl_chain.v")
    assert stand["VERILOG_FILES"].endswith("ddpl_chain_standin.v")
    assert "ddpl_buf_x1" in base["DONT_USE_CELLS"].split()


@pytest.mark.parametrize("old,new", [
    ("udpl_cellsynth_slow.lib", "udpl_cellsynth_fast.lib"),
    ("udpl_cellsynth_typ.lib", "udpl_cellsynth_slow.lib"),
    ("DONT_USE_CELLS      += ddpl_buf_x1", "DONT_USE_CELLS      += sg13g2_buf_1"),
    ("DONT_BUFFER_PORTS = 1", "DONT_BUFFER_PORTS = 0"),
    ("FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2", "FILL_CELLS = sg13g2_fill_1 sg13g2_decap_4"),
    ("constraint.sdc", "other.sdc"),
    ("views/lef/ddpl_buf_x1.lef", "views/lef/other.lef"),
    ("build/gds/ddpl_buf_x1.gds", "build/gds/other.gds"),
])
def test_config_changed_fails(old, new):
    assert old in CFG
    bad = []
    for v in block.VARIANTS:
        bad += block.compare_config(CFG.replace(old, new), None, v)
    assert bad


# ----------------------------------------------------------------------------------------
# The gates' own decisions, on inputs written for them (tests/cases/block_*)
# ----------------------------------------------------------------------------------------

def test_lyrdb_count_zero_and_one():
    assert dict(drc.count(CASES / "block_drc_zero_items.lyrdb.xml")) == {}
    assert dict(drc.count(CASES / "block_drc_one_item.lyrdb.xml")) == {"M1.b": 1}


def test_drc_gate_just_past():
    assert drc.problems(0, {}, drc.EXTRA_RAN) == []
    assert drc.problems(1, {"M1.b": 1}, drc.EXTRA_RAN)          # one item: fails
    assert drc.problems(0, {}, "")                                # extra rules skipped: fails
    assert drc.problems(1, {}, drc.EXTRA_RAN)                     # exit 1 without an item: fails
    assert drc.problems(2, {}, drc.EXTRA_RAN)                     # crashed: fails


def test_drc_command_is_the_full_deck():
    cmd = [str(c) for c in block.drc_command(Path("x.gds"), Path("run"))]
    assert "--no_density" in cmd and f"--topcell={block.BLOCK}" in cmd
    for flag in drc.FORBIDDEN:
        assert not any(c.startswith(flag) for c in cmd)


def test_lvs_gate_reads_the_log():
    ok = (CASES / "block_lvs_match.txt").read_text()
    bad = (CASES / "block_lvs_mismatch.txt").read_text()
    assert lvs.verdict_of(ok) == "match" and lvs.problems(ok) == []
    assert lvs.verdict_of(bad) == "mismatch" and lvs.problems(bad)
    assert lvs.problems(ok.replace("strict port mode", "relaxed mode"))
    assert lvs.problems("")                                     # no verdict at all: fails


def _final():
    return block.parse_verilog((CASES / "block_final_ok.v").read_text())


def _source():
    return block.parse_verilog((block.BLOCK_DIR / "ddpl_chain.v").read_text())


def test_netlist_check_sees_through_clock_buffers():
    problems, inserted = block.compare_netlists(_source(), _final())
    assert problems == []
    assert len(inserted) == 3


@pytest.mark.parametrize("damage", ["removed", "resized", "rewired", "shorted", "new_cell"])
def test_netlist_check_catches_damage(damage):
    text = (CASES / "block_final_ok.v").read_text()
    if damage == "removed":
        text = re.sub(r" ddpl_buf_x1 u2 \(.*?\);\n", "", text, flags=re.S)
    elif damage == "resized":
        text = text.replace("ddpl_buf_x1 u1 ", "ddpl_buf_x2 u1 ")
    elif damage == "rewired":
        text = text.replace(".A_N(n2_n)", ".A_N(n1_n)")
    elif damage == "shorted":
        text = text.replace(".Y_N(Y_N)", ".Y_N(Y)")
    else:
        text = text.replace("endmodule", " sg13g2_inv_1 extra (.A(n1), .Y(n9));\nendmodule")
    problems, _ = block.compare_netlists(_source(), block.parse_verilog(text))
    assert problems


def test_sta_gate_just_past():
    good = {"rc": "typ", "limit_violations": 0, "setup_ws_ns": 0.0, "hold_ws_ns": 0.0,
            "endpoints": {"Y.max": 1, "Y.min": 1, "Y_N.max": 1, "Y_N.min": 1}}
    assert block.sta_corner_problems(good, ["Y", "Y_N"], "typ") == []
    for k, v in [("setup_ws_ns", -1e-4), ("hold_ws_ns", -1e-4), ("limit_violations", 1),
                 ("rc", "worst")]:
        assert block.sta_corner_problems(dict(good, **{k: v}), ["Y", "Y_N"], "typ"), k
    unconstrained = dict(good, endpoints={"Y.max": 1, "Y.min": 1, "Y_N.max": 0, "Y_N.min": 1})
    assert block.sta_corner_problems(unconstrained, ["Y", "Y_N"], "typ")


# ----------------------------------------------------------------------------------------
# What `make block` wrote
# ----------------------------------------------------------------------------------------

STEPS = ("flow", "drc", "lvs", "sta")


def _fresh():
    """The results exist, come from one complete `make block`, and that run read the same
    inputs (by content) as are there now."""
    p = block.result_path("base", "inputs")
    if not p.is_file() or not all(block.result_path("base", s).is_file() for s in STEPS):
        return False
    return json.loads(p.read_text())["digest"] == block.input_digest("base")


@pytest.fixture(scope="session")
def block_results():
    """The results of `make block`, running it (once, under a lock: pytest-xdist workers share
    it) when they are missing or older than the block's inputs."""
    lock = block.work_home() / ".make_block.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as lf:
        fcntl.flock(lf, fcntl.LOCK_EX)
        try:
            if not _fresh():
                env = {k: v for k, v in os.environ.items()
                       if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
                r = subprocess.run(["make", "block"], cwd=ROOT, env=env, capture_output=True,
                                   text=True)
                assert r.returncode == 0, ("make block failed:\n" + r.stdout[-4000:]
                                           + r.stderr[-4000:])
        finally:
            fcntl.flock(lf, fcntl.LOCK_UN)
    assert _fresh(), "make block left results that do not match the inputs"
    out = {}
    for s in STEPS:
        out[s] = json.loads(block.result_path("base", s).read_text())
    return out


def test_flow_reached_final_gds(block_results):
    r = block_results["flow"]
    assert r["ok"] and r["rc"] == 0
    assert Path(r["gds"]).is_file() and Path(r["gds"]).name == "6_final.gds"
    cmd = r["command"]
    assert cmd[:3] == ["make", "-f", str(block.flow_home() / "Makefile")]
    assert f"DESIGN_CONFIG={block.BLOCK_DIR / 'config.mk'}" in cmd
    assert "NUM_CORES=2" in cmd and "FLOW_VARIANT=base" in cmd


def test_flow_kept_the_cells(block_results):
    r = block_results["flow"]
    assert r["problems"] == []
    assert r["masters"].get(block.CELL) == 4 == r["source_cells"]
    # and again from the routed netlist on disk, not from the JSON
    chk = block.check_netlist("base")
    assert chk["problems"] == [] and chk["masters"][block.CELL] == 4


def test_drc_clean(block_results):
    r = block_results["drc"]
    assert r["ok"], r["problems"]
    assert sum(drc.count(r["lyrdb"]).values()) == 0
    assert r["extra_rules_ran"]
    assert "--no_density" in r["command"]
    for flag in drc.FORBIDDEN:
        assert not any(c.startswith(flag) for c in r["command"])


def test_gds_pins_are_where_the_decks_read_them(block_results):
    pins = block_results["drc"]["gds_pins"]
    assert set(pins["label_names"]) == {"A", "A_N", "CK", "Y", "Y_N", "VDD", "VSS"}
    assert all(k.endswith("/2") for k in pins["pin_shapes"]), pins["pin_shapes"]


def test_lvs_match(block_results):
    r = block_results["lvs"]
    assert r["ok"], r["problems"]
    assert lvs.problems(Path(r["log"]).read_text()) == []
    assert "--run_mode=deep" in r["command"]
    assert "--ignore_top_ports_mismatch" not in r["command"]
    assert r["extracted_top_cells"].get(block.CELL) == 4
    schematic = Path(r["schematic"]).read_text()
    assert f".SUBCKT {block.CELL} " in schematic
    assert (paths.cdl(block.CELL)).read_text() in schematic


def test_sta_all_corners(block_results):
    r = block_results["sta"]
    assert r["ok"], r["problems"]
    assert list(r["corners"]) == [c for c, _ in block.corner_table()]
    for c, rc in block.corner_table():
        v = r["corners"][c]
        assert v["rc"] == rc
        assert v["setup_ws_ns"] >= 0 and v["hold_ws_ns"] >= 0
        assert v["limit_violations"] == 0
        d = Path(r["log"]).parent / "sta"
        for f in ("setup", "hold", "limits"):
            assert (d / f"{f}_{c}.rpt").stat().st_size > 0
    assert r["unannotated"] == [0, 0]
    assert not [w for w in r["warnings"] if "not found" in w]


def test_sta_netlist_keeps_the_antenna_diodes(block_results):
    # the SPEF connects them; the STA netlist must hold them (6_final.v does not)
    net = (Path(block_results["sta"]["log"]).parent / "sta" / f"{block.BLOCK}_sta.v").read_text()
    n = sum(block_results["flow"]["antenna_diodes"].values())
    assert net.count("sg13g2_antennanp") == n


def test_sta_read_each_corners_liberty(block_results):
    heads = block_results["sta"]["liberty_headers"]
    for c, _ in block.corner_table():
        want = spec()["corners"][c]
        for lib in (kit.stdcell_lib(c), paths.liberty(c)):
            h = heads[str(lib)]
            assert h["nom_voltage"] == pytest.approx(want["vdd_v"], abs=1e-9)
            assert h["nom_temperature"] == pytest.approx(want["temp_c"], abs=1e-9)


def test_summary_written(block_results):
    s = block.summary_path("base").read_text()
    for c, _ in block.corner_table():
        assert f"| {c} |" in s
    assert "FAIL" not in s


# ----------------------------------------------------------------------------------------
# The gates on real tool runs, just past: each must fail
# ----------------------------------------------------------------------------------------

def test_drc_gate_fails_on_a_real_violation(tmp_path):
    """A Metal1 wire 5 nm narrower than M1.a (0.16 um) in a cell of the block's name: the
    kit's deck finds one item and the gate fails (the routed block is the side that passes)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(block.BLOCK)
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 155, 2000))
    gds = tmp_path / "m1a.gds"
    ly.write(str(gds))
    r = block.drc_run(gds, tmp_path / "drc", tmp_path / "drc.log")
    assert r["violations"] == 1 and r["per_rule"] == {"M1.a": 1}, r
    assert r["problems"]


def test_lvs_gate_fails_on_a_real_mismatch(block_results, tmp_path):
    """The routed layout against its own schematic with one cell's output rails swapped:
    run_lvs.py exits 0, the log says the netlists don't match, the gate fails."""
    sch = re.sub(r"\n\+", " ", Path(block_results["lvs"]["schematic"]).read_text())
    line = re.search(r"^Xu3 .*$", sch, re.M).group(0)
    t = line.split()
    assert t[-1] == block.CELL and t[4:6] == ["Y", "Y_N"]
    t[4], t[5] = t[5], t[4]
    bad = tmp_path / "swapped.cdl"
    bad.write_text(sch.replace(line, " ".join(t)))
    gds = Path(block_results["flow"]["gds"])
    r = block.lvs_run(gds, bad, tmp_path / "run", tmp_path / "lvs.log")
    assert r["rc"] == 0 and r["verdict"] == "mismatch" and r["problems"], r
