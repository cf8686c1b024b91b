"""Extraction (Magic, parasitics) and post-layout simulation of ddpl_buf_x1 against its
Verilog model at the spec's signoff_sim_corners, and of the two-input gates (the Makefile's GATES:
every transition of the 2-bit word, each pair order).  See cellsynth/extract.py,
cellsynth/postsim.py."""
import re
from pathlib import Path

import pytest

from cellsynth import cdl, extract, paths, postsim
from cellsynth.balance import stimulus as st
from cellsynth.spec import spec
from conftest import GATES

CELL = "ddpl_buf_x1"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def netlist():
    """Fresh extraction of our cell (the GDS is drawn by the layout generator if missing)."""
    extract.ensure(CELL)             # GDS present (layout generator run if needed)
    return extract.extract(CELL)


@pytest.fixture(scope="module")
def results(netlist):
    return postsim.postsim(CELL, netlist)


def _elements(text):
    body = [l.split() for l in text.splitlines() if l and not l.startswith("*")]
    return body


def test_extracted_subckt_has_cdl_ports_devices_and_parasitics(netlist):
    sch = cdl.load(CELL)
    text = netlist.read_text()
    heads = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    assert heads == [(CELL, " ".join(sch.pins))]
    lines = _elements(text)
    devs = [l for l in lines if l[0][0] in "Xx"]
    caps = [l for l in lines if l[0][0] in "Cc"]
    assert all(l[5] in extract.MAGIC_MODELS for l in devs)
    # one device per finger: at least as many as the schematic, same W per model in total
    for model in extract.MAGIC_MODELS:
        w_sch = sum(m.w * m.m for m in sch.devices if m.model == model)
        w_ext = sum(float(re.search(r"\bw=([0-9.]+)u", " ".join(l)).group(1))
                    for l in devs if l[5] == model)
        assert w_ext == pytest.approx(w_sch, abs=1e-6), model
    assert len(caps) > 0
    assert sum(1 for l in lines if l[0].lower() == ".ends") == 1


def test_extraction_is_repeatable(netlist, tmp_path):
    """Magic's own element order changes from run to run; ours must not."""
    again = extract.extract(CELL, out=tmp_path / f"{CELL}.pex.spice")
    assert again.read_text() == netlist.read_text()


def test_extract_kit_cell_in_kit_port_order():
    out = extract.extract_kit("sg13g2_buf_1")
    head = re.search(r"^\.subckt\s+sg13g2_buf_1\s+(.*)$", out.read_text(), re.M).group(1).split()
    assert head == extract.kit_pins("sg13g2_buf_1") == ["X", "A", "VDD", "VSS"]
    assert out == paths.extracted("sg13g2_buf_1")
    assert re.search(r"^C\d+ ", out.read_text(), re.M)


def test_reorder_puts_ports_in_cdl_order_and_drops_annotations():
    pins = cdl.load(CELL).pins
    text = extract.reorder((CASES / "extract_reordered.spice").read_text(), CELL, pins)
    assert re.search(r"^\.subckt (.*)$", text, re.M).group(1).split() == [CELL] + pins
    assert "$" not in text and "FLOATING" not in text


@pytest.mark.parametrize("case,msg", [("extract_missing_pin.spice", "missing \\['Y_N'\\]"),
                                      ("extract_no_caps.spice", "no parasitic capacitors")])
def test_reorder_rejects_bad_extractions(case, msg):
    with pytest.raises(extract.ExtractError, match=msg):
        extract.reorder((CASES / case).read_text(), CELL, cdl.load(CELL).pins)


def test_extract_missing_gds_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no GDS"):
        extract.extract(CELL, gds_path=tmp_path / "none.gds", out=tmp_path / "x.pex.spice")


def test_corners_are_the_spec_signoff_corners(results):
    assert list(results) == spec()["signoff_sim_corners"]


def test_postlayout_agrees_with_verilog_model(results):
    for corner, r in results.items():
        assert r["mismatch"] == [], (corner, r["mismatch"])
        assert len(r["analog"]) == len(st.BITS)
        for a in r["analog"]:
            assert a["order"] == st.expected_first(a["bit"]), (corner, a)
            assert a["pre"] == {"Y": 0, "Y_N": 0}, (corner, a)
            assert a["late"] == {"Y": 1, "Y_N": 1}, (corner, a)


