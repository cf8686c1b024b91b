"""Every power-balance figure recomputed with numpy from the raw traces, without .meas.

    python3 -m cellsynth.balance.metrics RUN_DIR [RUN_DIR ...]     # prints JSON figures

Reads RUN_DIR/manifest.json (what the columns are, the clock timing, the data words, the
measured cycles and their windows) and RUN_DIR/trace.txt (ngspice wrdata, wr_singlescale +
wr_vecnames: one time column, then one column per vector at the simulator's own time points).
Nothing here reads the .meas results.

    E(case, k) = VDD * trapezoid integral of -i(VDD) over cycle k's window [t0, t1] (from the
                 quiet middle of its precharge to the same point one period later; the ends
                 interpolated linearly, the samples are not uniform)
    NED = (max E - min E) / max E,  NSD = sigma_E / E_avg (population sigma), over every
                 measured cycle (each input transition several times) of every load case
    CV(t) = std / |mean| across those same (case, cycle) traces of the supply current, each
                 resampled at t = t0 + j*dt, dt = the deck's output step, over one window;
                 summarised over the whole window and over the evaluation phase (CK high)
    edges  20-80 % times of the driven input pins (the kit driver's output at the cell)
"""
import json
import sys
from pathlib import Path

import numpy as np

CV_THRESHOLD = 0.10      # a sample "leaks" when its CV exceeds 10 %; time above is reported


def read_trace(path):
    """{vector name: array}, 'time' included."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names, {data.shape[1]} columns")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def window_integral(t, y, a, b):
    """Trapezoid integral of the sampled y(t) over [a, b], ends interpolated."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def load(run_dir):
    run_dir = Path(run_dir)
    man = json.loads((run_dir / "manifest.json").read_text())
    tr = read_trace(run_dir / man["trace"])
    return man, tr


def transitions(bits):
    return [(k, f"{bits[k - 1]}->{bits[k]}") for k in range(1, len(bits))]


def energies(man, tr):
    """{case: {transition: [E [J] of each measured cycle with that transition]}}."""
    vdd, t = man["vdd"], tr["time"]
    out = {}
    for case, c in man["cases"].items():
        i = -tr[c["supply"]]
        row = out.setdefault(case, {})
        for w in man["windows"]:
            row.setdefault(w["label"], []).append(vdd * window_integral(t, i, w["t0"], w["t1"]))
    return out


def ned_nsd(values):
    v = np.asarray(values, dtype=float)
    return float((v.max() - v.min()) / v.max()), float(v.std() / v.mean())


def cycle_currents(man, tr):
    """(grid [s from window start], matrix [case x measured cycle, sample], labels) of -i(VDD)."""
    T, t = man["timing"]["period"], tr["time"]
    dt = man["tstep"]
    n = int(round(T / dt))
    grid = np.arange(n) * dt
    rows, labels = [], []
    for case, c in man["cases"].items():
        i = -tr[c["supply"]]
        for w in man["windows"]:
            rows.append(np.interp(w["t0"] + grid, t, i))
            labels.append(f"{case}:{w['label']}:{w['cycle']}")
    return grid, np.array(rows), labels


def cv_curve(mat):
    mean = mat.mean(axis=0)
    std = mat.std(axis=0)
    with np.errstate(divide="ignore", invalid="ignore"):
        cv = np.where(mean != 0, std / np.abs(mean), np.inf)
    return cv, mean, std


def _cv_summary(cv, grid, dt):
    finite = np.isfinite(cv)
    jmax = int(np.nanargmax(np.where(finite, cv, np.nan)))
    return {"max": float(cv[jmax]), "max_at_ns": float(grid[jmax] * 1e9),
            "avg": float(np.mean(cv[finite])),
            "t_over_ns": float(np.sum(cv > CV_THRESHOLD) * dt * 1e9)}


