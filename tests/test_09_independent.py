"""Independent checks of the committed Liberty (views/lib) against bench/indep, for every cell
in it (the buffers and the two-input gates).

bench/indep shares no code with cellsynth.char: its own decks, its own measurement (ngspice
`meas`), its own Liberty reader (libread.py) and gates (compare.py); it finds by simulation which
rail closes which output in every legal rail order (probe) and measures every arc in every order
that exercises it.  Helpers and checks: tests/indep_sims.py; made-up cases and the re-simulated
points: tests/cases/char_indep.yaml; damaged copies and the energy closure:
tests/test_09b_indep_controls.py.

  (a) one arc per cell re-simulated within the arc gate (gates.arc_resim_rel / _abs_ps);
  (b) every entry type against the re-simulation: the arcs are those the simulation saw, each
      timing group's type, sense and edge as the simulated edges say, delays and transitions
      within the arc gate of the slowest case and nearer to it than to the other edge or the
      fastest case (catches a factor of 2, a swapped edge, a swapped sense, min for max),
      energies (mean of the cases), hidden power (CK, rails that close nothing), pin
      capacitances and their ranges, the precharge in the chain condition, leakage.
"""
import pytest

import indep_sims as S
from indep_sims import CORNERS, RESIM, TIME_KINDS, L, arc_gate, cells, compare, gate, lib, roles
from indep_sims import spec_corner, table_at


@pytest.fixture(scope="module")
def sims():
    return S.sims_once()


def _points():
    return [pytest.param(c, ij, id=f"{c}-{ij[0]}{ij[1]}") for c, ij in RESIM]


# ----------------------------------------------------------------------------------------
# (a) one arc per cell within the arc gate
# ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("ag", S.CASES["arc_gate"], ids=lambda a: a["cell"])
def test_a_one_arc_resimulated_within_gate(sims, ag):
    corner, (i, j) = next((c, ij) for c, ij in RESIM if c == "typ")
    lb = lib(corner)
    cell = L.group(lb, "cell", ag["cell"])
    value, _ = table_at(cell, ag["pin"], ag["related_pin"], ag["table"], i, j)
    res = S.arc_res(sims, ag["cell"], corner, i, j)
    key = "delay" if ag["table"].startswith("cell_") else "transition"
    if ag["related_pin"] == roles(cell)["CK"]:
        cases = res["precharge"][ag["pin"]]["chain"]
    else:
        cases = res["arcs"][f"{ag['related_pin']}->{ag['pin']}"]
    simv = S.summary(cases)[key]["max"]
    rel, abs_ns = arc_gate(lb)
    assert compare.within(value, simv, rel, abs_ns), (
        f"{ag['cell']} {ag['related_pin']}->{ag['pin']} {ag['table']}[{i}][{j}] {corner}: "
        f"table {value:.6g} ns, re-simulated {simv:.6g} ns (slowest of {len(cases)} orders), "
        f"allowed {compare.allowance(value, rel, abs_ns):.3g}")


def test_a_every_cell_has_its_arc():
    assert {a["cell"] for a in S.CASES["arc_gate"]} == {c["name"] for c in cells(lib("typ"))}


# ----------------------------------------------------------------------------------------
# (b) every entry type
# ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner,ij", _points())
def test_b_delays_transitions_and_senses(sims, corner, ij):
    bad = S.timing_failures(lib(corner), sims, corner, *ij)
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_internal_power(sims, corner, ij):
    bad = S.power_failures(lib(corner), sims, corner, *ij)
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_pin_capacitance(sims, corner, ij):
    """Every pin charge the bench measured (every rail order, the precharge in the chain
    condition and with the rails low; CK falling with both rails precharging) lies in the
    pin's *_capacitance_range; the mean of the cases is the stated *_capacitance."""
    i, j = ij
    lb = lib(corner)
    rel = gate("arc_resim_rel")
    bad = []
    for cell in cells(lb):
        res = S.arc_res(sims, cell["name"], corner, i, j)
        for pin, cases in res["pin_cap"].items():
            a = L.group(cell, "pin", pin)["attrs"]
            cx = L.group(cell, "pin", pin)["complex"]
            mean = {d: sum(cases[d]) / len(cases[d]) for d in ("rise", "fall")}
            for d in ("rise", "fall"):
                v = float(a[f"{d}_capacitance"])
                lo, hi = L.numbers(cx[f"{d}_capacitance_range"][0])[0]
                other = mean["fall" if d == "rise" else "rise"]
                if not compare.within(v, mean[d], rel):
                    bad.append(f"{cell['name']} {pin} {d}_capacitance {v:.6g} pF, sim mean {mean[d]:.6g}")
                if compare.distinct(mean[d], other, rel) and \
                        not compare.closest(v, {"own": mean[d], "other": other}, "own"):
                    bad.append(f"{cell['name']} {pin} {d}_capacitance {v:.6g} nearer the other edge's "
                               f"sim {other:.6g} than its own {mean[d]:.6g} (swapped?)")
                if not (lo <= v <= hi):
                    bad.append(f"{cell['name']} {pin} {d}_capacitance {v:.6g} outside its range ({lo}, {hi})")
                for s in cases[d]:
                    if not (lo - compare.allowance(lo, rel) <= s <= hi + compare.allowance(hi, rel)):
                        bad.append(f"{cell['name']} {pin} {d}: sim case {s:.6g} outside the range ({lo}, {hi})")
            both = (mean["rise"] + mean["fall"]) / 2
            if not compare.within(float(a["capacitance"]), both, rel):
                bad.append(f"{cell['name']} {pin} capacitance {a['capacitance']}, sim mean {both:.6g}")
    assert not bad, f"{corner}:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner,ij", _points())
