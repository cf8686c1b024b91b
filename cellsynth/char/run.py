"""Characterise a cell at the spec's corners: parallel ngspice jobs, measurements, results dict."""
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import paths, spice
from ..spec import corner as spec_corner
from ..spec import spec
from . import deck as dk
from . import grid
from .cells import ddpl_cell
from .measure import (BASELINE_FRACTION, SETTLED_FRACTION, MeasureError, at, crossing,
                      edge_charge_dyn, integral, load_wave)

MAX_JOBS = 3          # at most 3 ngspice processes at a time (one thread each)


def corners():
    return list(spec()["corners"])


def _wave(plan_deck, run_dir):
    text, names = plan_deck
    spice.run(text, run_dir, name="deck")
    w = load_wave(Path(run_dir) / "wave.txt", names)
    w["time"] = w["time"] * 1e9                       # ns
    for k in list(w):
        if k.startswith("i("):
            w[k] = w[k] * 1e3                         # mA: mA*ns = pC, V*pC = pJ
    return w


def measure_point(w, cell, corner, plan, load_pf):
    """All figures of one table point from its waveform."""
    vdd = spec_corner(corner)["vdd_v"]
    th = grid.thresholds(corner)
    t = w["time"]
    idd = -w["i(vvdd)"]                 # current delivered by VDD into the cell
    iss = w["i(vvss)"]                  # current from the cell into VSS
    out = {"arcs": {}, "pincap": {}}
    edges = plan.edges
    rail_of = {i: o for i, o in cell.rails}
    for k, (ts, pin, d) in enumerate(edges):
        te = edges[k + 1][0] if k + 1 < len(edges) else plan.stop
        vin = w[f"v({dk.node(pin)})"]
        # pin capacitance: charge drawn from the input's source over the edge's window
        q = integral(t, -w[f"i({dk.source(pin)})"], ts, te)
        cap = q / vdd if d == "rise" else -q / vdd
        out["pincap"].setdefault(pin, {"rise": [], "fall": []})[d].append(cap)
        # which output switches on this edge
        if pin == cell.clock and d == "fall":
            prev = [e for e in edges[:k] if e[1] != cell.clock]
            outpin = rail_of[prev[-1][1]]               # the rail evaluated in this cycle
            odir = "fall"
        elif pin in rail_of and d == "rise":
            outpin, odir = rail_of[pin], "rise"
        else:
            continue
        vout = w[f"v({dk.node(outpin)})"]
        t_in = crossing(t, vin, th["delay_in"] * vdd, d, ts, te)
        t_out = crossing(t, vout, th["delay_out"] * vdd, odir, ts, te)
        lo, hi = th["slew_lo"] * vdd, th["slew_hi"] * vdd
        if odir == "rise":
            slew = crossing(t, vout, hi, "rise", ts, te) - crossing(t, vout, lo, "rise", ts, te)
        else:
            slew = crossing(t, vout, lo, "fall", ts, te) - crossing(t, vout, hi, "fall", ts, te)
        slew /= th["slew_derate"]
        settle_t = te - BASELINE_FRACTION * plan.window
        target = vdd if odir == "rise" else 0.0
        for p in cell.outputs:
            v_end = at(t, w[f"v({dk.node(p)})"], settle_t)
            exp = target if p == outpin else at(t, w[f"v({dk.node(p)})"], ts)
            if abs(v_end - exp) > SETTLED_FRACTION * vdd:
                raise MeasureError(f"{p} not settled ({v_end:.4f} V, expected {exp:.4f}) "
                                   f"{settle_t:.4g} ns after the {pin} {d} edge at {ts:.4g} ns")
        q_dd = edge_charge_dyn(t, idd, ts, te, t_out, plan.window)
        q_ss = edge_charge_dyn(t, iss, ts, te, t_out, plan.window)
        dv = abs(at(t, vout, te) - at(t, vout, ts))
        energy = 0.5 * vdd * (q_dd + q_ss) - 0.5 * vdd * load_pf * dv
        out["arcs"][(outpin, pin, odir)] = {"delay": t_out - t_in, "transition": slew,
                                            "energy": energy}
    return out


def measure_leak(log, states):
    """{when: pW} from the 'LEAK <k> <W>' lines of the leakage run's log."""
    got = {}
    for line in log.splitlines():
        tok = line.split()
        if len(tok) == 3 and tok[0] == "LEAK":
            got[int(tok[1])] = float(tok[2]) * 1e12
    if sorted(got) != list(range(len(states))):
        raise MeasureError(f"leakage run printed states {sorted(got)}, expected {len(states)}")
    return {name: got[k] for k, (name, _lv) in enumerate(states)}


