"""Independent checks of the committed Liberty (views/lib) against bench/indep.

bench/indep shares no code with cellsynth.char: its own decks (arc.sp.tmpl, leak.sp.tmpl), its
own measurement (ngspice `meas`), its own Liberty reader (libread.py) and gates (compare.py).
Tolerances come from the spec (gates.arc_resim_rel / arc_resim_abs_ps, gates.liberty_regen_*);
the made-up cases and the re-simulated points are in tests/cases/char_indep.yaml.

  (a) one arc per cell re-simulated within the arc gate;
  (b) every entry type against the re-simulation, with the checks that catch a factor of 2,
      a swapped rise/fall, a swapped timing sense and min for max;
  (d) cases just past the gates, both ways, and a damaged copy, must fail;
  (e) energy closure: one DDPL cycle summed from the Liberty (header's recipe) against the
      bench's simulation of one full cycle (E = VDD * integral of I(VDD) - the loads' C*VDD^2),
      within gates.energy_closure_rel at typ and slow; just past it and a damaged copy fail.

The bench re-simulates the precharge in the chain condition (its own three-cell chain gives the
rails' fall after CK), both rail orders, and the rails-low precharge (pin capacitance ranges).
"""
import fcntl
import json
import os
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import compare  # noqa: E402  (bench/indep)
import indep  # noqa: E402
import libedit  # noqa: E402
import libread as L  # noqa: E402

from cellsynth import BUILD, paths  # noqa: E402
from cellsynth.spec import corner as spec_corner  # noqa: E402
from cellsynth.spec import gate, spec  # noqa: E402

CASES = yaml.safe_load((ROOT / "tests" / "cases" / "char_indep.yaml").read_text())
CORNERS = list(spec()["corners"])
RESIM = [(p["corner"], tuple(p["index"])) for p in CASES["resim"]]
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ----------------------------------------------------------------------------------------
# The committed files, read by the bench's own reader
# ----------------------------------------------------------------------------------------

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


roles = L.ddpl_roles


def thresholds(lb):
    a = lb["attrs"]
    for k in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct",
              "output_threshold_pct"):
        assert a[f"{k}_rise"] == a[f"{k}_fall"], k
    assert a["input_threshold_pct_rise"] == a["output_threshold_pct_rise"]
    return {"lo": float(a["slew_lower_threshold_pct_rise"]) / 100,
            "hi": float(a["slew_upper_threshold_pct_rise"]) / 100,
            "mid": float(a["input_threshold_pct_rise"]) / 100,
            "derate": float(a["slew_derate_from_library"])}


def state_of(when, r):
    """'CK&!A&A_N' -> {'CK': 1, 'R0': 0, 'R1': 1} (roles of the cell)."""
    inv = {v: k for k, v in r.items()}
    st = {}
    for lit in when.split("&"):
        neg = lit.startswith("!")
        name = lit.lstrip("!")
        if inv.get(name) in ("CK", "R0", "R1"):
            st[inv[name]] = 0 if neg else 1
    assert sorted(st) == ["CK", "R0", "R1"], f"when '{when}' does not fix every input"
    return st


def table_at(cell, out, rel, kind, i, j):
    g = L.timing(cell, out, rel) if kind in TIME_KINDS else L.power(cell, out, rel)
    t = L.table(L.group(g, kind))
    return t["values"][i][j], t


def axes(lb):
    """(index_1, index_2) of the library's delay template (input transition, load)."""
    (t,) = L.groups(lb, "lu_table_template")
    return L.numbers(t["complex"]["index_1"][0])[0], L.numbers(t["complex"]["index_2"][0])[0]


def arc_gate(lb):
    return gate("arc_resim_rel"), gate("arc_resim_abs_ps") * 1e-3 / L.time_unit_ns(lb)


# ----------------------------------------------------------------------------------------
# The re-simulations: once per test session (shared by pytest-xdist workers through a file)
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


def th_kw(lb):
    th = thresholds(lb)
    return {"th_lo": th["lo"], "th_hi": th["hi"], "th_mid": th["mid"], "derate": th["derate"]}


def chain_fall(cell, corner, i, work):
    """The bench's own chain condition for the CK transition index_1[i] (its last cell loaded
    by the Liberty's smallest load)."""
    lb = lib(corner)
    c = spec_corner(corner)
    i1, i2 = axes(lb)
    kind, net = netlists(corner)[cell["name"]]
    return indep.chain(net, cell["name"], roles(cell), c["section"], c["vdd_v"], c["temp_c"],
                       i1[i], i2[0], work / f"chain{i}", **th_kw(lb))


