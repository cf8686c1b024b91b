"""Cell assembly: rows, rails, ties, wells and implants around the placed and routed devices,
and the GDS (gdstk, fixed timestamp, so the same inputs give the same bytes).

    python3 -m cellsynth.layout CELL [CELL ...]     -> build/gds/CELL.gds
"""
import datetime
import sys
from dataclasses import dataclass

import gdstk

from . import cdl, devices, paths
from .geom import Shapes
from .place import place
from .route import route
from .tech import tech

EPOCH = datetime.datetime.fromtimestamp(0, datetime.timezone.utc)   # fixed GDS timestamp


@dataclass
class Cell:
    name: str
    shapes: Shapes
    width: int
    height: int
    placement: object
    router: object


def build(cell, cdl_path=None):
    t = tech()
    sub = cdl.load(cell, cdl_path)
    pl = place(sub)
    s, rt = route(pl)
    W, H = pl.width, t.r("height")
    # rails and ties (row conventions)
    rail = t.r("rail", "width") // 2
    s.add("Metal1", 0, -rail, W, rail, "VSS")
    s.add("Metal1", 0, H - rail, W, H + rail, "VDD")
    devices.tie_strip(s, "p", 0, W, "VSS")
    devices.tie_strip(s, "n", 0, W, "VDD")
    nw = t.r("nwell", "y")
    e = t.r("nwell", "x_ext")
    s.add("NWell", -e, nw[0], W + e, nw[1], "VDD")
    ps = t.r("psd", "pmos_y")
    e = t.r("psd", "x_ext")
    s.add("pSD", -e, ps[0], W + e, ps[1], "")
    s.add(t.row["boundary_layer"], 0, 0, W, H, "")
    s.pins["VSS"] = [r for r in s.rects if r.layer == "Metal1" and r.net == "VSS" and r.y0 < 0]
    s.pins["VDD"] = [r for r in s.rects if r.layer == "Metal1" and r.net == "VDD" and r.y1 > H]
    return Cell(cell, s, W, H, pl, rt)


def to_gds(c, path):
    t = tech()
    lib = gdstk.Library("udpl_cellsynth", unit=1e-6, precision=1e-9)
    gc = lib.new_cell(c.name)
    for r in sorted(c.shapes.rects, key=lambda r: (r.layer, r.x0, r.y0, r.x1, r.y1)):
        l, d = t.layer(r.layer)
        gc.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=l, datatype=d))
    lp, dp = t.layer(t.row["pins"]["pin_layer"])
    lt, dt = t.layer(t.row["pins"]["text_layer"])
    for net in sorted(c.shapes.pins):
        rs = c.shapes.pins[net]
        for r in rs:
            gc.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000), layer=lp, datatype=dp))
        r = max(rs, key=lambda r: r.w * r.h)
        gc.add(gdstk.Label(net, (r.cx / 1000, r.cy / 1000), layer=lt, texttype=dt))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=EPOCH)
    return path


def main(argv):
    """python3 -m cellsynth.layout [--cdl FILE] CELL ...  (everything is checked before a byte is written)"""
    cdl_path = None
    if argv[:1] == ["--cdl"]:
        cdl_path, argv = argv[1], argv[2:]
    from . import kit
    kit.kit_root()
    cells = [build(c, cdl_path) for c in (argv or ["ddpl_buf_x1"])]
    for c in cells:
        p = to_gds(c, paths.gds(c.name))
        print(f"{c.name}: {c.width / 1000:.2f} x {c.height / 1000:.2f} um -> {p}")


if __name__ == "__main__":
    main(sys.argv[1:])
