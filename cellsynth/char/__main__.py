"""Characterise cells and write their Liberty.

    python3 -m cellsynth.char [CELL ...]                  # extracted netlists -> views/lib/
    python3 -m cellsynth.char --out build/char/regen      # same, into another folder
    python3 -m cellsynth.char --schematic                 # DEVELOPMENT ONLY: the hand-written
                                                          # schematic, into build/char/schematic/

Without --schematic the extracted netlist (build/extract/<cell>/<cell>.pex.spice) is required:
nothing is written when it is missing.  With --schematic the files carry a 'not for commit'
mark and go to build/char/schematic/lib unless --out is given; never commit them.
"""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import BUILD, VIEWS
from ..views import liberty
from .cells import names as cell_names
from .netlist import choose_netlist
from .run import MAX_JOBS, corners, submit


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(prog="python3 -m cellsynth.char", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", default=cell_names())
    ap.add_argument("--corners", nargs="+", default=None, help="default: every spec corner")
    ap.add_argument("--schematic", action="store_true",
                    help="characterise the hand-written schematic (development only)")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="an extracted netlist to use instead of build/extract/<cell>/ (one cell)")
    ap.add_argument("--out", type=Path, default=None, help="folder of the .lib files")
    ap.add_argument("--runs", type=Path, default=None, help="folder of the ngspice run folders")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs (<= {MAX_JOBS})")
    ap.add_argument("--reuse", action="store_true",
                    help="measure again the waveforms of run folders whose deck is the same, run "
                         "through (after a change of the measurement only); simulate the others")
    ap.add_argument("--rewrite", action="store_true",
                    help="write the Liberty again from the stored results (results.json of the "
                         "runs folder), no simulation; each result's netlist sha256 must be the "
                         "netlist's now")
    ap.add_argument("--points", nargs="+", default=None, metavar="I,J",
                    help="only these table points (index_1,index_2): their figures go to "
                         "<out>/<cell>_<corner>.points.json, no Liberty is written")
    a = ap.parse_args(argv)
    if a.netlist and len(a.cells) != 1:
        ap.error("--netlist needs exactly one cell")
    if a.schematic and a.netlist:
        ap.error("--schematic and --netlist exclude each other")
    out = a.out or (BUILD / "char" / "schematic" / "lib" if a.schematic else VIEWS / "lib")
    runs = a.runs or (BUILD / "runs" / ("char_schematic" if a.schematic else "char"))
    names = a.corners or corners()
    t0 = time.time()
    nets = [choose_netlist(c, a.schematic, a.netlist) for c in a.cells]   # all or nothing
    if a.reuse:
        from . import run as run_mod
        run_mod.REUSE = True
    if a.rewrite:
        by_corner = {c: [] for c in names}
        for nl in nets:
            for c in names:
                f = runs / nl.cell / nl.kind / c / "results.json"
                r = json.loads(f.read_text())
                if r["netlist"]["sha256"] != nl.sha256:
                    raise SystemExit(f"char: {f} was made from another netlist than {nl.source}")
                by_corner[c].append(r)
        return _write(by_corner, out, nets, names, t0)
    points = [tuple(int(x) for x in p.split(",")) for p in a.points] if a.points else None
    log = lambda m: print(f"{m} ({time.time() - t0:.1f} s)", flush=True)  # noqa: E731
    jobs = max(1, min(a.jobs, MAX_JOBS))
    by_corner = {c: [] for c in names}
    with ThreadPoolExecutor(max_workers=jobs) as ex:      # one pool: every cell's runs queued
        collects = [submit(ex, nl, names, runs, points) for nl in nets]
        for nl, collect in zip(nets, collects):
            res = collect(log)
            for c in names:
                by_corner[c].append(res[c])
    if not points:
        return _write(by_corner, out, nets, names, t0)
    if points:
        out.mkdir(parents=True, exist_ok=True)
        for c, rs in by_corner.items():
            for r in rs:
                p = out / f"{r['cell']}_{c}.points.json"
                p.write_text(json.dumps(r, indent=1, sort_keys=True))
                print(f"char: wrote {p}")
        return 0


def _write(by_corner, out, nets, names, t0):
    """Write the Liberty files.  A cell that could not be characterised at a corner is left out
    of that corner's file and named in its header; the command then exits 1 (UNMET.md says
    why: the project's one list of what is not met)."""
    missing = {c: {r["cell"]: r["failed"] for r in rs if "failed" in r} for c, rs in by_corner.items()}
    by_corner = {c: [r for r in rs if "failed" not in r] for c, rs in by_corner.items()}
    for p in liberty.write(by_corner, out, missing):
        print(f"char: wrote {p}")
    bad = [f"{cell} at {c}: {len(f)} point(s), e.g. [{f[0][0]}][{f[0][1]}] {f[0][2]}"
           for c, m in missing.items() for cell, f in m.items()]
    for b in bad:
        print(f"char: NOT CHARACTERISED {b}", file=sys.stderr)
    if bad:
        return 1
    print(f"char: {len(nets)} cell(s), {len(names)} corner(s) in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
