"""Kit LVS sign-off: run_lvs.py against a hand-written CDL, never with
--ignore_top_ports_mismatch.  run_lvs.py exits 0 on a mismatch, so the verdict is read from
its log.  Used for the cells and the routed blocks (there with --run_mode=deep).

    python3 -m cellsynth.signoff.lvs GDS CDL TOPCELL RUN_DIR [--deep]
"""
import re
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..spec import gate

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
STRICT = "strict port mode"            # the deck's word that top ports were compared


def command(gds, cdl, topcell, run_dir, deep=False):
    cmd = [kit.python_exe(), str(kit.kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")),
           f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    if deep:
        cmd.append("--run_mode=deep")
    assert "--ignore_top_ports_mismatch" not in cmd
    return cmd


def verdict_of(log):
    """'match', 'mismatch' or 'unknown' from the log."""
    if MISMATCH in log:
        return "mismatch"
    if MATCH in log:
        return "match"
    return "unknown"


def problems(log, rc=0):
    """Why a run fails the gate (spec gates.lvs); empty when it passes."""
    out = []
    v = verdict_of(log)
    if v != gate("lvs"):
        out.append(f"LVS verdict: {v}")
    ports = re.search(r"Selected IGNORE_TOP_PORTS_MISMATCH option: *(\S*)", log)
    if (ports and ports.group(1).lower() == "true") or STRICT not in log:
        out.append("the comparison did not run in strict port mode")
    if rc != 0:
        out.append(f"run_lvs.py exited {rc}")
    return out


def verdict(log):
    """True only for a clean match with top ports compared."""
    return not problems(log)


def run(gds, cdl, topcell, run_dir, deep=False, env=None):
    """Returns (match, seconds, log text)."""
    run_dir = Path(run_dir).resolve()
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # run_lvs.py reports the errors of every log in its run folder: an old run's mismatch
    # would be read as this one's
    for old in [*run_dir.glob("*.log"), *run_dir.glob("*.lvsdb"), *run_dir.glob("*_extracted.cir")]:
        old.unlink()
    t0 = time.time()
    p = subprocess.run(command(gds, cdl, topcell, run_dir, deep), cwd=run_dir,
                       capture_output=True, text=True, env=env)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    (run_dir / "lvs.out").write_text(log)
    return not problems(log, p.returncode), dt, log


def main(argv):
    deep = "--deep" in argv
    gds, cdl, top, rd = [a for a in argv if a != "--deep"]
    ok, dt, _ = run(gds, cdl, top, rd, deep)
    print(f"LVS {top}: {'match' if ok else 'MISMATCH'} in {dt:.1f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