def cycle_timing():
    """The DDPL cycle of the energy closure, from the spec: the block's clock period and duty,
    the first rail its input delay after CK rises, the second ddpl.delta_ps later."""
    b = spec()["block_reg4"]
    return {"period": b["clock_period_ns"], "duty": b["clock_duty"],
            "first_after": b["input_delay_ns"], "delta": spec()["ddpl"]["delta_ps"] * 1e-3}


def _simulate():
    out = {"arc": {}, "leak": {}, "cycle": {}}
    for corner in CORNERS:
        lb = lib(corner)
        c = spec_corner(corner)
        nets = netlists(corner)
        for cell in cells(lb):
            r = roles(cell)
            kind, net = nets[cell["name"]]
            work = BUILD / "runs" / "indep" / cell["name"] / corner
            for (pc, (i, j)) in RESIM:
                if pc != corner:
                    continue
                i1, i2 = axes(lb)
                ch = chain_fall(cell, corner, i, work)
                res = indep.arc(net, cell["name"], r, c["section"], c["vdd_v"], c["temp_c"],
                                i1[i], i2[j], work / f"p{i}_{j}", chain_fall=ch, **th_kw(lb))
                out["arc"][f"{cell['name']}|{corner}|{i}|{j}"] = res
            if corner in CASES["closure"]["corners"]:
                i, j = CASES["closure"]["index"]
                i1, i2 = axes(lb)
                ch = chain_fall(cell, corner, i, work)
                for first in (0, 1):
                    out["cycle"][f"{cell['name']}|{corner}|{i}|{j}|{first}"] = indep.cycle(
                        net, cell["name"], r, c["section"], c["vdd_v"], c["temp_c"], i1[i], i2[j],
                        work / f"cycle{i}_{j}_{first}", th_lo=th_kw(lb)["th_lo"],
                        th_hi=th_kw(lb)["th_hi"], derate=th_kw(lb)["derate"], chain_fall=ch,
                        first=first, **cycle_timing())
            for n, lk in enumerate(L.groups(cell, "leakage_power")):
                when = lk["attrs"]["when"]
                res = indep.leak(net, cell["name"], r, c["section"], c["vdd_v"], c["temp_c"],
                                 state_of(when, r), work / f"leak{n}")
                out["leak"][f"{cell['name']}|{corner}|{when}"] = res["power_pw"]
    return out


@pytest.fixture(scope="module")
def sims():
    return _shared("indep_sims", _simulate)


def _arc(sims, cell, corner, i, j):
    return sims["arc"][f"{cell}|{corner}|{i}|{j}"]


def _points():
    return [pytest.param(c, ij, id=f"{c}-{ij[0]}{ij[1]}") for c, ij in RESIM]


# ----------------------------------------------------------------------------------------
# (a) one arc per cell within the arc gate
# ----------------------------------------------------------------------------------------

def test_a_one_arc_resimulated_within_gate(sims):
    ag = CASES["arc_gate"]
    corner, (i, j) = next((c, ij) for c, ij in RESIM if c == "typ")
    lb = lib(corner)
    cell = L.group(lb, "cell", ag["cell"])
    r = roles(cell)
    h = [k for k in (0, 1) if r[f"O{k}"] == ag["pin"]][0]
    value, _ = table_at(cell, ag["pin"], ag["related_pin"], ag["table"], i, j)
    ev = "ev" if ag["related_pin"] != r["CK"] else "pc"
    simv = _arc(sims, ag["cell"], corner, i, j)["halves"][h][ev]["delay"]
    rel, abs_ns = arc_gate(lb)
    assert compare.within(value, simv, rel, abs_ns), (
        f"{ag['cell']} {ag['related_pin']}->{ag['pin']} {ag['table']}[{i}][{j}] {corner}: "
        f"table {value:.6g} ns, re-simulated {simv:.6g} ns, allowed {compare.allowance(value, rel, abs_ns):.3g}")


