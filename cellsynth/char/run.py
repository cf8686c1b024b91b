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


def _wave(make_deck, run_dir):
    """Run make_deck(attempt) -> (text, names); a run stopped by 'Timestep too small' is run
    again with the next attempt's smaller step (deck.tran), at most deck.TRAN_TRIES runs."""
    for attempt in range(dk.TRAN_TRIES):
        text, names = make_deck(attempt)
        try:
            spice.run(text, run_dir, name="deck")
            break
        except RuntimeError as e:
            if "Timestep too small" not in str(e) or attempt + 1 == dk.TRAN_TRIES:
                raise
    w = load_wave(Path(run_dir) / "wave.txt", names)
    w["time"] = w["time"] * 1e9                       # ns
    for k in list(w):
        if k.startswith("i("):
            w[k] = w[k] * 1e3                         # mA: mA*ns = pC, V*pC = pJ
    return w


def _slew(t, v, odir, th, vdd, ts, te):
    lo, hi = th["slew_lo"] * vdd, th["slew_hi"] * vdd
    if odir == "rise":
        s = crossing(t, v, hi, "rise", ts, te) - crossing(t, v, lo, "rise", ts, te)
    else:
        s = crossing(t, v, lo, "fall", ts, te) - crossing(t, v, hi, "fall", ts, te)
    return s / th["slew_derate"]


def measure_point(w, cell, corner, plan, load_pf):
    """All figures of one table point from its waveform (see deck.point_plan):
      arcs[(out, related, dir)] = [{'delay', 'transition', 'energy', 'case'}, ...]  every case
          the tables may use (evaluation: the rail first or second; precharge: chain condition);
      precharge_low[(out, CK, 'fall')] = [...]  the precharge with the inputs already low;
      pincap[pin][dir] = [pF, ...]  every case (both rail orders, both precharge conditions);
      hidden[pin][dir] = [pJ, ...]  energy of input edges that switch no output (CK rise)."""
    vdd = spec_corner(corner)["vdd_v"]
    th = grid.thresholds(corner)
    t = w["time"]
    idd = -w["i(vvdd)"]                 # current delivered by VDD into the cell
    iss = w["i(vvss)"]                  # current from the cell into VSS
    out = {"arcs": {}, "precharge_low": {}, "pincap": {}, "hidden": {}}
    rail_of = dict(cell.rails)
    ck = cell.clock
    mid = th["delay_in"] * vdd

    def cap(pin, d, ts, te):
        q = integral(t, -w[f"i({dk.source(pin)})"], ts, te)
        out["pincap"].setdefault(pin, {"rise": [], "fall": []})[d].append(q / vdd if d == "rise" else -q / vdd)

    def settled(ts, te, targets, what):
        settle_t = te - BASELINE_FRACTION * plan.window
        for p in cell.outputs:
            v_end = at(t, w[f"v({dk.node(p)})"], settle_t)
            exp = targets.get(p, at(t, w[f"v({dk.node(p)})"], ts))
            if abs(v_end - exp) > SETTLED_FRACTION * vdd:
                raise MeasureError(f"{p} not settled ({v_end:.4f} V, expected {exp:.4f}) "
                                   f"{settle_t:.4g} ns after the {what} at {ts:.4g} ns")

    def energy(ts, te, tsw, outs):
        q_dd = edge_charge_dyn(t, idd, ts, te, tsw, plan.window)
        q_ss = edge_charge_dyn(t, iss, ts, te, tsw, plan.window)
        e = 0.5 * vdd * (q_dd + q_ss)
        for o in outs:
            vo = w[f"v({dk.node(o)})"]
            e -= 0.5 * vdd * load_pf * abs(at(t, vo, te) - at(t, vo, ts))
        return e

    for ts, te, kind, info in plan.windows:
        vck = w[f"v({dk.node(ck)})"]
        if kind == "ck_rise":
            cap(ck, "rise", ts, te)
            settled(ts, te, {}, "CK rise")
            tsw = crossing(t, vck, mid, "rise", ts, te)
            out["hidden"].setdefault(ck, {"rise": [], "fall": []})["rise"].append(energy(ts, te, tsw, ()))
        elif kind == "eval":
            rail, pos = info
            o = rail_of[rail]
            cap(rail, "rise", ts, te)
            settled(ts, te, {o: vdd}, f"{rail} rise")
            vin, vo = w[f"v({dk.node(rail)})"], w[f"v({dk.node(o)})"]
            t_in = crossing(t, vin, mid, "rise", ts, te)
            t_out = crossing(t, vo, th["delay_out"] * vdd, "rise", ts, te)
            out["arcs"].setdefault((o, rail, "rise"), []).append(
                {"delay": t_out - t_in, "transition": _slew(t, vo, "rise", th, vdd, ts, te),
                 "energy": energy(ts, te, t_out, (o,)), "case": "first" if pos == 0 else "second"})
        elif kind == "rails_fall":
            for rail in cell.inputs:
                cap(rail, "fall", ts, te)
            settled(ts, te, {}, "rails' fall")
        elif kind == "precharge":
            cap(ck, "fall", ts, te)
            if info == "chain":
                for rail in cell.inputs:          # the rails fall inside this window
                    cap(rail, "fall", ts, te)
            settled(ts, te, {o: 0.0 for o in cell.outputs}, "CK fall")
            t_in = crossing(t, vck, mid, "fall", ts, te)
            touts = {}
            figs = {}
            for o in cell.outputs:
                vo = w[f"v({dk.node(o)})"]
                touts[o] = crossing(t, vo, th["delay_out"] * vdd, "fall", ts, te)
                figs[o] = {"delay": touts[o] - t_in, "transition": _slew(t, vo, "fall", th, vdd, ts, te)}
            # one window, both rails precharging: its energy is shared equally by the two
            # precharge arcs (equal loads, mirrored halves)
            e = energy(ts, te, sum(touts.values()) / len(touts), cell.outputs) / len(cell.outputs)
            dest = out["arcs"] if info == "chain" else out["precharge_low"]
            for o in cell.outputs:
                dest.setdefault((o, ck, "fall"), []).append({**figs[o], "energy": e, "case": info})
        else:
            raise MeasureError(f"unknown window {kind}")
    return out


