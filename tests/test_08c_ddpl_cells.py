"""The DDPL cells as data (cells/ddpl.yaml + the schematics, cellsynth/char/cells.py) and the
characteriser's checks on a measured cycle, on synthetic waveforms (no simulation):

  * the evaluation networks read from the schematics, the legal rail orders and the arcs;
  * a function that disagrees with the schematic, or a network gated by a net that is neither a
    rail nor the clock, stops before anything is simulated;
  * an arc whose output does not rise is an error; an output that floats low must stay below
    the delay threshold and be still at the end of each window (just past / inside each).
"""
import numpy as np
import pytest

from cellsynth import cdl
from cellsynth.char import deck as dk
from cellsynth.char import grid
from cellsynth.char import run
from cellsynth.char.cells import CellError, DdplCell, check, ddpl_cell, names, schematic_networks
from cellsynth.char.measure import SETTLED_FRACTION, MeasureError


def nets(cell):
    c = ddpl_cell(cell)
    return {o: sorted(sorted(p) for p in c.network(o)) for o in c.outputs}


def test_every_cell_in_the_data_has_a_schematic():
    assert set(names()) >= {"ddpl_buf_x1", "ddpl_buf_x2", "ddpl_and2_x1", "ddpl_xor2_x1"}
    for n in names():
        assert ddpl_cell(n).name == n


def test_networks_orders_and_arcs_from_the_schematics():
    assert nets("ddpl_buf_x1") == {"Y": [["A"]], "Y_N": [["A_N"]]}
    assert nets("ddpl_and2_x1") == {"Y": [["A", "B"], ["B", "B_N"]], "Y_N": [["A_N", "B"], ["B_N"]]}
    assert nets("ddpl_xor2_x1") == {"Y": [["A", "B_N"], ["A_N", "B"]], "Y_N": [["A", "B"], ["A_N", "B_N"]]}
    for n, k in (("ddpl_buf_x1", 2), ("ddpl_and2_x1", 8), ("ddpl_xor2_x1", 8)):
        c = ddpl_cell(n)
        orders = c.orders()
        assert len(orders) == k and len({tuple(s) for _l, _w, s in orders}) == k
        for _l, word, seq in orders:
            # every rail once; each output closes exactly once; the first to close is the one
            # the function says
            assert sorted(seq) == sorted(c.inputs)
            closes = [o for _r, outs in c.events(seq) for o in outs]
            assert sorted(closes) == sorted(c.outputs)
            assert closes[0] == c.outputs[0 if c.value(word) else 1]
    assert ddpl_cell("ddpl_buf_x1").arcs() == [("Y", "A"), ("Y_N", "A_N")]
    assert ddpl_cell("ddpl_and2_x1").arcs() == [("Y", "A"), ("Y", "B"), ("Y", "B_N"),
                                               ("Y_N", "A_N"), ("Y_N", "B"), ("Y_N", "B_N")]
    assert len(ddpl_cell("ddpl_xor2_x1").arcs()) == 8


def test_a_function_that_disagrees_with_the_schematic_stops():
    c = ddpl_cell("ddpl_and2_x1")
    for f in ("A | B", "A ^ B", "~(A & B)"):
        bad = DdplCell(c.name, c.clock, c.pairs, c.outputs, f, c.networks, c.nodes, c.floating)
        with pytest.raises(CellError, match="disagree"):
            check(bad)
    with pytest.raises(CellError, match="cannot evaluate"):
        DdplCell(c.name, c.clock, c.pairs, c.outputs, "A + B", c.networks).value((1, 1))


def test_a_network_gated_by_an_unknown_net_stops():
    sub = cdl.load("ddpl_and2_x1")
    m = next(d for d in sub.devices if d.kind == "n" and d.g == "B_N" and d.d != "VSS" and d.s != "VSS")
    m.g = "CKN"
    with pytest.raises(CellError, match="neither an input rail nor CK"):
        schematic_networks(sub, "CK", ("A", "A_N", "B", "B_N"), ("Y", "Y_N"))


# ----------------------------------------------------------------------------------------
# measure_point on synthetic cycles
# ----------------------------------------------------------------------------------------

CHAIN = {"delay": 0.3, "ramp": 0.15, "transition": 0.09}


