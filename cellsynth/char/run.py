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
from .measure import (SETTLED_FRACTION, MeasureError, at, crossing, edge_charge_dyn,
                      integral, load_wave)

MAX_JOBS = 3          # at most 3 ngspice processes at a time (one thread each)


def corners():
    return list(spec()["corners"])


REUSE = False          # --reuse: a run folder whose deck.sp is the same deck, run through, is
                       # measured again without simulating (measurement changes only)


def _reusable(run_dir, text):
    d = Path(run_dir)
    try:
        if (d / "deck.sp").read_text() != text or not (d / "wave.txt").is_file():
            return False
        log = (d / "deck.out").read_text()
    except OSError:
        return False
    return "Timestep too small" not in log and not spice._errors(log)


def _wave(make_deck, run_dir):
    """Run make_deck(attempt) -> (text, names); a run stopped by 'Timestep too small' is run
    again with the next attempt's smaller step (deck.tran), at most deck.TRAN_TRIES runs."""
    reuse = [make_deck(k) for k in range(dk.TRAN_TRIES) if REUSE]
    reuse = [names for text, names in reuse if _reusable(run_dir, text)]
    for attempt in range(dk.TRAN_TRIES):
        if reuse:
            names = reuse[0]
            break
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
          the tables may use (evaluation: every legal rail order whose rail closes the output,
          case = the order's label; precharge: chain condition);
      precharge_low[(out, CK, 'fall')] = [...]  the precharge with the inputs already low;
      pincap[pin][dir] = [pF, ...]  every case (every rail order, both precharge conditions);
      hidden[pin][dir] = [pJ, ...]  energy of input edges that switch no output (CK rise, the
          rise of a rail that closes no network in that order)."""
    vdd = spec_corner(corner)["vdd_v"]
    th = grid.thresholds(corner)
    t = w["time"]
    idd = -w["i(vvdd)"]                 # current delivered by VDD into the cell
    iss = w["i(vvss)"]                  # current from the cell into VSS
    out = {"arcs": {}, "precharge_low": {}, "pincap": {}, "hidden": {}, "floating": {}}
    ck = cell.clock
    mid = th["delay_in"] * vdd

    def cap(pin, d, ts, te):
        q = integral(t, -w[f"i({dk.source(pin)})"], ts, te)
        out["pincap"].setdefault(pin, {"rise": [], "fall": []})[d].append(q / vdd if d == "rise" else -q / vdd)

    def settled(win, targets, what):
        """At the end of a full window every output is at its target, or where it was before
        the edge (before the burst, for the window that ends a burst).  An output that floats
        low (cells.DdplCell.floating: in evaluation, before its network closes, only its load
        holds it) is moved by coupling and has no level to return to: it must stay below the
        delay threshold over the window and be still over the window's quiescent end (within
        the same SETTLED_FRACTION of VDD); its lowest and highest levels are recorded."""
        ts, te, q = win[0], win[1], win[4]
        settle_t = q["after"][0]
        for p in cell.outputs:
            v = w[f"v({dk.node(p)})"]
            v_end, v0 = at(t, v, settle_t), at(t, v, q["start"])
            if p in cell.floating and p not in targets and v0 < th["delay_out"] * vdd:
                sel = (t >= q["start"]) & (t <= te)
                lo, hi = float(v[sel].min()), float(v[sel].max())
                fl = out["floating"].setdefault(p, {"min": lo, "max": hi})
                fl["min"], fl["max"] = min(fl["min"], lo), max(fl["max"], hi)
                if hi >= th["delay_out"] * vdd:
                    raise MeasureError(f"{p} rises to {hi:.4f} V after the {what} at {ts:.4g} ns "
                                       "before its network closes")
                if abs(at(t, v, te) - v_end) > SETTLED_FRACTION * vdd:
                    raise MeasureError(f"{p} still moving ({v_end:.4f} V to {at(t, v, te):.4f} V) "
                                       f"at the end of the window of the {what} at {ts:.4g} ns")
                continue
            exp = targets.get(p, v0)
            if abs(v_end - exp) > SETTLED_FRACTION * vdd:
                raise MeasureError(f"{p} not settled ({v_end:.4f} V, expected {exp:.4f}) "
                                   f"{settle_t:.4g} ns after the {what} at {ts:.4g} ns")

    def energy(win, tsw):
        """1/2*VDD*(Q_VDD + Q_VSS) of the window, quiescent currents removed, less
        1/2*C_load*VDD*|dV| of every output over the window."""
        ts, te, q = win[0], win[1], win[4]
        tsw = min(max(tsw, ts), te)
        q_dd = edge_charge_dyn(t, idd, ts, te, tsw, q["before"], q["after"])
        q_ss = edge_charge_dyn(t, iss, ts, te, tsw, q["before"], q["after"])
        e = 0.5 * vdd * (q_dd + q_ss)
        for o in cell.outputs:
            vo = w[f"v({dk.node(o)})"]
            e -= 0.5 * vdd * load_pf * abs(at(t, vo, te) - at(t, vo, ts))
        return e

    closes_at = {}                          # output -> end of the burst it rises in
    case = {}                               # owner ('arc', output, rail) -> its case dict
    for win in plan.windows:
        ts, te, kind, info, q = win
        vck = w[f"v({dk.node(ck)})"]
        if kind == "ck_rise":
            cap(ck, "rise", ts, te)
            settled(win, {}, "CK rise")
            tsw = crossing(t, vck, mid, "rise", ts, te)
            out["hidden"].setdefault(ck, {"rise": [], "fall": []})["rise"].append(energy(win, tsw))
        elif kind == "eval":
            rail, closes = info["rail"], info["closes"]
            end = q["end"]                  # a rail inside a burst is measured to its end
            cap(rail, "rise", ts, end)
            what = f"{rail} rise ({info['case']})"
            vin = w[f"v({dk.node(rail)})"]
            t_in = crossing(t, vin, mid, "rise", ts, end)
            if len(closes) > 1:
                raise MeasureError(f"{what}: closes {closes} at once: not a DDPL cell")
            for o in closes:
                closes_at[o] = end
                vo = w[f"v({dk.node(o)})"]
                if at(t, vo, ts) > th["delay_out"] * vdd:
                    raise MeasureError(f"{o} is above {th['delay_out']:g} VDD before its network "
                                       f"closes (the {what} at {ts:.4g} ns)")
                try:
                    t_out = crossing(t, vo, th["delay_out"] * vdd, "rise", ts, end)
                except MeasureError:
                    raise MeasureError(f"arc {rail} -> {o}: {o} does not rise after the {what} at "
                                       f"{ts:.4g} ns (the schematic's network says it closes)") from None
            if not q["short"]:
                settled(win, {o: vdd for o, e in closes_at.items() if e == te}, what)
            if info["cond"] != "chain":
                continue                    # the rails-low cycle: pin capacitances only
            owner = tuple(info["owner"])
            if owner[0] == "hidden":
                # the rail closes no network: its energy is the rail's hidden power
                out["hidden"].setdefault(rail, {"rise": [], "fall": []})["rise"].append(
                    energy(win, t_in))
            elif not closes:
                # later in the burst of the arc that owns it: the output still rises here
                case[owner]["energy"] += energy(win, t_in)
            else:
                o = closes[0]
                vo = w[f"v({dk.node(o)})"]
                case[owner] = {"delay": t_out - t_in, "case": info["case"],
                               "transition": _slew(t, vo, "rise", th, vdd, ts, end),
                               "energy": energy(win, t_out)}
                out["arcs"].setdefault((o, rail, "rise"), []).append(case[owner])
        elif kind == "rails_fall":
            for rail in cell.inputs:
                cap(rail, "fall", ts, te)
            settled(win, {}, "rails' fall")
        elif kind == "precharge":
            cap(ck, "fall", ts, te)
            if info == "chain":
                for rail in cell.inputs:          # the rails fall inside this window
                    cap(rail, "fall", ts, te)
            closes_at = {}
            settled(win, {o: 0.0 for o in cell.outputs}, "CK fall")
            t_in = crossing(t, vck, mid, "fall", ts, te)
            touts = {}
            figs = {}
            for o in cell.outputs:
                vo = w[f"v({dk.node(o)})"]
                touts[o] = crossing(t, vo, th["delay_out"] * vdd, "fall", ts, te)
                figs[o] = {"delay": touts[o] - t_in, "transition": _slew(t, vo, "fall", th, vdd, ts, te)}
            # one window, both rails precharging: its energy is shared equally by the two
            # precharge arcs (equal loads, mirrored halves)
            e = energy(win, sum(touts.values()) / len(touts)) / len(cell.outputs)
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
    (ts, te, _k, _i, _q), = plan.windows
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


def _mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs)


def submit(ex, netlist, corner_names=None, run_root=None, points=None):
    """Submit one cell's runs to the executor ex; returns collect() -> {corner: results}.
    points: None (every table point: the whole results of `_assemble`) or a list of (i, j):
    only those points, their transitions' chain sources and the leakage states
    (`_point_figures`, for a regeneration that checks part of a committed file)."""
    cell = ddpl_cell(netlist.cell)
    corner_names = corner_names or corners()
    run_root = Path(run_root) if run_root else paths.run_dir("char")
    futures = {}
    grid_of = {}
    for c in corner_names:
        trs, cls = grid.axes(c)
        grid_of[c] = [(i, j) for i in range(len(trs)) for j in range(len(cls))] \
            if points is None else [tuple(p) for p in points]
    for c in corner_names:
        base = run_root / netlist.cell / netlist.kind / c
        trs, cls = grid.axes(c)
        futures[(c, "leak")] = ex.submit(_leak_job, netlist, cell, c, base / "leak")
        # the chain condition's source, one per input transition (loaded by the smallest
        # table load): submitted before the points that wait on it
        for i in sorted({i for i, _j in grid_of[c]}):
            futures[(c, "chain", i)] = ex.submit(_chain_job, netlist, cell, c, trs[i], cls[0],
                                                 base / f"chain{i}")
    for c in corner_names:
        base = run_root / netlist.cell / netlist.kind / c
        trs, cls = grid.axes(c)
        for i, j in grid_of[c]:
            futures[(c, i, j)] = ex.submit(_point_job, netlist, cell, c, i, j, trs[i], cls[j],
                                           futures[(c, "chain", i)], base / f"p{i}_{j}")

    def collect(log=None):
        """{corner: results}; a corner where a point's measurement stops (MeasureError: an arc
        whose output does not rise, an output that rises before its network closes, ...) gets
        {'cell', 'corner', 'failed': [[i, j, message], ...]} for every such point instead."""
        results = {}
        for c in corner_names:
            pts, failed = {}, []
            for ij in grid_of[c]:
                try:
                    pts[ij] = futures[(c, *ij)].result()
                except MeasureError as e:
                    failed.append([*ij, str(e).split(": ", 1)[-1]])
            if failed:
                results[c] = {"cell": cell.name, "corner": c, "failed": failed,
                              "netlist": {"kind": netlist.kind, "source": netlist.source,
                                          "sha256": netlist.sha256}}
                d = run_root / netlist.cell / netlist.kind / c
                (d / ("results.json" if points is None else "points.json")).write_text(
                    json.dumps(results[c], indent=1, sort_keys=True))
                if log:
                    log(f"char: {netlist.cell} {c} NOT CHARACTERISED: {len(failed)} point(s) failed, "
                        f"[{failed[0][0]}][{failed[0][1]}] {failed[0][2]}")
                continue
            chains = {i: futures[(c, "chain", i)].result() for i in sorted({i for i, _ in grid_of[c]})}
            leak = futures[(c, "leak")].result()
            if points is None:
                results[c] = _assemble(netlist, cell, c, pts, leak, [chains[i] for i in sorted(chains)])
            else:
                results[c] = _point_figures(netlist, cell, c, pts, leak, chains)
            d = run_root / netlist.cell / netlist.kind / c
            name = "results.json" if points is None else "points.json"
            (d / name).write_text(json.dumps(results[c], indent=1, sort_keys=True))
            if log:
                log(f"char: {netlist.cell} {c} done")
        return results
    return collect


def characterise_all(netlist, corner_names=None, run_root=None, jobs=MAX_JOBS, log=None,
                     points=None):
    """{corner: results} for one cell's netlist.  Jobs run in parallel (at most MAX_JOBS)."""
    jobs = max(1, min(int(jobs), MAX_JOBS))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        collect = submit(ex, netlist, corner_names, run_root, points)
        return collect(log)