def measure_chain(w, cell, corner, plan):
    """{'delay': CK 50 % -> c1 output 50 % (ns), 'ramp': 0-100 % time (ns) of a linear edge with
    the same 20-80 % slew, 'transition'} of c1's outputs falling after the CK fall (mean of the
    rails)."""
    vdd = spec_corner(corner)["vdd_v"]
    th = grid.thresholds(corner)
    t = w["time"]
    (ts, te, _k, _i), = plan.windows
    t_ck = crossing(t, w[f"v({dk.node(cell.clock)})"], th["delay_in"] * vdd, "fall", ts, te)
    d, s = [], []
    for o in cell.outputs:
        v = w[f"v(c1_{o.lower()})"]
        if at(t, v, ts) < (1 - SETTLED_FRACTION) * vdd:
            raise MeasureError(f"chain source: c1 {o} is not high before the CK fall ({at(t, v, ts):.3f} V)")
        d.append(crossing(t, v, th["delay_out"] * vdd, "fall", ts, te) - t_ck)
        s.append(_slew(t, v, "fall", th, vdd, ts, te))
    delay, slew = sum(d) / len(d), sum(s) / len(s)
    return {"delay": delay, "transition": slew,
            "ramp": slew * th["slew_derate"] / (th["slew_hi"] - th["slew_lo"])}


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


def _chain_job(netlist, cell, corner, tr, load, run_dir):
    plan = dk.chain_plan(cell, corner, tr, load)
    w = _wave(lambda k: dk.chain_deck(netlist, cell, corner, plan, load, attempt=k), run_dir)
    try:
        return measure_chain(w, cell, corner, plan)
    except MeasureError as e:
        raise MeasureError(f"{run_dir}: {e}") from None


