"""Running ngspice with the kit's models: one run folder per job, one thread per run.

The environment carries PDK=sky130A, so the kit's .spiceinit is not used: the OSDI
files are loaded by absolute path in a .spiceinit written into the run folder."""
import os
import subprocess
from pathlib import Path

import numpy as np

from . import kit
from .spec import corner as spec_corner


def header(section, temp_c, extra_opts=""):
    """Deck lines that load the kit's MOS corner library and set temperature and options."""
    models = kit.ngspice_models_dir()
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {section}",
        f".temp {temp_c}",
        f".options num_threads=1 {extra_opts}".rstrip(),
    ]) + "\n"


def corner_header(name, extra_opts=""):
    c = spec_corner(name)
    return header(c["section"], c["temp_c"], extra_opts)


def write_spiceinit(run_dir):
    lines = [f"osdi '{p}'" for p in kit.osdi_files()]
    lines.append("set num_threads=1")
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, run_dir, name="deck"):
    """Write deck into run_dir, run ngspice -b there, return the log text.  Raises on error."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / f"{name}.out").write_text(log)
    if p.returncode != 0 or "Error" in _errors(log):
        raise RuntimeError(f"ngspice failed in {deck}:\n{log[-3000:]}")
    return log


def _errors(log):
    return "\n".join(l for l in log.splitlines()
                     if l.lower().startswith("error") or "fatal" in l.lower())


def read_wrdata(path):
    """Columns written by `wrdata` (x,y pairs per vector) as a 2-D numpy array."""
    return np.loadtxt(path, ndmin=2)
