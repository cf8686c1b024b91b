"""The project's power-balance gates (limits.yaml):

  * NED and NSD of a cell at one run point against `limits` (fixed by the first extracted run
    of ddpl_buf_x1; see that file).  A figure passes when it is at most its limit; anything
    above fails, however little.
  * E_avg against the cell's nominal energy per cycle (`energy`: per cell, a relative window
    and the nominal E_avg at each gated (temperature, MF) of the spec section).  It passes when
    |E_avg / E_nominal - 1| <= window; it catches what NED and NSD cannot see because both
    rails still switch every cycle: a missing precharge device, an extra load inside the cell.
"""
from pathlib import Path

import yaml

LIMITS = Path(__file__).with_name("limits.yaml")
FIGURES = ("NED", "NSD")


def _data(path=LIMITS):
    with open(path) as f:
        return yaml.safe_load(f)


def limits(path=LIMITS):
    data = _data(path)
    return {k: float(data["limits"][k]["max"]) for k in FIGURES}


def check(figs, lim=None):
    """Failures (list of strings, empty = pass) of a {'NED': x, 'NSD': y} figure set."""
    lim = lim or limits()
    out = []
    for k in FIGURES:
        if k not in figs:
            out.append(f"{k} missing")
        elif not figs[k] <= lim[k]:          # NaN fails too
            out.append(f"{k} {figs[k]:.4g} > limit {lim[k]:.4g}")
    return out


def failed_figures(figs, lim=None):
    """Names of the figures that fail."""
    return [f.split()[0] for f in check(figs, lim)]


def energy_nominal(cell, section, temp_c, mf, path=LIMITS):
    """(E_nominal [J], window_rel) of a cell at a run point, or None if the project stores no
    nominal there (a cell without any `energy` entry: None everywhere)."""
    ent = (_data(path).get("energy") or {}).get(cell)
    if not ent or ent["section"] != section:
        return None
    row = ent["E_avg_fJ"].get(temp_c) or ent["E_avg_fJ"].get(str(temp_c)) or {}
    for k, v in row.items():
        if float(k) == float(mf):
            return float(v) * 1e-15, float(ent["window_rel"])
    return None


def check_energy(e_avg, nominal):
    """Failures (list of strings, empty = pass) of an E_avg [J] against (E_nominal, window)."""
    if nominal is None:
        return ["E_avg: no nominal stored (cellsynth/balance/limits.yaml `energy`)"]
    e0, w = nominal
    dev = e_avg / e0 - 1
    if not abs(dev) <= w:                     # NaN fails too
        return [f"E_avg {e_avg * 1e15:.4f} fJ is {dev * 100:+.3f} % from the nominal "
                f"{e0 * 1e15:.4f} fJ (window +-{w * 100:g} %)"]
    return []