# ----------------------------------------------------------------------------------------
# (b) every entry type
# ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner,ij", _points())
def test_b_delays_transitions_and_senses(sims, corner, ij):
    i, j = ij
    lb = lib(corner)
    rel, abs_ns = arc_gate(lb)
    bad = []
    for cell in cells(lb):
        r = roles(cell)
        res = _arc(sims, cell["name"], corner, i, j)
        for h in (0, 1):
            out, rail, ck = r[f"O{h}"], r[f"R{h}"], r["CK"]
            sim = res["halves"][h]
            # the edges seen in simulation decide which tables exist and the timing sense
            assert sim["ev"]["out_dir"] == "rise" and sim["pc"]["out_dir"] == "fall"
            for ev, related, in_dir in (("ev", rail, "rise"), ("pc", ck, "fall")):
                d = sim[ev]["out_dir"]
                tg = L.timing(cell, out, related)
                if ev == "pc":
                    # the precharge is launched by a CK edge: an edge arc of that edge
                    want = {"fall": "falling_edge", "rise": "rising_edge"}[in_dir]
                    if tg["attrs"].get("timing_type") != want or "timing_sense" in tg["attrs"]:
                        bad.append(f"{related}->{out}: timing_type {tg['attrs'].get('timing_type')} "
                                   f"sense {tg['attrs'].get('timing_sense')}, simulation says {want}")
                else:
                    sense = "positive_unate" if d == in_dir else "negative_unate"
                    if tg["attrs"].get("timing_sense") != sense or \
                            tg["attrs"].get("timing_type") != "combinational":
                        bad.append(f"{related}->{out}: timing_sense {tg['attrs'].get('timing_sense')}, "
                                   f"simulation says {sense}")
                kinds = sorted(g["type"] for g in tg["groups"])
                if kinds != sorted([f"cell_{d}", f"{d}_transition"]):
                    bad.append(f"{related}->{out}: tables {kinds}, simulation says the output {d}s")
                    continue
                for kind, key in ((f"cell_{d}", "delay"), (f"{d}_transition", "transition")):
                    v, _ = table_at(cell, out, related, kind, i, j)
                    s = sim[ev][key]
                    other = sim["pc" if ev == "ev" else "ev"][key]
                    if not compare.within(v, s, rel, abs_ns):
                        bad.append(f"{related}->{out} {kind}[{i}][{j}]: table {v:.6g}, sim {s:.6g}")
                    if compare.distinct(s, other, rel, abs_ns) and \
                            not compare.closest(v, {"own": s, "other": other}, "own"):
                        bad.append(f"{related}->{out} {kind}[{i}][{j}]: table {v:.6g} is nearer the "
                                   f"other edge's {other:.6g} than its own {s:.6g} (swapped?)")
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_internal_power(sims, corner, ij):
    i, j = ij
    lb = lib(corner)
    rel = gate("arc_resim_rel")
    bad = []
    for cell in cells(lb):
        r = roles(cell)
        res = _arc(sims, cell["name"], corner, i, j)
        for h in (0, 1):
            out, sim = r[f"O{h}"], res["halves"][h]
            for ev, related in (("ev", r[f"R{h}"]), ("pc", r["CK"])):
                d = sim[ev]["out_dir"]
                g = L.power(cell, out, related)
                kinds = [x["type"] for x in g["groups"]]
                if kinds != [f"{d}_power"]:
                    bad.append(f"{related}->{out}: power tables {kinds}, the output {d}s")
                    continue
                v = L.table(g["groups"][0])["values"][i][j]
                s, other = sim[ev]["energy"], sim["pc" if ev == "ev" else "ev"]["energy"]
                if not compare.within(v, s, rel):
                    bad.append(f"{related}->{out} {d}_power[{i}][{j}]: table {v:.6g} pJ, sim {s:.6g}")
                if compare.distinct(s, other, rel) and not compare.closest(v, {"own": s, "other": other}, "own"):
                    bad.append(f"{related}->{out} {d}_power[{i}][{j}]: table {v:.6g} nearer the other "
                               f"edge's {other:.6g} than its own {s:.6g} (swapped?)")
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_pin_capacitance(sims, corner, ij):
    """Every pin charge the bench measured (both rail orders, the precharge in the chain
    condition and with the rails low; CK falling with both rails precharging) lies in the
    pin's *_capacitance_range; the mean of the cases is the stated *_capacitance."""
    i, j = ij
    lb = lib(corner)
    rel = gate("arc_resim_rel")
    bad = []
    for cell in cells(lb):
        r = roles(cell)
        res = _arc(sims, cell["name"], corner, i, j)
        simcap = {r["CK"]: res["ck_cap"]}
        for h in (0, 1):
            simcap[r[f"R{h}"]] = res["halves"][h]["rail_cap"]
        for pin, cases in simcap.items():
            a = L.group(cell, "pin", pin)["attrs"]
            cx = L.group(cell, "pin", pin)["complex"]
            mean = {d: sum(cases[d]) / len(cases[d]) for d in ("rise", "fall")}
            for d in ("rise", "fall"):
                v = float(a[f"{d}_capacitance"])
                lo, hi = L.numbers(cx[f"{d}_capacitance_range"][0])[0]
                other = mean["fall" if d == "rise" else "rise"]
                if not compare.within(v, mean[d], rel):
                    bad.append(f"{pin} {d}_capacitance {v:.6g} pF, sim mean {mean[d]:.6g} of {cases[d]}")
                if compare.distinct(mean[d], other, rel) and \
                        not compare.closest(v, {"own": mean[d], "other": other}, "own"):
                    bad.append(f"{pin} {d}_capacitance {v:.6g} nearer the {'fall' if d == 'rise' else 'rise'} "
                               f"sim {other:.6g} than its own {mean[d]:.6g} (swapped?)")
                if not (lo <= v <= hi):
                    bad.append(f"{pin} {d}_capacitance {v:.6g} outside its range ({lo}, {hi}) (min/max?)")
                for s in cases[d]:
                    if not (lo - compare.allowance(lo, rel) <= s <= hi + compare.allowance(hi, rel)):
                        bad.append(f"{pin} {d}: sim case {s:.6g} outside the range ({lo}, {hi})")
            both = (mean["rise"] + mean["fall"]) / 2
            if not compare.within(float(a["capacitance"]), both, rel):
                bad.append(f"{pin} capacitance {a['capacitance']}, sim mean {both:.6g}")
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_precharge_is_the_chain_condition(sims, corner, ij):
    """The precharge tables (falling_edge CK -> output) are those of the chain condition (the
    rails fall after CK, from a DDPL cell on the same CK): within the gate of the bench's chain
    figure and nearer to it than to the figure with the rails already low, where the two are
    told apart; the CK fall capacitance is the one with both rails precharging."""
    i, j = ij
    lb = lib(corner)
    rel, abs_ns = arc_gate(lb)
    bad = []
    told_apart = 0
    for cell in cells(lb):
        r = roles(cell)
        res = _arc(sims, cell["name"], corner, i, j)
        for h in (0, 1):
            out, sim = r[f"O{h}"], res["halves"][h]
            tg = L.timing(cell, out, r["CK"])
            assert tg["attrs"]["timing_type"] == "falling_edge"
            for kind, key, ab in (("cell_fall", "delay", abs_ns), ("fall_transition", "transition", abs_ns),
                                  ("fall_power", "energy", 0.0)):
                v, _ = table_at(cell, out, r["CK"], kind, i, j)
                chain, low = sim["pc"][key], sim["pc_low"][key]
                if not compare.within(v, chain, rel, ab):
                    bad.append(f"CK->{out} {kind}[{i}][{j}]: table {v:.6g}, chain condition {chain:.6g}")
                if compare.distinct(chain, low, rel, ab):
                    told_apart += 1
                    if not compare.closest(v, {"chain": chain, "low": low}, "chain"):
                        bad.append(f"CK->{out} {kind}[{i}][{j}]: table {v:.6g} nearer the rails-low "
                                   f"precharge {low:.6g} than the chain condition {chain:.6g}")
    assert told_apart, "the chain and rails-low precharges were never told apart"
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_ck_hidden_power(sims, corner, ij):
    """CK's own internal_power (rise: no output switches) against the bench's CK-rise energy."""
    i, j = ij
    lb = lib(corner)
    rel = gate("arc_resim_rel")
    for cell in cells(lb):
        r = roles(cell)
        g = L.hidden_power(cell, r["CK"])
        kinds = sorted(x["type"] for x in g["groups"])
        assert kinds == ["rise_power"], kinds
        t = L.table(g["groups"][0])
        assert "index_2" not in t and t["index_1"] == axes(lb)[0]
        v = t["values"][0][i]
        es = _arc(sims, cell["name"], corner, i, j)["ck_rise_energy"]
        s = sum(es) / len(es)
        assert compare.within(v, s, rel), f"CK rise_power[{i}] {v:.6g} pJ, sim {s:.6g} ({es})"


