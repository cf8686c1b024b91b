"""12. Bad input stops with the file and line and writes nothing; an unknown kit is 'nokit'."""
import pytest

from conftest import CASES, run_py

BAD = {
    "bad_model.cdl": ("bad_model.cdl:4:", "unknown model"),
    "bad_noends.cdl": ("bad_noends.cdl:2:", "no .ENDS"),
    "bad_unconnected.cdl": ("bad_unconnected.cdl:2:", "pin A_N is not connected"),
    "bad_offgrid.cdl": ("bad_offgrid.cdl:5:", "off the 0.005 um grid"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_cdl_stops_and_writes_nothing(tmp_path, case):
    out = tmp_path / "build"
    r = run_py(["-m", "cellsynth.layout", "--cdl", str(CASES / case), "ddpl_buf_x1"],
               env={"UDPL_BUILD": str(out)})
    where, what = BAD[case]
    assert r.returncode != 0
    assert where in r.stderr and what in r.stderr, r.stderr
    assert not out.exists()


def test_good_cdl_writes_the_gds(tmp_path):
    out = tmp_path / "build"
    r = run_py(["-m", "cellsynth.layout", "ddpl_buf_x1"], env={"UDPL_BUILD": str(out)})
    assert r.returncode == 0, r.stderr
    assert (out / "gds" / "ddpl_buf_x1.gds").stat().st_size > 0


TOOLS = [["-m", "cellsynth.layout", "ddpl_buf_x1"],
         ["-m", "cellsynth.signoff", "ddpl_buf_x1"],
         ["-m", "cellsynth.views.lef", "ddpl_buf_x1"],
         ["-m", "cellsynth.extract", "ddpl_buf_x1"],
         ["-m", "cellsynth.postsim", "ddpl_buf_x1"],
         ["-m", "cellsynth.char", "ddpl_buf_x1"],
         ["-m", "cellsynth.views.verilog"],
         ["-m", "cellsynth.balance", "ddpl_buf_x1"],
         ["-m", "cellsynth.block", "all"]]


@pytest.mark.parametrize("env", [{"UDPL_KIT": "sky130A"}, {"PDK_ROOT": "/nonexistent"}])
@pytest.mark.parametrize("tool", TOOLS, ids=[t[1] for t in TOOLS])
def test_unknown_kit_is_nokit(tmp_path, env, tool):
    """The tool says nokit and stops; nothing is written, neither in build/ nor in the tree."""
    from conftest import ROOT
    out = tmp_path / "build"
    before = {p: p.stat().st_mtime_ns for d in ("views", "reports") for p in (ROOT / d).rglob("*")}
    r = run_py(tool, env=dict(env, UDPL_BUILD=str(out)))
    after = {p: p.stat().st_mtime_ns for d in ("views", "reports") for p in (ROOT / d).rglob("*")}
    assert before == after
    assert r.returncode != 0
    assert r.stderr.strip().splitlines()[-1].startswith("nokit:"), r.stderr
    assert not out.exists()
