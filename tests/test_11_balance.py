"""Power balance of the extracted ddpl_buf_x1 against the committed limits, with the kit's
sg13g2_buf_1 as the unbalanced reference (spec balance: section, vdd_v, temps_c, c_l1_ff,
mismatch_factor).  E by ngspice .meas and again by numpy from the wrdata traces; the two
must agree within the tolerances of cellsynth/balance/report.py (reasons given there)."""
from pathlib import Path

import numpy as np
import pytest
import yaml

from cellsynth import extract
from cellsynth.balance import gate, metrics, report
from cellsynth.balance import run as brun
from cellsynth.spec import spec

CELL = "ddpl_buf_x1"
REF = "sg13g2_buf_1"
CASES = Path(__file__).parent / "cases"
TEMPS = spec()["balance"]["temps_c"]
SECTION = spec()["balance"]["section"]


@pytest.fixture(scope="module")
def sweep():
    extract.ensure(CELL)
    nets = {CELL: extract.ensure(CELL), REF: extract.ensure_kit(REF)}
    dirs = brun.sweep(nets, [SECTION], TEMPS, spec()["balance"]["vdd_v"])
    return {k: report.collect(d) for k, d in dirs.items()}


def test_sweep_is_the_spec_balance_setup(sweep):
    b = spec()["balance"]
    assert sorted(sweep) == sorted((c, SECTION, t) for c in (CELL, REF) for t in TEMPS)
    for (c, s, t), r in sweep.items():
        man = r["manifest"]
        assert man["vdd"] == b["vdd_v"] and man["temp_c"] == t and man["section"] == b["section"]
        loads = sorted(sorted(x["loads_f"].values()) for x in man["cases"].values())
        c1 = b["c_l1_ff"] * 1e-15
        c2 = b["mismatch_factor"] * c1
        if c == CELL:    # C_L1 on one rail, MF x C_L1 on the other, and swapped
            assert loads == [[c1, c2], [c1, c2]]
            assert {tuple(x["loads_f"][o] for o in ("Y", "Y_N")) for x in man["cases"].values()} \
                == {(c1, c2), (c2, c1)}
        else:
            assert loads == [[c1], [c2]]
        assert sorted(r["np"]["E"][next(iter(r["np"]["E"]))]) == ["0->0", "0->1", "1->0", "1->1"]


def test_cells_work_in_every_measured_cycle(sweep):
    for k, r in sweep.items():
        assert r["np"]["functional_errors"] == [], k


def test_meas_and_numpy_agree(sweep):
    for k, r in sweep.items():
        assert report.agreement(r) == [], k
        # and the agreement is not trivial: the two paths are separate numbers
        assert r["meas"]["E"] != r["np"]["E"]


def test_ddpl_passes_the_gate_at_every_temperature(sweep):
    for t in TEMPS:
        r = sweep[(CELL, SECTION, t)]
        assert gate.check(r["np"]) == [], (t, r["np"]["NED"], r["np"]["NSD"])
        assert gate.check(r["meas"]) == [], t


def test_cmos_reference_fails_the_gate_at_every_temperature(sweep):
    for t in TEMPS:
        r = sweep[(REF, SECTION, t)]
        assert gate.failed_figures(r["np"]) == ["NED", "NSD"], t
        assert r["np"]["NED"] > 100 * sweep[(CELL, SECTION, t)]["np"]["NED"]


def test_cv_is_computed_per_sample_over_a_whole_cycle(sweep):
    T = spec()["block_reg4"]["clock_period_ns"] * 1e-9
    for k, r in sweep.items():
        n = r["np"]
        assert n["samples"] == round(T / r["manifest"]["tstep"])
        assert np.isfinite(n["CV_max"]) and n["CV_avg"] >= 0
    for t in TEMPS:   # the balanced cell's current depends less on the data than the CMOS one's
        assert sweep[(CELL, SECTION, t)]["np"]["CV_avg"] < sweep[(REF, SECTION, t)]["np"]["CV_avg"]


def test_limits_file_records_the_first_run_and_a_reason():
    data = yaml.safe_load(gate.LIMITS.read_text())
    for k in gate.FIGURES:
        assert data["limits"][k]["max"] > 0 and data["limits"][k]["why"].strip()
    for c in (CELL, REF):
        assert sorted(data["measured"][c]) == sorted(TEMPS)
    lim = gate.limits()
    for t in TEMPS:   # the limits separate the balanced cell from the reference
        assert data["measured"][CELL][t]["NED"] <= lim["NED"] < data["measured"][REF][t]["NED"]
        assert data["measured"][CELL][t]["NSD"] <= lim["NSD"] < data["measured"][REF][t]["NSD"]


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