def _point_figures(netlist, cell, corner, pts, leak, chains):
    """The figures of a few table points, as the Liberty states them at those points: per arc
    (out, related, edge) the delay and transition of the slower case and the mean energy; the
    pins' capacitance cases; the chain sources of the points' transitions; the leakage."""
    out = {"cell": cell.name, "corner": corner,
           "netlist": {"kind": netlist.kind, "source": netlist.source, "sha256": netlist.sha256},
           "points": {}, "chain": {str(i): ch for i, ch in chains.items()},
           "leakage": dict(leak), "cell_leakage": sum(leak.values()) / len(leak)}
    for (i, j), p in pts.items():
        out["points"][f"{i},{j}"] = {
            "arcs": [{"pin": k[0], "related_pin": k[1], "edge": k[2],
                      "delay": max(x["delay"] for x in v), "transition": max(x["transition"] for x in v),
                      "energy": _mean(x["energy"] for x in v)} for k, v in sorted(p["arcs"].items())],
            "pincap": p["pincap"]}
    return out


def characterise(cell_name, corner_names=None, use_schematic=False, netlist_path=None,
                 run_root=None, jobs=MAX_JOBS, log=None):
    from .netlist import choose_netlist
    return characterise_all(choose_netlist(cell_name, use_schematic, netlist_path),
                            corner_names, run_root, jobs, log)


