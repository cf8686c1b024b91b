"""The checks of tests/test_09_independent.py on cases just past their gates and on damaged
copies of the committed Liberty (they must fail), and the energy closure (issue 6).

  (d) the gates' own just-past cases (both ways); a copy with one delay halved, for every cell
      in tests/cases/char_indep.yaml `damage`, is caught by the regeneration gate and by the
      independent re-simulation; for each two-input gate (`gate_controls`) a delay doubled, an
      evaluation arc's edge swapped (cell_fall / fall_transition), its sense swapped
      (negative_unate) and its delay replaced by the fastest case (min for max) each fail;
  (e) energy closure: one DDPL cycle summed from the Liberty (the header's recipe: each group
      weighted by how often its event occurs over the legal rail orders, the weights from the
      bench's own simulation) against the bench's simulation of one full cycle per legal order
      (mean; E = VDD * integral of I(VDD) - the loads' C*VDD^2), within gates.energy_closure_rel
      at typ and slow for every cell; just past it and a damaged copy fail.
"""
import pytest

import indep_sims as S
from indep_sims import CASES, RESIM, L, arc_gate, compare, gate, lib, lib_text, roles, table_at

libedit = __import__("libedit")


@pytest.fixture(scope="module")
def sims():
    return S.sims_once()


def _moved(value, allowance, sign, how_far):
    return value + sign * CASES[how_far] * allowance


# ----------------------------------------------------------------------------------------
# (d) just past the gates, both ways, and damaged copies
# ----------------------------------------------------------------------------------------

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
    dm = CASES["damage"][0]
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
def test_d_resim_gate_on_the_simulated_arc(sign):
    """The arc of (a), moved just past / inside the arc gate around its table value."""
    ag = CASES["arc_gate"][0]
    corner, (i, j) = next((c, ij) for c, ij in RESIM if c == "typ")
    lb = lib(corner)
    cell = L.group(lb, "cell", ag["cell"])
    v, _ = table_at(cell, ag["pin"], ag["related_pin"], ag["table"], i, j)
    rel, abs_ns = arc_gate(lb)
    a = compare.allowance(v, rel, abs_ns)
    assert not compare.within(v, _moved(v, a, sign, "just_past"), rel, abs_ns)
    assert compare.within(v, _moved(v, a, sign, "just_inside"), rel, abs_ns)


@pytest.mark.parametrize("dm", CASES["damage"], ids=lambda d: d["cell"])
def test_d_damaged_copy_is_caught(sims, dm):
    text = lib_text(dm["corner"])
    i, j = dm["index"]
    assert (dm["corner"], (i, j)) in RESIM, "the damaged entry must be a re-simulated point"
    bad = libedit.scale_table_value(text, dm["cell"], dm["pin"], dm["related_pin"], dm["table"],
                                    i, j, dm["factor"])
    good, bad = L.parse(text), L.parse(bad)
    # the regeneration gate names the one figure
    fails = compare.regen_failures(good, bad, gate("liberty_regen_rel"), gate("liberty_regen_abs_ps"))
    assert len(fails) == 1 and dm["table"] in fails[0], fails
    # the independent re-simulation catches it, and passes the undamaged file
    assert not S.timing_failures(good, sims, dm["corner"], i, j, only=dm["cell"])
    fails = S.timing_failures(bad, sims, dm["corner"], i, j, only=dm["cell"])
    assert fails and all(f"{dm['related_pin']}->{dm['pin']} {dm['table']}" in f for f in fails), fails


def _control(text, gc, how, sims):
    cell, pin, rel = gc["cell"], gc["pin"], gc["related_pin"]
    i, j = gc["index"]
    if how == "factor_2":
        return libedit.scale_table_value(text, cell, pin, rel, "cell_rise", i, j, 2.0)
    if how == "swapped_edge":
        t = libedit.edit_timing_group(text, cell, pin, rel, "cell_rise (", "cell_fall (")
        return libedit.edit_timing_group(t, cell, pin, rel, "rise_transition (", "fall_transition (")
    if how == "swapped_sense":
        return libedit.edit_timing_group(text, cell, pin, rel, "positive_unate", "negative_unate")
    if how == "min_for_max":
        res = S.arc_res(sims, cell, gc["corner"], i, j)
        fastest = S.summary(res["arcs"][f"{rel}->{pin}"])["delay"]["min"]
        v, _ = table_at(L.group(L.parse(text), "cell", cell), pin, rel, "cell_rise", i, j)
        return libedit.scale_table_value(text, cell, pin, rel, "cell_rise", i, j, fastest / v)
    raise ValueError(how)


