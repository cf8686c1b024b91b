"""LEF view of a generated cell: CLASS CORE, SITE CoreSite, SYMMETRY X Y, pins on Metal1
(the pin shapes of the layout), supplies with their straps, OBS over every other Metal1 shape.

    python3 -m cellsynth.views.lef CELL [OUT]     (default views/lef/CELL.lef)
"""
import sys

from .. import paths
from ..tech import tech

DIRS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def _um(v):
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return s if s not in ("-0", "") else "0"


def _rect(r):
    return f"RECT {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)} ;"


def _inside(a, b):
    return b.x0 <= a.x0 and b.y0 <= a.y0 and a.x1 <= b.x1 and a.y1 <= b.y1


def lef_text(c):
    """c: cellsynth.layout.Cell"""
    t = tech()
    sub = c.subckt
    s = c.shapes
    m1 = [r for r in s.rects if r.layer == "Metal1"]
    supplies = {"VDD": "POWER", "VSS": "GROUND"}
    pin_rects = {n: list(rs) for n, rs in s.pins.items()}
    for net in supplies:       # supply straps belong to the supply pin
        pin_rects[net] = pin_rects.get(net, []) + [r for r in m1 if r.net == net and r not in pin_rects[net]]
    L = [f"MACRO {c.name}",
         "  CLASS CORE ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {c.name} 0 0 ;",
         f"  SIZE {_um(c.width)} BY {_um(c.height)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {t.row['site']} ;"]
    for pin in sub.pins:
        d = DIRS[sub.pininfo.get(pin, "B")]
        L += [f"  PIN {pin}", f"    DIRECTION {d} ;"]
        if pin in supplies:
            L += [f"    USE {supplies[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            L.append("    USE SIGNAL ;")
            gate = sum(m.w * m.l * m.m for m in sub.devices if m.g == pin)
            if gate:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
            diff = sum(r.w * r.h for r in s.rects if r.layer == "Activ" and r.net == pin) / 1e6
            if diff:
                L.append(f"    ANTENNADIFFAREA {diff:.4f} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        {_rect(r)}" for r in sorted(pin_rects[pin], key=lambda r: (r.x0, r.y0, r.x1, r.y1))]
        L += ["    END", f"  END {pin}"]
    obs = []
    for r in m1:
        if any(r.net == n and any(_inside(r, p) for p in rs) for n, rs in pin_rects.items()):
            continue
        obs.append(r)
    m2 = [r for r in s.rects if r.layer == "Metal2"]
    if obs or m2:
        L.append("  OBS")
        for layer, rs in (("Metal1", obs), ("Metal2", m2)):
            rs = [r for r in rs if not any(o is not r and _inside(r, o) and (o.w, o.h) != (r.w, r.h)
                                           for o in rs)]
            if rs:
                L.append(f"    LAYER {layer} ;")
                L += sorted({f"      {_rect(r)}" for r in rs})
        L.append("  END")
    L.append(f"END {c.name}")
    return "\n".join(L) + "\n"


def write(cells, out):
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    body = "\n".join(lef_text(c) for c in cells)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head) + body + "\nEND LIBRARY\n")
    return out


def main(argv):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    from ..layout import build
    from pathlib import Path
    cell = argv[0] if argv else "ddpl_buf_x1"
    out = Path(argv[1]) if len(argv) > 1 else paths.lef(cell)
    print(write([build(cell)], out))


if __name__ == "__main__":
    main(sys.argv[1:])
