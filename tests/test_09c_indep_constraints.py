"""Independent check of the constraint arcs (issue 6 item 2): bench/indep/cons.py (its own
decks, `meas`, search and time plan; no cellsynth code) re-measures one setup and one hold
entry of ddpl_buf_x1 at typ by the definition the Liberty header states (its CONSTRAINT
CRITERION line) and the Liberty (tests/cons_lib.py) must hold them within the arc gate
(gates.arc_resim_rel / arc_resim_abs_ps), each nearer its own figure than the other kind's.
Damaged copies must fail: the setup entry doubled, the edges swapped (setup with a
rise_constraint, hold with a fall_constraint) and setup and hold swapped.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import cons_lib as C  # noqa: E402
import indep_sims as S  # noqa: E402
from cons_lib import L  # noqa: E402

import compare  # noqa: E402  (bench/indep)
import cons as indep_cons  # noqa: E402  (bench/indep)

from cellsynth import BUILD  # noqa: E402
from cellsynth.spec import corner as spec_corner  # noqa: E402

CELL, CORNER, RAIL = "ddpl_buf_x1", "typ", "A"
POINTS = {"setup": (0, 0), "hold": (0, 0)}         # constraint axes: 0.0186 ns / 0.0186 ns
TYPES = {"setup": ("setup_rising", "fall_constraint"), "hold": ("hold_rising", "rise_constraint")}


def _simulate():
    text = C.cons_lib(CORNER).read_text()
    lb = L.parse(text)
    cell = L.group(lb, "cell", CELL)
    r = L.ddpl_roles(cell)
    crit = C.criterion(text)
    th = S.thresholds(lb)
    c = spec_corner(CORNER)
    net = S.netlists(CORNER)[CELL][1]
    load = S.axes(lb)[1][0]
    out = {}
    for kind, (i, j) in POINTS.items():
        ax = L.table(L.constraint(cell, RAIL, TYPES[kind][0], r["CK"])["groups"][0])
        out[kind] = indep_cons.constraint(
            net, CELL, r, c["section"], c["vdd_v"], c["temp_c"], ax["index_1"][i], ax["index_2"][j],
            load, kind, RAIL, BUILD / "runs" / "indep_cons" / CELL / CORNER / kind, crit,
            th["th_lo"], th["th_hi"], th["th_mid"], th["derate"], C.delta_ns())
    return out


@pytest.fixture(scope="module")
def sims():
    return S._shared("indep_cons", _simulate)


def failures(text, sims):
    """What keeps the Liberty's constraint entries from agreeing with the bench."""
    lb = L.parse(text)
    cell = L.group(lb, "cell", CELL)
    r = L.ddpl_roles(cell)
    rel, abs_ns = S.arc_gate(lb)
    bad = []
    got = {}
    for kind, (tt, tab) in TYPES.items():
        try:
            g = L.constraint(cell, RAIL, tt, r["CK"])
        except KeyError as e:
            bad.append(str(e))
            continue
        kinds = [x["type"] for x in g["groups"]]
        if kinds != [tab]:
            # the bench moves the rail's fall for setup and its rise for hold
            bad.append(f"{tt} of {RAIL}: tables {kinds}, the simulated edge says {tab}")
            continue
        i, j = POINTS[kind]
        got[kind] = L.table(g["groups"][0])["values"][i][j]
    for kind, v in got.items():
        s = sims[kind]
        other = sims["hold" if kind == "setup" else "setup"]["value"]
        if not s["bounded"]:
            bad.append(f"{kind}: the bench found no failure within its span")
        if not compare.within(v, s["value"], rel, abs_ns):
            bad.append(f"{kind} of {RAIL}: Liberty {v:.6g} ns, bench {s['value']:.6g} ns")
        if compare.distinct(s["value"], other, rel, abs_ns) and \
                not compare.closest(v, {"own": s["value"], "other": other}, "own"):
            bad.append(f"{kind} of {RAIL}: Liberty {v:.6g} nearer the other kind's {other:.6g}")
    return bad


def test_constraints_agree_with_the_bench(sims):
    bad = failures(C.cons_lib(CORNER).read_text(), sims)
    assert not bad, "\n".join(bad)
    assert sims["setup"]["value"] > 0 and sims["setup"]["bounded"] and sims["hold"]["bounded"]


def _group_span(text, tt):
    """(start, end) of the timing group of type tt on RAIL of CELL in the text."""
    c0 = text.index(f"  cell ({CELL}) {{")
    p0 = text.index(f"    pin ({RAIL}) {{", c0)
    p1 = text.index("\n    }\n", p0)
    k = text.index(f"timing_type : {tt};", p0, p1)
    a = text.rindex("      timing () {", p0, k)
    b = text.index("\n      }\n", k) + len("\n      }\n")
    return a, b


def doubled(text):
    a, b = _group_span(text, "setup_rising")
    body = text[a:b]
    v = body.index("values (")
    m = re.search(r'"([^"]*)"', body[v:])
    nums = [x.strip() for x in m.group(1).split(",")]
    nums[POINTS["setup"][1]] = repr(2 * float(nums[POINTS["setup"][1]]))
    body = body[:v + m.start(1)] + ", ".join(nums) + body[v + m.end(1):]
    assert POINTS["setup"][0] == 0            # the first row is the point's
    return text[:a] + body + text[b:]


def swapped_edges(text):
    out = text
    for tt, old, new in (("setup_rising", "fall_constraint", "rise_constraint"),
                         ("hold_rising", "rise_constraint", "fall_constraint")):
        a, b = _group_span(out, tt)
        out = out[:a] + out[a:b].replace(old, new) + out[b:]
    return out


def swapped_kinds(text):
    a, b = _group_span(text, "setup_rising")
    c, d = _group_span(text, "hold_rising")
    s = text[a:b].replace("setup_rising", "hold_rising")
    h = text[c:d].replace("hold_rising", "setup_rising")
    assert b <= c
    return text[:a] + s + text[b:c] + h + text[d:]


@pytest.mark.parametrize("damage", [doubled, swapped_edges, swapped_kinds], ids=lambda f: f.__name__)
def test_damaged_copies_fail(sims, damage):
    text = C.cons_lib(CORNER).read_text()
    bad = damage(text)
    assert bad != text
    assert failures(bad, sims), f"{damage.__name__}: the damaged copy passed"
