"""Power balance of the extracted ddpl_buf_x1 against the committed limits, with the kit's
sg13g2_buf_1 as the unbalanced reference (spec balance: section, vdd_v, temps_c, c_l1_ff,
mismatch_factor, mf_sweep, input_driver).  The bench drives every input through the kit's
input driver, measures each whole cycle from the quiet middle of one precharge to the next,
repeats every input transition; E by ngspice .meas and again by numpy from the wrdata traces
(the two must agree within the tolerances of cellsynth/balance/report.py).  Gates: NED / NSD
(limits.yaml `limits`) and E_avg against the cell's nominal (limits.yaml `energy`), which
damaged copies of the extracted netlist must fail."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import yaml

from cellsynth import BUILD, cdl, extract, kit
from cellsynth.balance import __main__ as bmain
from cellsynth.balance import gate, metrics, report
from cellsynth.balance import run as brun
from cellsynth.balance import stimulus as st
from cellsynth.spec import spec

sys.path.insert(0, str(Path(__file__).parent))
import damage  # noqa: E402

CELL = "ddpl_buf_x1"
REF = "sg13g2_buf_1"
CASES = Path(__file__).parent / "cases"
B = spec()["balance"]
TEMPS = B["temps_c"]
SECTION = B["section"]
MF = B["mismatch_factor"]


@pytest.fixture(scope="module")
def sweep():
    ours, ref = bmain.default_points()
    nets = {CELL: (extract.ensure(CELL), ours), REF: (extract.ensure_kit(REF), ref)}
    dirs = brun.sweep(nets, None, B["vdd_v"])
    return {k: report.collect(d) for k, d in dirs.items()}


def test_sweep_is_the_spec_balance_setup(sweep):
    want = {(CELL, SECTION, t, MF) for t in TEMPS}
    want |= {(CELL, SECTION, 27, m) for m in B["mf_sweep"]}
    want |= {(REF, SECTION, t, MF) for t in TEMPS}
    assert set(sweep) == want
    c1 = B["c_l1_ff"] * 1e-15
    for (c, s, t, mf), r in sweep.items():
        man = r["manifest"]
        assert man["vdd"] == B["vdd_v"] and man["temp_c"] == t and man["section"] == SECTION
        assert man["mf"] == mf
        loads = {tuple(x["loads_f"][o] for o in sorted(x["loads_f"])) for x in man["cases"].values()}
        if c == CELL:    # C_L1 on Y and MF x C_L1 on Y_N, and swapped (Y sorts before Y_N)
            assert loads == {(c1, mf * c1), (mf * c1, c1)}
        else:
            assert loads == {(c1,), (mf * c1,)}
        assert sorted(r["np"]["E"][next(iter(r["np"]["E"]))]) == ["0->0", "0->1", "1->0", "1->1"]


# ---- item 1: kit drivers on every input, the cell's own VDD source ----

def test_every_input_is_driven_by_the_kit_driver(sweep):
    drv = brun.driver_subckt()
    assert drv["cell"] == B["input_driver"]
    # the driver's devices are the kit's own lines (X-prefixed, with diffusion geometry)
    kit_text = kit.stdcell_spice().read_text()
    body = [l for l in drv["text"].splitlines() if l.startswith("X")]
    assert len(body) == 4 and all(l in kit_text for l in body)
    for (c, s, t, mf), r in sweep.items():
        man = r["manifest"]
        assert man["driver"]["cell"] == B["input_driver"]
        ins = ["CK", "A", "A_N"] if c == CELL else ["A"]
        for case, x in man["cases"].items():
            assert sorted(x["inputs"]) == sorted(ins)
    d = next(iter(brun.sweep({CELL: (extract.ensure(CELL), [(SECTION, 27, MF)])}, None).values()))
    for run in d:
        deck = (Path(run) / "deck.sp").read_text()
        case = Path(run).name
        for pin in ("ck", "a", "a_n"):
            # the cell's pin is the driver's output, the ideal ramp only feeds the driver
            assert re.search(rf"^Xdrv_{case}_{pin} {pin}_{case} src_{pin} vdrv 0 drv_{REF}$",
                             deck, re.M)
        assert re.search(rf"^X{case} a_{case} a_n_{case} ck_{case} \S+ \S+ vdd_{case} 0 {CELL}$",
                         deck, re.M)
        # E integrates the cell's own source only; the drivers have another one
        assert re.search(rf"^Vdd_{case} vdd_{case} 0 ", deck, re.M)
        assert re.search(r"^Vdrv vdrv 0 ", deck, re.M)
        assert f"avg i(vdd_{case})" in deck and "avg i(vdrv)" not in deck


def test_input_edges_are_the_kit_drivers(sweep):
    """20-80 % at the pins: the driver's 15-25 ps, not the ideal ramp's 100 ps."""
    ideal = spec()["block_reg4"]["input_transition_ns"] * 1e-9
    for k, r in sweep.items():
        e = r["np"]["input_edges_20_80"]
        assert sorted(e) == sorted(["CK", "A", "A_N"] if k[0] == CELL else ["A"]), k
        for pin, x in e.items():
            for d in ("rise", "fall"):
                lo, hi = x[d]
                assert 5e-12 < lo <= hi < 0.4 * ideal, (k, pin, d, x[d])


# ---- item 2: whole-cycle windows, repeated transitions in steady state ----

def test_windows_hold_whole_cycles_and_end_on_no_edge(sweep):
    for k, r in sweep.items():
        man = r["manifest"]
        tm = st.Timing(vdd=man["vdd"], **man["timing"])
        T = tm.period
        src_edges = []
        tstop = man["windows"][-1]["t1"]
        if man["kind"] == "dual":
            ed = st.ddpl_edges_pairs(tm, [tuple(b) if isinstance(b, list) else b
                                          for b in man["bits"]],
                                     [tuple(p) for p in man["pairs"]], tstop)
        else:
            ed = st.cmos_edges_until(tm, man["bits"], tstop)
        for es in ed.values():
            src_edges += [t for t, _ in es]
        src_edges = np.array(src_edges)
        for w in man["windows"]:
            assert w["t1"] - w["t0"] == pytest.approx(T, rel=1e-12)
            for x in (w["t0"], w["t1"]):   # a quarter period (less the edge) from any edge
                assert np.min(np.abs(src_edges - x)) >= T / 4 - tm.ramp, (k, x)
        # and the supply current is quiet there
        assert r["np"]["boundary_current_rel"] < 1e-3, k


def test_every_transition_repeats_in_steady_state(sweep):
    for k, r in sweep.items():
        man = r["manifest"]
        labs = [w["label"] for w in man["windows"]]
        assert man["windows"][0]["cycle"] >= 5          # cycle 0 and the first pass skipped
        warm = [st.label(man["bits"], c) for c in range(1, man["windows"][0]["cycle"])]
        assert sorted(set(warm)) == ["0->0", "0->1", "1->0", "1->1"]
        for lab in ("0->0", "0->1", "1->0", "1->1"):
            assert labs.count(lab) == st.BALANCE_REPEATS >= 2, (k, lab)
        for case, row in r["np"]["E_cycles"].items():
            assert all(len(v) == st.BALANCE_REPEATS for v in row.values())
        # steady state: the repetitions of one transition give the same energy
        assert r["np"]["repeat_spread"] < 1e-6, k


def test_cells_work_in_every_measured_cycle(sweep):
    for k, r in sweep.items():
        assert r["np"]["functional_errors"] == [], k


# ---- item 3: E, NED, NSD, CV on the extracted netlist; .meas = numpy; the gate ----

def test_meas_and_numpy_agree(sweep):
    for k, r in sweep.items():
        assert report.agreement(r) == [], k
        # and the agreement is not trivial: the two paths are separate numbers
        assert r["meas"]["E_cycles"] != r["np"]["E_cycles"]


def test_ddpl_passes_the_gate_at_every_point(sweep):
    for k, r in sweep.items():
        if k[0] == CELL:
            assert gate.check(r["np"]) == [], (k, r["np"]["NED"], r["np"]["NSD"])
            assert gate.check(r["meas"]) == [], k


def test_cmos_reference_fails_the_gate_at_every_temperature(sweep):
    for t in TEMPS:
        r = sweep[(REF, SECTION, t, MF)]
        assert gate.failed_figures(r["np"]) == ["NED", "NSD"], t
        assert r["np"]["NED"] > 100 * sweep[(CELL, SECTION, t, MF)]["np"]["NED"]


def test_cv_is_computed_per_sample_over_a_whole_cycle(sweep):
    T = spec()["block_reg4"]["clock_period_ns"] * 1e-9
    for k, r in sweep.items():
        n = r["np"]
        assert n["samples"] == round(T / r["manifest"]["tstep"])
        assert n["traces"] == sum(len(v) for row in n["E_cycles"].values() for v in row.values())
        assert np.isfinite(n["CV_max"]) and n["CV_avg"] >= 0 and n["CV_eval_avg"] >= 0
        a, b = n["eval_phase_ns"]
        assert b - a == pytest.approx(T * 1e9 * spec()["block_reg4"]["clock_duty"])
    for t in TEMPS:   # the balanced cell's current depends less on the data than the CMOS one's
        for f in ("CV_avg", "CV_eval_avg"):
            assert sweep[(CELL, SECTION, t, MF)]["np"][f] < sweep[(REF, SECTION, t, MF)]["np"][f]


def test_limits_file_records_the_runs_and_a_reason():
    data = yaml.safe_load(gate.LIMITS.read_text())
    for k in gate.FIGURES:
        assert data["limits"][k]["max"] > 0 and data["limits"][k]["why"].strip()
    for c in (CELL, REF):
        assert sorted(data["measured"][c]) == sorted(TEMPS)
    lim = gate.limits()
    for t in TEMPS:   # the limits separate the balanced cell from the reference
        assert data["measured"][CELL][t]["NED"] <= lim["NED"] < data["measured"][REF][t]["NED"]
        assert data["measured"][CELL][t]["NSD"] <= lim["NSD"] < data["measured"][REF][t]["NSD"]
    for m in B["mf_sweep"]:
        x = data["measured"][f"{CELL}_mf_27C"][m]
        assert x["NED"] <= lim["NED"] and x["NSD"] <= lim["NSD"]


def _energies(case, lim, measured):
    """The case's energy set (J): see tests/cases/balance_gate.yaml."""
    e0 = yaml.safe_load((CASES / "balance_gate.yaml").read_text())["e0_fj"] * 1e-15
    f = case["factor"]
    if case["shape"] == "one_low":
        return [e0] * 7 + [e0 * (1 - f * lim["NED"])]
    if case["shape"] == "two_clusters":
        s = f * lim["NSD"]
        return [e0 * (1 + s)] * 4 + [e0 * (1 - s)] * 4
    e = np.array([v for row in measured.values() for v in row.values()]) * 1e-15
    if f is None:
        return list(e)
    # e' = mean + k (e - mean): NSD' = k NSD; NED' = k r / (mean + k hi), r = range, hi = max - mean
    x, mean = f * lim[case["figure"]], e.mean()
    if case["figure"] == "NSD":
        k = x / metrics.ned_nsd(e)[1]
    else:
        k = x * mean / ((e.max() - e.min()) - x * (e.max() - mean))
    return list(mean + (e - mean) * k)


