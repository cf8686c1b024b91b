"""4. Kit LVS (run_lvs.py) against the hand-written CDL, verdict read from the log; the damaged
copies each fail it."""
import pytest

import damage
from cellsynth import paths
from cellsynth.layout import build, to_gds
from cellsynth.signoff import lvs
from conftest import CASES, LIBRARY

CELL = "ddpl_buf_x1"


@pytest.mark.parametrize("cell", LIBRARY)
def test_cell_lvs_match(signoff_report, cell):
    assert signoff_report["cells"][cell]["lvs"]["match"] is True


def test_lvs_command_compares_top_ports():
    assert "--ignore_top_ports_mismatch" not in lvs.command("x.gds", "x.cdl", "x", "/tmp/x")


@pytest.mark.parametrize("log,ok", [
    ("... Selected IGNORE_TOP_PORTS_MISMATCH option: false\n strict port mode\n"
     " INFO : Congratulations! Netlists match.", True),
    ("... Selected IGNORE_TOP_PORTS_MISMATCH option: true\n strict port mode\n"
     " INFO : Congratulations! Netlists match.", False),
    ("... Selected IGNORE_TOP_PORTS_MISMATCH option: false\n INFO : Congratulations! Netlists match.", False),
    ("ERROR : Netlists don't match", False),
    ("", False)])
def test_verdict_from_log(log, ok):
    assert lvs.verdict(log) is ok


DAMAGES = {
    "precharge_removed": damage.precharge_removed,
    "only_contact_removed": damage.only_contact_removed,
    "inputs_swapped": damage.inputs_swapped,
}


@pytest.mark.parametrize("name", sorted(DAMAGES))
def test_damaged_layout_fails_lvs(tmp_path, buf, name):
    gds = to_gds(DAMAGES[name](buf), tmp_path / "dmg.gds")
    ok, _, log = lvs.run(gds, paths.cdl(CELL), CELL, tmp_path / "lvs")
    assert ok is False, log[-2000:]


def test_evaluation_branch_at_half_width_fails_lvs(tmp_path):
    """The layout drawn from a schematic whose MNA is half as wide, checked against ours."""
    gds = to_gds(build(CELL, CASES / "dmg_eval_half.cdl"), tmp_path / "dmg.gds")
    ok, _, log = lvs.run(gds, paths.cdl(CELL), CELL, tmp_path / "lvs")
    assert ok is False, log[-2000:]


def test_an_old_run_in_the_folder_does_not_decide(tmp_path, buf):
    """run_lvs.py reads every log in its run folder: a mismatch left there by an earlier run
    must not become this run's verdict."""
    bad = to_gds(damage.inputs_swapped(buf), tmp_path / "dmg.gds")
    good = to_gds(buf, tmp_path / "good.gds")
    assert lvs.run(bad, paths.cdl(CELL), CELL, tmp_path / "lvs")[0] is False
    ok, _, log = lvs.run(good, paths.cdl(CELL), CELL, tmp_path / "lvs")
    assert ok is True, log[-2000:]
