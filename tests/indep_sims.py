"""Helpers of tests/test_09_independent.py and tests/test_09b_indep_controls.py: the committed
Liberty read by bench/indep's reader, bench/indep's re-simulations (once per test session,
shared by pytest-xdist workers through a file) and the checks, as functions that return the
failures they find (the tests assert none on the committed files and some on damaged copies).

bench/indep shares no code with cellsynth.char: its own decks, measurement (ngspice `meas`),
Liberty reader (libread.py) and gates (compare.py).  Tolerances come from the spec
(gates.arc_resim_rel / arc_resim_abs_ps, gates.energy_closure_rel); the re-simulated points and
the made-up cases are in tests/cases/char_indep.yaml.
"""
import fcntl
import json
import os
import sys
from fractions import Fraction
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import arcs as indep_arcs  # noqa: E402  (bench/indep)
import compare  # noqa: E402
import indep  # noqa: E402
import libread as L  # noqa: E402

from cellsynth import BUILD, paths  # noqa: E402
from cellsynth.spec import corner as spec_corner  # noqa: E402
from cellsynth.spec import gate, spec  # noqa: E402

CASES = yaml.safe_load((ROOT / "tests" / "cases" / "char_indep.yaml").read_text())
CORNERS = list(spec()["corners"])
RESIM = [(p["corner"], tuple(p["index"])) for p in CASES["resim"]]
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
roles = L.ddpl_roles


def lib_text(corner):
    p = paths.liberty(corner)
    assert p.is_file(), f"{p} missing: run `make liberty`"
    return p.read_text()


def lib(corner):
    return L.parse(lib_text(corner))


def netlists(corner):
    """{cell: (kind, absolute path)} named in the Liberty's header comment."""
    return {c: (k, ROOT / p) for c, (k, p) in L.header_netlists(lib_text(corner)).items()}


def cells(lb):
    return L.groups(lb, "cell")


def thresholds(lb):
    a = lb["attrs"]
    for k in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct",
              "output_threshold_pct"):
        assert a[f"{k}_rise"] == a[f"{k}_fall"], k
    assert a["input_threshold_pct_rise"] == a["output_threshold_pct_rise"]
    return {"th_lo": float(a["slew_lower_threshold_pct_rise"]) / 100,
            "th_hi": float(a["slew_upper_threshold_pct_rise"]) / 100,
            "th_mid": float(a["input_threshold_pct_rise"]) / 100,
            "derate": float(a["slew_derate_from_library"])}


