"""Kit LVS sign-off: run_lvs.py against the hand-written CDL, never with
--ignore_top_ports_mismatch.  run_lvs.py exits 0 on a mismatch, so the verdict is read from
its log: 'Congratulations! Netlists match.' and nothing that says otherwise.

    python3 -m cellsynth.signoff.lvs GDS CDL TOPCELL RUN_DIR [--deep]
"""
import re
import subprocess
import sys
import time
from pathlib import Path

from .. import kit

MATCH = "Congratulations! Netlists match."
MISMATCH = ("Netlists don't match", "ERROR : Netlists don't match")


def command(gds, cdl, topcell, run_dir, deep=False):
    cmd = [kit.python_exe(), str(kit.kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")),
           f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    if deep:
        cmd.append("--run_mode=deep")
    assert "--ignore_top_ports_mismatch" not in cmd
    return cmd


def verdict(log):
    """True only for a clean match with top ports compared."""
    ports = re.search(r"Selected IGNORE_TOP_PORTS_MISMATCH option: *(\S*)", log)
    if ports and ports.group(1).lower() == "true":
        return False
    if any(m in log for m in MISMATCH):
        return False
    return MATCH in log


def run(gds, cdl, topcell, run_dir, deep=False):
    """Returns (match, seconds, log text)."""
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()
    cdl = Path(cdl).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    p = subprocess.run(command(gds, cdl, topcell, run_dir, deep), cwd=run_dir,
                       capture_output=True, text=True)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    (run_dir / "lvs.out").write_text(log)
    return verdict(log), dt, log


def main(argv):
    deep = "--deep" in argv
    gds, cdl, top, rd = [a for a in argv if a != "--deep"]
    ok, dt, _ = run(gds, cdl, top, rd, deep)
    print(f"LVS {top}: {'match' if ok else 'MISMATCH'} in {dt:.1f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
