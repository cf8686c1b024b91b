"""Views against the layout: every LEF pin rectangle must lie on a Metal1 pin shape of the GDS
carrying the same label, and every GDS pin must be in the LEF."""
import re

import klayout.db as db

from ..tech import tech


def lef_pins(text, cell):
    """{pin: [(x0, y0, x1, y1) in nm]} of one MACRO."""
    m = re.search(rf"MACRO {re.escape(cell)}\b(.*?)END {re.escape(cell)}\b", text, re.S)
    pins = {}
    for pm in re.finditer(r"PIN (\S+)(.*?)END \1\b", m.group(1), re.S):
        rs = []
        for r in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pm.group(2)):
            rs.append(tuple(int(round(float(v) * 1000)) for v in r.groups()))
        pins[pm.group(1)] = rs
    return pins


def gds_pins(gds, cell):
    """{label: Region of the Metal1 pin shapes (8/2) it sits on}, and the Metal1 drawing."""
    t = tech()
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    pin = db.Region(c.begin_shapes_rec(ly.layer(*t.layer(t.row["pins"]["pin_layer"])))).merged()
    m1 = db.Region(c.begin_shapes_rec(ly.layer(*t.layer("Metal1")))).merged()
    texts = db.Texts(c.begin_shapes_rec(ly.layer(*t.layer(t.row["pins"]["text_layer"]))))
    out = {}
    for tx in texts.each():
        hit = pin.interacting(db.Region(db.Box(tx.position(), tx.position()).enlarged(1)))
        out[tx.string] = m1.interacting(hit)     # the whole connected Metal1 under the pin
    return out, m1


def lef_faults(lef_path, gds, cell):
    faults = []
    lp = lef_pins(lef_path.read_text(), cell)
    gp, m1 = gds_pins(gds, cell)
    for name in gp:
        if name not in lp:
            faults.append(f"pin {name} is in the GDS but not in the LEF")
    for name, rects in lp.items():
        if name not in gp:
            faults.append(f"LEF pin {name} has no label in the GDS")
            continue
        for r in rects:
            if not (db.Region(db.Box(*r)) - gp[name]).is_empty():
                faults.append(f"LEF pin {name} rect {r} is not on its Metal1 in the GDS")
    return faults
