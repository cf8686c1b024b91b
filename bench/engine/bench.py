#!/usr/bin/env python3
"""Benchmark of the layout engine (python3 -m cellsynth.layout): wall time, peak memory, width
and area per cell, beside the kit's counterpart where there is one.

Cells, in this order: the synthetic chains of bench/engine/synth.py (N = 8, 16, 32, 64, written
to build/bench/synth/), then every subcircuit of tests/cases/gen/*.cdl and of cells/*.cdl
(files sorted by name, subcircuits in file order).  Each cell is laid out by a fresh
subprocess `python3 -m cellsynth.layout --no-hints --cdl FILE CELL` (from the first try:
hints beside a CDL are ignored) with UDPL_BUILD set to a temporary
build folder under build/bench/ (removed afterwards).  Time: wall clock around the subprocess.
Peak memory: ru_maxrss of that subprocess alone (os.wait4 returns the rusage of the one child
it reaps; RUSAGE_CHILDREN would give the maximum over all children so far, not this one's).
Width: the prBoundary (189/4) of the cell in the GDS it wrote, else the cell's bbox; area =
width x row height 3.78 um.  A cell the engine refuses is recorded with its message (first
line of stderr) as 'refused: ...'; a Python traceback as 'crashed: <its last line, the
exception>'; either way the benchmark goes on to the next cell.

    python3 bench/engine/bench.py [--report reports/engine_benchmark.md]
                                  [--json build/bench/engine_benchmark.json] [--timeout 1500]
"""
import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import gdstk  # noqa: E402  (the engine needs it too: run with the project's venv)
import synth  # noqa: E402  (bench/engine)

from cellsynth import BUILD, cdl  # noqa: E402
from cellsynth.tech import tech  # noqa: E402

SYNTH_N = (8, 16, 32, 64)
ROW_H = tech().row["height"]                           # um, from cellsynth/tech/sg13g2_row.yaml
BOUNDARY = tech().layer(tech().row["boundary_layer"])  # prBoundary.boundary
KIT = {                          # our cell (a leading gen_ dropped) -> the kit's counterpart
    "nand3": "sg13g2_nand3_1",
    "nor3": "sg13g2_nor3_1",
    "aoi21": "sg13g2_a21oi_1",
    "mux2": "sg13g2_mux2_1",
    "ddpl_buf_x2": "sg13g2_buf_2",
    "ddpl_buf_x1": "sg13g2_buf_1",
    "ddpl_and2_x1": "sg13g2_and2_1",
    "ddpl_xor2_x1": "sg13g2_xor2_1",
}
COLUMNS = ("cell", "transistors", "width um", "area um2", "area/T", "kit cell", "kit area/T",
           "time s", "peak MiB", "result")


def kit_counterpart(cell):
    key = cell[4:] if cell.startswith("gen_") else cell
    return KIT.get(key)


def kit_figures():
    """{kit cell: (width, height, transistors)} for the cells of KIT, from the kit's LEF and CDL.
    Empty when the kit is missing (the columns are then left blank)."""
    from cellsynth import kit
    try:
        lef = kit.stdcell_lef().read_text()
        net = kit.stdcell_cdl().read_text().splitlines()
    except SystemExit as e:
        print(f"bench: no kit figures ({e})", file=sys.stderr)
        return {}
    out = {}
    for name in sorted(set(KIT.values())):
        m = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", lef, re.M | re.S)
        s = m and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
        n, inside = 0, False
        for line in net:
            tok = line.split()
            if not tok:
                continue
            if tok[0].upper() == ".SUBCKT":
                inside = len(tok) > 1 and tok[1] == name
            elif tok[0].upper() == ".ENDS":
                inside = False
            elif inside and tok[0][:1] in "Mm":
                n += 1
        if s and n:
            out[name] = (float(s.group(1)), float(s.group(2)), n)
    return out


