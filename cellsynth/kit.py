"""Where the kit lives.  Only ihp-sg13g2 under $PDK_ROOT is known; anything else is 'nokit'."""
import os
from pathlib import Path

KNOWN_KIT = "ihp-sg13g2"


class NoKit(SystemExit):
    """Raised (as an exit) when the requested kit is unknown or missing: nothing is written."""

    def __init__(self, msg):
        super().__init__(f"nokit: {msg}")


def kit_name(name=None):
    """The kit asked for: an explicit name, else $UDPL_KIT, else ihp-sg13g2 ($PDK is ignored:
    the environment carries PDK=sky130A for other projects)."""
    name = name or os.environ.get("UDPL_KIT") or KNOWN_KIT
    if name != KNOWN_KIT:
        raise NoKit(f"kit '{name}' is not known to udpl-cellsynth (only {KNOWN_KIT})")
    return name


def kit_root(name=None):
    name = kit_name(name)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not (root / "libs.tech").is_dir():
        raise NoKit(f"kit '{name}' not found at {root}")
    return root


def kit_path(rel, name=None):
    """Absolute path of a file inside the kit, e.g. 'libs.tech/klayout/tech/drc/run_drc.py'."""
    p = kit_root(name) / rel
    if not p.exists():
        raise NoKit(f"kit file missing: {p}")
    return p


def stdcell_gds():
    return kit_path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def stdcell_lef():
    return kit_path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def stdcell_cdl():
    return kit_path("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")


def stdcell_lib(corner):
    names = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    return kit_path(f"libs.ref/sg13g2_stdcell/lib/{names[corner]}")


def ngspice_models_dir():
    return kit_path("libs.tech/ngspice/models")


def osdi_files():
    d = kit_path("libs.tech/ngspice/osdi")
    return sorted(d.glob("*.osdi"))


def python_exe():
    """The interpreter that runs the kit's run_drc.py / run_lvs.py (it has the klayout module)."""
    return os.environ.get("PYTHON_EXE") or "python3"


def stdcell_spice():
    """The kit's ngspice netlist of the standard cells (X-prefixed sg13_lv_* devices with
    diffusion areas and perimeters): what a simulation deck instantiates."""
    return kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