def cv_figures(runs):
    """CV summary over the whole window (CV_max, CV_avg, t_cv_over_ns) and over the evaluation
    phase only (CV_eval_max, CV_eval_avg, t_cv_eval_over_ns), and where the maximum is.
    runs: [(manifest, trace)] of one run point (one deck per load case)."""
    parts = [cycle_currents(man, tr) for man, tr in runs]
    grid = parts[0][0]
    mat = np.vstack([p[1] for p in parts])
    cv, mean, std = cv_curve(mat)
    dt = grid[1] - grid[0]
    whole = _cv_summary(cv, grid, dt)
    a, b = runs[0][0]["eval_phase"]
    ev = (grid >= a) & (grid < b)
    evs = _cv_summary(cv[ev], grid[ev], dt)
    return {"CV_max": whole["max"], "CV_max_at_ns": whole["max_at_ns"], "CV_avg": whole["avg"],
            "t_cv_over_ns": whole["t_over_ns"],
            "CV_eval_max": evs["max"], "CV_eval_max_at_ns": evs["max_at_ns"],
            "CV_eval_avg": evs["avg"], "t_cv_eval_over_ns": evs["t_over_ns"],
            "eval_phase_ns": [a * 1e9, b * 1e9], "traces": int(mat.shape[0]),
            "cv_threshold": CV_THRESHOLD, "samples": int(len(grid)),
            "peak_current_uA": float(np.max(np.abs(mean)) * 1e6)}


def level_crossings(t, v, level):
    """(times, +1 rising / -1 falling) of every crossing of `level`, linearly interpolated."""
    s = v >= level
    j = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return tc, np.where(s[j + 1], 1, -1)


def edge_times(t, v, vdd, after=0.0):
    """20-80 % times [s] of the rising and the falling edges of v after `after`:
    {'rise': [...], 'fall': [...]}.  Each edge is found at its 50 % crossing; its 20 % and
    80 % crossings are the nearest ones of the same direction on either side."""
    out = {"rise": [], "fall": []}
    t50, d50 = level_crossings(t, v, 0.5 * vdd)
    t20, d20 = level_crossings(t, v, 0.2 * vdd)
    t80, d80 = level_crossings(t, v, 0.8 * vdd)
    for tc, d in zip(t50, d50):
        if tc < after:
            continue
        lo = t20[(d20 == d) & ((t20 <= tc) if d > 0 else (t20 >= tc))]
        hi = t80[(d80 == d) & ((t80 >= tc) if d > 0 else (t80 <= tc))]
        if not len(lo) or not len(hi):
            continue
        a = lo.max() if d > 0 else lo.min()
        b = hi.min() if d > 0 else hi.max()
        out["rise" if d > 0 else "fall"].append(float(abs(a - b)))
    return out


def input_edges(man, tr):
    """{pin: {'rise': [min, max], 'fall': [min, max]}} of the 20-80 % times [s] at the cell's
    driven input pins over the measured windows, every load case together."""
    t, vdd = tr["time"], man["vdd"]
    t_first = man["windows"][0]["t0"]
    out = {}
    for case, c in man["cases"].items():
        for pin, vec in c.get("inputs", {}).items():
            e = edge_times(t, tr[vec], vdd, after=t_first)
            o = out.setdefault(pin, {"rise": [], "fall": []})
            o["rise"] += e["rise"]
            o["fall"] += e["fall"]
    return {p: {k: [min(v), max(v)] if v else None for k, v in d.items()} for p, d in out.items()}


def boundary_quiet(man, tr):
    """Largest |supply current| at any window end, as a fraction of the peak |current| of the
    run: a window that ends on an edge reads a large fraction, a quiet one ~1e-4 or less."""
    t = tr["time"]
    worst = 0.0
    for case, c in man["cases"].items():
        i = tr[c["supply"]]
        peak = np.max(np.abs(i[t >= man["windows"][0]["t0"]]))
        for w in man["windows"]:
            for x in (w["t0"], w["t1"]):
                worst = max(worst, abs(float(np.interp(x, t, i))) / peak)
    return worst


def _word(w):
    return (w,) if isinstance(w, int) else tuple(w)