def test_b_precharge_is_the_chain_condition(sims, corner, ij):
    """The precharge tables (falling_edge CK -> output) are those of the chain condition (the
    rails fall after CK, from a DDPL cell on the same CK): within the gate of the bench's chain
    figure and nearer to it than to the figure with the rails already low, where the two are
    told apart."""
    i, j = ij
    lb = lib(corner)
    rel, abs_ns = arc_gate(lb)
    bad = []
    told_apart = 0
    for cell in cells(lb):
        r = roles(cell)
        res = S.arc_res(sims, cell["name"], corner, i, j)
        for o in r["outputs"]:
            chain, low = (S.summary(res["precharge"][o][k]) for k in ("chain", "low"))
            tg = L.timing(cell, o, r["CK"])
            assert tg["attrs"]["timing_type"] == "falling_edge"
            for kind, key, pick, ab in (("cell_fall", "delay", "max", abs_ns),
                                        ("fall_transition", "transition", "max", abs_ns),
                                        ("fall_power", "energy", "mean", 0.0)):
                v, _ = table_at(cell, o, r["CK"], kind, i, j)
                ch, lw = chain[key][pick], low[key][pick]
                if not compare.within(v, ch, rel, ab):
                    bad.append(f"{cell['name']} CK->{o} {kind}[{i}][{j}]: table {v:.6g}, chain condition {ch:.6g}")
                if compare.distinct(ch, lw, rel, ab):
                    told_apart += 1
                    if not compare.closest(v, {"chain": ch, "low": lw}, "chain"):
                        bad.append(f"{cell['name']} CK->{o} {kind}[{i}][{j}]: table {v:.6g} nearer the "
                                   f"rails-low precharge {lw:.6g} than the chain condition {ch:.6g}")
    assert told_apart, "the chain and rails-low precharges were never told apart"
    assert not bad, f"{corner}:\n" + "\n".join(bad)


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
                bad.append(f"{cell['name']} leakage {when}: table {v:.6g} pW, sim {s:.6g}")
        assert per, f"{cell['name']}: no leakage_power groups"
        total = float(cell["attrs"]["cell_leakage_power"])
        sim_mean = sum(sims["leak"][f"{cell['name']}|{corner}|{w}"] for w in per) / len(per)
        if not compare.within(total, sim_mean, rel):
            bad.append(f"{cell['name']} cell_leakage_power {total:.6g}, mean of the simulated states {sim_mean:.6g}")
        if not (min(per.values()) <= total <= max(per.values())):
            bad.append(f"{cell['name']} cell_leakage_power {total:.6g} outside the states' "
                       f"{min(per.values())}..{max(per.values())} (min/max?)")
    assert not bad, f"{corner}:\n" + "\n".join(bad)


def test_b_header_fractions_are_the_simulated_ones(sims):
    """The Liberty header's cycle fractions (how often each arc closes its output and each rail
    closes nothing over the legal orders) are those the bench found by simulation."""
    import re
    for corner in CORNERS:
        head = S.lib_text(corner).split("*/")[0]
        for cell in cells(lib(corner)):
            m = re.search(rf"^\s+{cell['name']} cycle: (.*)$", head, re.M)
            assert m, f"{corner}: no cycle line for {cell['name']}"
            stated = {}
            for part in m.group(1).split(", "):
                what, frac = part.rsplit(" ", 1)
                stated[what] = S.Fraction(frac)
            w = S.weights_of(sims["probe"][f"{cell['name']}|{corner}"], roles(cell))
            want = {k.replace("->", " -> "): v for k, v in w["arcs"].items()}
            want.update({f"{k} hidden": v for k, v in w["hidden"].items()})
            assert stated == want, f"{corner} {cell['name']}: header {stated}, simulation {want}"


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
    # the cells characterised at every corner (a cell left out of one is in UNMET.md, test_08)
    every = set.intersection(*({x["name"] for x in cells(libs[c])} for c in CORNERS))
    for gen, order in ((_time_tables, ["fast", "typ", "slow"]), (_power_tables, by_speed)):
        tabs = {c: {k: v for k, v in gen(libs[c]) if k[0] in every} for c in CORNERS}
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
