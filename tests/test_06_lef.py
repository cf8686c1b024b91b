"""6. LEF view: committed equals regenerated, pins on their layout shapes, the row's keywords."""
import re

import pytest

from cellsynth import paths
from cellsynth.signoff import views
from conftest import LIBRARY

CELL = "ddpl_buf_x1"


@pytest.mark.parametrize("cell", LIBRARY)
def test_committed_lef_equals_regenerated(signoff_report, cell):
    assert signoff_report["cells"][cell]["lef_equal"] is True


@pytest.mark.parametrize("cell", LIBRARY)
def test_lef_pins_on_layout_shapes(signoff_report, cell):
    assert signoff_report["cells"][cell]["lef_faults"] == []


@pytest.mark.parametrize("cell", LIBRARY)
def test_lef_keywords(cell):
    t = paths.lef(cell).read_text()
    for k in ("CLASS CORE ;", "SITE CoreSite ;", "SYMMETRY X Y ;", "OBS", "USE POWER ;", "USE GROUND ;"):
        assert k in t
    layers = set(re.findall(r"LAYER (\S+) ;", t))
    assert layers <= {"Metal1", "Metal2"}
    for pin in ("A", "A_N", "CK", "Y", "Y_N", "VDD", "VSS"):
        assert re.search(rf"PIN {pin}\b.*?LAYER Metal1 ;.*?END {pin}\b", t, re.S), pin


def test_lef_pin_moved_off_its_shape_is_caught(tmp_path):
    t = paths.lef(CELL).read_text()
    m = re.search(r"(PIN A\b.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", t, re.S)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    moved = t[:m.start(2)] + f"{x0:.3f} {y0 + 0.5:.3f} {x1:.3f} {y1 + 0.5:.3f}" + t[m.end(5):]
    p = tmp_path / "moved.lef"
    p.write_text(moved)
    faults = views.lef_faults(p, paths.gds(CELL), CELL)
    assert any("LEF pin A " in f for f in faults), faults