def _point_job(netlist, cell, corner, i, j, tr, cl, chain_future, run_dir):
    chain = chain_future.result()           # submitted earlier: never waits on a queued job
    plan = dk.point_plan(cell, corner, tr, cl, chain)
    w = _wave(lambda k: dk.deck(netlist, cell, corner, plan, cl, attempt=k), run_dir)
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
            # the chain condition's source, one per input transition (loaded by the smallest
            # table load): submitted before the points that wait on it
            for i, tr in enumerate(trs):
                futures[(c, "chain", i)] = ex.submit(_chain_job, netlist, cell, c, tr, cls[0],
                                                     base / f"chain{i}")
        for c in corner_names:
            base = run_root / netlist.cell / netlist.kind / c
            trs, cls = grid.axes(c)
            for i, tr in enumerate(trs):
                for j, cl in enumerate(cls):
                    futures[(c, i, j)] = ex.submit(_point_job, netlist, cell, c, i, j, tr, cl,
                                                   futures[(c, "chain", i)], base / f"p{i}_{j}")
        results = {}
        for c in corner_names:
            trs, cls = grid.axes(c)
            pts = {(i, j): futures[(c, i, j)].result()
                   for i in range(len(trs)) for j in range(len(cls))}
            chains = [futures[(c, "chain", i)].result() for i in range(len(trs))]
            results[c] = _assemble(netlist, cell, c, pts, futures[(c, "leak")].result(), chains)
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


def _assemble(netlist, cell, corner, pts, leak, chains):
    """Tables hold the slower case (max) of every case measured at a point: the two rail orders
    for the evaluation arcs and both orders (chain condition) for the precharge arcs; energies
    likewise.  Pin capacitances: mean, min and max over every case of every point."""
    c = spec_corner(corner)
    trs, cls = grid.axes(corner)
    arcs = []
    keys = sorted({k for p in pts.values() for k in p["arcs"]},
                  key=lambda k: (cell.outputs.index(k[0]), k[1] == cell.clock, k[1]))

    def tables(src, key):
        return {f: [[max(x[f] for x in pts[(i, j)][src][key]) for j in range(len(cls))]
                    for i in range(len(trs))] for f in ("delay", "transition", "energy")}

    for key in keys:
        out, rel, d = key
        if rel == cell.clock:
            # precharge: launched by the CK fall (an edge arc, so that CK ends the clock
            # network at the cell and the rails stay data for STA)
            kind = {"timing_sense": None, "timing_type": "falling_edge"}
        else:
            kind = {"timing_sense": "positive_unate", "timing_type": "combinational"}
        arcs.append({"pin": out, "related_pin": rel, "edge": d, **kind, **tables("arcs", key)})
    low = [{"pin": k[0], "related_pin": k[1], "edge": k[2], **tables("precharge_low", k)}
           for k in sorted({k for p in pts.values() for k in p["precharge_low"]})]
    pins = {}
    for pin in (cell.clock,) + cell.inputs:
        caps = {}
        for d in ("rise", "fall"):
            vals = [v for p in pts.values() for v in p["pincap"][pin][d]]
            caps[d] = {"mean": sum(vals) / len(vals), "min": min(vals), "max": max(vals),
                       "n": len(vals)}
        pins[pin] = caps
    # hidden power: input edges that switch no output, per input transition (mean over loads)
    hidden = {}
    for pin in sorted({q for p in pts.values() for q in p["hidden"]}):
        hidden[pin] = {}
        for d in ("rise", "fall"):
            if not pts[(0, 0)]["hidden"][pin][d]:
                continue
            hidden[pin][d] = [sum(max(pts[(i, j)]["hidden"][pin][d]) for j in range(len(cls))) / len(cls)
                              for i in range(len(trs))]
    order = [n for n in leak]
    return {"cell": cell.name, "corner": corner, "section": c["section"], "vdd_v": c["vdd_v"],
            "temp_c": c["temp_c"],
            "netlist": {"kind": netlist.kind, "source": netlist.source, "sha256": netlist.sha256},
            "index_1": list(trs), "index_2": list(cls), "index_text": list(grid.axis_text(corner)),
            "clock": cell.clock, "inputs": list(cell.inputs), "outputs": list(cell.outputs),
            "arcs": arcs, "precharge_low": low, "pins": pins, "hidden": hidden,
            "chain": [{"index_1": tr, **ch} for tr, ch in zip(trs, chains)],
            "leakage": {n: leak[n] for n in order},
            "cell_leakage": sum(leak.values()) / len(leak)}
