"""Sign-off of the library's cells: kit DRC (lone cell and abutment array), kit LVS against the
hand-written CDL, row conventions, XOR against the kit, LEF against the layout.

    python3 -m cellsynth.signoff [CELL ...]      -> build/reports/signoff.json, exit 1 on a fault
    python3 -m cellsynth.signoff --suite         the engine's suite (cells/suite.yaml): every
                                                 signed CDL laid out, kit DRC and LVS, own check
                                                 -> build/reports/suite.json and suite.md
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import BUILD, ROOT, paths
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


def _kit_faults(c, r):
    """The kit DRC and LVS verdicts of one cell's report entry."""
    f = []
    if r["drc"]["count"]:
        f.append(f"{c}: DRC {r['drc']['violations']}")
    if not r["lvs"]["match"]:
        f.append(f"{c}: LVS mismatch")
    return f


def faults(rep):
    f = []
    for c, r in rep["cells"].items():
        f += _kit_faults(c, r)
        f += [f"{c}: {x}" for x in r["row_faults"] + r["lef_faults"]]
        if r["kit_equal"]:
            f.append(f"{c}: equal to kit cell(s) {r['kit_equal']}")
        if not r["lef_equal"]:
            f.append(f"{c}: committed LEF differs from the regenerated one (make lef)")
    if rep["array"]["count"]:
        f.append(f"abutment array: DRC {rep['array']['violations']}")
    return f


def suite_cells():
    """{cell: cdl path} of the signed suite, and the unmet ones with their reasons."""
    import yaml
    from .. import CELLS, ROOT
    data = yaml.safe_load((CELLS / "suite.yaml").read_text())
    where = {"library": CELLS, "gen": ROOT / "tests" / "cases" / "gen"}
    signed = {c: where[k] / f"{c}.cdl" for k, cs in data["signed"].items() for c in cs}
    return signed, dict(data.get("unmet") or {})


def _suite_layout(c, cdl, out):
    """One suite cell laid out (in a worker process): its GDS and its figures."""
    from ..layout import own_check
    t1 = time.time()
    cell = build(c, cdl)
    to_gds(cell, out / f"{c}.gds")
    return {"cdl": str(cdl.relative_to(ROOT)),
            "transistors": sum(d.m for d in cell.subckt.devices), "width_um": cell.width / 1000,
            "area_um2": round(cell.width * cell.height / 1e6, 3),
            "mirrored": bool(cell.netmap), "tries": cell.tries,
            "metal2": any(r.layer == "Metal2" for r in cell.shapes.rects),
            "gen_seconds": round(time.time() - t1, 2), "own_check": own_check(cell),
            "pins_off_grid": pins_off_grid(cell)}


def pins_off_grid(cell):
    """Signal pins with no shape holding a Via1 (with its Metal1 endcaps) centred on a Metal1
    x-track (x = k * pins.x_grid, the ORFS Metal2 tracks): the block router's access."""
    from ..tech import tech
    t = tech()
    g = t.r("pins", "x_grid")
    hw = t("V1.a") // 2 + t("V1.c1")
    out = []
    for net, rs in sorted(cell.shapes.pins.items()):
        if net in ("VDD", "VSS"):
            continue
        if not any(r.h >= 2 * hw and any(r.x0 <= k * g - hw and k * g + hw <= r.x1 for k in range(1, cell.width // g))
                   for r in rs):
            out.append(net)
    return out


def suite(jobs=4):
    """Every signed suite cell: layout (time, width, tries, Metal2 or not), own check, kit DRC,
    kit LVS against its CDL.  Layouts in worker processes, sign-off runs in threads."""
    from concurrent.futures import ProcessPoolExecutor
    t0 = time.time()
    signed, unmet = suite_cells()
    rep = {"cells": {}, "unmet": unmet}
    out = BUILD / "gds" / "suite"
    out.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(jobs) as px:
        lay = {c: px.submit(_suite_layout, c, cdl, out) for c, cdl in signed.items()}
        rep["cells"] = {c: f.result() for c, f in lay.items()}
    with ThreadPoolExecutor(jobs) as ex:
        fut = {}
        for c, cdl in signed.items():
            gds = out / f"{c}.gds"
            fut[(c, "drc")] = ex.submit(drc.run, gds, c, paths.run_dir("suite_drc", c))
            fut[(c, "lvs")] = ex.submit(lvs.run, gds, cdl, c, paths.run_dir("suite_lvs", c))
        for c in signed:
            v, dt, _ = fut[(c, "drc")].result()
            rep["cells"][c]["drc"] = {"violations": dict(v), "count": sum(v.values()), "seconds": round(dt, 1)}
            ok, dt, _ = fut[(c, "lvs")].result()
            rep["cells"][c]["lvs"] = {"match": ok, "seconds": round(dt, 1)}
    rep["seconds"] = round(time.time() - t0, 1)
    d = BUILD / "reports"
    d.mkdir(parents=True, exist_ok=True)
    (d / "suite.json").write_text(json.dumps(rep, indent=1, sort_keys=True))
    lines = ["| cell | T | width um | area um2 | mirrored | Metal2 | tries | gen s | DRC | LVS |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in rep["cells"].items():
        lines.append(f"| {c} | {r['transistors']} | {r['width_um']:.2f} | {r['area_um2']:.2f} | "
                     f"{'yes' if r['mirrored'] else 'no'} | {'yes' if r['metal2'] else 'no'} | {r['tries']} | "
                     f"{r['gen_seconds']} | {r['drc']['count']} | {'match' if r['lvs']['match'] else 'MISMATCH'} |")
    for c, why in unmet.items():
        lines.append(f"| {c} | | | | | | | | not yet | {why} |")
    (d / "suite.md").write_text("\n".join(lines) + "\n")
    return rep


def suite_faults(rep):
    f = []
    for c, r in rep["cells"].items():
        f += _kit_faults(c, r)
        if r["own_check"]:
            f.append(f"{c}: own check {r['own_check']}")
        if r["pins_off_grid"]:
            f.append(f"{c}: pins without a Via1 on a track: {r['pins_off_grid']}")
    return f


def main(argv):
    from .. import kit
    kit.kit_root()          # an unknown kit stops here, before anything is written
    if argv[:1] == ["--suite"]:
        rep = suite()
        for c, r in rep["cells"].items():
            print(f"{c}: {r['transistors']} T, {r['width_um']} um, {r['gen_seconds']} s, DRC {r['drc']['count']}, "
                  f"LVS {'match' if r['lvs']['match'] else 'MISMATCH'}")
        f = suite_faults(rep)
        for x in f:
            print("FAULT", x)
        return 1 if f else 0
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