@pytest.mark.parametrize("corner", CORNERS)
def test_b_leakage(sims, corner):
    lb = lib(corner)
    rel = gate("arc_resim_rel")
    bad = []
    for cell in cells(lb):
        per = {}
        for lk in L.groups(cell, "leakage_power"):
            when = lk["attrs"]["when"]
            v = float(lk["attrs"]["value"])
            s = sims["leak"][f"{cell['name']}|{corner}|{when}"]
            per[when] = v
            if not compare.within(v, s, rel):
                bad.append(f"leakage {when}: table {v:.6g} pW, sim {s:.6g}")
        assert per, f"{cell['name']}: no leakage_power groups"
        total = float(cell["attrs"]["cell_leakage_power"])
        sim_mean = sum(sims["leak"][f"{cell['name']}|{corner}|{w}"] for w in per) / len(per)
        if not compare.within(total, sim_mean, rel):
            bad.append(f"cell_leakage_power {total:.6g}, mean of the simulated states {sim_mean:.6g}")
        if not (min(per.values()) <= total <= max(per.values())):
            bad.append(f"cell_leakage_power {total:.6g} outside the states' {min(per.values())}.."
                       f"{max(per.values())} (min/max?)")
    assert not bad, f"{corner}:\n" + "\n".join(bad)


