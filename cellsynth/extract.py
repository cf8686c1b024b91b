"""Magic extraction of a cell's GDS into an ngspice subcircuit with parasitic capacitances.

    python3 -m cellsynth.extract ddpl_buf_x1            # build/gds/ddpl_buf_x1.gds
    python3 -m cellsynth.extract --kit sg13g2_buf_1     # the kit's own GDS (a copy in build/)

Magic runs in batch (-dnull -noconsole) with the kit's magicrc, in the cell's own folder
build/extract/<cell>/, from a Tcl script written there (extract.tcl).  `ext2spice cthresh 0`
keeps every parasitic capacitor (without it Magic writes none); `hierarchy off` flattens any
subcells into the one subcircuit.  Magic orders the ports as it finds the labels, so the
.subckt line is rewritten here in the schematic's pin order (cells/<cell>.cdl, or the kit's
CDL for a kit cell): others instantiate it by position.  The result is checked before it is
written: the ports are exactly the schematic's pins, every device is an X-prefixed
sg13_lv_nmos / sg13_lv_pmos, at least one parasitic capacitor is present.  Devices and
capacitors are sorted and renumbered (Magic's own order changes between runs), so one GDS
always gives the same file.
"""
import argparse
import fcntl
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, cdl, kit, paths

MAGIC_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ExtractError(RuntimeError):
    pass


def magicrc():
    return kit.kit_path("libs.tech/magic/ihp-sg13g2.magicrc")


def kit_gds_copy():
    """The kit's standard-cell GDS, copied into build/kit/ (Magic never touches the kit)."""
    src = kit.stdcell_gds()
    dst = BUILD / "kit" / src.name
    if not dst.exists() or dst.stat().st_size != src.stat().st_size:
        dst.parent.mkdir(parents=True, exist_ok=True)
        tmp = dst.with_name(f".{dst.name}.{os.getpid()}.tmp")
        shutil.copyfile(src, tmp)
        os.replace(tmp, dst)        # parallel stages never read a half-copied file
    return dst


def kit_pins(cell):
    """Pin order of a kit cell, from the kit's CDL .SUBCKT line."""
    text = kit.stdcell_cdl().read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ExtractError(f"{cell}: no .SUBCKT in {kit.stdcell_cdl()}")
    return m.group(1).split()


def tcl_script(cell, gds_path, raw_name):
    """The Magic batch script.  Paths are absolute: Magic runs in the run folder."""
    return "\n".join([
        "crashbackups stop",
        "gds readonly true",
        f"gds read {{{gds_path}}}",
        f"load {cell}",
        "select top cell",
        "extract path .",
        "extract all",
        "ext2spice lvs",              # ngspice format, no scaling, top cell as .subckt
        "ext2spice hierarchy off",    # one flat subcircuit, whatever the GDS hierarchy
        "ext2spice subcircuit top on",  # ... written as .subckt (hierarchy off drops it)
        "ext2spice cthresh 0",        # keep every parasitic capacitor (after 'lvs', which clears it)
        "ext2spice rthresh infinite",
        f"ext2spice -o {raw_name}",
        "quit -noprompt",
    ]) + "\n"


def _logical_lines(text):
    """Lines with '+' continuations joined and Magic's ' $ ...' annotations dropped."""
    out = []
    for raw in text.splitlines():
        raw = re.sub(r"\s+\$.*$", "", raw)
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def reorder(raw_text, cell, pins):
    """Magic's netlist with the .subckt line in `pins` order; checked.  Returns the new text."""
    lines = _logical_lines(raw_text)
    heads = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    tops = [i for i in heads if lines[i].split()[1] == cell]
    if len(heads) != 1 or len(tops) != 1:
        raise ExtractError(f"{cell}: expected one flat .subckt {cell}, found "
                           f"{[lines[i].split()[1] for i in heads]}")
    i = tops[0]
    ports = lines[i].split()[2:]
    if sorted(ports) != sorted(pins):
        missing = [p for p in pins if p not in ports]
        extra = [p for p in ports if p not in pins]
        raise ExtractError(f"{cell}: extracted ports {ports} differ from the schematic's {pins}"
                           f" (missing {missing}, extra {extra}): check the pin labels")
    lines[i] = f".subckt {cell} {' '.join(pins)}"
    devs, caps, end = [], [], None
    for j in range(i + 1, len(lines)):
        t = lines[j].split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower().startswith(".ends"):
            end = j
            break
        c = t[0][0].upper()
        if c == "X":
            model = t[5] if len(t) > 5 else ""
            if model not in MAGIC_MODELS:
                raise ExtractError(f"{cell}: device {t[0]} has model '{model}', "
                                   f"expected one of {MAGIC_MODELS}")
            devs.append(lines[j])
        elif c == "C" and len(t) == 4:
            a, b = sorted(t[1:3])
            caps.append((a, b, t[3]))
        else:
            raise ExtractError(f"{cell}: unexpected element '{lines[j].strip()}'")
    if end is None:
        raise ExtractError(f"{cell}: no .ends")
    ndev, ncap = len(devs), len(caps)
    if ndev == 0:
        raise ExtractError(f"{cell}: no devices extracted")
    if ncap == 0:
        raise ExtractError(f"{cell}: no parasitic capacitors (is cthresh 0 set?)")
    # Magic writes the capacitors in hash order, which changes from run to run: sort them by
    # node pair, the devices by their connections, and renumber, so that the same layout
    # always gives the same netlist.
    caps = [f"C{n} {a} {b} {v}" for n, (a, b, v) in enumerate(sorted(caps))]
    devs = [f"X{n} " + rest for n, rest in enumerate(sorted(d.split(None, 1)[1] for d in devs))]
    head = [f"* {cell}: Magic extraction with parasitic capacitances (cellsynth.extract);",
            f"* ports in schematic order; {ndev} devices, {ncap} capacitors (sorted by nodes)"]
    body = [l for l in lines[:i + 1] if l.strip()] + devs + caps + [lines[end]]
    return "\n".join(head + body) + "\n"