def cases():
    """[(label, cdl path, cell)] in the benchmark's fixed order; synthetic CDLs are (re)written."""
    out = []
    sdir = BUILD / "bench" / "synth"
    for n in SYNTH_N:
        name = f"synth_chain{n}"
        p = sdir / f"{name}.cdl"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(synth.generate(n, name))
        out.append((p, name))
    for d in (ROOT / "tests" / "cases" / "gen", ROOT / "cells"):
        for p in sorted(d.glob("*.cdl")):
            try:
                names = list(cdl.parse(p))
            except SystemExit:       # the engine will say what is wrong with it
                names = [p.stem]
            out.extend((p, c) for c in names)
    return out


def count_mos(path, cell):
    """Number of M lines in .SUBCKT cell (continuation lines joined by the parser when it can)."""
    try:
        return len(cdl.parse(path)[cell].devices)
    except (SystemExit, KeyError):
        n, inside = 0, False
        for line in Path(path).read_text().splitlines():
            tok = line.split()
            if tok and tok[0].upper() == ".SUBCKT":
                inside = len(tok) > 1 and tok[1] == cell
            elif tok and tok[0].upper() == ".ENDS":
                inside = False
            elif inside and tok and tok[0][:1] in "Mm":
                n += 1
        return n


def gds_width(path, cell):
    """Width in um of the cell's prBoundary (else its bbox) in the GDS at path, or None."""
    lib = gdstk.read_gds(str(path))
    c = next((c for c in lib.cells if c.name == cell), None)
    if c is None:
        return None
    bx = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == BOUNDARY]
    if bx:
        return round(max(b[1][0] for b in bx) - min(b[0][0] for b in bx), 4)
    bb = c.bounding_box()
    return None if bb is None else round(bb[1][0] - bb[0][0], 4)


def verdict(stderr, rc):
    """'refused: <first line of stderr>' for a stop with a message (SystemExit), 'crashed:
    <exception line>' for a Python traceback (a bug of the engine, not a refusal)."""
    lines = [l.strip().replace(f"{ROOT}/", "") for l in stderr.splitlines() if l.strip()]
    if not lines:
        return f"failed: exit {rc}, no message"
    if lines[0].startswith("Traceback"):
        return f"crashed: {lines[-1]}"
    return f"refused: {lines[0]}"


def run_engine(path, cell, timeout):
    """Lay out one cell in a fresh subprocess; returns the measured row (without kit figures)."""
    base = BUILD / "bench"
    base.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f"run-{cell}-", dir=base))
    env = dict(os.environ, PYTHONPATH=str(ROOT), UDPL_BUILD=str(tmp / "build"))
    out_f, err_f = tmp / "stdout.txt", tmp / "stderr.txt"
    try:
        with open(out_f, "w") as so, open(err_f, "w") as se:
            t0 = time.perf_counter()
            p = subprocess.Popen([sys.executable, "-m", "cellsynth.layout", "--no-hints", "--cdl", str(path), cell],
                                 cwd=ROOT, env=env, stdout=so, stderr=se, stdin=subprocess.DEVNULL)
            killer = threading.Timer(timeout, p.kill)
            killer.start()
            _, status, ru = os.wait4(p.pid, 0)
            dt = time.perf_counter() - t0
            killer.cancel()
        rc = os.waitstatus_to_exitcode(status)
        p.returncode = rc
        row = {"time_s": round(dt, 3), "peak_mib": round(ru.ru_maxrss / 1024, 1), "rc": rc}
        gds = tmp / "build" / "gds" / f"{cell}.gds"
        if rc == 0 and gds.exists():
            w = gds_width(gds, cell)
            row.update(width_um=w, area_um2=None if w is None else round(w * ROW_H, 4),
                       result="ok" if w is not None else f"ok, but no cell {cell} in the GDS")
        elif rc == 0:
            row.update(width_um=None, area_um2=None, result="exit 0 but no GDS written")
        elif rc < 0 and not err_f.read_text().strip():
            row.update(width_um=None, area_um2=None,
                       result=f"killed by signal {-rc}" + (f" (timeout {timeout} s)" if dt >= timeout else ""))
        else:
            row.update(width_um=None, area_um2=None, result=verdict(err_f.read_text(), rc))
        return row
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def cpu_model():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return "unknown CPU"