def _time_tables(lb):
    for cell in cells(lb):
        for pin in L.groups(cell, "pin"):
            for tg in L.groups(pin, "timing"):
                for g in tg["groups"]:
                    if g["type"] in TIME_KINDS:
                        yield (cell["name"], pin["name"], tg["attrs"]["related_pin"], g["type"]), L.table(g)


def _power_tables(lb):
    """The arcs' power tables (output pins; an input pin's hidden power has one index)."""
    for cell in cells(lb):
        for pin in L.groups(cell, "pin"):
            if pin["attrs"]["direction"] != "output":
                continue
            for pg in L.groups(pin, "internal_power"):
                for g in pg["groups"]:
                    yield (cell["name"], pin["name"], pg["attrs"]["related_pin"], g["type"]), L.table(g)


@pytest.mark.parametrize("corner", CORNERS)
def test_b_tables_grow_with_load(corner):
    bad = []
    for key, t in _time_tables(lib(corner)):
        assert t["index_2"] == sorted(t["index_2"]), key
        for i, row in enumerate(t["values"]):
            if any(b <= a for a, b in zip(row, row[1:])):
                bad.append(f"{key} row {i}: {row}")
    assert not bad, "delay/transition not increasing with load:\n" + "\n".join(bad)


def test_b_corners_in_order():
    """Every delay and transition: slow > typ > fast; every internal energy grows with VDD."""
    libs = {c: lib(c) for c in CORNERS}
    by_speed = sorted(CORNERS, key=lambda c: (spec_corner(c)["vdd_v"], -spec_corner(c)["temp_c"]))
    assert by_speed == ["slow", "typ", "fast"], by_speed
    bad = []
    for gen, order in ((_time_tables, ["fast", "typ", "slow"]), (_power_tables, by_speed)):
        tabs = {c: dict(gen(libs[c])) for c in CORNERS}
        assert all(set(tabs[c]) == set(tabs[order[0]]) for c in CORNERS)
        for key in tabs[order[0]]:
            vals = [tabs[c][key]["values"] for c in order]
            for i in range(len(vals[0])):
                for j in range(len(vals[0][i])):
                    seq = [v[i][j] for v in vals]
                    if any(b <= a for a, b in zip(seq, seq[1:])):
                        bad.append(f"{key}[{i}][{j}] over {order}: {seq}")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_b_limits_are_the_table_ends(corner):
    lb = lib(corner)
    for cell in cells(lb):
        for key, t in list(_time_tables(lb)) + list(_power_tables(lb)):
            i1, i2 = t["index_1"], t["index_2"]
            assert i1 == sorted(i1) and i2 == sorted(i2), key
        for pin in L.groups(cell, "pin"):
            a = pin["attrs"]
            if a["direction"] == "output":
                assert float(a["min_capacitance"]) == min(i2) < float(a["max_capacitance"]) == max(i2)
            else:
                assert float(a["max_transition"]) == max(i1), pin["name"]
                for d in ("rise", "fall"):
                    lo, hi = L.numbers(pin["complex"][f"{d}_capacitance_range"][0])[0]
                    assert lo <= hi, f"{pin['name']} {d}_capacitance_range ({lo}, {hi})"


