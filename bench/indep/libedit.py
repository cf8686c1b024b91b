"""Make damaged copies of a Liberty text for the just-past tests (bench/indep, no cellsynth code).

scale_table_value(text, cell, pin, related_pin, table, i, j, factor) multiplies one entry of
one table and returns the new text; every other character is left as it was."""
import re


def _block(text, start):
    """(open, close) offsets of the {...} block whose '{' is the first one at or after start."""
    o = text.index("{", start)
    depth = 0
    for k in range(o, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return o, k
    raise ValueError("unbalanced braces")


def _child(text, lo, hi, head_re, must_contain=None):
    for m in re.finditer(head_re, text[lo:hi]):
        o, c = _block(text, lo + m.start())
        if must_contain is None or must_contain in text[o:c]:
            return o, c
    raise KeyError(head_re)


def scale_table_value(text, cell, pin, related_pin, table, i, j, factor):
    lo, hi = _block(text, text.index(f"cell ({cell})"))
    lo, hi = _child(text, lo, hi, rf"\bpin \({re.escape(pin)}\)")
    group = "timing" if table.startswith(("cell_", "rise_tr", "fall_tr")) else "internal_power"
    # the group whose own related_pin is the one asked for (not a nested group's)
    found = None
    for m in re.finditer(rf"\b{group} \(\) ", text[lo:hi]):
        o, c = _block(text, lo + m.start())
        if re.search(rf'related_pin : "{re.escape(related_pin)}";', text[o:c]):
            found = (o, c)
            break
    if not found:
        raise KeyError(f"{group} {related_pin}")
    lo, hi = _child(text, *found, rf"\b{table} \(")
    v = text.index("values", lo)
    rows = list(re.finditer(r'"([^"]*)"', text[v:hi]))
    row = rows[i]
    nums = [x.strip() for x in row.group(1).split(",")]
    nums[j] = repr(float(nums[j]) * factor)
    a, b = v + row.start(1), v + row.end(1)
    return text[:a] + ", ".join(nums) + text[b:]


def _timing_group(text, cell, pin, related_pin, group="timing"):
    lo, hi = _block(text, text.index(f"cell ({cell})"))
    lo, hi = _child(text, lo, hi, rf"\bpin \({re.escape(pin)}\)")
    for m in re.finditer(rf"\b{group} \(\) ", text[lo:hi]):
        o, c = _block(text, lo + m.start())
        if re.search(rf'related_pin : "{re.escape(related_pin)}";', text[o:c]):
            return o, c
    raise KeyError(f"{group} {related_pin}")


def edit_timing_group(text, cell, pin, related_pin, old, new):
    """Replace every `old` with `new` inside one timing group (e.g. 'cell_rise (' ->
    'cell_fall (' for a swapped edge, 'positive_unate' -> 'negative_unate' for a swapped sense)."""
    o, c = _timing_group(text, cell, pin, related_pin)
    body = text[o:c]
    if old not in body:
        raise KeyError(f"{old!r} not in the timing group {related_pin} -> {pin}")
    return text[:o] + body.replace(old, new) + text[c:]