def _assemble(netlist, cell, corner, pts, leak, chains):
    """Delay and transition tables hold the slower case (max) of every case measured at a
    point: every legal rail order that exercises an evaluation arc, every order (chain
    condition) for the precharge arcs.  Energy tables hold the mean of the cases (the expected
    energy of the event over the legal orders, so that a cycle summed from the tables, each
    group weighted by how often the event occurs, is the mean cycle: cycle_weights).  The
    faster case (min) of each figure is kept beside them in the results ('fastest': the
    datasheet's), the most energy ('energy_max') and the cases' labels ('cases').  Pin
    capacitances: mean, min and max over every case of every point."""
    c = spec_corner(corner)
    trs, cls = grid.axes(corner)
    arcs = []
    want = {(o, r, "rise") for o, r in cell.arcs()} | {(o, cell.clock, "fall") for o in cell.outputs}
    for ij, p in pts.items():
        if set(p["arcs"]) != want:
            raise MeasureError(f"{cell.name} {corner} point {ij}: arcs measured "
                               f"{sorted(p['arcs'])}, the schematic's {sorted(want)}")
    keys = sorted(want, key=lambda k: (cell.outputs.index(k[0]), k[1] == cell.clock,
                                       cell.inputs.index(k[1]) if k[1] in cell.inputs else 0))

    def table(src, key, f, pick):
        return [[pick([x[f] for x in pts[(i, j)][src][key]]) for j in range(len(cls))]
                for i in range(len(trs))]

    def tables(src, key):
        return {"delay": table(src, key, "delay", max),
                "transition": table(src, key, "transition", max),
                "energy": table(src, key, "energy", _mean),
                "fastest": {f: table(src, key, f, min) for f in ("delay", "transition", "energy")},
                "energy_max": table(src, key, "energy", max)}

    for key in keys:
        out, rel, d = key
        if rel == cell.clock:
            # precharge: launched by the CK fall (an edge arc, so that CK ends the clock
            # network at the cell and the rails stay data for STA)
            kind = {"timing_sense": None, "timing_type": "falling_edge"}
        else:
            kind = {"timing_sense": "positive_unate", "timing_type": "combinational"}
        arcs.append({"pin": out, "related_pin": rel, "edge": d, **kind, **tables("arcs", key),
                     "cases": [x["case"] for x in pts[(0, 0)]["arcs"][key]]})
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
    # and its range over the loads (a gate's outputs float: the CK rise leaves them at a level
    # that depends on their load, and a rail's edge then draws a load-dependent charge)
    hidden, hidden_range = {}, {}
    for pin in sorted({q for p in pts.values() for q in p["hidden"]}):
        hidden[pin], hidden_range[pin] = {}, {}
        for d in ("rise", "fall"):
            if not pts[(0, 0)]["hidden"][pin][d]:
                continue
            per = [[_mean(pts[(i, j)]["hidden"][pin][d]) for j in range(len(cls))] for i in range(len(trs))]
            hidden[pin][d] = [_mean(row) for row in per]
            hidden_range[pin][d] = [[min(row), max(row)] for row in per]
    # the lowest and highest level of each floating output before its network closes
    floating = {}
    for p in pts.values():
        for o, f in p["floating"].items():
            g = floating.setdefault(o, dict(f))
            g["min"], g["max"] = min(g["min"], f["min"]), max(g["max"], f["max"])
    # one DDPL cycle, averaged over the legal orders: how often each group's event occurs
    orders = cell.orders()
    weights = {"arcs": {}, "hidden": {}}
    for _l, _w, seq in orders:
        for rail, closes, _short, owner in cell.schedule(seq):
            for o in closes:
                weights["arcs"][f"{rail}->{o}"] = weights["arcs"].get(f"{rail}->{o}", 0) + 1
            if owner[0] == "hidden":
                weights["hidden"][rail] = weights["hidden"].get(rail, 0) + 1
    weights["orders"] = len(orders)
    order = [n for n in leak]
    return {"cell": cell.name, "corner": corner, "section": c["section"], "vdd_v": c["vdd_v"],
            "temp_c": c["temp_c"],
            "netlist": {"kind": netlist.kind, "source": netlist.source, "sha256": netlist.sha256},
            "index_1": list(trs), "index_2": list(cls), "index_text": list(grid.axis_text(corner)),
            "clock": cell.clock, "inputs": list(cell.inputs), "outputs": list(cell.outputs),
            "arcs": arcs, "precharge_low": low, "pins": pins, "hidden": hidden,
            "hidden_range": hidden_range,
            "cycle_weights": weights, "pairs": [list(p) for p in cell.pairs],
            "floating_levels": floating,
            "chain": [{"index_1": tr, **ch} for tr, ch in zip(trs, chains)],
            "leakage": {n: leak[n] for n in order},
            "cell_leakage": sum(leak.values()) / len(leak)}
