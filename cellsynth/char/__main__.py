"""Characterise cells and write their Liberty.

    python3 -m cellsynth.char [CELL ...]                  # extracted netlists -> views/lib/
    python3 -m cellsynth.char --out build/char/regen      # same, into another folder
    python3 -m cellsynth.char --schematic                 # DEVELOPMENT ONLY: the hand-written
                                                          # schematic, into build/char/schematic/
    python3 -m cellsynth.char --constraints [CELL ...]    # the input rails' setup/hold arcs only:
                                                          # <runs>/<cell>/<kind>/<corner>/constraints.json
    python3 -m cellsynth.char --rewrite                   # Liberty from the stored results, with
                                                          # the stored constraints where they exist
    python3 -m cellsynth.char --constraints-into LIB ... --out DIR
                                                          # a Liberty with the stored constraints
                                                          # added (same netlists), into DIR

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
from ..views import liberty, liberty_cons
from .cells import names as cell_names
from .netlist import choose_netlist
from . import constraints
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
    ap.add_argument("--constraints", action="store_true",
                    help="characterise only the input rails' setup/hold constraint arcs "
                         "(cellsynth.char.constraints) and store them beside results.json; with "
                         "--points, only those points of the 4x4 constraint axes")
    ap.add_argument("--constraints-into", nargs="+", type=Path, default=None, metavar="LIB",
                    help="write these Liberty files again into --out with the stored constraint "
                         "arcs of their cells added (each netlist sha256 the Liberty header's and "
                         "the netlist's now); no simulation")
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
    if a.constraints_into:
        if not a.out:
            ap.error("--constraints-into needs --out (never the committed views)")
        return _into(a.constraints_into, a.out, nets, runs)
    if a.constraints:
        return _constraints(a, nets, names, runs, out, t0)
    if a.rewrite:
        by_corner = {c: [] for c in names}
        for nl in nets:
            for c in names:
                f = runs / nl.cell / nl.kind / c / "results.json"
                r = json.loads(f.read_text())
                if r["netlist"]["sha256"] != nl.sha256:
                    raise SystemExit(f"char: {f} was made from another netlist than {nl.source}")
                cons = constraints.load(runs, nl, c)
                if cons and "failed" not in cons:
                    r["cons"] = cons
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


def _cpu():
    import resource
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def _constraints(a, nets, names, runs, out, t0):
    """--constraints: every cell's constraint search at every corner (one pool); a summary per
    cell and corner (runs, ngspice CPU); exits 1 when a point could not be characterised."""
    points = [tuple(int(x) for x in p.split(",")) for p in a.points] if a.points else None
    log = lambda m: print(f"{m} ({time.time() - t0:.1f} s)", flush=True)  # noqa: E731
    cpu0 = _cpu()
    got = constraints.characterise(nets, names, runs, a.jobs, points, log)
    bad = 0
    for cell, by in got.items():
        for c, r in by.items():
            if "failed" in r:
                bad += 1
                for i, j, m in r["failed"]:
                    print(f"char: constraints NOT CHARACTERISED {cell} {c} [{i}][{j}]: {m}", file=sys.stderr)
            if points:
                out.mkdir(parents=True, exist_ok=True)
                p = out / f"{cell}_{c}.constraints.points.json"
                p.write_text(json.dumps(r, indent=1, sort_keys=True))
                print(f"char: wrote {p}")
            print(f"char: constraints {cell} {c}: {r['runs']} runs, {r['cpu_s']:.0f} s ngspice")
    print(f"char: constraints of {len(nets)} cell(s), {len(names)} corner(s) in "
          f"{time.time() - t0:.1f} s, {_cpu() - cpu0:.0f} CPU-s")
    return 1 if bad else 0


def _into(libs, out, nets, runs):
    """--constraints-into: each Liberty written again into `out` with its cells' stored
    constraint arcs added; a cell without stored constraints, or whose netlist differs from the
    Liberty's header or from the netlist now, stops the command (nothing written)."""
    by = {nl.cell: nl for nl in nets}
    texts = {}
    for lib in libs:
        text = lib.read_text()
        corner = liberty.read(text).name.rsplit("_", 1)[-1]
        cons = {}
        for cell, sha in liberty_cons.header_netlists(text).items():
            if cell not in by:
                continue
            r = constraints.load(runs, by[cell], corner)
            if r is None or "failed" in r:
                raise SystemExit(f"char: no stored constraints of {cell} at {corner} in {runs}")
            if sha != r["netlist"]["sha256"]:
                raise SystemExit(f"char: {lib}: {cell} was characterised from another netlist "
                                 f"(sha256 {sha[:12]}) than its constraints ({r['netlist']['sha256'][:12]})")
            cons[cell] = r
        texts[out / lib.name] = liberty_cons.add_constraints(text, cons)
    out.mkdir(parents=True, exist_ok=True)
    for p, t in texts.items():
        p.write_text(t)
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
