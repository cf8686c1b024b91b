"""Power balance of the extracted two-input DDPL gates (ddpl_and2_x1, ddpl_xor2_x1) on the
project's balance bench (cellsynth/balance; issue 6 item 6 for the AND and the XOR): every
input (CK, A, A_N, B, B_N) through the kit's sg13g2_buf_1, all 16 transitions of the two-bit
input word, each repeated, whole-cycle windows, loads on Y and Y_N both ways.  CI gates the
spec point 27 C, MF 3 (`make balance-gates-ci`, run by `make all`, whose runs these tests
reuse); the whole sweep (MF 3 at every spec temperature, MF 1..5 at 27 C, both other rail
orders between the pairs) is `make balance-gates` (reports/balance_gates.md).
Gates: NED / NSD (limits.yaml `limits`) on both measurement paths, .meas against numpy, and
E_avg against each cell's stored nominal (limits.yaml `energy`).  Damaged copies: a precharge
device removed (E gate and the function check), an evaluation branch at half width (the
balance bench does not see it within its gates; the kit LVS against the hand-written CDL
does), two inputs swapped (A with B_N: kit LVS on a GDS whose pin labels are exchanged) and an
inner stack node cut (kit LVS on a damaged schematic).  The damaged copies run a short bench
of their own (one load case, one pass of the 16 words): 4 runs."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import numpy as np
import pytest
import yaml

from cellsynth import BUILD, extract, paths
from cellsynth.balance import __main__ as bmain
from cellsynth.balance import gate, metrics, report
from cellsynth.balance import run as brun
from cellsynth.balance import stimulus as st
from cellsynth.signoff import lvs
from cellsynth.spec import spec

sys.path.insert(0, str(Path(__file__).parent))
import damage  # noqa: E402

CELLS = ["ddpl_and2_x1", "ddpl_xor2_x1"]
CASES = Path(__file__).parent / "cases"
B = spec()["balance"]
SECTION, MF = B["section"], B["mismatch_factor"]
WORDS = ["00", "01", "10", "11"]
ALL16 = sorted(f"{a}->{b}" for a in WORDS for b in WORDS)


CI_POINT = (SECTION, 27, MF)


@pytest.fixture(scope="module")
def sweep():
    nets = {c: (extract.ensure(c), [CI_POINT]) for c in CELLS}
    dirs = brun.sweep(nets, None, B["vdd_v"])
    return {k: dict(report.collect(d), dirs=d) for k, d in dirs.items()}


def test_sweep_is_the_spec_point_with_both_load_cases(sweep):
    assert set(sweep) == {(c, *CI_POINT) for c in CELLS}
    c1 = B["c_l1_ff"] * 1e-15
    for k, r in sweep.items():
        loads = {(x["loads_f"]["Y"], x["loads_f"]["Y_N"]) for x in r["manifest"]["cases"].values()}
        assert loads == {(c1, k[3] * c1), (k[3] * c1, c1)}, k
        assert r["manifest"]["tmax"] == brun.TMAX_ENERGY_2PAIRS


def test_every_input_pair_is_driven_by_the_kit_driver(sweep):
    for k, r in sweep.items():
        man = r["manifest"]
        assert man["pairs"] == [["A", "A_N"], ["B", "B_N"]]
        assert man["driver"]["cell"] == B["input_driver"]
        for x in man["cases"].values():
            assert sorted(x["inputs"]) == ["A", "A_N", "B", "B_N", "CK"]
        assert sorted(r["np"]["input_edges_20_80"]) == ["A", "A_N", "B", "B_N", "CK"]
        for pin, e in r["np"]["input_edges_20_80"].items():
            for d in ("rise", "fall"):
                # the kit driver's edge (B and B_N drive three gates of the AND: up to ~48 ps),
                # not the ideal ramp's 100 ps
                assert 5e-12 < e[d][0] <= e[d][1] < 60e-12, (k, pin, d, e[d])
    d = brun.sweep({CELLS[0]: (extract.ensure(CELLS[0]), [(SECTION, 27, MF)])}, None)
    for run in next(iter(d.values())):
        deck = (Path(run) / "deck.sp").read_text()
        case = Path(run).name
        for pin in ("ck", "a", "a_n", "b", "b_n"):
            assert re.search(rf"^Xdrv_{case}_{pin} {pin}_{case} src_{pin} vdrv 0 drv_", deck, re.M)
        assert f"avg i(vdd_{case})" in deck and "avg i(vdrv)" not in deck


def test_all_16_transitions_each_repeated_in_steady_state(sweep):
    for k, r in sweep.items():
        man = r["manifest"]
        labs = [w["label"] for w in man["windows"]]
        assert sorted(set(labs)) == ALL16, k
        assert all(labs.count(x) == st.BALANCE_REPEATS >= 2 for x in ALL16), k
        assert man["windows"][0]["cycle"] == st.WARMUP_CYCLES + 1
        assert r["np"]["repeat_spread"] < 1e-5, (k, r["np"]["repeat_spread"])


def test_windows_hold_whole_cycles_and_end_on_no_edge(sweep):
    for k, r in sweep.items():
        man = r["manifest"]
        tm = st.Timing(vdd=man["vdd"], **man["timing"])
        bits = [tuple(b) for b in man["bits"]]
        ed = st.ddpl_edges_pairs(tm, bits, [tuple(p) for p in man["pairs"]],
                                 man["windows"][-1]["t1"], man.get("skew_s"))
        edges = np.array([t for es in ed.values() for t, _ in es])
        for w in man["windows"]:
            assert w["t1"] - w["t0"] == pytest.approx(tm.period, rel=1e-12)
            for x in (w["t0"], w["t1"]):
                assert np.min(np.abs(edges - x)) >= tm.period / 4 - tm.ramp, (k, x)
        assert r["np"]["boundary_current_rel"] < 1e-3, k


def test_rail_orders_move_one_pair_by_half_delta(tmp_path):
    """The other rail orders of `make balance-gates` (built here, not run): one pair's rails
    delta/2 later than the bench's instants, the skew under delta (DDPL timing holds)."""
    c = CELLS[0]
    net = extract.ensure(c)
    base, _ = brun.build_balance_deck(c, net, SECTION, 27, B["vdd_v"], MF)
    for o, f in brun.ORDERS.items():
        deck, man = brun.build_balance_deck(c, net, SECTION, 27, B["vdd_v"], MF, order=o)
        d = man["timing"]["delta"]
        assert man["order"] == o and abs(f) * d < d
        assert man["skew_s"] == ({"B": f * d} if f > 0 else {"A": -f * d})
        moved = "src_b" if f > 0 else "src_a"
        for pin in ("ck", "a", "a_n", "b", "b_n"):
            line = next(l for l in deck.splitlines() if l.startswith(f"Vsrc_{pin} "))
            same = line in base
            assert same == (not line.split()[1].startswith(moved)), (o, pin)
    assert bmain.order_points(c, net) == [(SECTION, 27, MF, o) for o in brun.ORDERS]
    assert bmain.order_points("ddpl_buf_x1", extract.ensure("ddpl_buf_x1")) == []