def rel(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def fmt(v, nd):
    return "" if v is None else f"{v:.{nd}f}"


def markdown(rows, head):
    out = [*head, "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for r in rows:
        cells = [r["cell"], str(r["transistors"]), fmt(r["width_um"], 2), fmt(r["area_um2"], 2),
                 fmt(r["area_per_t"], 2), r["kit_cell"] or "", fmt(r["kit_area_per_t"], 2),
                 fmt(r["time_s"], 2), fmt(r["peak_mib"], 1), r["result"].replace("|", "\\|")]
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--report", default=str(ROOT / "reports" / "engine_benchmark.md"))
    ap.add_argument("--json", default=str(BUILD / "bench" / "engine_benchmark.json"))
    ap.add_argument("--timeout", type=float, default=1500.0, help="seconds per cell before it is killed")
    a = ap.parse_args(argv)

    kitf = kit_figures()
    t_all = time.perf_counter()
    rows = []
    for path, cell in cases():
        n = count_mos(path, cell)
        r = {"cell": cell, "cdl": rel(path), "transistors": n}
        r.update(run_engine(path, cell, a.timeout))
        r["area_per_t"] = round(r["area_um2"] / n, 4) if r["area_um2"] is not None and n else None
        k = kit_counterpart(cell)
        r["kit_cell"] = k
        if k in kitf:
            w, h, kn = kitf[k]
            r.update(kit_width_um=w, kit_area_um2=round(w * h, 4), kit_transistors=kn,
                     kit_area_per_t=round(w * h / kn, 4))
        else:
            r.update(kit_width_um=None, kit_area_um2=None, kit_transistors=None, kit_area_per_t=None)
        rows.append(r)
        print(f"{cell:24s} {n:4d} T  {r['time_s']:7.2f} s  {r['peak_mib']:7.1f} MiB  {r['result']}",
              flush=True)
    total = time.perf_counter() - t_all

    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    ok = sum(r["result"] == "ok" for r in rows)
    by = {k: sum(r["result"].startswith(k + ":") for r in rows) for k in ("refused", "crashed")}
    other = len(rows) - ok - sum(by.values())
    head = ["# Layout engine benchmark",
            "",
            f"Machine: {cpu_model()}, nproc {len(os.sched_getaffinity(0))}; date {now}; "
            f"Python {sys.version.split()[0]}.  Written by `make bench-engine` (bench/engine/bench.py).",
            "",
            f"{len(rows)} cells: {ok} laid out, {by['refused']} refused (the engine's own message), "
            f"{by['crashed']} crashed (a traceback: its exception line)"
            + (f", {other} otherwise failed" if other else "") + f"; whole run {total:.1f} s.  "
            "One fresh `python3 -m cellsynth.layout --cdl FILE CELL` per cell: time is its wall "
            "clock, peak its max RSS.  Width from the prBoundary (189/4) of the GDS it wrote; area = "
            f"width x {ROW_H} um; area/T = area / transistors (M lines).  Kit: LEF SIZE and M lines "
            "of the kit's CDL.  Only the times and memory change from run to run."]
    rp = Path(a.report)
    rp.parent.mkdir(parents=True, exist_ok=True)
    rp.write_text(markdown(rows, head))
    jp = Path(a.json)
    jp.parent.mkdir(parents=True, exist_ok=True)
    jp.write_text(json.dumps({"machine": {"cpu": cpu_model(), "nproc": len(os.sched_getaffinity(0)),
                                          "python": sys.version.split()[0]},
                              "date": now, "total_s": round(total, 2), "columns": list(COLUMNS),
                              "rows": rows}, indent=1) + "\n")
    print(f"{rel(rp)}, {rel(jp)}: {len(rows)} cells, {ok} laid out, {total:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
