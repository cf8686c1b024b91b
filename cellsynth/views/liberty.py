"""Liberty views: views/lib/udpl_cellsynth_<corner>.lib from the characteriser's results.

    python3 -m cellsynth.char                 # characterise and write (see cellsynth/char/__main__.py)

The header copies the kit's own units, thresholds and defaults for the same corner
(sg13g2_stdcell_<corner>_*.lib); nom_voltage and nom_temperature come from the spec's corner.
The output is deterministic: fixed attribute order, figures with FIG significant digits.

Also a small reader (`read`) of Liberty group/attribute syntax, enough for our own files and
the kit's, used by the Verilog writer.
"""
import re
from fractions import Fraction
from pathlib import Path

from .. import VIEWS, paths
from ..char import grid
from ..spec import gate as spec_gate
from . import liberty_cons as lc

FIG = 6                               # significant digits of every figure
DELAY_TEMPLATE = "udpl_delay"            # index_1 input transition x index_2 output load
POWER_TEMPLATE = "udpl_power"
PASSIVE_TEMPLATE = "udpl_passive"        # hidden power of an input edge: index_1 only
DEV_MARK = "SCHEMATIC NETLIST, DEVELOPMENT ONLY: NOT FOR COMMIT"


def fmt(x):
    s = f"{float(x):.{FIG}g}"
    return "0" if s in ("-0", "0") else s


def library_name(corner):
    return f"{paths.LIBRARY}_{corner}"


def _cell_area(cell):
    """Area (um^2) from the cell's LEF SIZE, when the LEF exists; None otherwise."""
    p = paths.lef(cell)
    if not p.is_file():
        return None
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", p.read_text(), re.M)
    return float(m.group(1)) * float(m.group(2)) if m else None


def _values(rows, ind):
    body = ", \\\n".join(f'{ind}  "' + ", ".join(fmt(v) for v in row) + '"' for row in rows)
    return f"{ind}values ( \\\n{body} \\\n{ind});"


def _table(kind, template, r, rows, ind):
    i1, i2 = r["index_text"]
    return "\n".join([
        f"{ind}{kind} ({template}) {{",
        f'{ind}  index_1 ("{", ".join(i1)}");',
        f'{ind}  index_2 ("{", ".join(i2)}");',
        _values(rows, ind + "  "),
        f"{ind}}}",
    ])


def _passive(kind, r, row, ind):
    return "\n".join([
        f"{ind}{kind} ({PASSIVE_TEMPLATE}) {{",
        f'{ind}  index_1 ("{", ".join(r["index_text"][0])}");',
        _values([row], ind + "  "),
        f"{ind}}}",
    ])


def cell_text(r):
    """The cell group of one characterised cell (results dict of cellsynth.char)."""
    L = [f"  cell ({r['cell']}) {{"]
    area = _cell_area(r["cell"])
    if area is not None:
        L.append(f"    area : {fmt(area)};")
    L.append("    dont_use : true;")
    L.append(f"    cell_leakage_power : {fmt(r['cell_leakage'])};")
    for when, v in r["leakage"].items():
        L += ["    leakage_power () {", f"      value : {fmt(v)};", f'      when : "{when}";', "    }"]
    max_tr = r["index_text"][0][-1]
    for pin in r["inputs"] + [r["clock"]]:
        c = r["pins"][pin]
        L += [f"    pin ({pin}) {{",
              "      direction : input;"]
        if pin == r["clock"]:
            L.append("      clock : true;")
        L += [
              f"      capacitance : {fmt((c['rise']['mean'] + c['fall']['mean']) / 2)};",
              f"      rise_capacitance : {fmt(c['rise']['mean'])};",
              f"      rise_capacitance_range ({fmt(c['rise']['min'])}, {fmt(c['rise']['max'])});",
              f"      fall_capacitance : {fmt(c['fall']['mean'])};",
              f"      fall_capacitance_range ({fmt(c['fall']['min'])}, {fmt(c['fall']['max'])});",
              f"      max_transition : {max_tr};"]
        L += lc.constraint_groups(r.get("cons"), pin, "      ")
        hid = r.get("hidden", {}).get(pin, {})
        if hid:
            L.append("      internal_power () {")
            for d in ("rise", "fall"):
                if d in hid:
                    L.append(_passive(f"{d}_power", r, hid[d], "        "))
            L.append("      }")
        L.append("    }")
    for out in r["outputs"]:
        arcs = [a for a in r["arcs"] if a["pin"] == out]
        L += [f"    pin ({out}) {{",
              "      direction : output;",
              f"      min_capacitance : {r['index_text'][1][0]};",
              f"      max_capacitance : {r['index_text'][1][-1]};"]
        for a in arcs:
            d = a["edge"]
            L += ["      timing () {",
                  f'        related_pin : "{a["related_pin"]}";']
            if a.get("timing_sense"):
                L.append(f"        timing_sense : {a['timing_sense']};")
            L += [f"        timing_type : {a['timing_type']};",
                  _table(f"cell_{d}", DELAY_TEMPLATE, r, a["delay"], "        "),
                  _table(f"{d}_transition", DELAY_TEMPLATE, r, a["transition"], "        "),
                  "      }"]
        for a in arcs:
            d = a["edge"]
            L += ["      internal_power () {",
                  f'        related_pin : "{a["related_pin"]}";',
                  _table(f"{d}_power", POWER_TEMPLATE, r, a["energy"], "        "),
                  "      }"]
        L.append("    }")
    L.append("  }")
    return "\n".join(L)