def state_of(when, r):
    """'CK&!A&A_N' -> {'CK': 1, 'A': 0, 'A_N': 1}: every input pin fixed."""
    st = {}
    for lit in when.split("&"):
        st[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    assert sorted(st) == sorted([r["CK"]] + r["rails"]), f"when '{when}' does not fix every input"
    return st


def axes(lb):
    """(index_1, index_2) of the library's delay template (input transition, load)."""
    t = L.delay_template(lb)
    return L.numbers(t["complex"]["index_1"][0])[0], L.numbers(t["complex"]["index_2"][0])[0]


def table_at(cell, out, rel, kind, i, j):
    g = L.timing(cell, out, rel) if kind in TIME_KINDS else L.power(cell, out, rel)
    t = L.table(L.group(g, kind))
    return t["values"][i][j], t


def arc_gate(lb):
    return gate("arc_resim_rel"), gate("arc_resim_abs_ps") * 1e-3 / L.time_unit_ns(lb)


def delta_ns():
    return spec()["ddpl"]["delta_ps"] * 1e-3


# ----------------------------------------------------------------------------------------
# The re-simulations
# ----------------------------------------------------------------------------------------

def _shared(name, compute):
    uid = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    if not uid:
        return compute()
    d = BUILD / "test_char" / "shared"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        data = d / f"{name}.{uid}.json"
        if data.exists():
            return json.loads(data.read_text())
        for old in d.glob(f"{name}.*.json"):          # earlier sessions' results
            old.unlink()
        r = compute()
        data.write_text(json.dumps(r))
        return r


def cycle_timing():
    """The DDPL cycle of the energy closure, from the spec: the block's clock period and duty,
    the first rail its input delay after CK rises, the second ddpl.delta_ps later (the pairs
    delta/pairs apart)."""
    b = spec()["block_reg4"]
    return {"period": b["clock_period_ns"], "duty": b["clock_duty"],
            "first_after": b["input_delay_ns"], "delta": delta_ns()}


def simulate():
    """Every re-simulation of the tests: per cell and corner the probe (closers), the chain
    source, the arc decks at the RESIM points, the closure cycles and the leakage states."""
    out = {"arc": {}, "leak": {}, "cycle": {}, "probe": {}}
    for corner in CORNERS:
        lb = lib(corner)
        c = spec_corner(corner)
        env = (c["section"], c["vdd_v"], c["temp_c"])
        nets = netlists(corner)
        i1, i2 = axes(lb)
        th = thresholds(lb)
        for cell in cells(lb):
            name = cell["name"]
            r = roles(cell)
            _kind, net = nets[name]
            work = BUILD / "runs" / "indep" / name / corner
            chains = {}

            def chain_fall(i):
                if i not in chains:
                    chains[i] = indep.chain(net, name, r, *env, i1[i], i2[0], work / f"chain{i}", **th)
                return chains[i]

            pr = indep_arcs.probe(net, name, r, *env, i1[1], i2[0], work / "probe", delta=delta_ns(), **th)
            out["probe"][f"{name}|{corner}"] = pr["closers"]
            for pc, (i, j) in RESIM:
                if pc == corner:
                    out["arc"][f"{name}|{corner}|{i}|{j}"] = indep_arcs.arc(
                        net, name, r, *env, i1[i], i2[j], work / f"p{i}_{j}", chain_fall=chain_fall(i),
                        closers=pr["closers"], delta=delta_ns(), **th)
            if corner in CASES["closure"]["corners"]:
                i, j = CASES["closure"]["index"]
                out["cycle"][f"{name}|{corner}|{i}|{j}"] = indep.cycle(
                    net, name, r, *env, i1[i], i2[j], work / f"cycle{i}_{j}", th_lo=th["th_lo"],
                    th_hi=th["th_hi"], derate=th["derate"], chain_fall=chain_fall(i), **cycle_timing())
            for n, lk in enumerate(L.groups(cell, "leakage_power")):
                when = lk["attrs"]["when"]
                res = indep.leak(net, name, r, *env, state_of(when, r), work / f"leak{n}")
                out["leak"][f"{name}|{corner}|{when}"] = res["power_pw"]
    return out


def sims_once():
    return _shared("indep_sims", simulate)


def arc_res(sims, cell, corner, i, j):
    return sims["arc"][f"{cell}|{corner}|{i}|{j}"]


def summary(cases):
    return indep_arcs.summary(cases)


# ----------------------------------------------------------------------------------------
# The checks: each returns a list of failures
# ----------------------------------------------------------------------------------------

def arcs_seen(res):
    """{output: sorted rails} of the evaluation arcs the bench saw."""
    seen = {}
    for k in res["arcs"]:
        rail, o = k.split("->")
        seen.setdefault(o, set()).add(rail)
    return {o: sorted(v) for o, v in seen.items()}


def timing_failures(lb, sims, corner, i, j, only=None):
    """Every timing group of every cell (or of the cell `only`) at table point (i, j) against
    the bench: the arcs are those the simulation saw, each with the type, sense and edge that
    the simulated edges say; delays and transitions within the arc gate of the bench's slowest
    case, nearer to it than to the other edge's figure and than to the fastest case (where the
    bench tells them apart)."""
    rel, abs_ns = arc_gate(lb)
    bad = []
    for cell in cells(lb):
        if only and cell["name"] != only:
            continue
        r = roles(cell)
        res = arc_res(sims, cell["name"], corner, i, j)
        seen = arcs_seen(res)
        for o in r["outputs"]:
            if r["arcs"][o] != seen.get(o, []):
                bad.append(f"{cell['name']} {o}: Liberty arcs from {r['arcs'][o]}, "
                           f"the simulation saw {seen.get(o, [])}")
        for key, cases in res["arcs"].items():
            rail, o = key.split("->")
            if rail not in r["arcs"][o]:
                continue
            s = summary(cases)
            pc = summary(res["precharge"][o]["chain"])
            bad += _time_group(cell, o, rail, "rise", s, pc, "combinational", rel, abs_ns, i, j)
        for o in r["outputs"]:
            s = summary(res["precharge"][o]["chain"])
            ev = [summary(c) for k, c in res["arcs"].items() if k.endswith(f"->{o}")]
            bad += _time_group(cell, o, r["CK"], "fall", s, ev[0] if ev else s, "falling_edge",
                               rel, abs_ns, i, j)
    return bad


def _time_group(cell, out, related, in_dir, s, other, kind, rel, abs_ns, i, j):
    bad = []
    name = f"{cell['name']} {related}->{out}"
    try:
        tg = L.timing(cell, out, related)
    except KeyError as e:
        return [f"{name}: {e}"]
    d = s["out_dir"]
    if kind == "falling_edge":
        want = {"fall": "falling_edge", "rise": "rising_edge"}[in_dir]
        if tg["attrs"].get("timing_type") != want or "timing_sense" in tg["attrs"]:
            bad.append(f"{name}: timing_type {tg['attrs'].get('timing_type')} sense "
                       f"{tg['attrs'].get('timing_sense')}, simulation says {want}")
    else:
        sense = "positive_unate" if d == in_dir else "negative_unate"
        if tg["attrs"].get("timing_sense") != sense or tg["attrs"].get("timing_type") != "combinational":
            bad.append(f"{name}: timing_sense {tg['attrs'].get('timing_sense')} type "
                       f"{tg['attrs'].get('timing_type')}, simulation says {sense} combinational")
    kinds = sorted(g["type"] for g in tg["groups"])
    if kinds != sorted([f"cell_{d}", f"{d}_transition"]):
        return bad + [f"{name}: tables {kinds}, simulation says the output {d}s"]
    for tab, key in ((f"cell_{d}", "delay"), (f"{d}_transition", "transition")):
        v, _ = table_at(cell, out, related, tab, i, j)
        mx, mn, oth = s[key]["max"], s[key]["min"], other[key]["max"]
        if not compare.within(v, mx, rel, abs_ns):
            bad.append(f"{name} {tab}[{i}][{j}]: table {v:.6g}, sim (slowest case) {mx:.6g}")
        if compare.distinct(mx, oth, rel, abs_ns) and not compare.closest(v, {"own": mx, "other": oth}, "own"):
            bad.append(f"{name} {tab}[{i}][{j}]: table {v:.6g} is nearer the other edge's {oth:.6g} "
                       f"than its own {mx:.6g} (swapped?)")
        if compare.distinct(mx, mn, rel, abs_ns) and not compare.closest(v, {"max": mx, "min": mn}, "max"):
            bad.append(f"{name} {tab}[{i}][{j}]: table {v:.6g} is nearer the fastest case {mn:.6g} "
                       f"than the slowest {mx:.6g} (min for max?)")
    return bad


def hidden_ranges(text):
    """{(cell, pin, 'rise'|'fall', i): (lo, hi)} of the header's HIDDEN POWER RANGE lines: an
    input pin's hidden power that varies with the load beyond the arc gate (the table holds
    the mean over the loads; UNMET.md)."""
    import re
    out = {}
    for m in re.finditer(r"^\s+(\S+) (\S+) (rise|fall)_power index_1\[(\d+)\]: (\S+) \.\. (\S+) \(table",
                         text[:text.index("*/")], re.M):
        out[(m.group(1), m.group(2), m.group(3), int(m.group(4)))] = (float(m.group(5)), float(m.group(6)))
    return out


def power_failures(lb, sims, corner, i, j, only=None, text=None):
    """Every internal_power group of the outputs against the bench's mean energy of the
    cases (evaluation: the orders that exercise the arc; precharge: the chain condition), nearer
    its own than the other edge's; the hidden power of CK and of the rails (a rise that closes
    no network) against the bench's mean; the pins that have hidden power are those the bench
    saw."""
    rel = gate("arc_resim_rel")
    ranges = hidden_ranges(text if text is not None else lib_text(corner))
    bad = []
    for cell in cells(lb):
        if only and cell["name"] != only:
            continue
        r = roles(cell)
        res = arc_res(sims, cell["name"], corner, i, j)
        groups = [(o, rail, summary(c)) for k, c in res["arcs"].items() for rail, o in [k.split("->")]]
        groups += [(o, r["CK"], summary(res["precharge"][o]["chain"])) for o in r["outputs"]]
        for o, related, s in groups:
            other = [g for g in groups if g[0] == o and (g[1] == r["CK"]) != (related == r["CK"])][0][2]
            d = s["out_dir"]
            try:
                g = L.power(cell, o, related)
            except KeyError as e:
                bad.append(f"{cell['name']} {related}->{o}: {e}")
                continue
            kinds = [x["type"] for x in g["groups"]]
            if kinds != [f"{d}_power"]:
                bad.append(f"{cell['name']} {related}->{o}: power tables {kinds}, the output {d}s")
                continue
            v = L.table(g["groups"][0])["values"][i][j]
            e, oth = s["energy"]["mean"], other["energy"]["mean"]
            if not compare.within(v, e, rel):
                bad.append(f"{cell['name']} {related}->{o} {d}_power[{i}][{j}]: table {v:.6g} pJ, sim {e:.6g}")
            if compare.distinct(e, oth, rel) and not compare.closest(v, {"own": e, "other": oth}, "own"):
                bad.append(f"{cell['name']} {related}->{o} {d}_power[{i}][{j}]: table {v:.6g} nearer "
                           f"the other edge's {oth:.6g} than its own {e:.6g} (swapped?)")
        want = {p for p, es in res["hidden"].items() if es}
        got = set()
        for pin in [r["CK"]] + r["rails"]:
            try:
                g = L.hidden_power(cell, pin)
            except KeyError:
                continue
            got.add(pin)
            t = L.table(L.group(g, "rise_power"))
            if "index_2" in t or t["index_1"] != axes(lb)[0]:
                bad.append(f"{cell['name']} {pin}: hidden power not a table of the input transition")
            v = t["values"][0][i]
            es = res["hidden"].get(pin, [])
            s = sum(es) / len(es) if es else None
            if es and not compare.within(v, s, rel):
                # a hidden power the header states as load-dependent (the table is the mean over
                # the loads): the table must lie in the stated range and the simulation at this
                # load in it too (within the gate's allowance)
                rng = ranges.get((cell["name"], pin, "rise", i))
                if not (rng and rng[0] <= v <= rng[1]
                        and rng[0] - compare.allowance(rng[0], rel) <= s <= rng[1] + compare.allowance(rng[1], rel)):
                    bad.append(f"{cell['name']} {pin} hidden rise_power[{i}] {v:.6g} pJ, sim mean "
                               f"{s:.6g} of {[round(x, 7) for x in es]}" + (f", stated range {rng}" if rng else ""))
        if got != want:
            bad.append(f"{cell['name']}: hidden power on {sorted(got)}, the simulation saw rises "
                       f"that switch no output on {sorted(want)}")
    return bad


def cycle_energy(lb, cell, weights, i, duration_ns):
    """One DDPL cycle's energy (pJ, mean over the legal orders) summed from the Liberty at table
    point (i, j = the closure point), as its header states, with the bench's weights (how often
    each arc closes its output and each rail closes nothing over the orders)."""
    j = CASES["closure"]["index"][1]
    r = roles(cell)
    e = L.table(L.group(L.hidden_power(cell, r["CK"]), "rise_power"))["values"][0][i]
    for key, wgt in weights["arcs"].items():
        rail, o = key.split("->")
        e += float(wgt) * L.table(L.group(L.power(cell, o, rail), "rise_power"))["values"][i][j]
    for rail, wgt in weights["hidden"].items():
        e += float(wgt) * L.table(L.group(L.hidden_power(cell, rail), "rise_power"))["values"][0][i]
    for o in r["outputs"]:
        e += L.table(L.group(L.power(cell, o, r["CK"]), "fall_power"))["values"][i][j]
    leak_pw = float(cell["attrs"]["cell_leakage_power"])
    return e + leak_pw * duration_ns * 1e-9           # pW * ns = 1e-21 J = 1e-9 pJ


def weights_of(closers, r):
    """{'arcs': {'R->O': Fraction}, 'hidden': {rail: Fraction}} over the legal orders, from the
    bench's closers (by simulation), its orders and its window schedule (a rail that closes
    nothing counts as hidden unless it follows an arc's closing rail in the same burst)."""
    n = len(closers)
    w = {"arcs": {}, "hidden": {}}
    for label, seq in indep.orders(r):
        cl = closers[label]
        last = False
        for rail, _ts, _te, short in indep_arcs._schedule(r, closers, seq, label, 0.0, 1.0, 1.0, 0.5):
            outs = [o for o in r["outputs"] if cl[o] == rail]
            for o in outs:
                w["arcs"][f"{rail}->{o}"] = w["arcs"].get(f"{rail}->{o}", 0) + Fraction(1, n)
                last = True
            if not outs and not last:
                w["hidden"][rail] = w["hidden"].get(rail, 0) + Fraction(1, n)
            if not short:
                last = False
    return w


def closure_failures(lb, sims, corner, rel, only=None):
    i, j = CASES["closure"]["index"]
    bad, figs = [], []
    for cell in cells(lb):
        if only and cell["name"] != only:
            continue
        s = sims["cycle"][f"{cell['name']}|{corner}|{i}|{j}"]
        w = weights_of(sims["probe"][f"{cell['name']}|{corner}"], roles(cell))
        e = cycle_energy(lb, cell, w, i, s["duration_ns"])
        figs.append((cell["name"], e, s["energy"]))
        if not compare.within(s["energy"], e, rel):
            bad.append(f"{cell['name']} {corner} [{i}][{j}]: Liberty {e * 1e3:.4f} fJ, simulated cycles "
                       f"(mean of {len(s['cycles'])} orders) {s['energy'] * 1e3:.4f} fJ "
                       f"({(e / s['energy'] - 1) * 100:+.2f} %, gate {rel * 100:g} %)")
    return bad, figs
