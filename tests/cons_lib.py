"""Helpers of the constraint-arc tests (tests/test_08e_constraints.py, test_08d, test_09c): the
committed Liberty (views/lib) that carries the input rails' setup_rising / hold_rising arcs
(`make constraints liberty-rewrite` writes them)."""
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import libread as L  # noqa: E402

from cellsynth import paths  # noqa: E402
from cellsynth.spec import spec  # noqa: E402

CORNERS = list(spec()["corners"])


def has_constraints(text):
    return any(t["attrs"].get("timing_type") in L.CONSTRAINT_TYPES
               for c in L.groups(L.parse(text), "cell") for p in L.groups(c, "pin")
               for t in L.groups(p, "timing"))


def sha256(path):
    return hashlib.sha256(Path(path).read_text().encode()).hexdigest()


def current_cells(corner):
    """The cells of the committed Liberty whose header netlist is the extraction now."""
    shas = {c: s for c, s in re.findall(r"^\s+(\S+): extracted \S+ sha256 ([0-9a-f]+)$",
                                        paths.liberty(corner).read_text(), re.M)}
    return sorted(c for c, s in shas.items() if paths.extracted(c).is_file() and sha256(paths.extracted(c)) == s)


def cons_lib(corner):
    """The committed Liberty of a corner; it must hold the constraint arcs."""
    p = paths.liberty(corner)
    assert has_constraints(p.read_text()), f"{p} has no constraint arcs: make constraints liberty-rewrite"
    return p


def delta_ns():
    return spec()["ddpl"]["delta_ps"] * 1e-3


def criterion(text):
    """{name: value} of the header's CONSTRAINT CRITERION line."""
    m = re.search(r"^ CONSTRAINT CRITERION: (.*?); search", text, re.M)
    assert m, "the Liberty header has no CONSTRAINT CRITERION line"
    return {k: float(v) for k, v in (x.strip().split(" ") for x in m.group(1).split(","))}