def extract(cell, gds_path=None, pins=None, out=None):
    """Extract `cell` from `gds_path` into `out` (default paths.extracted(cell)).  Returns out.
    One extraction per run folder at a time (a lock file), the result replaced atomically, so
    that concurrent test workers never read a half-written netlist."""
    gds_path = Path(gds_path or paths.gds(cell)).resolve()
    if not gds_path.exists():
        raise ExtractError(f"{cell}: no GDS at {gds_path} (run `make layout`)")
    if pins is None:
        pins = cdl.load(cell).pins
    out = Path(out or paths.extracted(cell))
    run = out.parent
    run.mkdir(parents=True, exist_ok=True)
    with open(run / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        _extract_locked(cell, gds_path, pins, out, run)
    return out


def _extract_locked(cell, gds_path, pins, out, run):
    for old in run.glob("*.ext"):
        old.unlink()
    raw_name = f"{cell}.magic.spice"
    raw = run / raw_name
    if raw.exists():
        raw.unlink()
    (run / "extract.tcl").write_text(tcl_script(cell, gds_path, raw_name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    t0 = time.time()
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
                       cwd=run, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       timeout=300)
    log = p.stdout + p.stderr
    (run / "magic.out").write_text(log)
    if p.returncode != 0 or not raw.exists():
        raise ExtractError(f"{cell}: magic failed (rc {p.returncode}), see {run}/magic.out:\n"
                           + log[-2000:])
    if f'Reading "{cell}"' not in log:
        raise ExtractError(f"{cell}: no cell {cell} in {gds_path}, see {run}/magic.out")
    text = reorder(raw.read_text(), cell, pins)
    tmp = out.with_name(out.name + f".tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, out)
    (run / "seconds").write_text(f"{time.time() - t0:.2f}\n")


def extract_kit(cell, out=None):
    """A kit standard cell, from a copy of the kit's GDS, ports in the kit CDL's order."""
    return extract(cell, kit_gds_copy(), kit_pins(cell), out)


def ensure(cell, build_gds=True):
    """The extracted netlist of one of our cells, re-extracted when the GDS is newer.
    With build_gds, a missing GDS is first drawn by the layout generator (as `make layout`)."""
    gds_path = paths.gds(cell)
    if not gds_path.exists() and build_gds:
        env = dict(os.environ, PYTHONPATH=str(BUILD.parent))
        subprocess.run([sys.executable, "-m", "cellsynth.layout", cell], cwd=BUILD.parent,
                       env=env, check=True)
    out = paths.extracted(cell)
    if not out.exists() or out.stat().st_mtime < gds_path.stat().st_mtime:
        extract(cell)
    return out


def ensure_kit(cell):
    out = paths.extracted(cell)
    if not out.exists():
        extract_kit(cell)
    return out


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--kit", action="store_true", help="cells of the kit's sg13g2_stdcell GDS")
    ap.add_argument("--gds", help="GDS file (default build/gds/<cell>.gds)")
    a = ap.parse_args(argv)
    for c in a.cells:
        try:
            out = extract_kit(c) if a.kit else extract(c, a.gds)
        except ExtractError as e:
            sys.exit(f"extract: {e}")
        print(out)


if __name__ == "__main__":
    main()