def library_text(corner, results, missing=None):
    """The whole Liberty file of one corner; results: list of per-cell results dicts; missing:
    {cell: [[i, j, message], ...]} of the cells that could not be characterised at this
    corner (left out, named in the header)."""
    if not results:
        raise ValueError("no cells")
    for r in results:
        if r["corner"] != corner:
            raise ValueError(f"{r['cell']}: results are for corner {r['corner']}, not {corner}")
    r0 = results[0]
    name = library_name(corner)
    head = grid.kit_header(corner)
    dev = any(r["netlist"]["kind"] != "extracted" for r in results)
    i1, i2 = r0["index_text"]
    for r in results[1:]:
        if r["index_text"] != r0["index_text"]:
            raise ValueError("cells with different table axes in one library")
    L = ["/*",
         f" {name}: udpl-cellsynth DDPL cells for IHP SG13G2, corner {corner}",
         f" ({r0['section']}, {fmt(r0['vdd_v'])} V, {fmt(r0['temp_c'])} C).",
         " Generated by `make liberty` (python3 -m cellsynth.char): do not edit.",
         " Delay 50 %-50 %, transition 20-80 % (kit thresholds), linear input ramps;",
         " internal energy 1/2*VDD*(Q_VDD+Q_VSS) - 1/2*C_load*VDD*|dV_out| per output and window",
         " (dV_out = VDD once settled), quiescent currents before/after the edge removed (the",
         " kit's convention); leakage: operating points of the static states (precharge, end of",
         " evaluation).  Tables: the kit's own 7x7 axes (TIMING_DELAY_7x7ds1 of the kit's",
         " Liberty of this corner).  Each table point simulates one DDPL cycle per legal rail",
         " order, both output rails evaluating and precharging in every cycle: every input word",
         " with every order of the input pairs (the pairs' first rails in that order, then their",
         " second rails in the same order; one pair: rail A first, rail A_N first), one rail per",
         " window; a rail that leaves an output's network open while one of its rails is up",
         " (its dynamic node may share charge, its floating output creep) is followed by the",
         " next after the DDPL gap ddpl.delta_ps/pairs (as in a DDPL block: no DDPL gate holds",
         " such a state for long), outputs measured to the end of such a burst, the window of a",
         " rail that closes nothing after one that closed an output in the same burst counted",
         " in that arc's energy (its output still rises there); and one more cycle with the",
         " rails low before CK falls",
         " (pin capacitances and the rails-low precharge only).  Delay and transition tables",
         " hold the slower case (max) of the orders that exercise the arc; energy tables the",
         " mean of those orders; *_capacitance is the mean and *_capacitance_range the min/max",
         " of every case (every order, both precharge cases).",
         " PRECHARGE CONDITION (CK -> output fall, and its energy): the chain condition, as in a",
         " DDPL block: the input rails fall after CK falls, as the outputs of a DDPL cell on the",
         " same CK.  Their fall is a linear edge with the 50 % delay after CK's 50 % and the",
         " 20-80 % transition of the middle cell of a chain of three of the same cell on one CK",
         " (every input pair of a cell driven by the output pair of the cell before it; same CK",
         " transition, the last cell loaded by the smallest table load):"]
    for r in results:
        for ch in r.get("chain", []):
            L.append(f"   {r['cell']} CK transition {fmt(ch['index_1'])} ns: rails fall "
                     f"{fmt(ch['delay'])} ns after CK, transition {fmt(ch['transition'])} ns")
    L += [" Both rails precharge in one CK fall; that window's energy is shared equally by the",
          " two precharge arcs (CK -> Y, CK -> Y_N fall_power).  Energy of one DDPL cycle (the",
          " mean over the legal rail orders) = CK rise (pin CK internal_power rise_power: hidden",
          " power, no output switches) + each evaluation arc's rise_power x the fraction of the",
          " orders in which its rail closes its output + each input rail's hidden rise_power (a",
          " rise that closes no network, outside an arc's burst) x the fraction of the orders in",
          " which it does so",
          " + CK -> Y fall_power + CK -> Y_N fall_power (the CK fall and, in the chain condition,",
          " the rails' fall inside it) + cell_leakage_power x period; the loads' C*VDD^2 per",
          " output per cycle is not in these figures.  The fractions, per cell:"]
    for r in results:
        cw = r.get("cycle_weights")
        if not cw:
            continue
        n = cw["orders"]
        parts = [f"{k.replace('->', ' -> ')} {Fraction(v, n)}" for k, v in cw["arcs"].items()]
        parts += [f"{k} hidden {Fraction(v, n)}" for k, v in cw["hidden"].items()]
        L.append(f"   {r['cell']} cycle: " + ", ".join(parts))
    spread = []
    rel = spec_gate("arc_resim_rel")
    for r in results:
        for pin, dd in r.get("hidden_range", {}).items():
            for d, rows in dd.items():
                for i, (lo, hi) in enumerate(rows):
                    m = r["hidden"][pin][d][i]
                    if max(abs(lo - m), abs(hi - m)) > rel * abs(m):
                        spread.append(f"   {r['cell']} {pin} {d}_power index_1[{i}]: {fmt(lo)} .. "
                                      f"{fmt(hi)} (table {fmt(m)})")
    if spread:
        L += [" HIDDEN POWER RANGE: an input pin's hidden power has no load index; the tables hold",
              " the mean over the loads.  Where it varies with the load by more than",
              f" gates.arc_resim_rel ({fmt(rel)}) around that mean (UNMET.md), its range over the",
              " loads (pJ):"] + spread
    L += lc.constraint_header(results)
    L += [" DDPL: the outputs are precharged low while CK is low; in evaluation (CK high) an",
          " output rises when its evaluation network closes, i.e. after the input rail that",
          " completes it rises.  Arcs: input rail -> output (rise, combinational positive_unate",
          " data arcs; one from each rail that closes the output's network in some legal order),",
          " CK -> output (fall, timing_type falling_edge: the precharge is launched by the CK",
          " fall; CK is the clock pin, clock : true), so that STA ends the clock network at CK and"]
    L += lc.TAIL_CONS if any(r.get("cons") for r in results) else lc.TAIL_NO_CONS
    L += [" Netlists:"]
    for r in results:
        n = r["netlist"]
        L.append(f"   {r['cell']}: {n['kind']} {n['source']} sha256 {n['sha256']}")
    for cell, failed in sorted((missing or {}).items()):
        L.append(f" NOT CHARACTERISED at this corner (UNMET.md): {cell}, at "
                 + "; ".join(f"[{i}][{j}]" for i, j, _m in failed) + ":")
        for i, j, msg in failed:
            L.append(f"   {cell} [{i}][{j}]: {msg}")
    if dev:
        L.append(f" {DEV_MARK}")
    L += ["*/", "", f"library ({name}) {{"]
    comment = "udpl-cellsynth DDPL cells" + (f" -- {DEV_MARK}" if dev else "")
    L.append(f'  comment : "{comment}";')
    for k in grid.HEADER_ATTRS:
        v = head[k]
        if k == "nom_process":
            continue
        L.append(f"  {k} {v};" if v.startswith("(") else f"  {k} : {v};")
    L += [f"  nom_process : {head['nom_process']};",
          f"  nom_temperature : {fmt(r0['temp_c'])};",
          f"  nom_voltage : {fmt(r0['vdd_v'])};",
          f"  operating_conditions ({name}) {{",
          f"    process : {head['nom_process']};",
          f"    temperature : {fmt(r0['temp_c'])};",
          f"    voltage : {fmt(r0['vdd_v'])};",
          "  }",
          f"  default_operating_conditions : {name};",
          f"  lu_table_template ({DELAY_TEMPLATE}) {{",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{", ".join(i1)}");',
          f'    index_2 ("{", ".join(i2)}");',
          "  }",
          f"  power_lut_template ({POWER_TEMPLATE}) {{",
          "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{", ".join(i1)}");',
          f'    index_2 ("{", ".join(i2)}");',
          "  }",
          f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
          "    variable_1 : input_transition_time;",
          f'    index_1 ("{", ".join(i1)}");',
          "  }"]
    L += lc.template_lines([r["cons"] for r in results if r.get("cons")])
    for r in sorted(results, key=lambda r: r["cell"]):
        L.append(cell_text(r))
    L += ["}", ""]
    return "\n".join(L)


