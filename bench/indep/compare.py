"""Gates of bench/indep (no cellsynth code): the tolerances are arguments, never defaults."""

from libread import groups, numbers, time_unit_ns

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_ATTRS = ("max_transition",)


def allowance(ref, rel, abs_ns=0.0):
    """The larger of rel*|ref| and abs_ns (abs_ns is 0 for figures that are not times)."""
    return max(rel * abs(ref), abs_ns)


def within(ref, value, rel, abs_ns=0.0):
    """True when |value - ref| <= allowance; strictly past it is a failure."""
    return abs(value - ref) <= allowance(ref, rel, abs_ns)


def distinct(a, b, rel, abs_ns=0.0):
    """True when a and b are told apart by the comparison: more than the allowance of each
    apart (a swap of two figures closer than that passes within() either way, and is
    harmless)."""
    return abs(a - b) > allowance(a, rel, abs_ns) + allowance(b, rel, abs_ns)


def closest(value, candidates, key):
    """True when value is nearer to candidates[key] than to every other candidate."""
    d = {k: abs(value - v) for k, v in candidates.items()}
    return all(d[key] < d[k] for k in d if k != key)


def figures(lib):
    """{path: (value, is_time)} of every number in a Liberty (cells only, plus the templates)."""
    out = {}

    def walk(g, path, in_time_table):
        for k, v in g["attrs"].items():
            try:
                x = float(v)
            except ValueError:
                continue
            out[f"{path}/{k}"] = (x, k in TIME_ATTRS)
        for k, args in g["complex"].items():
            for n, a in enumerate(args):
                try:
                    rows = numbers(a)
                except ValueError:
                    continue
                for i, row in enumerate(rows):
                    for j, x in enumerate(row):
                        is_time = in_time_table and (k == "values" or k == "index_1")
                        out[f"{path}/{k}[{n}][{i}][{j}]"] = (x, is_time)
        seen = {}
        for c in g["groups"]:
            tag = f"{c['type']}({c['name']})"
            if c["type"] in ("timing", "internal_power"):
                tag = f"{c['type']}({c['attrs'].get('related_pin', '')})"
            elif c["type"] == "leakage_power":
                tag = f"leakage_power({c['attrs'].get('when', '')})"
            seen[tag] = seen.get(tag, 0) + 1
            if seen[tag] > 1:
                tag += f"#{seen[tag]}"
            walk(c, f"{path}/{tag}", c["type"] in TIME_TABLES)

    for c in groups(lib, "cell"):
        walk(c, f"cell({c['name']})", False)
    for t in groups(lib, "lu_table_template") + groups(lib, "power_lut_template"):
        walk(t, f"{t['type']}({t['name']})", t["type"] == "lu_table_template")
    return out


def regen_failures(committed, regen, rel, abs_ps):
    """Figures of two Liberty files that differ past the regeneration gate, and structure
    differences (a figure in one only).  Empty when they agree."""
    unit = time_unit_ns(committed)
    if time_unit_ns(regen) != unit:
        return ["time_unit differs"]
    abs_t = abs_ps * 1e-3 / unit
    a, b = figures(committed), figures(regen)
    bad = [f"{k}: only in the committed file" for k in sorted(set(a) - set(b))]
    bad += [f"{k}: only in the regenerated file" for k in sorted(set(b) - set(a))]
    for k in sorted(set(a) & set(b)):
        (x, is_time), (y, _) = a[k], b[k]
        if not within(x, y, rel, abs_t if is_time else 0.0):
            bad.append(f"{k}: committed {x:g}, regenerated {y:g}")
    return bad