def test_gates_work_in_every_measured_cycle(sweep):
    for k, r in sweep.items():
        assert r["np"]["functional_errors"] == [], k


def test_meas_and_numpy_agree(sweep):
    """Each cycle's E by .meas and by numpy within report.E_REL, NED and NSD within 5 % or
    5e-6 (report.agreement).  Both use the trapezoid rule on the same samples, each by its own
    code (.meas AVG over a window whose ends are time points of the run, numpy's trapezoid);
    with .meas INTEG (Simpson wherever the steps are equal) the AND's NED read 1.28e-4 against
    numpy's 1.39e-4 (cellsynth/balance/run.py)."""
    for k, r in sweep.items():
        assert report.agreement(r) == [], k
        assert r["meas"]["E_cycles"] != r["np"]["E_cycles"]     # two separate numbers


def test_windows_end_on_time_points_of_the_run(sweep):
    """The window ends are breakpoints: a sample of the trace lies on each (the AVG of .meas
    and the trapezoid of numpy then span the same samples)."""
    n = 0
    for k, r in sweep.items():
        for d in r["dirs"]:
            t = metrics.read_trace(Path(d) / "trace.txt")["time"]
            for w in r["manifest"]["windows"]:
                for x in (w["t0"], w["t1"]):
                    assert np.min(np.abs(t - x)) < 1e-15, (k, d, x)
                    n += 1
    assert n == sum(4 * len(r["manifest"]["windows"]) for r in sweep.values())


def test_gates_pass_ned_and_nsd_by_both_paths(sweep):
    for k, r in sweep.items():
        assert gate.check(r["np"]) == [], (k, r["np"]["NED"], r["np"]["NSD"])
        assert gate.check(r["meas"]) == [], (k, r["meas"]["NED"], r["meas"]["NSD"])