# ----------------------------------------------------------------------------------------
# (d) just past the gates, both ways, and a damaged copy
# ----------------------------------------------------------------------------------------

def _moved(value, allowance, sign, how_far):
    return value + sign * CASES[how_far] * allowance


@pytest.mark.parametrize("fig", CASES["figures"], ids=lambda f: f["name"])
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("gate_name", ["liberty_regen", "arc_resim"])
def test_d_just_past_gate_fails(fig, sign, gate_name):
    rel = gate(f"{gate_name}_rel")
    abs_ns = gate(f"{gate_name}_abs_ps") * 1e-3 if fig["time"] else 0.0   # figures are in ns
    v = fig["value"]
    a = compare.allowance(v, rel, abs_ns)
    past, inside = _moved(v, a, sign, "just_past"), _moved(v, a, sign, "just_inside")
    assert not compare.within(v, past, rel, abs_ns), f"{fig['name']}: {past} passed the {gate_name} gate"
    assert compare.within(v, inside, rel, abs_ns), f"{fig['name']}: {inside} failed the {gate_name} gate"
    # the case is the one named in the brief: the relative or the absolute part decides
    if fig["name"] == "rel_time" or not fig["time"]:
        assert a == rel * abs(v)
    else:
        assert a == abs_ns


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_d_regen_gate_on_a_library_copy(sign):
    """A copy of the committed Liberty with one figure moved past / inside the regen gate."""
    dm = CASES["damage"]
    text = lib_text(dm["corner"])
    lb = L.parse(text)
    cell = L.group(lb, "cell", dm["cell"])
    i, j = dm["index"]
    v, _ = table_at(cell, dm["pin"], dm["related_pin"], dm["table"], i, j)
    rel, abs_ns = gate("liberty_regen_rel"), gate("liberty_regen_abs_ps") * 1e-3 / L.time_unit_ns(lb)
    a = compare.allowance(v, rel, abs_ns)
    for how, n_bad in (("just_past", 1), ("just_inside", 0)):
        f = _moved(v, a, sign, how) / v
        moved = L.parse(libedit.scale_table_value(text, dm["cell"], dm["pin"], dm["related_pin"],
                                                  dm["table"], i, j, f))
        fails = compare.regen_failures(lb, moved, rel, gate("liberty_regen_abs_ps"))
        assert len(fails) == n_bad, f"{how} x{f:.6f}: {fails}"
        if n_bad:
            assert f"{dm['table']}" in fails[0] and f"[{i}][{j}]" in fails[0], fails


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_d_resim_gate_on_the_simulated_arc(sims, sign):
    """The re-simulated arc of (a), moved just past / inside the arc gate around its table value."""
    ag = CASES["arc_gate"]
    corner, (i, j) = next((c, ij) for c, ij in RESIM if c == "typ")
    lb = lib(corner)
    cell = L.group(lb, "cell", ag["cell"])
    v, _ = table_at(cell, ag["pin"], ag["related_pin"], ag["table"], i, j)
    rel, abs_ns = arc_gate(lb)
    a = compare.allowance(v, rel, abs_ns)
    assert not compare.within(v, _moved(v, a, sign, "just_past"), rel, abs_ns)
    assert compare.within(v, _moved(v, a, sign, "just_inside"), rel, abs_ns)


def test_d_damaged_copy_is_caught(sims, tmp_path):
    dm = CASES["damage"]
    text = lib_text(dm["corner"])
    i, j = dm["index"]
    assert (dm["corner"], (i, j)) in RESIM, "the damaged entry must be a re-simulated point"
    bad_text = libedit.scale_table_value(text, dm["cell"], dm["pin"], dm["related_pin"],
                                         dm["table"], i, j, dm["factor"])
    (tmp_path / "damaged.lib").write_text(bad_text)
    good, bad = L.parse(text), L.read(tmp_path / "damaged.lib")
    # the regeneration gate names the one figure
    fails = compare.regen_failures(good, bad, gate("liberty_regen_rel"), gate("liberty_regen_abs_ps"))
    assert len(fails) == 1 and dm["table"] in fails[0], fails
    # the independent re-simulation catches it, and passes the undamaged value
    r = roles(L.group(good, "cell", dm["cell"]))
    h = [k for k in (0, 1) if r[f"O{k}"] == dm["pin"]][0]
    ev = "ev" if dm["related_pin"] != r["CK"] else "pc"
    key = "delay" if dm["table"].startswith("cell_") else "transition"
    s = _arc(sims, dm["cell"], dm["corner"], i, j)["halves"][h][ev][key]
    rel, abs_ns = arc_gate(good)
    v_good, _ = table_at(L.group(good, "cell", dm["cell"]), dm["pin"], dm["related_pin"], dm["table"], i, j)
    v_bad, _ = table_at(L.group(bad, "cell", dm["cell"]), dm["pin"], dm["related_pin"], dm["table"], i, j)
    assert v_bad == pytest.approx(v_good * dm["factor"])
    assert compare.within(v_good, s, rel, abs_ns)
    assert not compare.within(v_bad, s, rel, abs_ns)


