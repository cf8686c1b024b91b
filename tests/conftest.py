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


def _make_cells():
    """The library's signed cells: the Makefile's CELLS (the main job signs off these)."""
    import re
    m = re.search(r"^CELLS\s*\?=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    return m.group(1).split()


LIBRARY = _make_cells()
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
