"""A Liberty reader of its own for bench/indep (no cellsynth code).

Line-oriented: comments dropped, backslash-newlines joined, then statements split on ';', '{'
and '}'.  A group is a dict {'type', 'name', 'attrs', 'complex', 'groups'}.
"""
import re


def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    buf, quoted = [], False
    for ch in text:
        if ch == '"':
            quoted = not quoted
        if not quoted and ch in "{};":
            yield "".join(buf).strip(), ch
            buf = []
        else:
            buf.append(ch)
    if "".join(buf).strip():
        raise ValueError("libread: text after the last statement")


def parse(text):
    root = {"type": "<root>", "name": "", "attrs": {}, "complex": {}, "groups": []}
    stack = [root]
    for stmt, end in _statements(text):
        if end == "}":
            if stmt:
                raise ValueError(f"libread: '{stmt}' before '}}'")
            stack.pop()
            continue
        if not stmt:
            continue
        m = re.fullmatch(r"([A-Za-z_][\w.]*)\s*\((.*)\)", stmt, re.S)
        if end == "{":
            if not m:
                raise ValueError(f"libread: bad group head '{stmt}'")
            g = {"type": m.group(1), "name": m.group(2).strip().strip('"'), "attrs": {},
                 "complex": {}, "groups": []}
            stack[-1]["groups"].append(g)
            stack.append(g)
        elif m and ":" not in stmt.split("(")[0]:
            stack[-1]["complex"].setdefault(m.group(1), []).append(m.group(2))
        else:
            k, _, v = stmt.partition(":")
            stack[-1]["attrs"][k.strip()] = v.strip().strip('"')
    if len(stack) != 1:
        raise ValueError("libread: unbalanced braces")
    libs = [g for g in root["groups"] if g["type"] == "library"]
    if len(libs) != 1:
        raise ValueError("libread: expected one library group")
    return libs[0]


def read(path):
    with open(path) as f:
        return parse(f.read())


def groups(g, typ, name=None):
    return [x for x in g["groups"] if x["type"] == typ and (name is None or x["name"] == name)]


def group(g, typ, name=None):
    r = groups(g, typ, name)
    if len(r) != 1:
        raise KeyError(f"{g['type']}({g['name']}): {len(r)} x {typ}({name})")
    return r[0]


def numbers(arg):
    """'"1, 2", "3, 4"' -> [[1.0, 2.0], [3.0, 4.0]] ; '1, 2' -> [[1.0, 2.0]]."""
    parts = re.findall(r'"([^"]*)"', arg) or [arg]
    return [[float(x) for x in p.split(",") if x.strip()] for p in parts]


def table(tgroup):
    """{'index_1': [...], 'index_2': [...], 'values': [[...]]} of a table group; a table of one
    index (hidden power of an input pin) has no 'index_2' and one row of values."""
    c = tgroup["complex"]
    out = {"index_1": numbers(c["index_1"][0])[0], "values": numbers(c["values"][0])}
    if "index_2" in c:
        out["index_2"] = numbers(c["index_2"][0])[0]
    return out


def hidden_power(cell, pin):
    """The internal_power group of an input pin (no related pin): energy of its own edges."""
    r = [g for g in groups(group(cell, "pin", pin), "internal_power")
         if not g["attrs"].get("related_pin")]
    if len(r) != 1:
        raise KeyError(f"{cell['name']}: {len(r)} hidden internal_power groups on {pin}")
    return r[0]


def timing(cell, out, related):
    pin = group(cell, "pin", out)
    r = [t for t in groups(pin, "timing") if t["attrs"].get("related_pin") == related]
    if len(r) != 1:
        raise KeyError(f"{cell['name']}: {len(r)} timing groups {related} -> {out}")
    return r[0]


def power(cell, out, related):
    pin = group(cell, "pin", out)
    r = [t for t in groups(pin, "internal_power") if t["attrs"].get("related_pin") == related]
    if len(r) != 1:
        raise KeyError(f"{cell['name']}: {len(r)} internal_power groups {related} -> {out}")
    return r[0]


