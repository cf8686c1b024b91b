"""1. The rule table against the kit's own values, the row conventions against the kit's cells,
and the generator following the table."""
import json
import re
import shutil

import klayout.db as db
import pytest
import yaml

from cellsynth import kit
from cellsynth.tech import Tech, tech, HERE
from conftest import run_py



def table_faults(table):
    """Differences between a rule table (the YAML's dict) and the kit's files."""
    root = kit.kit_root()
    values = json.loads((root / table["json"]).read_text())["drc_rules"]
    faults = []
    for name, r in table["rules"].items():
        deck = root / table["drc_dir"] / r["deck"]
        if r["key"] is not None:
            kv = values.get(r["key"])
        else:     # a value the kit keeps only in its deck: output("ID", "... = value")
            m = re.search(rf'output\("{re.escape(r["id"])}", "[^"]*= *([\d.]+)"\)', deck.read_text()) \
                if deck.exists() else None
            kv = float(m.group(1)) if m else None
        if kv is None:
            faults.append(f"{name}: the kit has no value for {r['key'] or r['id']}")
        elif abs(float(kv) - float(r["um"])) > 1e-9:
            faults.append(f"{name}: {r['um']} but the kit says {kv}")
        if not deck.exists():
            faults.append(f"{name}: deck file {deck} missing")
        elif r["id"] != "grid" and r["id"] not in deck.read_text():
            faults.append(f"{name}: rule {r['id']} not in {deck}")
    return faults


def magic_faults(table):
    """Differences between the table's magic section and the kit's Magic files: a cut merge
    distance is twice the grows of its cifin layer before the first shrink."""
    root = kit.kit_root()
    faults = []
    for name, r in table["magic"].items():
        text = (root / r["file"]).read_text()
        scale = re.search(r"scalefactor\s+\d+\s+(\w+)", text)
        if not scale or scale.group(1) != "nanometers":
            faults.append(f"{name}: {r['file']} does not give its distances in nanometers")
            continue
        m = re.search(rf"^\s*layer\s+{re.escape(r['layer'])}\s+\S+\n((?:\s+.*\n)+?)\s*(?:\n|layer)", text, re.M)
        if not m:
            faults.append(f"{name}: no layer {r['layer']} in {r['file']}")
            continue
        grow = 0
        for line in m.group(1).splitlines():
            w = line.split()
            if w and w[0] == "shrink":
                break
            if w and w[0] == "grow":
                grow += int(w[1])
        if abs(2 * grow / 1000 - float(r["um"])) > 1e-9:
            faults.append(f"{name}: {r['um']} but {r['file']} grows {r['layer']} by {grow} nm a side")
    return faults


def test_rule_table_equals_kit():
    assert table_faults(tech().table) == []
    assert magic_faults(tech().table) == []


@pytest.mark.parametrize("delta", [+0.005, -0.005])
def test_magic_value_one_grid_off_fails(delta):
    t = yaml.safe_load((HERE / "sg13g2_rules.yaml").read_text())
    t["magic"]["V1.merge"]["um"] = round(t["magic"]["V1.merge"]["um"] + delta, 3)
    assert any("V1.merge" in f for f in magic_faults(t))


@pytest.mark.parametrize("delta", [+0.005, -0.005])
@pytest.mark.parametrize("rule", ["M1.b", "M2.c1"])     # a value from the kit's table, one from its deck
def test_rule_table_one_grid_off_fails(rule, delta):
    t = yaml.safe_load((HERE / "sg13g2_rules.yaml").read_text())
    t["rules"][rule]["um"] = round(t["rules"][rule]["um"] + delta, 3)
    assert any(rule in f for f in table_faults(t))


def test_rule_table_wrong_rule_id_fails():
    t = yaml.safe_load((HERE / "sg13g2_rules.yaml").read_text())
    t["rules"]["Gat.d"]["id"] = "Gat.zz"
    assert any("Gat.d" in f for f in table_faults(t))


def _kit_layout():
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    return ly