def _cases():
    return yaml.safe_load((CASES / "balance_gate.yaml").read_text())["cases"]


@pytest.mark.parametrize("case", _cases(), ids=lambda c: c["name"])
def test_gate_cases_just_past_the_limits(case):
    lim = gate.limits()
    measured = yaml.safe_load(gate.LIMITS.read_text())["measured"]["ddpl_buf_x1_E_fJ"][27]
    e = _energies(case, lim, measured)
    ned, nsd = metrics.ned_nsd(e)            # numpy path
    ned2, nsd2 = brun.ned_nsd(e)             # .meas path (plain Python)
    assert (ned, nsd) == pytest.approx((ned2, nsd2), rel=1e-9)
    if case["factor"] is not None:
        assert {"NED": ned, "NSD": nsd}[case["figure"]] == \
            pytest.approx(case["factor"] * lim[case["figure"]], rel=1e-9)
    assert sorted(gate.failed_figures({"NED": ned, "NSD": nsd}, lim)) == sorted(case["fail"])


def test_gate_fails_on_missing_or_nan_figures():
    assert gate.failed_figures({"NED": float("nan"), "NSD": 0.0}) == ["NED"]
    assert gate.check({"NED": 0.0}) == ["NSD missing"]


# ---- item 4: E_avg against the cell's nominal ----

