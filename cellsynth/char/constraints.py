"""Constraint arcs of the DDPL input rails: the rule "DDPL inputs are low while CK is low" (no
footer in the evaluation networks) checked by STA instead of removed by the circuit.

Per input rail, both to CK's rising edge (CK is the clock pin):
  setup_rising, fall_constraint: the latest fall of the rail before CK rises (CK 50 % minus the
      rail's 50 %, ns) that still leaves the cell correct;
  hold_rising, rise_constraint: the earliest rise of the rail relative to CK's rise (the rail's
      50 % minus CK's 50 %, ns; negative: before CK rises) that still leaves the cell correct.

CORRECT (a copy of the cell in cons_deck's time plan; fractions from constraints.yaml, the delay
threshold from the kit's Liberty, the settling fraction the characteriser's):
  (a) at CK's rising 50 % crossing every dynamic node (the gate of an output's pull-up PMOS, read
      from the netlist) is at or above (1 - node_margin) VDD and every output rail at or below
      low_level VDD (the cell is precharged); for setup also the constrained rail is at or below
      low_level VDD (it has fallen);
  (b) the evaluation that follows (the rails at the DDPL instants in a legal order: for setup
      one where the rail is a second rail and would, were it still up, close an output early;
      for hold one where it is the first rail) raises every output rail to within
      SETTLED_FRACTION of VDD at the plan's end, the outputs crossing the delay threshold in the
      order of the rails that close them, none more than early_gap DDPL gaps before it does in
      the reference copy (setup only: the same evaluation, the rail falling with the others).

Search: per table point one run per step holds, for every (kind, rail) still searched, `copies`
copies at offsets that split the current interval evenly (the first run also both ends and the
reference copy: every run has the same time plan, so its waveform is the first run's); the interval shrinks to the part between the last failing and the first passing offset
above it; after `steps` runs the table holds its passing end (conservative).  An interval whose
failing end passes holds that end and is marked unbounded (no failure found within the search);
one whose passing end fails stops the point (MeasureError).
"""
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import yaml

from .. import paths
from ..spec import corner as spec_corner
from . import cons_deck as cd
from . import grid
from .cells import ddpl_cell
from .measure import SETTLED_FRACTION, MeasureError, at, crossing

DATA = Path(__file__).with_name("constraints.yaml")
KINDS = ("setup", "hold")
LIBERTY = {"setup": ("setup_rising", "fall_constraint"), "hold": ("hold_rising", "rise_constraint")}
RESULTS = "constraints.json"


@lru_cache(maxsize=None)
def data():
    return yaml.safe_load(DATA.read_text())


def judge(w, cell, corner, plan, nodes, k, c, ref=None):
    """(ok, reason, {output: delay-threshold crossing time}) of copy k (see CORRECT above)."""
    crit = data()["criterion"]
    vdd = spec_corner(corner)["vdd_v"]
    th = grid.thresholds(corner)
    t = w["time"]
    ck = w[f"v({cd.ck_node(c.kind)})"]
    t_ck = crossing(t, ck, th["delay_in"] * vdd, "rise", plan.t0 - plan.r_ck, plan.t0 + plan.r_ck)
    why = []
    for o in cell.outputs:
        v = at(t, w[f"v(xc{k}.{nodes[o]})"], t_ck)
        if v < (1 - crit["node_margin"]) * vdd:
            why.append(f"node of {o} at {v:.3f} V when CK rises")
        v = at(t, w[f"v({cd.copy_node(k, o)})"], t_ck)
        if v > crit["low_level"] * vdd:
            why.append(f"{o} at {v:.3f} V when CK rises")
    if c.kind == "setup":
        v = at(t, w[f"v({cd.copy_node(k, c.rail)})"], t_ck)
        if v > crit["low_level"] * vdd:
            why.append(f"{c.rail} at {v:.3f} V when CK rises")
    times = {}
    for o in cell.outputs:
        v = w[f"v({cd.copy_node(k, o)})"]
        if at(t, v, plan.end) < (1 - SETTLED_FRACTION) * vdd:
            why.append(f"{o} at {at(t, v, plan.end):.3f} V at the end of the evaluation")
            continue
        try:
            times[o] = crossing(t, v, th["delay_out"] * vdd, "rise", t_ck, plan.end)
        except MeasureError:
            times[o] = t_ck            # above the threshold from CK's rise on: (a) says why
    order = [o for o, _r in cd.closing_order(cell, c.seq)]
    got = sorted((o for o in order if o in times), key=lambda o: times[o])
    if len(times) == len(order) and got != order:
        why.append(f"outputs rise in the order {got}, the rails close {order}")
    if ref is not None and c.kind == "setup":
        early = crit["early_gap"] * plan.gap
        for o, tt in times.items():
            if o in ref and tt < ref[o] - early:
                why.append(f"{o} rises {ref[o] - tt:.3f} ns before the reference copy")
    return not why, "; ".join(why), times