def write(results_by_corner, out_dir=None, missing=None):
    """results_by_corner: {corner: [results, ...]}; missing: {corner: {cell: failures}} (see
    library_text).  Returns the paths written."""
    out_dir = Path(out_dir) if out_dir else VIEWS / "lib"
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, results in results_by_corner.items():
        p = out_dir / f"{library_name(corner)}.lib"
        p.write_text(library_text(corner, results, (missing or {}).get(corner)))
        written.append(p)
    return written


# ----------------------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------------------

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\[ \t]*\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = {}          # simple attribute -> value text (last wins)
        self.complex = {}        # complex attribute -> list of argument lists
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        if len(g) != 1:
            raise KeyError(f"{self.kind}({self.name}): {len(g)} groups {kind}({name})")
        return g[0]

    def floats(self, attr):
        """A complex attribute's quoted, comma-separated numbers as a list of rows."""
        rows = []
        for args in self.complex[attr]:
            for a in args:
                rows.append([float(x) for x in a.strip('"').split(",") if x.strip()])
        return rows


def _tokens(text):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        tok = m.group(2) or m.group(4) or m.group(5)
        if tok:
            yield tok


def read(path_or_text):
    """The top group (library) of a Liberty file or text."""
    text = path_or_text
    if isinstance(path_or_text, Path) or (isinstance(path_or_text, str) and "\n" not in path_or_text
                                          and Path(path_or_text).is_file()):
        text = Path(path_or_text).read_text()
    toks = list(_tokens(text))
    i = 0

    def parse_group(kind, args):
        nonlocal i
        g = Group(kind, args)
        while i < len(toks):
            t = toks[i]
            if t == "}":
                i += 1
                return g
            name = t
            i += 1
            if toks[i] == ":":
                i += 1
                val = []
                while toks[i] != ";":
                    val.append(toks[i])
                    i += 1
                i += 1
                g.attrs[name] = " ".join(v.strip('"') for v in val)
            elif toks[i] == "(":
                i += 1
                a = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        a.append(toks[i])
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    g.groups.append(parse_group(name, [x.strip('"') for x in a]))
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(a)
            else:
                raise ValueError(f"liberty: unexpected {toks[i]!r} after {name!r}")
        return g

    top = parse_group("<top>", [])
    libs = top.find("library")
    if len(libs) != 1:
        raise ValueError("liberty: expected one library group")
    return libs[0]
