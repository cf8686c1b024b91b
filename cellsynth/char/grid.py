"""Table axes and library header conventions, read from the kit's own Liberty for the corner.

The tables are 7x7 on the kit's own delay template axes (input transition x output load), read
at run time from the kit's Liberty of each corner: the same numbers the kit's cells use."""
import re
from functools import lru_cache

from .. import kit

KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"

# Library-level attributes copied verbatim from the kit's Liberty of the same corner.
HEADER_ATTRS = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance",
    "default_max_fanout", "default_max_transition", "default_output_pin_cap",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)


@lru_cache(maxsize=None)
def _kit_text(corner):
    return kit.stdcell_lib(corner).read_text()


def kit_header(corner):
    """{attr: raw value text} of the library-level attributes before the first cell group."""
    text = _kit_text(corner)
    head = text[:text.index("\n  cell (")]
    out = {}
    for name in HEADER_ATTRS:
        m = re.search(rf"^\s*{name}\s*(?::\s*(.+?);|(\(.+?\));)\s*$", head, re.M)
        if not m:
            raise SystemExit(f"char: kit Liberty {kit.stdcell_lib(corner)} has no {name}")
        out[name] = m.group(1) if m.group(1) is not None else m.group(2)
    return out


def kit_axes(corner):
    """(index_1, index_2) of the kit's delay template: input transition (ns), load (pF)."""
    text = _kit_text(corner)
    m = re.search(r"lu_table_template\s*\(\s*" + re.escape(KIT_TEMPLATE) + r"\s*\)\s*\{(.*?)\}",
                  text, re.S)
    if not m:
        raise SystemExit(f"char: kit Liberty has no template {KIT_TEMPLATE}")
    body = m.group(1)
    axes = []
    for k in ("index_1", "index_2"):
        mm = re.search(k + r'\s*\(\s*"([^"]+)"\s*\)', body)
        axes.append(tuple(float(x) for x in mm.group(1).split(",")))
    return tuple(axes)


def axes(corner):
    """(transitions_ns, loads_pf) of our tables."""
    i1, i2 = kit_axes(corner)
    return tuple(i1), tuple(i2)


def axis_text(corner):
    """The axes as the kit writes them (its own text, so the figures round-trip exactly)."""
    text = _kit_text(corner)
    m = re.search(r"lu_table_template\s*\(\s*" + re.escape(KIT_TEMPLATE) + r"\s*\)\s*\{(.*?)\}",
                  text, re.S)
    out = []
    for k in ("index_1", "index_2"):
        mm = re.search(k + r'\s*\(\s*"([^"]+)"\s*\)', m.group(1))
        vals = [x.strip() for x in mm.group(1).split(",")]
        out.append(tuple(vals))
    return tuple(out)


def thresholds(corner):
    """Measurement thresholds (fractions of VDD) from the kit's header:
    {'delay_in', 'delay_out', 'slew_lo', 'slew_hi', 'slew_derate'}; rise and fall must agree."""
    h = kit_header(corner)

    def pair(stem):
        r, f = float(h[f"{stem}_rise"]), float(h[f"{stem}_fall"])
        if r != f:
            raise SystemExit(f"char: kit {stem}_rise {r} != {stem}_fall {f}: not supported")
        return r / 100.0

    return {"delay_in": pair("input_threshold_pct"), "delay_out": pair("output_threshold_pct"),
            "slew_lo": pair("slew_lower_threshold_pct"), "slew_hi": pair("slew_upper_threshold_pct"),
            "slew_derate": float(h["slew_derate_from_library"])}


KIT_CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"


def _constraint_body(corner):
    text = _kit_text(corner)
    m = re.search(r"lu_table_template\s*\(\s*" + re.escape(KIT_CONSTRAINT_TEMPLATE) + r"\s*\)\s*\{(.*?)\}",
                  text, re.S)
    if not m:
        raise SystemExit(f"char: kit Liberty has no template {KIT_CONSTRAINT_TEMPLATE}")
    body = m.group(1)
    var = dict(re.findall(r"(variable_[12])\s*:\s*(\w+)\s*;", body))
    if var != {"variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition"}:
        raise SystemExit(f"char: kit template {KIT_CONSTRAINT_TEMPLATE} has variables {var}")
    return body


def constraint_axis_text(corner):
    """The kit's constraint axes as it writes them: (constrained pin transition, related pin
    transition), from its CONSTRAINT_4x4 template of the same corner."""
    body = _constraint_body(corner)
    out = []
    for k in ("index_1", "index_2"):
        mm = re.search(k + r'\s*\(\s*"([^"]+)"\s*\)', body)
        out.append(tuple(x.strip() for x in mm.group(1).split(",")))
    return tuple(out)


def constraint_axes(corner):
    """(constrained pin transitions, related pin transitions) in ns: the kit's 4x4 axes."""
    return tuple(tuple(float(x) for x in ax) for ax in constraint_axis_text(corner))
