"""Every power-balance figure recomputed with numpy from the raw traces, without .meas.

    python3 -m cellsynth.balance.metrics RUN_DIR [RUN_DIR ...]     # prints JSON figures

Reads RUN_DIR/manifest.json (what the columns are, the clock timing, the data bits) and
RUN_DIR/trace.txt (ngspice wrdata, wr_singlescale + wr_vecnames: one time column, then one
column per vector at the simulator's own time points).  Nothing here reads the .meas results.

    E(case, k) = VDD * trapezoid integral of -i(VDD) over [kT, (k+1)T], the window edges
                 interpolated linearly (the samples are not uniform)
    NED = (max E - min E) / max E,  NSD = sigma_E / E_avg (population sigma), over every
                 measured transition and every load case together
    CV(t) = std / |mean| across those same (case, transition) traces of the supply current,
                 each resampled at t = kT + j*dt, dt = the deck's output step, over one cycle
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
    """{case: {transition: E [J]}} for the measured cycles."""
    T, vdd, t = man["timing"]["period"], man["vdd"], tr["time"]
    out = {}
    for case, c in man["cases"].items():
        i = -tr[c["supply"]]
        out[case] = {lab: vdd * window_integral(t, i, k * T, (k + 1) * T)
                     for k, lab in transitions(man["bits"])}
    return out


def ned_nsd(values):
    v = np.asarray(values, dtype=float)
    return float((v.max() - v.min()) / v.max()), float(v.std() / v.mean())


def cycle_currents(man, tr):
    """(grid [s from cycle start], matrix [case x transition, sample]) of -i(VDD)."""
    T, t = man["timing"]["period"], tr["time"]
    dt = man["tstep"]
    n = int(round(T / dt))
    grid = np.arange(n) * dt
    rows, labels = [], []
    for case, c in man["cases"].items():
        i = -tr[c["supply"]]
        for k, lab in transitions(man["bits"]):
            rows.append(np.interp(k * T + grid, t, i))
            labels.append(f"{case}:{lab}")
    return grid, np.array(rows), labels


def cv_curve(mat):
    mean = mat.mean(axis=0)
    std = mat.std(axis=0)
    with np.errstate(divide="ignore", invalid="ignore"):
        cv = np.where(mean != 0, std / np.abs(mean), np.inf)
    return cv, mean, std


def cv_figures(man, tr):
    """CV summary: max, time-average, time above CV_THRESHOLD, and where it peaks.
    Also the CV of the cycle-average current (= NSD) as a cross-check."""
    grid, mat, _ = cycle_currents(man, tr)
    cv, mean, std = cv_curve(mat)
    dt = grid[1] - grid[0]
    finite = np.isfinite(cv)
    jmax = int(np.nanargmax(np.where(finite, cv, np.nan)))
    return {"CV_max": float(cv[jmax]), "CV_max_at_ns": float(grid[jmax] * 1e9),
            "CV_avg": float(np.mean(cv[finite])),
            "t_cv_over_ns": float(np.sum(cv > CV_THRESHOLD) * dt * 1e9),
            "cv_threshold": CV_THRESHOLD, "samples": int(len(grid)),
            "peak_current_uA": float(np.max(np.abs(mean)) * 1e6)}


def functional(man, tr):
    """Per measured cycle, that the cell did its job (so that E is the energy of a working cell).
    DDPL: both rails low late in precharge, high late in evaluation, the first rail as the bit
    says.  CMOS buffer: X at the bit's level late in the cycle.  Returns a list of problems."""
    T = man["timing"]["period"]
    tm = man["timing"]
    vdd, t = man["vdd"], tr["time"]
    bad = []
    for case, c in man["cases"].items():
        for k, b in enumerate(man["bits"]):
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
                else:
                    want = vdd if b else 0.0
                    if abs(np.interp(start + T - T / 20, t, v) - want) > 0.1 * vdd:
                        bad.append(f"{case} cycle {k}: {o} not at {b}")
            if man["kind"] == "dual":
                tc = {o: crossing(t, tr[vec], vdd / 2, ck_rise, start + T)
                      for o, vec in c["outputs"].items()}
                first = min(tc, key=tc.get)
                want = "Y" if b else "Y_N"
                if first != want:
                    bad.append(f"{case} cycle {k}: {first} rose first, bit {b} wants {want}")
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


def figures(run_dir):
    man, tr = load(run_dir)
    e = energies(man, tr)
    allv = [v for c in e.values() for v in c.values()]
    ned, nsd = ned_nsd(allv)
    per_case = {case: dict(zip(("NED", "NSD"), ned_nsd(list(v.values())))) for case, v in e.items()}
    return {"cell": man["cell"], "section": man["section"], "temp_c": man["temp_c"],
            "vdd": man["vdd"], "E": e, "E_avg": float(np.mean(allv)),
            "E_min": float(min(allv)), "E_max": float(max(allv)),
            "NED": ned, "NSD": nsd, "per_case": per_case,
            **cv_figures(man, tr), "functional_errors": functional(man, tr)}


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if not argv:
        sys.exit(__doc__)
    print(json.dumps([figures(d) for d in argv], indent=1))


if __name__ == "__main__":
    main()