def test_xor_halves_extract_as_images():
    """What moves supply energy between the load cases is how each output is kicked at the
    clock edges (CKN, CK, the dynamic nodes; ddpl_xor2_x1.cdl): on the extracted XOR every
    coupling of a net of its halves (Y, XY, the stack nodes) equals its image's within the
    spec's pair gate (1 % or 10 aF), except with the cross nets A and A_N, routed whole."""
    from cellsynth import cdl, netlist, symmetry
    c = "ddpl_xor2_x1"
    ext = symmetry.parse(extract.ensure(c).read_text(), c)
    sub = cdl.load(c)
    names, _ = symmetry.schematic_names(ext, sub)
    m = netlist.mirror(sub)
    assert m.cross == ("A", "A_N")
    caps = {}
    for a, b, v in ext.caps:
        k = frozenset((names.get(a, a), names.get(b, b)))
        caps[k] = caps.get(k, 0.0) + v
    half = {n for n, i in m.net.items() if n != i and n not in m.cross}
    assert {"Y", "Y_N", "XY", "XYN", "PY_A", "PYN_AN"} <= half
    lim = symmetry.limits()
    checked = []
    for k, v in caps.items():
        if len(k) != 2 or k & set(m.cross) or not k & half:
            continue
        a, b = sorted(k)
        img = caps.get(frozenset((m.net.get(a, a), m.net.get(b, b))), 0.0)
        assert abs(v - img) <= symmetry.pair_limit_af(v, img, lim), (a, b, v, img)
        checked.append((a, b))
    assert {("CKN", "Y"), ("XY", "Y"), ("CKN", "XY")} <= set(checked) and len(checked) >= 20, checked


def test_energy_nominal_is_stored_for_every_point_and_met(sweep):
    data = yaml.safe_load(gate.LIMITS.read_text())["energy"]
    for c in CELLS:
        assert data[c]["window_rel"] == data["ddpl_buf_x1"]["window_rel"]
        assert data[c]["section"] == SECTION and data[c]["why"].strip()
    for k, r in sweep.items():
        nom = gate.energy_nominal(*k[:4])
        assert nom is not None, k
        assert gate.check_energy(r["np"]["E_avg"], nom) == [], (k, r["np"]["E_avg"], nom)
        assert report.energy_gate(k, r)[0] == "pass"


# ---- damaged copies ----

DAMAGE_POINT = (SECTION, 27, MF)


def _short_bench():
    """One pass of the 16 words after the settling cycles, one load case (yl1)."""
    bits, measured = st.balance_bits(2, repeats=1)
    return bits, measured


def damaged_netlists():
    """{(cell, damage): extracted netlist path} of the damaged copies (written when changed)."""
    todo = {}
    for c in CELLS:
        text = extract.ensure(c).read_text()
        node = damage.output_node(text, "Y")
        lines = text.splitlines()
        hit = [i for i, _, d, g, s, _, m in damage._devices(lines)
               if m == "sg13_lv_pmos" and g == "CK" and node in (d, s)]
        assert len(hit) == 1, hit          # the precharge PMOS of Y's dynamic node
        del lines[hit[0]]
        for name, t in (("no_precharge_Y", "\n".join(lines) + "\n"),
                        ("eval_half_A_Y", damage.netlist_eval_half(text, "A", "Y"))):
            assert t != text
            p = BUILD / "balance" / "damaged" / f"{c}_{name}" / f"{c}.pex.spice"
            p.parent.mkdir(parents=True, exist_ok=True)
            if not p.exists() or p.read_text() != t:
                p.write_text(t)
            todo[(c, name)] = p
    return todo


def damaged_jobs():
    """[(key, run_balance kwargs)] of the damaged copies' short bench (also used to fill the
    cache ahead of a test session)."""
    bits, measured = _short_bench()
    cases = brun.balance_load_cases(brun.DUAL, MF)
    return [(k, dict(cell=k[0], netlist=p, section=SECTION, temp_c=27, vdd=B["vdd_v"], mf=MF,
                     stage=f"balance_damaged/{k[1]}", tag="/yl1", cases={"yl1": cases["yl1"]},
                     bits=bits, measured=measured))
            for k, p in damaged_netlists().items()]


