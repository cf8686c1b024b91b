"""Abutment array: our cells beside themselves and beside kit cells (read from the kit's GDS at
run time, never copied into the project), in two rows mirrored about a shared VDD rail, in
both x orientations (SYMMETRY X Y).  The kit DRC runs on it like on a lone cell.

Also the row-convention check of a cell GDS: rails, ties, NWell and pSD bands, boundary and
width, as the row conventions (tech/sg13g2_row.yaml) state them."""
from pathlib import Path

import klayout.db as db

from .. import kit
from ..tech import tech

KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]


def build_array(cells_gds, out, top="abut_array"):
    """cells_gds: {cell name: gds path}.  Row 0: kit, ours, ours, ours (x-flipped), kit ...;
    row 1 the same mirrored about y = row height (shared VDD rail)."""
    t = tech()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(kit.stdcell_gds()))
    for name, p in cells_gds.items():
        if ly.has_cell(name):
            raise SystemExit(f"{name}: a kit cell of that name exists")
        ly.read(str(p))
    topc = ly.create_cell(top)
    H = t.r("height")
    ours = list(cells_gds)
    seq = []
    for i, k in enumerate(KIT_NEIGHBOURS):
        seq += [(k, False), (ours[i % len(ours)], False), (ours[i % len(ours)], True)]
    seq += [(ours[0], False), (KIT_NEIGHBOURS[0], True)]
    for row in range(2):
        x = 0
        for name, flip in seq:
            c = ly.cell(name)
            w = c.bbox_per_layer(ly.layer(*t.layer(t.row["boundary_layer"]))).width() or c.bbox().width()
            # x-flip about the cell's own centre line, row 1 mirrored about the shared rail
            if row == 0:
                tr = db.Trans(db.Trans.M90, x + w, 0) if flip else db.Trans(db.Trans.R0, x, 0)
            else:
                tr = db.Trans(db.Trans.R180, x + w, 2 * H) if flip else db.Trans(db.Trans.M0, x, 2 * H)
            topc.insert(db.CellInstArray(c.cell_index(), tr))
            x += w
    # keep only what the array uses
    keep = {topc.cell_index()} | set(topc.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return out


def row_faults(gds, cell):
    """Differences between a cell GDS and the row conventions (empty list: conforms)."""
    t = tech()
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    faults = []

    def reg(name):
        return db.Region(c.begin_shapes_rec(ly.layer(*t.layer(name)))).merged()

    bnd = reg(t.row["boundary_layer"]).bbox()
    W, H = bnd.width(), bnd.height()
    if bnd.left != 0 or bnd.bottom != 0 or H != t.r("height"):
        faults.append(f"boundary {bnd} is not 0,0 x {t.r('height')}")
    if W % t.r("site_width"):
        faults.append(f"width {W} is not a multiple of the site {t.r('site_width')}")
    half = t.r("rail", "width") // 2
    m1 = reg("Metal1")
    for net, y in (("VSS", 0), ("VDD", H)):
        rail = db.Region(db.Box(0, y - half, W, y + half))
        if not (rail - m1).is_empty():
            faults.append(f"{net} rail does not cover x 0..{W}, y {y - half}..{y + half}")
        # a straight bar: the rail band holds one piece of Metal1, which stays inside the cell
        if (rail & m1).merged().count() != 1:
            faults.append(f"{net} rail is not one straight bar")
        beyond = (m1 & db.Region(db.Box(-10**6, y - half, 0, y + half))) + \
            (m1 & db.Region(db.Box(W, y - half, W + 10**6, y + half)))
        if not beyond.is_empty():
            faults.append(f"{net} rail leaves the cell")
    e = t.r("nwell", "x_ext")
    ny = t.r("nwell", "y")
    nw = reg("NWell")
    want = db.Region(db.Box(-e, ny[0], W + e, ny[1]))
    if not (nw ^ want).is_empty():
        faults.append(f"NWell is not the band x {-e}..{W + e}, y {ny[0]}..{ny[1]}")
    e = t.r("psd", "x_ext")
    ps = reg("pSD")
    want = db.Region(db.Box(-e, *t.r("psd", "pmos_y")[:1], W + e, t.r("psd", "pmos_y")[1])) + \
        db.Region(db.Box(-e, t.r("psd", "ptap_y")[0], W + e, t.r("psd", "ptap_y")[1]))
    if not (ps ^ want.merged()).is_empty():
        faults.append("pSD is not the two bands of the row conventions")
    act = reg("Activ")
    for name, key in (("ptap", "ptap_activ"), ("ntap", "ntap_activ")):
        y0, y1 = t.r("tap", key)
        if not (db.Region(db.Box(0, y0, W, y1)) - act).is_empty():
            faults.append(f"{name} strip does not run the full width")
    return faults