def _offsets(lo, hi, n):
    return [lo + (hi - lo) * m / (n + 1) for m in range(1, n + 1)]


def search_point(netlist, cell, corner, i, j, run_dir, log=None):
    """{(kind, rail): {'value', 'bounded', 'interval', 'order', 'non_monotone'}} at point (i, j),
    plus the run count and ngspice CPU seconds.  Raises MeasureError when a reference copy or a
    passing end fails."""
    from .run import _wave
    s = data()["search"]
    trs_in, trs_ck = grid.constraint_axes(corner)
    base = cd.point_plan(cell, corner, trs_in[i], trs_ck[j], s)
    ords = cd.orders(cell)
    nodes = cd.dynamic_nodes(netlist, cell)
    items = [(kind, rail) for kind in KINDS for rail in cell.inputs]
    iv = {it: [-base.w, base.w] for it in items}
    state = {it: "search" for it in items}
    nonmono = {it: 0 for it in items}
    ref_off = {"setup": base.w, "hold": base.e}
    runs, cpu = 0, 0.0
    refs = {}                 # (kind, rail) -> the reference copy's output times (first run)
    for step in range(s["steps"]):
        active = [it for it in items if state[it] == "search"]
        if not active:
            break
        plan = cd.point_plan(cell, corner, trs_in[i], trs_ck[j], s)
        tests, ref_k = {}, {}
        for it in active:
            lo, hi = iv[it]
            offs = ([lo, hi] if step == 0 else []) + _offsets(lo, hi, s["copies"])
            if step == 0:         # the same time plan every run: its waveform would not change
                ref_k[it] = len(plan.copies)
                plan.copies.append(cd.Copy(it[0], it[1], ref_off[it[0]], ords[it], ref=True))
            tests[it] = [(len(plan.copies) + m, x) for m, x in enumerate(offs)]
            plan.copies += [cd.Copy(it[0], it[1], x, ords[it]) for x in offs]
        d = Path(run_dir) / f"s{step}"
        w = _wave(lambda a: cd.deck(netlist, cell, corner, plan, attempt=a), d)
        runs += 1
        cpu += _cpu_seconds(d)
        for it in active:
            if step == 0:
                k = ref_k[it]
                ok, why, refs[it] = judge(w, cell, corner, plan, nodes, k, plan.copies[k])
                if not ok:
                    raise MeasureError(f"{d}: {it[0]} {it[1]}: the reference copy fails: {why}")
            res = {x: judge(w, cell, corner, plan, nodes, k, plan.copies[k], refs[it])[:2]
                   for k, x in tests[it]}
            lo, hi = iv[it]
            if step == 0:
                if not res[hi][0]:
                    raise MeasureError(f"{d}: {it[0]} {it[1]}: fails at the passing end {hi:.4g} ns: {res[hi][1]}")
                if res[lo][0]:
                    state[it] = "unbounded"
                    iv[it] = [lo, lo]
                    continue
            fails = [x for x, (ok, _w) in res.items() if not ok]
            f = max(fails + [lo])
            nonmono[it] += sum(1 for x, (ok, _w) in res.items() if ok and x < f)
            above = [x for x, (ok, _w) in res.items() if ok and x > f]
            iv[it] = [f, min(above + [hi])]
        if log:
            log(f"cons: {cell.name} {corner} [{i}][{j}] step {step}: {len(plan.copies)} copies")
    out = {}
    for it in items:
        out[it] = {"value": iv[it][1], "bounded": state[it] != "unbounded", "interval": list(iv[it]),
                   "order": list(ords[it]), "non_monotone": nonmono[it]}
    return out, runs, cpu


def _cpu_seconds(run_dir):
    """ngspice's own elapsed time of a run (the `rusage` line of its log; one thread), 0 when
    absent."""
    try:
        log = (Path(run_dir) / "deck.out").read_text()
    except OSError:
        return 0.0
    m = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(m[-1]) if m else 0.0