def test_stimulus_covers_all_four_transitions():
    assert sorted(lab for _, lab in st.transitions()) == ["0->0", "0->1", "1->0", "1->1"]
    tm = st.timing(spec()["corners"]["typ"]["vdd_v"])
    assert tm.period == pytest.approx(spec()["block_reg4"]["clock_period_ns"] * 1e-9)
    assert tm.delta == pytest.approx(spec()["ddpl"]["delta_ps"] * 1e-12)
    # the inputs are low for the whole precharge and rise while CK is high
    for k in range(len(st.BITS)):
        assert tm.ck_rise(k) + tm.ramp <= tm.first_rise(k)
        assert tm.inputs_fall(k) + tm.ramp <= tm.ck_fall(k)
        assert tm.second_rise(k) + tm.ramp < tm.eval_sample(k) < tm.inputs_fall(k)


def test_delays_are_measured_and_slow_is_slower(results):
    d = {c: r["delays"] for c, r in results.items()}
    for c, x in d.items():
        assert 0 < x["rise_min_ps"] <= x["rise_max_ps"] < spec()["ddpl"]["delta_ps"], (c, x)
        assert 0 < x["fall_min_ps"] <= x["fall_max_ps"], (c, x)
    assert d["slow"]["rise_max_ps"] > d["typ"]["rise_max_ps"]


@pytest.mark.parametrize("model,what", [("ddpl_buf_x1_swapped.v", "rail order"),
                                        ("ddpl_buf_x1_noprecharge.v", "pre levels")])
def test_comparison_catches_a_wrong_model(results, model, what, tmp_path):
    """The same analog results against a wrong model must disagree (the check is not vacuous)."""
    r = results["typ"]
    vdd = spec()["corners"]["typ"]["vdd_v"]
    log = postsim.run_verilog(CELL, vdd, CASES / model, tmp_path)
    bad = postsim.compare(r["analog"], postsim.digital_cycles(log, st.timing(vdd)))
    assert any(what in m for m in bad), bad


# ----------------------------------------------------------------------------------------
# The two-input DDPL gates (the Makefile's GATES): every input transition, both orders of the
# pairs, at the signoff corners, against the Verilog model
# ----------------------------------------------------------------------------------------

@pytest.fixture(scope="module", params=GATES)
def gate_results(request):
    cell = request.param
    net = paths.extracted(cell)
    assert net.is_file(), f"{net} missing: `make views-char` extracts the gates"
    return cell, postsim.postsim_pairs(cell, net)


def test_gates_postlayout_agrees_with_verilog_model(gate_results):
    from cellsynth.char.cells import ddpl_cell
    cell, res = gate_results
    d = ddpl_cell(cell)
    bits, _ = st.balance_bits(len(d.pairs), repeats=1)
    assert list(res) == spec()["signoff_sim_corners"]
    for corner, per in res.items():
        assert sorted(per) == sorted(o or "together" for o in postsim.PAIR_ORDERS)
        for order, r in per.items():
            assert r["mismatch"] == [], (cell, corner, order, r["mismatch"])
            assert len(r["analog"]) == len(bits)
            # every transition of the 2-bit word (both rail orders of each pair) is played
            assert len(r["transitions"]) == 4 ** len(d.pairs), r["transitions"]
            for a in r["analog"]:
                assert a["order"] == a["want"], (corner, order, a)
                assert a["pre"] == {"Y": 0, "Y_N": 0}, (corner, order, a)
                assert a["late"] == {"Y": 1, "Y_N": 1}, (corner, order, a)
            dl = r["delays"]
            assert 0 < dl["rise_min_ps"] <= dl["rise_max_ps"] < spec()["ddpl"]["delta_ps"], (corner, dl)
            assert 0 < dl["fall_min_ps"] <= dl["fall_max_ps"], (corner, dl)


def test_gates_comparison_catches_a_wrong_model(gate_results, tmp_path):
    """The same analog runs against a model whose output networks are swapped must disagree."""
    cell, res = gate_results
    text = paths.verilog().read_text()
    m = re.search(rf"module {cell} .*?endmodule", text, re.S)
    body = m.group(0)
    nets = re.findall(r"^  wire (y_net|y_n_net) = (.*);", body, re.M)
    assert len(nets) == 2, body
    swapped = body
    for (a, ea), (_b, eb) in zip(nets, nets[::-1]):
        swapped = swapped.replace(f"  wire {a} = {ea};", f"  wire {a} = {eb};")
    (tmp_path / "bad.v").write_text(text.replace(body, swapped))
    r = res["typ"]["together"]
    man, _ = postsim.metrics.load(r["run_dir"])
    (tmp_path / "tb.v").write_text(postsim.testbench_pairs(cell, man))
    log = postsim._run_tb(tmp_path, tmp_path / "bad.v")
    bad = postsim.compare_pairs(r["analog"], postsim.digital_cycles_pairs(log, man, cell))
    assert any("rail order" in b for b in bad), bad
