"""Which netlist is characterised: the extracted one (build/extract/<cell>/<cell>.pex.spice),
or -- for development only, with an explicit flag -- the hand-written schematic."""
import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, cdl, paths


class NetlistMissing(SystemExit):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    kind: str            # "extracted" or "schematic"
    source: str          # path of the file it came from (relative to the repo when inside it)
    text: str            # the .subckt text to include in a deck
    pins: tuple          # the .subckt's pin order

    @property
    def sha256(self):
        return hashlib.sha256(self.text.encode()).hexdigest()


def subckt_pins(text, cell):
    """Pin order of `.subckt cell ...` in a SPICE text (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for l in lines:
        tok = l.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return tuple(t for t in tok[2:] if "=" not in t)
    raise NetlistMissing(f"char: no .subckt {cell} in the netlist")


def _rel(p):
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def extracted(cell, path=None):
    path = Path(path) if path else paths.extracted(cell)
    if not path.is_file():
        raise NetlistMissing(
            f"char: extracted netlist {path} is missing: run the extraction first "
            f"(the Liberty is made from the extracted netlist; --schematic is for development only)")
    text = path.read_text()
    if re.search(r"^\s*\.option[s]?\s+.*scale", text, re.I | re.M):
        raise NetlistMissing(f"char: {path} sets .option scale; expected SI/um-suffixed sizes")
    return Netlist(cell, "extracted", _rel(path), text, subckt_pins(text, cell))


def schematic(cell):
    text = cdl.to_spice(cdl.load(cell))
    return Netlist(cell, "schematic", _rel(paths.cdl(cell)), text, subckt_pins(text, cell))


def choose_netlist(cell, use_schematic=False, path=None):
    return schematic(cell) if use_schematic else extracted(cell, path)