def functional(man, tr):
    """Per measured cycle, that the cell did its job (so that E is the energy of a working cell).
    DDPL: both rails low late in precharge, high late in evaluation, the first rail as the
    cell's logic says (stimulus.LOGIC).  CMOS buffer: X at the bit's level late in the cycle.
    Returns a list of problems."""
    from .stimulus import logic_of
    tm = man["timing"]
    T = tm["period"]
    vdd, t = man["vdd"], tr["time"]
    logic = logic_of(man["cell"]) if man["kind"] == "dual" else None
    bad = []
    for case, c in man["cases"].items():
        for w in man["windows"]:
            k = w["cycle"]
            b = man["bits"][k]
            start = k * T
            ck_rise = start + T * (1 - tm["duty"])
            pre = ck_rise - T / 20
            late = start + T - tm["ramp"] - T / 20
            for o, vec in c["outputs"].items():
                v = tr[vec]
                if man["kind"] == "dual":
                    if np.interp(pre, t, v) > 0.1 * vdd:
                        bad.append(f"{case} cycle {k}: {o} not low in precharge")
                    if np.interp(late, t, v) < 0.9 * vdd:
                        bad.append(f"{case} cycle {k}: {o} not high late in evaluation")
                    if np.interp(w["t1"], t, v) > 0.1 * vdd:
                        bad.append(f"{case} cycle {k}: {o} not low at the window end")
                else:
                    want = vdd if b else 0.0
                    if abs(np.interp(start + T - T / 20, t, v) - want) > 0.1 * vdd:
                        bad.append(f"{case} cycle {k}: {o} not at {b}")
            if man["kind"] == "dual" and logic is not None:
                tc = {o: crossing(t, tr[vec], vdd / 2, ck_rise, start + T)
                      for o, vec in c["outputs"].items()}
                first = min(tc, key=tc.get)
                want = "Y" if logic(_word(b)) else "Y_N"
                if first != want:
                    bad.append(f"{case} cycle {k}: {first} rose first, word {b} wants {want}")
    return bad


def crossing(t, v, level, a, b, rising=True):
    """First time in [a, b] that v crosses level (linear interpolation); inf if none."""
    m = np.nonzero((t >= a) & (t <= b))[0]
    if len(m) < 2:
        return float("inf")
    vv, tt = v[m], t[m]
    s = (vv >= level) if rising else (vv <= level)
    j = np.nonzero(~s[:-1] & s[1:])[0]
    if not len(j):
        return float("inf")
    j = j[0]
    return float(tt[j] + (level - vv[j]) * (tt[j + 1] - tt[j]) / (vv[j + 1] - vv[j]))


def _merge_edges(parts):
    out = {}
    for d in parts:
        for pin, r in d.items():
            o = out.setdefault(pin, {"rise": None, "fall": None})
            for k, v in r.items():
                if v is not None:
                    o[k] = v if o[k] is None else [min(o[k][0], v[0]), max(o[k][1], v[1])]
    return out


def figures(run_dirs):
    """Every figure of one run point: run_dirs is one run folder or a list of them (one deck
    per load case of the same cell, section, temperature and MF)."""
    dirs = [run_dirs] if isinstance(run_dirs, (str, Path)) else list(run_dirs)
    runs = [load(d) for d in dirs]
    man = runs[0][0]
    e = {}
    for m, tr in runs:
        e.update(energies(m, tr))
    allv = [v for row in e.values() for vs in row.values() for v in vs]
    ned, nsd = ned_nsd(allv)
    per_case = {case: dict(zip(("NED", "NSD"), ned_nsd([v for vs in row.values() for v in vs])))
                for case, row in e.items()}
    # how far the repetitions of one (case, transition) differ: steady state
    rep = max((max(vs) - min(vs)) / max(vs) for row in e.values() for vs in row.values())
    return {"cell": man["cell"], "section": man["section"], "temp_c": man["temp_c"],
            "mf": man["mf"], "vdd": man["vdd"],
            "E": {c: {lab: float(np.mean(vs)) for lab, vs in row.items()} for c, row in e.items()},
            "E_cycles": e, "E_avg": float(np.mean(allv)),
            "E_min": float(min(allv)), "E_max": float(max(allv)), "n_cycles": len(allv),
            "NED": ned, "NSD": nsd, "per_case": per_case, "repeat_spread": float(rep),
            **cv_figures(runs),
            "input_edges_20_80": _merge_edges([input_edges(m, tr) for m, tr in runs]),
            "boundary_current_rel": max(boundary_quiet(m, tr) for m, tr in runs),
            "functional_errors": [x for m, tr in runs for x in functional(m, tr)]}


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if not argv:
        sys.exit(__doc__)
    print(json.dumps([figures(d) for d in argv], indent=1))   # one folder per point here


if __name__ == "__main__":
    main()
