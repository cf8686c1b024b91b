"""Originality check: a KLayout XOR of Activ, GatPoly and Metal1 between each of our cells and
every cell of the kit's sg13g2_stdcell GDS (as placed, and mirrored in x) must find no pair
that is equal on all three layers."""
import klayout.db as db

from .. import kit
from ..tech import tech

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(ly, cell):
    t = tech()
    out = []
    for name in LAYERS:
        li = ly.find_layer(*t.layer(name))
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        out.append(r)
    return out


def equal_kit_cells(gds, cell):
    """Names of kit cells equal to `cell` on Activ, GatPoly and Metal1 (should be empty)."""
    ours_ly = db.Layout()
    ours_ly.read(str(gds))
    c = ours_ly.cell(cell)
    ours = _regions(ours_ly, c)
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell_gds()))
    hits = []
    for kc in kit_ly.each_cell():
        theirs = _regions(kit_ly, kc)
        kb = kc.bbox()
        flip = db.ICplxTrans(db.Trans(db.Trans.M90, kb.left + kb.right, 0))   # x-mirror in place
        for regs in (theirs, [r.transformed(flip) for r in theirs]):
            if all((a ^ b).is_empty() for a, b in zip(ours, regs)):
                hits.append(kc.name)
    return sorted(set(hits))