def _point_job(netlist, cell, corner, i, j, tr, cl, run_dir):
    plan = dk.point_plan(cell, corner, tr, cl)
    w = _wave(dk.deck(netlist, cell, corner, plan, cl), run_dir)
    try:
        return measure_point(w, cell, corner, plan, cl)
    except MeasureError as e:
        raise MeasureError(f"{run_dir}: {e}") from None


def _leak_job(netlist, cell, corner, run_dir):
    text, states = dk.leak_deck(netlist, cell, corner)
    return measure_leak(spice.run(text, run_dir, name="leak"), states)


def characterise_all(netlist, corner_names=None, run_root=None, jobs=MAX_JOBS, log=None):
    """{corner: results} for one cell's netlist.  Jobs run in parallel (at most MAX_JOBS)."""
    jobs = max(1, min(int(jobs), MAX_JOBS))
    cell = ddpl_cell(netlist.cell)
    corner_names = corner_names or corners()
    run_root = Path(run_root) if run_root else paths.run_dir("char")
    futures = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c in corner_names:
            base = run_root / netlist.cell / netlist.kind / c
            trs, cls = grid.axes(c)
            futures[(c, "leak")] = ex.submit(_leak_job, netlist, cell, c, base / "leak")
            for i, tr in enumerate(trs):
                for j, cl in enumerate(cls):
                    futures[(c, i, j)] = ex.submit(_point_job, netlist, cell, c, i, j, tr, cl,
                                                   base / f"p{i}_{j}")
        results = {}
        for c in corner_names:
            trs, cls = grid.axes(c)
            pts = {(i, j): futures[(c, i, j)].result()
                   for i in range(len(trs)) for j in range(len(cls))}
            results[c] = _assemble(netlist, cell, c, pts, futures[(c, "leak")].result())
            if log:
                log(f"char: {netlist.cell} {c} done")
    for c, r in results.items():
        d = run_root / netlist.cell / netlist.kind / c
        (d / "results.json").write_text(json.dumps(r, indent=1, sort_keys=True))
    return results


def characterise(cell_name, corner_names=None, use_schematic=False, netlist_path=None,
                 run_root=None, jobs=MAX_JOBS, log=None):
    from .netlist import choose_netlist
    return characterise_all(choose_netlist(cell_name, use_schematic, netlist_path),
                            corner_names, run_root, jobs, log)


def _assemble(netlist, cell, corner, pts, leak):
    c = spec_corner(corner)
    trs, cls = grid.axes(corner)
    arcs = []
    keys = sorted({k for p in pts.values() for k in p["arcs"]},
                  key=lambda k: (cell.outputs.index(k[0]), k[1] == cell.clock, k[1]))
    for key in keys:
        out, rel, d = key
        tab = {f: [[pts[(i, j)]["arcs"][key][f] for j in range(len(cls))]
                   for i in range(len(trs))] for f in ("delay", "transition", "energy")}
        if rel == cell.clock:
            # precharge: launched by the CK fall (an edge arc, so that CK ends the clock
            # network at the cell and the rails stay data for STA)
            kind = {"timing_sense": None, "timing_type": "falling_edge"}
        else:
            kind = {"timing_sense": "positive_unate", "timing_type": "combinational"}
        arcs.append({"pin": out, "related_pin": rel, "edge": d, **kind, **tab})
    pins = {}
    for pin in (cell.clock,) + cell.inputs:
        caps = {}
        for d in ("rise", "fall"):
            vals = [v for p in pts.values() for v in p["pincap"][pin][d]]
            caps[d] = {"mean": sum(vals) / len(vals), "min": min(vals), "max": max(vals)}
        pins[pin] = caps
    order = [n for n in leak]
    return {"cell": cell.name, "corner": corner, "section": c["section"], "vdd_v": c["vdd_v"],
            "temp_c": c["temp_c"],
            "netlist": {"kind": netlist.kind, "source": netlist.source, "sha256": netlist.sha256},
            "index_1": list(trs), "index_2": list(cls), "index_text": list(grid.axis_text(corner)),
            "clock": cell.clock, "inputs": list(cell.inputs), "outputs": list(cell.outputs),
            "arcs": arcs, "pins": pins,
            "leakage": {n: leak[n] for n in order},
            "cell_leakage": sum(leak.values()) / len(leak)}