def _nominal_points():
    ent = yaml.safe_load(gate.LIMITS.read_text())["energy"][CELL]
    return [(ent["section"], int(t), float(m)) for t, row in ent["E_avg_fJ"].items() for m in row]


def test_energy_nominal_is_stored_for_every_default_point_and_met(sweep):
    data = yaml.safe_load(gate.LIMITS.read_text())["energy"][CELL]
    assert 0 < data["window_rel"] < 0.05 and data["why"].strip()
    for k, r in sweep.items():
        if k[0] != CELL:
            continue
        nom = gate.energy_nominal(*k)
        assert nom is not None, k
        assert gate.check_energy(r["np"]["E_avg"], nom) == [], (k, r["np"]["E_avg"], nom)
        assert gate.check_energy(r["meas"]["E_avg"], nom) == [], k
        assert report.energy_gate(k, r)[0] == "pass"
    assert gate.energy_nominal(REF, SECTION, 27, MF) is None


@pytest.mark.parametrize("case", yaml.safe_load((CASES / "balance_energy_gate.yaml").read_text())
                         ["cases"], ids=lambda c: c["name"])
def test_energy_gate_just_past_its_window(case):
    pts = _nominal_points()
    assert len(pts) >= len(TEMPS) + len(B["mf_sweep"]) - 1
    for s, t, m in pts:
        e0, w = gate.energy_nominal(CELL, s, t, m)
        e = e0 * (1 + case["side"] * case["factor"] * w)
        assert bool(gate.check_energy(e, (e0, w))) == case["fail"], (t, m, e / e0 - 1)