@pytest.fixture(scope="module")
def damaged_runs():
    with ThreadPoolExecutor(max_workers=brun.jobs()) as ex:
        futs = {k: ex.submit(brun.run_balance, **kw) for k, kw in damaged_jobs()}
        return {k: report.collect(f.result()) for k, f in futs.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_precharge_removed_fails_the_energy_gate(damaged_runs, cell):
    r = damaged_runs[(cell, "no_precharge_Y")]
    nom = gate.energy_nominal(cell, *DAMAGE_POINT)
    assert gate.check_energy(r["np"]["E_avg"], nom), (r["np"]["E_avg"], nom)
    assert r["np"]["functional_errors"]          # the rail never precharges
    assert report.agreement(r) == []


# Whether the balance bench catches Y's A branch at half width (E_avg against the nominal,
# one load case of the short bench): the AND reads -1.9 % (inside the 2 % window, NED 2.1e-4),
# the XOR -1.9 % (NED 1.1e-5; its version with one shared clock inverter read -2.3 %): neither
# is caught here, both by LVS.
EVAL_HALF_CAUGHT_BY_BALANCE = {"ddpl_and2_x1": False, "ddpl_xor2_x1": False}


@pytest.mark.parametrize("cell", CELLS)
def test_eval_branch_at_half_width_by_balance(damaged_runs, cell):
    """The branch is only slower: both rails still switch every cycle and the cell works."""
    r = damaged_runs[(cell, "eval_half_A_Y")]
    assert r["np"]["functional_errors"] == []
    nom = gate.energy_nominal(cell, *DAMAGE_POINT)
    caught = bool(gate.check_energy(r["np"]["E_avg"], nom))
    assert caught == EVAL_HALF_CAUGHT_BY_BALANCE[cell], (r["np"]["E_avg"], nom)
    if not caught:
        assert gate.check(r["np"]) == []


def _lvs_damaged_schematic(tmp_path, cell, kind, **kw):
    text = paths.cdl(cell).read_text()
    bad = damage.cdl_damaged(text, kind, **kw)
    assert bad != text
    p = tmp_path / f"{cell}_{kind}.cdl"
    p.write_text(bad)
    return lvs.run(paths.gds(cell), p, cell, tmp_path / "lvs")


def _gds(cell):
    g = paths.gds(cell)
    if not g.exists():
        extract.ensure(cell)
    return g


@pytest.mark.parametrize("cell", CELLS)
def test_the_real_layout_matches_its_schematic(tmp_path, cell):
    ok, _, log = lvs.run(_gds(cell), paths.cdl(cell), cell, tmp_path / "lvs")
    assert ok is True, log[-2000:]


@pytest.mark.parametrize("cell", CELLS)
def test_eval_branch_at_half_width_fails_lvs(tmp_path, cell):
    dev = {"ddpl_and2_x1": "MNYA", "ddpl_xor2_x1": "MNYA"}[cell]
    _gds(cell)
    ok, _, log = _lvs_damaged_schematic(tmp_path, cell, "half", dev=dev)
    assert ok is False and lvs.verdict_of(log) == "mismatch", log[-2000:]


@pytest.mark.parametrize("cell", CELLS)
def test_inputs_a_and_b_n_swapped_fail_lvs(tmp_path, cell):
    """A GDS whose pin labels A and B_N are exchanged (the inputs wired to each other's rail)
    against the hand-written CDL."""
    lib = gdstk.read_gds(str(_gds(cell)))
    top = lib.top_level()[0]
    n = 0
    for lab in top.labels:
        if lab.text in ("A", "B_N"):
            lab.text = {"A": "B_N", "B_N": "A"}[lab.text]
            n += 1
    assert n == 2
    g = tmp_path / f"{cell}_swapped.gds"
    lib.write_gds(str(g))
    ok, _, log = lvs.run(g, paths.cdl(cell), cell, tmp_path / "lvs")
    assert ok is False and lvs.verdict_of(log) == "mismatch", log[-2000:]


STACK_CUT = {"ddpl_and2_x1": ("MNYB", "SY"), "ddpl_xor2_x1": ("MNYBN", "PY_A")}


@pytest.mark.parametrize("cell", CELLS)
def test_inner_stack_node_cut_fails_lvs(tmp_path, cell):
    dev, node = STACK_CUT[cell]
    _gds(cell)
    ok, _, log = _lvs_damaged_schematic(tmp_path, cell, "cut", dev=dev, node=node)
    assert ok is False and lvs.verdict_of(log) == "mismatch", log[-2000:]