def submit(ex, netlist, corner_names, run_root, points=None, log=None):
    """Queue every point's search of one cell on the executor; collect() -> {corner: results}
    (also written to <run_root>/<cell>/<kind>/<corner>/constraints.json, or, with points,
    constraints.points.json)."""
    cell = ddpl_cell(netlist.cell)
    run_root = Path(run_root) if run_root else paths.run_dir("char")
    futs = {}
    for c in corner_names:
        n1, n2 = (len(a) for a in grid.constraint_axes(c))
        pts = [(i, j) for i in range(n1) for j in range(n2)] if points is None else [tuple(p) for p in points]
        base = run_root / netlist.cell / netlist.kind / c / "cons"
        for i, j in pts:
            futs[(c, i, j)] = ex.submit(_job, netlist, cell, c, i, j, base / f"p{i}_{j}", log)

    def collect():
        out = {}
        for c in corner_names:
            got = {(i, j): f.result() for (cc, i, j), f in futs.items() if cc == c}
            r = assemble(netlist, cell, c, got, partial=points is not None)
            d = run_root / netlist.cell / netlist.kind / c
            d.mkdir(parents=True, exist_ok=True)
            name = RESULTS if points is None else "constraints.points.json"
            (d / name).write_text(json.dumps(r, indent=1, sort_keys=True))
            out[c] = r
            if log:
                log(f"cons: {netlist.cell} {c} done ({r['runs']} runs, {r['cpu_s']:.0f} CPU-s)")
        return out
    return collect


def _job(netlist, cell, corner, i, j, run_dir, log):
    t0 = time.time()
    try:
        res, runs, cpu = search_point(netlist, cell, corner, i, j, run_dir, log)
    except MeasureError as e:
        return {"failed": str(e), "runs": 0, "cpu": 0.0, "wall": time.time() - t0}
    return {"res": res, "runs": runs, "cpu": cpu, "wall": time.time() - t0}


def assemble(netlist, cell, corner, got, partial=False):
    """The results dict of one cell and corner: one entry per (rail, kind) with its 4x4 table
    (index_1 the rail's transition, index_2 CK's), the bounded flags and final intervals."""
    c = spec_corner(corner)
    i1, i2 = grid.constraint_axes(corner)
    failed = [[i, j, g["failed"]] for (i, j), g in sorted(got.items()) if "failed" in g]
    r = {"cell": cell.name, "corner": corner, "section": c["section"], "vdd_v": c["vdd_v"],
         "temp_c": c["temp_c"], "clock": cell.clock,
         "netlist": {"kind": netlist.kind, "source": netlist.source, "sha256": netlist.sha256},
         "index_1": list(i1), "index_2": list(i2),
         "index_text": [list(x) for x in grid.constraint_axis_text(corner)],
         "template": grid.KIT_CONSTRAINT_TEMPLATE,
         "criterion": dict(data()["criterion"]), "search": dict(data()["search"]),
         "settled_fraction": SETTLED_FRACTION,
         "runs": sum(g["runs"] for g in got.values()), "cpu_s": sum(g["cpu"] for g in got.values()),
         "wall_s": sum(g["wall"] for g in got.values())}
    if failed:
        r["failed"] = failed
        return r
    if partial:
        r["points"] = {f"{i},{j}": [{"pin": rail, "kind": kind, **v} for (kind, rail), v in g["res"].items()]
                       for (i, j), g in sorted(got.items())}
        return r
    arcs = []
    for kind in KINDS:
        for rail in cell.inputs:
            cells_ = [[got[(i, j)]["res"][(kind, rail)] for j in range(len(i2))] for i in range(len(i1))]
            tt, tab = LIBERTY[kind]
            arcs.append({"pin": rail, "related_pin": cell.clock, "kind": kind, "timing_type": tt,
                         "table": tab, "values": [[x["value"] for x in row] for row in cells_],
                         "bounded": [[x["bounded"] for x in row] for row in cells_],
                         "interval": [[x["interval"] for x in row] for row in cells_],
                         "order": cells_[0][0]["order"],
                         "non_monotone": sum(x["non_monotone"] for row in cells_ for x in row)})
    r["constraints"] = arcs
    return r


def characterise(nets, corner_names, run_root, jobs, points=None, log=None):
    """{cell: {corner: results}} for the netlists, every point's search in one pool."""
    from .run import MAX_JOBS
    jobs = max(1, min(int(jobs), MAX_JOBS))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        collects = [(nl.cell, submit(ex, nl, corner_names, run_root, points, log)) for nl in nets]
        return {cell: col() for cell, col in collects}


def load(run_root, netlist, corner):
    """The stored constraint results of a cell and corner (None when there are none); their
    netlist must be the netlist's now."""
    f = Path(run_root) / netlist.cell / netlist.kind / corner / RESULTS
    if not f.is_file():
        return None
    r = json.loads(f.read_text())
    if r["netlist"]["sha256"] != netlist.sha256:
        raise SystemExit(f"char: {f} was made from another netlist than {netlist.source}")
    return r
