"""Measurements on the wrdata output of a table-point or leakage transient (numpy only)."""
import numpy as np

BASELINE_FRACTION = 0.1       # quiescent current = mean over the last 10 % of a window
SETTLED_FRACTION = 0.02       # an output must be within 2 % of VDD of its rail before the next edge


class MeasureError(RuntimeError):
    pass


def load_wave(path, names):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(head) != data.shape[1]:
        raise MeasureError(f"{path}: {len(head)} names for {data.shape[1]} columns")
    want = [n.lower() for n in names]
    got = [h.lower() for h in head]
    cols = {}
    for n in want:
        alias = {n, n.replace("i(", "").replace(")", "") + "#branch"}
        idx = [k for k, h in enumerate(got) if h in alias]
        if not idx:
            raise MeasureError(f"{path}: no column {n} in {head}")
        cols[n] = data[:, idx[0]]
    return cols


def crossing(t, v, level, direction, t0, t1=None):
    """First time in [t0, t1] where v crosses level going 'rise' or 'fall' (linear interp)."""
    sel = np.nonzero((t >= t0) & ((t <= t1) if t1 is not None else True))[0]
    if len(sel) < 2:
        raise MeasureError(f"no samples in [{t0}, {t1}]")
    vv = v[sel]
    above = vv >= level
    if direction == "rise":
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(k):
        raise MeasureError(f"no {direction} crossing of {level:.4g} V in [{t0:.4g}, {t1}]")
    i = sel[k[0]]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] with linear interpolation at the ends."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    trap = getattr(np, "trapezoid", None) or np.trapz
    return float(trap(yy, tt))


def mean(t, y, t0, t1):
    return integral(t, y, t0, t1) / (t1 - t0)


def at(t, y, t0):
    return float(np.interp(t0, t, y))


def edge_charge_dyn(t, i, ts, te, tsw, before, after):
    """Charge of i over [ts, te] less the quiescent current before the switching time tsw
    (the mean over the interval `before`, e.g. the last BASELINE_FRACTION of the window before
    ts) and after it (the mean over `after`, e.g. the last BASELINE_FRACTION of [ts, te])."""
    return (integral(t, i, ts, te) - mean(t, i, *before) * (tsw - ts)
            - mean(t, i, *after) * (te - tsw))