def test_energy_gate_fails_without_nominal_or_on_nan():
    assert gate.check_energy(30e-15, None)
    assert gate.check_energy(float("nan"), (30e-15, 0.02))
    assert gate.energy_nominal(CELL, SECTION, 27, 7.5) is None
    assert gate.energy_nominal(CELL, "mos_ff", 27, MF) is None


def _damaged():
    d = yaml.safe_load((CASES / "balance_damage.yaml").read_text())
    return d["point"], d["damages"]


@pytest.fixture(scope="module")
def damaged_runs():
    point, dmg = _damaged()
    text = extract.ensure(CELL).read_text()
    nets = {}
    for x in dmg:
        if x["kind"] == "remove_precharge":
            t = damage.netlist_without_precharge(text, x["rail"])
        else:
            t = damage.netlist_with_extra_cap(text, x["rail"], x["c_ff"])
        assert t != text
        p = BUILD / "balance" / "damaged" / x["name"] / f"{CELL}.pex.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        if not p.exists() or p.read_text() != t:
            p.write_text(t)
        nets[x["name"]] = p
    # every deck of every damaged copy at once (jobs() ngspice runs at a time)
    with ThreadPoolExecutor(max_workers=brun.jobs()) as ex:
        futs = {name: ex.submit(brun.sweep, {CELL: (p, [(SECTION, point["temp_c"], point["mf"])])},
                                None, None, f"balance_damaged/{name}")
                for name, p in nets.items()}
        return {name: report.collect(next(iter(f.result().values()))) for name, f in futs.items()}


@pytest.mark.parametrize("name", [x["name"] for x in _damaged()[1]])
def test_damaged_netlists_fail_the_energy_gate(damaged_runs, name):
    point, _ = _damaged()
    r = damaged_runs[name]
    key = (CELL, SECTION, point["temp_c"], point["mf"])
    nom = gate.energy_nominal(*key)
    assert gate.check_energy(r["np"]["E_avg"], nom), (name, r["np"]["E_avg"], nom)
    assert report.energy_gate(key, r)[0] == "FAIL"
    assert report.agreement(r) == [], name       # the measurement itself is sound


def test_damaged_precharge_is_also_seen_as_not_working(damaged_runs):
    assert damaged_runs["no_precharge_A"]["np"]["functional_errors"]
    assert damaged_runs["extra_cap_A_1ff"]["np"]["functional_errors"] == []


def test_damaged_copies_touch_one_thing():
    text = extract.ensure(CELL).read_text()
    node = damage.dynamic_node(text, "A")
    a = damage.netlist_without_precharge(text, "A")
    assert len(text.splitlines()) - len(a.splitlines()) == 1
    assert not re.search(rf"^X\S* VDD CK {re.escape(node)} ", a, re.M)
    b = damage.netlist_with_extra_cap(text, "A", 1.0)
    assert set(b.splitlines()) - set(text.splitlines()) == {f"Cdamage {node} VSS 1f"}


# ---- any DDPL cell of the library: the bench is built from the pins ----

def test_bench_takes_a_two_input_ddpl_cell(tmp_path):
    c = "ddpl_and2_x1"
    net = tmp_path / f"{c}.spice"
    net.write_text(cdl.to_spice(cdl.load(c)))
    deck, man = brun.build_balance_deck(c, net, SECTION, 27, B["vdd_v"], MF)
    assert man["pairs"] == [["A", "A_N"], ["B", "B_N"]]
    for case in man["cases"]:
        for pin in ("ck", "a", "a_n", "b", "b_n"):
            assert f"Xdrv_{case}_{pin} {pin}_{case} src_{pin} vdrv 0 drv_{REF}" in deck
    labs = [w["label"] for w in man["windows"]]
    words = ["00", "01", "10", "11"]
    assert sorted(set(labs)) == sorted(f"{a}->{b}" for a in words for b in words)
    assert all(labs.count(x) == st.BALANCE_REPEATS for x in set(labs))
    assert st.logic_of(c)((1, 1)) == 1 and st.logic_of(c)((1, 0)) == 0
