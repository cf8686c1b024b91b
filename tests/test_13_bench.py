"""13. The layout-engine benchmark's inputs (bench/engine/synth.py): a synthetic chain of N
transistors has exactly N M lines and is accepted by the project's CDL parser; the committed
60+ transistor case tests/cases/gen/gen_synth64.cdl is what the generator writes today.
(The benchmark itself, `make bench-engine`, is not a test: nothing here times anything.)"""
import sys

import pytest

from conftest import CASES, ROOT, run_py

sys.path.insert(0, str(ROOT / "bench" / "engine"))

import synth  # noqa: E402  (bench/engine)

from cellsynth import cdl  # noqa: E402

SYNTH = ROOT / "bench" / "engine" / "synth.py"


def m_lines(text):
    return [l for l in text.splitlines() if l.strip()[:1] in ("M", "m")]


@pytest.mark.parametrize("n", [8, 16, 32, 64])
def test_synth_has_n_devices_and_parses(tmp_path, n):
    out = tmp_path / f"synth_chain{n}.cdl"
    r = run_py([str(SYNTH), str(n), str(out)])
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert len(m_lines(text)) == n
    cells = cdl.parse(out)
    assert list(cells) == [f"synth_chain{n}"]
    c = cells[f"synth_chain{n}"]
    assert len(c.devices) == n
    assert {"A", "Y", "VDD", "VSS"} <= set(c.pins)
    assert {m.model for m in c.devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert text == synth.generate(n)          # the CLI writes what the function returns


def test_committed_gen_synth64_is_fresh(tmp_path):
    out = tmp_path / "gen_synth64.cdl"
    r = run_py([str(SYNTH), "64", str(out), "gen_synth64"])
    assert r.returncode == 0, r.stderr
    committed = CASES / "gen" / "gen_synth64.cdl"
    assert committed.read_text() == out.read_text(), \
        "regenerate: python3 bench/engine/synth.py 64 tests/cases/gen/gen_synth64.cdl gen_synth64"
    assert len(cdl.parse(committed)["gen_synth64"].devices) == 64
