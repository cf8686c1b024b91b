"""Helpers of the constraint-arc tests (tests/test_08e_constraints.py, test_08d, test_09c): the
Liberty that carries the input rails' setup_rising / hold_rising arcs.

Until views/lib is regenerated with them, that Liberty is made here, into build/, from the
committed file and the stored constraint results (build/runs/char/<cell>/extracted/<corner>/
constraints.json, `make constraints`) by `python3 -m cellsynth.char --constraints-into`, for the
cells of the committed file whose header names the netlist of build/extract now (the same
sha256 as the stored constraints: the command refuses any other).  Once views/lib has them, the
committed file is used as it is.
"""
import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "indep"))

import libread as L  # noqa: E402

from cellsynth import BUILD, paths  # noqa: E402
from cellsynth.spec import spec  # noqa: E402

CORNERS = list(spec()["corners"])
OUT = BUILD / "test_cons" / "lib"
RUNS = BUILD / "runs" / "char"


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


def _make():
    out = {}
    for c in CORNERS:
        text = paths.liberty(c).read_text()
        if has_constraints(text):
            out[c] = paths.liberty(c)
            continue
        cells = current_cells(c)
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        r = subprocess.run([sys.executable, "-m", "cellsynth.char", *cells, "--runs", str(RUNS),
                            "--constraints-into", str(paths.liberty(c)), "--out", str(OUT)],
                           cwd=ROOT, env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        out[c] = OUT / paths.liberty(c).name
    return out


def cons_libs():
    """{corner: path of the Liberty with constraint arcs} (made once per session)."""
    OUT.mkdir(parents=True, exist_ok=True)
    uid = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"   # one session
    with open(OUT / "make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        mark = OUT / f"made.{uid}"
        if mark.exists():
            return {c: Path(p) for c, p in (x.split("=", 1) for x in mark.read_text().split())}
        for old in OUT.glob("made.*"):
            old.unlink()
        got = _make()
        mark.write_text(" ".join(f"{c}={p}" for c, p in got.items()))
        return got


def cons_lib(corner):
    return cons_libs()[corner]


def delta_ns():
    return spec()["ddpl"]["delta_ps"] * 1e-3


def criterion(text):
    """{name: value} of the header's CONSTRAINT CRITERION line."""
    m = re.search(r"^ CONSTRAINT CRITERION: (.*?); search", text, re.M)
    assert m, "the Liberty header has no CONSTRAINT CRITERION line"
    return {k: float(v) for k, v in (x.strip().split(" ") for x in m.group(1).split(","))}