def synthetic(cell, corner="typ", i=2, j=2, never=None, early=None, creep=None, drift=None):
    """(wave, plan) of an ideal cell: each output rises 50 ps after the 50 % point of the rail
    that closes its network and falls 100 ps after CK's fall, both as 20 ps linear edges.
    never: (rail, output) whose output does not rise; early: (output, level) the output reaches
    `level` (V) in the first window of each cycle, before its network closes, and stays there;
    drift: (output, volts) the output moves by that much over the CK rise window's quiescent end."""
    c = ddpl_cell(cell)
    trs, cls = grid.axes(corner)
    plan = dk.point_plan(c, corner, trs[i], cls[j], CHAIN)
    vdd = 1.2
    t = np.arange(0.0, plan.stop + plan.window, 0.002)
    w = {"time": t, "i(vvdd)": np.zeros_like(t), "i(vvss)": np.zeros_like(t)}
    for p in (c.clock,) + c.inputs:
        w[f"v({dk.node(p)})"] = np.interp(t, *zip(*_pwl_points(plan, p, vdd)))
        w[f"i({dk.source(p)})"] = np.zeros_like(t)
    for o in c.outputs:
        pts = [(0.0, 0.0)]
        for ts, te, kind, info, q in plan.windows:
            if kind == "eval" and o in info["closes"] and (info["rail"], o) != never:
                t50 = ts + plan.ramp / 2 + 0.05
                pts += [(t50 - 0.01, pts[-1][1]), (t50 + 0.01, vdd)]
            elif kind == "precharge":
                t50 = ts + plan.ramp / 2 + 0.1
                pts += [(t50 - 0.01, pts[-1][1]), (t50 + 0.01, 0.0)]
            elif kind == "ck_rise" and early and early[0] == o:
                pts += [(ts + 0.3, pts[-1][1]), (ts + 0.32, early[1])]
            elif kind == "ck_rise" and drift and drift[0] == o:
                a = q["after"]
                pts += [(a[0], pts[-1][1]), (te, pts[-1][1] + drift[1])]
        pts.sort()
        w[f"v({dk.node(o)})"] = np.interp(t, *zip(*pts))
    return w, plan


def _pwl_points(plan, pin, vdd):
    pts, level = [(0.0, 0.0)], 0.0
    for t0, p, d, ramp in sorted(plan.edges):
        if p != pin:
            continue
        new = vdd if d == "rise" else 0.0
        pts += [(t0, level), (t0 + ramp, new)]
        level = new
    return pts


@pytest.mark.parametrize("cell", ["ddpl_buf_x1", "ddpl_and2_x1", "ddpl_xor2_x1"])
def test_an_ideal_cycle_measures_every_arc(cell):
    w, plan = synthetic(cell)
    out = run.measure_point(w, ddpl_cell(cell), "typ", plan, 0.039)
    want = {(o, r, "rise") for o, r in ddpl_cell(cell).arcs()} | \
        {(o, "CK", "fall") for o in ddpl_cell(cell).outputs}
    assert set(out["arcs"]) == want
    for k, cases in out["arcs"].items():
        for x in cases:
            assert x["delay"] == pytest.approx(0.05 if k[2] == "rise" else 0.1, abs=2e-3), (k, x)


def test_an_arc_whose_output_does_not_rise_is_an_error():
    w, plan = synthetic("ddpl_and2_x1", never=("B_N", "Y_N"))
    with pytest.raises(MeasureError, match="B_N -> Y_N: Y_N does not rise"):
        run.measure_point(w, ddpl_cell("ddpl_and2_x1"), "typ", plan, 0.039)


@pytest.mark.parametrize("factor,fails", [(1.01, True), (0.99, False)])
def test_a_floating_output_must_stay_below_the_delay_threshold(factor, fails):
    """Just past / inside: the output reaches 50 % of VDD x 1.01 / 0.99 before its network closes."""
    th = grid.thresholds("typ")["delay_out"] * 1.2
    w, plan = synthetic("ddpl_and2_x1", early=("Y", th * factor))
    if fails:
        with pytest.raises(MeasureError, match="before its network closes"):
            run.measure_point(w, ddpl_cell("ddpl_and2_x1"), "typ", plan, 0.039)
    else:
        # inside the threshold it is no error of the floating check (the closing window then
        # starts above the slew's low threshold: a crossing error of its own, not this one)
        with pytest.raises(MeasureError) as e:
            run.measure_point(w, ddpl_cell("ddpl_and2_x1"), "typ", plan, 0.039)
        assert "before its network closes" not in str(e.value)


@pytest.mark.parametrize("factor,fails", [(1.01, True), (0.99, False)])
def test_a_floating_output_must_be_still_at_the_end_of_a_window(factor, fails):
    """Just past / inside: the output moves SETTLED_FRACTION x VDD x 1.01 / 0.99 over the CK
    rise window's quiescent end."""
    w, plan = synthetic("ddpl_and2_x1", drift=("Y", -SETTLED_FRACTION * 1.2 * factor))
    if fails:
        with pytest.raises(MeasureError, match="still moving"):
            run.measure_point(w, ddpl_cell("ddpl_and2_x1"), "typ", plan, 0.039)
    else:
        run.measure_point(w, ddpl_cell("ddpl_and2_x1"), "typ", plan, 0.039)
