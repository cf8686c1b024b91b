"""Kit DRC sign-off: run_drc.py --no_density with the full deck (never --disable_extra_rules,
--precheck_drc or --table), violations counted from the .lyrdb report, not from the exit code.

    python3 -m cellsynth.signoff.drc GDS TOPCELL RUN_DIR
"""
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import kit

FORBIDDEN = ("--disable_extra_rules", "--precheck_drc", "--table")


def command(gds, topcell, run_dir):
    cmd = [kit.python_exe(), str(kit.kit_path("libs.tech/klayout/tech/drc/run_drc.py")),
           f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}", "--no_density"]
    assert not any(a.startswith(FORBIDDEN) for a in cmd)
    return cmd


def count(lyrdb):
    """Violations per rule in a KLayout report database."""
    root = ET.parse(lyrdb).getroot()
    c = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category") or "?"
        c[cat.strip("'")] += 1
    return c


def run(gds, topcell, run_dir):
    """Returns (violations Counter, seconds, exit code).  A missing report is an error."""
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    t0 = time.time()
    p = subprocess.run(command(gds, topcell, run_dir), cwd=run_dir, capture_output=True, text=True)
    dt = time.time() - t0
    (run_dir / "drc.out").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC wrote no report in {run_dir} (exit {p.returncode}):\n{p.stderr[-2000:]}")
    c = Counter()
    for db in dbs:
        c.update(count(db))
    if p.returncode not in (0, 1) or (p.returncode == 1 and not c) or (p.returncode == 0 and c):
        raise RuntimeError(f"DRC exit {p.returncode} disagrees with its report {dict(c)} in {run_dir}")
    return c, dt, p.returncode


def main(argv):
    gds, top, rd = argv
    c, dt, _ = run(gds, top, rd)
    print(f"DRC {top}: {sum(c.values())} violations {dict(c)} in {dt:.1f} s")
    return 1 if c else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
