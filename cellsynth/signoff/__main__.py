"""Sign-off of the library's cells: kit DRC (lone cell and abutment array), kit LVS against the
hand-written CDL, row conventions, XOR against the kit, LEF against the layout.

    python3 -m cellsynth.signoff [CELL ...]      -> build/reports/signoff.json, exit 1 on a fault
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import BUILD, paths
from ..layout import build, to_gds
from ..views import lef
from . import abut, drc, lvs, views, xor

DEFAULT_CELLS = ["ddpl_buf_x1"]


def signoff(cells, jobs=3):
    t0 = time.time()
    rep = {"cells": {}, "array": {}}
    built = {}
    for c in cells:
        built[c] = build(c)
        to_gds(built[c], paths.gds(c))
    arr = abut.build_array({c: paths.gds(c) for c in cells}, BUILD / "gds" / "abut_array.gds")
    with ThreadPoolExecutor(jobs) as ex:
        fut = {}
        for c in cells:
            fut[(c, "drc")] = ex.submit(drc.run, paths.gds(c), c, paths.run_dir("drc", c))
            fut[(c, "lvs")] = ex.submit(lvs.run, paths.gds(c), paths.cdl(c), c, paths.run_dir("lvs", c))
        fut[("array", "drc")] = ex.submit(drc.run, arr, "abut_array", paths.run_dir("drc", "abut_array"))
        for c in cells:
            regen = BUILD / "views" / "lef" / f"{c}.lef"
            lef.write([built[c]], regen)
            r = rep["cells"][c] = {
                "width_um": built[c].width / 1000, "height_um": built[c].height / 1000,
                "row_faults": abut.row_faults(paths.gds(c), c),
                "kit_equal": xor.equal_kit_cells(paths.gds(c), c),
                "lef_equal": regen.read_text() == paths.lef(c).read_text() if paths.lef(c).exists() else False,
                "lef_faults": views.lef_faults(paths.lef(c), paths.gds(c), c) if paths.lef(c).exists()
                else [f"{paths.lef(c)} missing"],
            }
            v, dt, _ = fut[(c, "drc")].result()
            r["drc"] = {"violations": dict(v), "count": sum(v.values()), "seconds": round(dt, 1)}
            ok, dt, _ = fut[(c, "lvs")].result()
            r["lvs"] = {"match": ok, "seconds": round(dt, 1)}
        v, dt, _ = fut[("array", "drc")].result()
        rep["array"] = {"cells": cells, "violations": dict(v), "count": sum(v.values()), "seconds": round(dt, 1)}
    rep["seconds"] = round(time.time() - t0, 1)
    out = BUILD / "reports" / "signoff.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1, sort_keys=True))
    return rep


def faults(rep):
    f = []
    for c, r in rep["cells"].items():
        if r["drc"]["count"]:
            f.append(f"{c}: DRC {r['drc']['violations']}")
        if not r["lvs"]["match"]:
            f.append(f"{c}: LVS mismatch")
        f += [f"{c}: {x}" for x in r["row_faults"] + r["lef_faults"]]
        if r["kit_equal"]:
            f.append(f"{c}: equal to kit cell(s) {r['kit_equal']}")
        if not r["lef_equal"]:
            f.append(f"{c}: committed LEF differs from the regenerated one (make lef)")
    if rep["array"]["count"]:
        f.append(f"abutment array: DRC {rep['array']['violations']}")
    return f


def main(argv):
    from .. import kit
    kit.kit_root()          # an unknown kit stops here, before anything is written
    rep = signoff(argv or DEFAULT_CELLS)
    for c, r in rep["cells"].items():
        print(f"{c}: {r['width_um']} x {r['height_um']} um, DRC {r['drc']['count']} ({r['drc']['seconds']} s), "
              f"LVS {'match' if r['lvs']['match'] else 'MISMATCH'} ({r['lvs']['seconds']} s)")
    print(f"abutment array: DRC {rep['array']['count']} ({rep['array']['seconds']} s); total {rep['seconds']} s")
    f = faults(rep)
    for x in f:
        print("FAULT", x)
    return 1 if f else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
