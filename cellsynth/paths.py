"""Where each stage writes.  Everything under build/ is regenerated and never committed."""
from . import BUILD, VIEWS, CELLS

LIBRARY = "udpl_cellsynth"


def gds(cell):
    return BUILD / "gds" / f"{cell}.gds"


def extracted(cell):
    """Extracted netlist with parasitics (Magic, ext2spice cthresh 0)."""
    return BUILD / "extract" / cell / f"{cell}.pex.spice"


def run_dir(stage, *parts):
    """One run folder per worker and job."""
    p = BUILD / "runs" / stage
    for x in parts:
        p = p / str(x)
    p.mkdir(parents=True, exist_ok=True)
    return p


def lef(cell):
    return VIEWS / "lef" / f"{cell}.lef"


def liberty(corner):
    return VIEWS / "lib" / f"{LIBRARY}_{corner}.lib"


def verilog():
    return VIEWS / "verilog" / f"{LIBRARY}.v"


def cdl(cell):
    return CELLS / f"{cell}.cdl"
