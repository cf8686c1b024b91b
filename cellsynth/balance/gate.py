"""The project's power-balance gate: NED and NSD of a cell at one temperature against the
limits in limits.yaml (fixed by the first extracted run of ddpl_buf_x1; see that file).

A figure passes when it is at most its limit; anything above fails, however little.
"""
from pathlib import Path

import yaml

LIMITS = Path(__file__).with_name("limits.yaml")
FIGURES = ("NED", "NSD")


def limits(path=LIMITS):
    with open(path) as f:
        data = yaml.safe_load(f)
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