def time_unit_ns(lib):
    m = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", lib["attrs"]["time_unit"])
    return float(m.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[m.group(2)]


def ddpl_roles(cell):
    """The roles of a DDPL cell's pins, from its Liberty group:
      'CK'       the clock (the pin related to every output);
      'outputs'  [true output, complement]: the two output pins, X and X_N;
      'pairs'    [[true rail, complement], ...]: the other input pins paired by name (P, P_N),
                 in the order of the cell's pin groups;
      'rails'    every input rail, pair by pair;
      'arcs'     {output: [input rails with an evaluation arc to it, in rail order]};
      'VDD', 'VSS'.
    The naming convention (a complement rail is its true rail's name with '_N') is the
    library's (README, DDPL timing model)."""
    pins = groups(cell, "pin")
    outs = [p["name"] for p in pins if p["attrs"].get("direction") == "output"]
    rel = {o: {t["attrs"]["related_pin"] for t in groups(group(cell, "pin", o), "timing")} for o in outs}
    if len(outs) != 2:
        raise ValueError(f"{cell['name']}: expected two output rails, got {len(outs)}")
    true_out = [o for o in outs if f"{o}_N" in outs]
    if len(true_out) != 1:
        raise ValueError(f"{cell['name']}: outputs {outs} are not a pair X, X_N")
    allin = [p["name"] for p in pins if p["attrs"].get("direction") == "input"]
    paired = {x for p in allin if f"{p}_N" in allin for x in (p, f"{p}_N")}
    # the clock: the input that is no rail of a pair and is related to every output
    clock = (set(allin) - paired) & set.intersection(*rel.values())
    if len(clock) != 1:
        raise ValueError(f"{cell['name']}: no single clock among {rel} (inputs {allin})")
    ck = clock.pop()
    ins = [p for p in allin if p != ck]
    pairs = [[p, f"{p}_N"] for p in ins if f"{p}_N" in ins]
    if sorted(x for pr in pairs for x in pr) != sorted(ins):
        raise ValueError(f"{cell['name']}: input rails {ins} are not pairs P, P_N")
    rails = [x for pr in pairs for x in pr]
    return {"CK": ck, "VDD": "VDD", "VSS": "VSS", "outputs": [true_out[0], f"{true_out[0]}_N"],
            "pairs": pairs, "rails": rails,
            "arcs": {o: sorted(rel[o] - {ck}, key=rails.index) for o in outs}}


def header_netlists(text):
    """{cell: (kind, path)} from the 'Netlists:' lines of a udpl Liberty's header comment."""
    out = {}
    for m in re.finditer(r"^\s+(\S+): (extracted|schematic) (\S+) sha256 ([0-9a-f]+)", text, re.M):
        out[m.group(1)] = (m.group(2), m.group(3))
    return out


CONSTRAINT_TYPES = ("setup_rising", "hold_rising")


def delay_template(lib):
    """The lu_table_template of the delay tables (variable_2 the output load)."""
    r = [t for t in groups(lib, "lu_table_template")
         if t["attrs"].get("variable_2") == "total_output_net_capacitance"]
    if len(r) != 1:
        raise KeyError(f"{len(r)} delay templates")
    return r[0]


def constraint(cell, pin, timing_type, related="CK"):
    """The constraint timing group (setup_rising / hold_rising) of an input pin."""
    r = [t for t in groups(group(cell, "pin", pin), "timing")
         if t["attrs"].get("timing_type") == timing_type and t["attrs"].get("related_pin") == related]
    if len(r) != 1:
        raise KeyError(f"{cell['name']}: {len(r)} {timing_type} groups {related} -> {pin}")
    return r[0]


def without_constraints(lib):
    """A copy of a parsed library without constraint arcs (the timing groups of type
    setup_rising / hold_rising) and without templates that only they use."""
    used = set()

    def strip(g):
        kids = []
        for c in g["groups"]:
            if c["type"] == "timing" and c["attrs"].get("timing_type") in CONSTRAINT_TYPES:
                used.update(x["name"] for x in c["groups"])
                continue
            kids.append(strip(c))
        return dict(g, groups=kids)

    out = strip(lib)
    other = set()

    def names(g):
        for c in g["groups"]:
            if c["type"] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                             "rise_power", "fall_power", "rise_constraint", "fall_constraint"):
                other.add(c["name"])
            names(c)
    names(out)
    gone = used - other
    return dict(out, groups=[g for g in out["groups"]
                             if not (g["type"] == "lu_table_template" and g["name"] in gone)])
