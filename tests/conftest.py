"""Shared fixtures.  `make all` writes build/reports/signoff.json; a test session that finds it
missing runs the sign-off itself, once."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def make_words(var, mk="Makefile"):
    """The words of a make variable set with `VAR ?= ...` in the Makefile (or an mk/ file)."""
    import re
    m = re.search(rf"^{var}\s*\?=\s*(.+)$", (ROOT / mk).read_text(), re.M)
    return m.group(1).split()


LIBRARY = make_words("CELLS")               # the library's signed cells (the main job's CELLS)
GATES = make_words("GATES")                 # the two-input gates among them
BUFS = [c for c in LIBRARY if c not in GATES]   # the buffers (the Makefile's BUFS)
sys.path.insert(0, str(ROOT))


def run_py(args, env=None, cwd=ROOT):
    e = dict(os.environ, PYTHONPATH=str(ROOT))
    e.update(env or {})
    return subprocess.run([sys.executable, *args], cwd=cwd, env=e, capture_output=True, text=True)


@pytest.fixture(scope="session")
def signoff_report():
    from cellsynth import BUILD
    p = BUILD / "reports" / "signoff.json"
    if not p.exists():
        r = run_py(["-m", "cellsynth.signoff"])
        assert p.exists(), r.stdout + r.stderr
    return json.loads(p.read_text())


@pytest.fixture(scope="session")
def buf():
    from cellsynth.layout import build
    return build("ddpl_buf_x1")