def kit_features(ly, name, t):
    """The row features of one kit cell, in nm, in the conventions' terms."""
    c = ly.cell(name)
    reg = lambda l: db.Region(c.begin_shapes_rec(ly.layer(*t.layer(l)))).merged()
    bnd = reg(t.row["boundary_layer"]).bbox()
    W = bnd.width()
    f = {"height": bnd.height(), "site_multiple": W % t.r("site_width") == 0}
    m1 = reg("Metal1")
    # rail: the Metal1 piece under the cell's bottom edge; its y-extent where it spans the cell
    rail = [p.bbox() for p in (m1 & db.Region(db.Box(0, -10**4, W, 0))).each()]
    full = (m1 & db.Region(db.Box(0, -10**4, W, 10**4)))
    ys = [y for y in range(-400, 400, 5) if (db.Region(db.Box(0, y, W, y + 5)) - full).is_empty()]
    f["rail_width"] = (max(ys) + 5 - min(ys)) if ys else None
    act = reg("Activ")
    for key, y in (("ptap_activ", 0), ("ntap_activ", bnd.height())):
        piece = [p.bbox() for p in act.each() if p.bbox().contains(db.Point(W // 2, y))]
        f[key] = [piece[0].bottom, piece[0].top] if piece else None
    cont = reg("Cont")
    xs = sorted(p.bbox().left for p in cont.each() if p.bbox().bottom < 0 < p.bbox().top)
    f["cont_x0"] = xs[0] if xs else None
    f["cont_pitch"] = min(b - a for a, b in zip(xs, xs[1:])) if len(xs) > 1 else None
    nw = reg("NWell").bbox()
    f["nwell_y"] = [nw.bottom, nw.top]
    f["nwell_x_ext"] = -nw.left if nw.right - W == -nw.left else None
    ps = sorted((p.bbox() for p in reg("pSD").each()), key=lambda b: b.bottom)
    f["psd_ptap_y"] = [ps[0].bottom, ps[0].top] if ps else None
    f["psd_pmos_y"] = [ps[-1].bottom, ps[-1].top] if len(ps) > 1 else None
    f["psd_x_ext"] = -ps[0].left if ps and ps[0].right - W == -ps[0].left else None
    return f


def ours(t):
    """The same features as the row conventions state them."""
    return {"height": t.r("height"), "site_multiple": True, "rail_width": t.r("rail", "width"),
            "ptap_activ": t.r("tap", "ptap_activ"), "ntap_activ": t.r("tap", "ntap_activ"),
            "cont_x0": t.r("tap", "cont_x0"), "cont_pitch": t.r("tap", "cont_pitch"),
            "nwell_y": t.r("nwell", "y"), "nwell_x_ext": t.r("nwell", "x_ext"),
            "psd_ptap_y": t.r("psd", "ptap_y"), "psd_pmos_y": t.r("psd", "pmos_y"),
            "psd_x_ext": t.r("psd", "x_ext")}


@pytest.fixture(scope="module")
def kit_majority():
    """Each feature's value in most of the kit's logic cells (those with an NWell band)."""
    from collections import Counter
    t = tech()
    ly = _kit_layout()
    counts = {}
    for c in ly.each_cell():
        if not c.name.startswith("sg13g2_") or \
                db.Region(c.begin_shapes_rec(ly.layer(*t.layer("NWell")))).is_empty():
            continue
        for k, v in kit_features(ly, c.name, t).items():
            counts.setdefault(k, Counter())[str(v)] += 1
    return {k: c.most_common(1)[0][0] for k, c in counts.items()}


def test_row_conventions_are_the_kit_majority(kit_majority):
    assert {k: str(v) for k, v in ours(tech()).items()} == kit_majority


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_nand2_1"])
def test_row_conventions_match_named_kit_cells(name):
    t = tech()
    assert kit_features(_kit_layout(), name, t) == ours(t)


@pytest.mark.parametrize("key,delta", [(("nwell", "y"), 0.005), (("tap", "cont_x0"), 0.005),
                                       (("rail", "width"), 0.01), (("psd", "x_ext"), -0.005),
                                       (("nwell", "y"), -0.005), (("psd", "pmos_y"), 0.005)])
def test_row_conventions_off_by_a_grid_fail(tmp_path, kit_majority, key, delta):
    for f in ("sg13g2_rules.yaml", "sg13g2_layers.yaml", "sg13g2_row.yaml"):
        shutil.copy(HERE / f, tmp_path / f)
    row = yaml.safe_load((tmp_path / "sg13g2_row.yaml").read_text())
    v = row[key[0]][key[1]]
    row[key[0]][key[1]] = [round(x + delta, 3) for x in v] if isinstance(v, list) else round(v + delta, 3)
    (tmp_path / "sg13g2_row.yaml").write_text(yaml.safe_dump(row))
    assert {k: str(v) for k, v in ours(Tech(tmp_path)).items()} != kit_majority


def test_site_and_height_match_kit_lef():
    t = tech()
    lef = kit.stdcell_lef().read_text()
    import re
    m = re.search(r"^SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S | re.M)
    assert (round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000)) == (t.r("site_width"), t.r("height"))


def test_layout_follows_the_table(tmp_path):
    """A copy of the table with one rule changed gives a different layout: nothing is hard-coded."""
    for f in ("sg13g2_rules.yaml", "sg13g2_layers.yaml", "sg13g2_row.yaml"):
        shutil.copy(HERE / f, tmp_path / f)
    tab = yaml.safe_load((tmp_path / "sg13g2_rules.yaml").read_text())
    tab["rules"]["Cnt.f"]["um"] = 0.14
    (tmp_path / "sg13g2_rules.yaml").write_text(yaml.safe_dump(tab))
    code = ("from cellsynth.layout import build; c = build('ddpl_buf_x1');"
            "print(sorted((r.layer, r.x0, r.y0, r.x1, r.y1) for r in c.shapes.rects if r.layer == 'Cont')[:40])")
    base = run_py(["-c", code])
    changed = run_py(["-c", code], env={"UDPL_TECH_DIR": str(tmp_path)})
    assert base.returncode == 0 and changed.returncode == 0, base.stderr + changed.stderr
    assert base.stdout != changed.stdout
    # and the gate-to-contact distance is the new value
    code2 = ("from cellsynth.layout import build; c = build('ddpl_buf_x1');"
             "sl = c.placement.slots; print(sl[1].x0 - (sl[0].x + 80))")
    assert run_py(["-c", code2], env={"UDPL_TECH_DIR": str(tmp_path)}).stdout.strip() == "140"


GENERATOR = ("netlist", "devices", "place", "route", "finish", "layout", "geom")


def layout_constants(src):
    """Numbers in a generator module other than 0, 1, 2 (halves, pairs) and unit factors.
    The engine's counts and weights (limits by count, cost weights) are module-level names in
    capitals, each stated once; every distance is a rule or a convention."""
    import ast
    allowed = {0, 1, 2, 1000, 1e-6, 1e-9}
    tree = ast.parse(src)
    named = set()
    for node in tree.body:
        if isinstance(node, ast.Assign) and all(isinstance(t, ast.Name) and t.id.isupper() for t in node.targets):
            named |= {id(n) for n in ast.walk(node.value)}
    return [f"{node.lineno}: {node.value}" for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float))
            and not isinstance(node.value, bool) and node.value not in allowed and id(node) not in named]


@pytest.mark.parametrize("mod", GENERATOR)
def test_no_layout_constants_in_generator(mod):
    from cellsynth import ROOT
    assert layout_constants((ROOT / "cellsynth" / f"{mod}.py").read_text()) == []


def test_constant_check_finds_a_typed_number():
    assert layout_constants("def f(t):\n    return t('M1.b') + 180\n") == ["2: 180"]
    assert layout_constants("ROUNDS = 40\ndef f():\n    return ROUNDS\n") == []
