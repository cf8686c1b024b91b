"""Kit DRC sign-off: run_drc.py --no_density with the full deck (never --disable_extra_rules,
--precheck_drc or --table), violations counted from the .lyrdb report, not from the exit code.
Used for the cells, the abutment array and the routed blocks.

    python3 -m cellsynth.signoff.drc GDS TOPCELL RUN_DIR
"""
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import kit
from ..spec import gate

FORBIDDEN = ("--disable_extra_rules", "--precheck_drc", "--table")
EXTRA_RAN = "Completed running Sg13g2_maximal checks"     # the deck's word that its extra rules ran


def command(gds, topcell, run_dir, threads=None):
    """threads: caps KLayout's threads (--density_thr), nothing else."""
    cmd = [kit.python_exe(), str(kit.kit_path("libs.tech/klayout/tech/drc/run_drc.py")),
           f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}", "--no_density"]
    if threads:
        cmd.append(f"--density_thr={threads}")
    assert not any(a.startswith(FORBIDDEN) for a in cmd)
    return cmd


def count(lyrdb):
    """Violations per rule in a KLayout report database (every <item>, wherever it stands)."""
    root = ET.parse(lyrdb).getroot()
    c = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category") or "?"
        c[cat.strip().strip("'")] += 1
    return c


def problems(rc, counts, log, max_errors=None):
    """Why a run fails the gate (spec gates.drc_errors_max); empty when it passes."""
    max_errors = gate("drc_errors_max") if max_errors is None else max_errors
    n = sum(counts.values())
    out = []
    if EXTRA_RAN not in log:
        out.append("the extra rules (sg13g2_maximal) did not run")
    if rc not in (0, 1):
        out.append(f"run_drc.py exited {rc}")
    if n > max_errors:
        out.append(f"{n} violation(s) (at most {max_errors}): "
                   + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())))
    if rc == 1 and n == 0:
        out.append("run_drc.py exited 1 but the report has no item")
    if rc == 0 and n > 0:
        out.append("run_drc.py exited 0 but the report has items")
    return out


def run(gds, topcell, run_dir, threads=None, env=None):
    """Returns (violations Counter, seconds, exit code).  A run whose report is missing, whose
    exit code disagrees with its report, or that skipped the extra rules is an error."""
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    t0 = time.time()
    p = subprocess.run(command(gds, topcell, run_dir, threads), cwd=run_dir, capture_output=True,
                       text=True, env=env)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    (run_dir / "drc.out").write_text(log)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise RuntimeError(f"DRC wrote {len(dbs)} full reports in {run_dir} (exit {p.returncode}):\n{log[-2000:]}")
    c = count(dbs[0])
    bad = problems(p.returncode, c, log, max_errors=sum(c.values()))   # all but the count itself
    if bad:
        raise RuntimeError(f"DRC run in {run_dir}: {'; '.join(bad)}")
    return c, dt, p.returncode


def main(argv):
    gds, top, rd = argv
    c, dt, _ = run(gds, top, rd)
    print(f"DRC {top}: {sum(c.values())} violations {dict(c)} in {dt:.1f} s")
    return 1 if sum(c.values()) > gate("drc_errors_max") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