# ----------------------------------------------------------------------------------------
# (e) energy closure: one DDPL cycle from the Liberty against a simulation of the cycle
# ----------------------------------------------------------------------------------------

def cycle_energy(lb, cell, i, j, duration_ns):
    """One DDPL cycle's energy (pJ) summed from the Liberty at table point (i, j), as its header
    states: CK rise (CK's hidden rise_power) + each rail's evaluation (rise_power, rail ->
    output) + each output's precharge (fall_power, CK -> output; the CK fall and the rails'
    fall in the chain condition) + cell_leakage_power over the cycle."""
    r = roles(cell)
    e = L.table(L.group(L.hidden_power(cell, r["CK"]), "rise_power"))["values"][0][i]
    for h in (0, 1):
        for related, kind in ((r[f"R{h}"], "rise_power"), (r["CK"], "fall_power")):
            e += L.table(L.group(L.power(cell, r[f"O{h}"], related), kind))["values"][i][j]
    leak_pw = float(cell["attrs"]["cell_leakage_power"])
    return e + leak_pw * duration_ns * 1e-9           # pW * ns = 1e-21 J = 1e-9 pJ


def closure_failures(lb, sims, corner, rel):
    i, j = CASES["closure"]["index"]
    bad, figs = [], []
    for cell in cells(lb):
        for first in (0, 1):
            s = sims["cycle"][f"{cell['name']}|{corner}|{i}|{j}|{first}"]
            e = cycle_energy(lb, cell, i, j, s["duration_ns"])
            figs.append((cell["name"], first, e, s["energy"]))
            if not compare.within(s["energy"], e, rel):
                bad.append(f"{cell['name']} {corner} [{i}][{j}] rail {first} first: Liberty "
                           f"{e * 1e3:.4f} fJ, simulated cycle {s['energy'] * 1e3:.4f} fJ "
                           f"({(e / s['energy'] - 1) * 100:+.2f} %, gate {rel * 100:g} %)")
    return bad, figs


@pytest.mark.parametrize("corner", CASES["closure"]["corners"])
def test_e_energy_closes(sims, corner):
    bad, figs = closure_failures(lib(corner), sims, corner, gate("energy_closure_rel"))
    assert figs
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_e_closure_gate_just_past(sims, sign):
    """The simulated cycle moved just past / just inside the gate around the Liberty's sum."""
    corner = CASES["closure"]["corners"][0]
    i, j = CASES["closure"]["index"]
    lb = lib(corner)
    cell = cells(lb)[0]
    rel = gate("energy_closure_rel")
    s = sims["cycle"][f"{cell['name']}|{corner}|{i}|{j}|0"]
    e = cycle_energy(lb, cell, i, j, s["duration_ns"])
    a = compare.allowance(e, rel)
    assert not compare.within(e, _moved(e, a, sign, "just_past"), rel)
    assert compare.within(e, _moved(e, a, sign, "just_inside"), rel)


def test_e_damaged_copy_fails_closure(sims):
    """A copy of the Liberty with one precharge energy scaled fails the closure gate."""
    cl = CASES["closure"]
    dm = cl["damage"]
    corner = cl["corners"][0]
    i, j = cl["index"]
    text = lib_text(corner)
    cell = cells(L.parse(text))[0]["name"]
    bad_text = libedit.scale_table_value(text, cell, dm["pin"], dm["related_pin"], dm["table"],
                                         i, j, dm["factor"])
    rel = gate("energy_closure_rel")
    assert not closure_failures(L.parse(text), sims, corner, rel)[0]
    assert closure_failures(L.parse(bad_text), sims, corner, rel)[0]