CONTROLS = [("factor_2", "cell_rise"), ("swapped_edge", "tables"), ("swapped_sense", "timing_sense"),
            ("min_for_max", "min for max")]


@pytest.mark.parametrize("gc,how,says", [
    pytest.param(gc, how, says, id=f"{gc['cell']}-{how}") for gc in CASES["gate_controls"]
    for how, says in CONTROLS if how != "min_for_max" or gc["min_for_max"]])
def test_d_gate_controls_fail(sims, gc, how, says):
    """Damaged copies of a two-input gate's evaluation arc, each caught by the checks of (b)."""
    i, j = gc["index"]
    text = lib_text(gc["corner"])
    assert not S.timing_failures(L.parse(text), sims, gc["corner"], i, j, only=gc["cell"])
    fails = S.timing_failures(L.parse(_control(text, gc, how, sims)), sims, gc["corner"], i, j,
                              only=gc["cell"])
    assert any(says in f and f"{gc['related_pin']}->{gc['pin']}" in f for f in fails), fails


@pytest.mark.parametrize("gc", [g for g in CASES["gate_controls"] if not g["min_for_max"]],
                         ids=lambda g: g["cell"])
def test_d_min_for_max_is_harmless_where_the_orders_agree(sims, gc):
    """Where no min_for_max control is made, the bench's slowest and fastest orders of the arc
    lie within the arc gate of each other (compare.distinct is false): a table holding either
    passes the re-simulation, and is within the gate of the slowest."""
    i, j = gc["index"]
    lb = lib(gc["corner"])
    rel, abs_ns = arc_gate(lb)
    s = S.summary(S.arc_res(sims, gc["cell"], gc["corner"], i, j)["arcs"][f"{gc['related_pin']}->{gc['pin']}"])
    for key in ("delay", "transition"):
        assert not compare.distinct(s[key]["max"], s[key]["min"], rel, abs_ns), (key, s[key])
        assert compare.within(s[key]["max"], s[key]["min"], rel, abs_ns), (key, s[key])


# ----------------------------------------------------------------------------------------
# (e) energy closure: one DDPL cycle from the Liberty against a simulation of the cycles
# ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CASES["closure"]["corners"])
def test_e_energy_closes(sims, corner):
    bad, figs = S.closure_failures(lib(corner), sims, corner, gate("energy_closure_rel"))
    assert figs
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_e_closure_gate_just_past(sims, sign):
    """The simulated cycle moved just past / just inside the gate around the Liberty's sum."""
    corner = CASES["closure"]["corners"][0]
    rel = gate("energy_closure_rel")
    _bad, figs = S.closure_failures(lib(corner), sims, corner, rel)
    for _cell, e, _s in figs:
        a = compare.allowance(e, rel)
        assert not compare.within(e, _moved(e, a, sign, "just_past"), rel)
        assert compare.within(e, _moved(e, a, sign, "just_inside"), rel)


@pytest.mark.parametrize("cell", [d["cell"] for d in CASES["damage"]])
def test_e_damaged_copy_fails_closure(sims, cell):
    """A copy of the Liberty with one precharge energy scaled fails the closure gate."""
    cl = CASES["closure"]
    dm = cl["damage"]
    corner = cl["corners"][0]
    i, j = cl["index"]
    text = lib_text(corner)
    r = roles(L.group(L.parse(text), "cell", cell))
    bad_text = libedit.scale_table_value(text, cell, r["outputs"][0], r["CK"], dm["table"], i, j,
                                         dm["factor"])
    rel = gate("energy_closure_rel")
    assert not S.closure_failures(L.parse(text), sims, corner, rel, only=cell)[0]
    assert S.closure_failures(L.parse(bad_text), sims, corner, rel, only=cell)[0]
