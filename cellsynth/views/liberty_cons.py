"""The constraint arcs of the Liberty view (cellsynth.views.liberty): the input rails'
setup_rising / hold_rising groups from the results of cellsynth.char.constraints, their
template (the kit's CONSTRAINT_4x4 axes), the header's statement of what they mean, and
`add_constraints`, which adds them to a Liberty text written without them (the same text
library_text writes with them)."""
import re

from ..char import grid
from . import liberty as lb     # its helpers, used at call time (it imports this module)

CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"   # as the kit's: constrained pin x related pin transition


def constraint_groups(cons, pin, ind):
    """setup_rising (fall_constraint) and hold_rising (rise_constraint) groups of an input rail
    from the constraint results (cellsynth.char.constraints), on the kit's constraint axes."""
    if not cons:
        return []
    i1, i2 = cons["index_text"]
    L = []
    for a in cons["constraints"]:
        if a["pin"] != pin:
            continue
        L += [f"{ind}timing () {{",
              f'{ind}  related_pin : "{a["related_pin"]}";',
              f"{ind}  timing_type : {a['timing_type']};",
              f"{ind}  {a['table']} ({CONSTRAINT_TEMPLATE}) {{",
              f'{ind}    index_1 ("{", ".join(i1)}");',
              f'{ind}    index_2 ("{", ".join(i2)}");',
              lb._values(a["values"], ind + "    "),
              f"{ind}  }}",
              f"{ind}}}"]
    return L


def constraint_header(results):
    """Header lines of the constraint arcs (empty when no cell has them)."""
    cons = [r["cons"] for r in results if r.get("cons")]
    if not cons:
        return []
    c0 = cons[0]
    cr, se = c0["criterion"], c0["search"]
    L = [" CONSTRAINT ARCS: the rule 'DDPL inputs are low while CK is low' (the evaluation",
         " networks have no footer) is checked by STA.  Each input rail has, related to CK's rise,",
         " setup_rising (fall_constraint: CK 50 % minus the rail's falling 50 %, the least that",
         " leaves the cell correct) and hold_rising (rise_constraint: the rail's rising 50 % minus",
         " CK's, the least that leaves it correct; negative: before CK rises) on the kit's",
         f" {grid.KIT_CONSTRAINT_TEMPLATE} axes (index_1 the rail's transition, index_2 CK's).",
         " Correct: at CK's rising 50 % crossing every dynamic node (gate of an output's pull-up)",
         " is at or above (1 - node_margin) VDD and every output rail (setup: and the rail) at or",
         " below low_level VDD; the evaluation that follows (the rails at the DDPL instants in a",
         " legal order: setup, one where the rail rises second and would close an output early",
         " were it still up; hold, one where it rises first) brings every output within settled",
         " of VDD, in the order of the rails that close them, none earlier than early_gap DDPL",
         " gaps before the reference copy (setup); the outputs drive the smallest load of the",
         " delay tables.  Found by a search of `copies` copies per search and run, `steps` runs,",
         " in +-(base_ns + (rail ramp + CK ramp)/2); the table holds the passing end.",
         f" CONSTRAINT CRITERION: node_margin {lb.fmt(cr['node_margin'])}, low_level "
         f"{lb.fmt(cr['low_level'])}, early_gap {lb.fmt(cr['early_gap'])}, settled "
         f"{lb.fmt(c0['settled_fraction'])}; search: copies {se['copies']}, steps {se['steps']}, "
         f"base_ns {lb.fmt(se['base_ns'])}"]
    ub = []
    for c in cons:
        for a in c["constraints"]:
            n = sum(1 for row in a["bounded"] for b in row if not b)
            if n:
                ub.append(f"{c['cell']} {a['pin']} {a['timing_type']} ({n} of "
                          f"{sum(len(row) for row in a['bounded'])} entries)")
    if ub:
        L += [" UNBOUNDED (no failure within the search: the entry is the search's end, the",
              " constraint is at least that loose):"] + [f"   {x}" for x in ub]
    return L


def template_lines(cons):
    """The library's constraint template (the kit's axes), empty without constraint results."""
    if not cons:
        return []
    c1, c2 = cons[0]["index_text"]
    if any(c["index_text"] != cons[0]["index_text"] for c in cons):
        raise ValueError("constraint tables with different axes in one library")
    return [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{", ".join(c1)}");',
            f'    index_2 ("{", ".join(c2)}");',
            "  }"]


TAIL_NO_CONS = [" the rails stay data.  No function: DDPL is not boolean in the voltage domain.  The",
                 " rule 'DDPL inputs are low while CK is low' (no footer) is not a timing check of this",
                 " file: it is documented (README, DDPL timing model) and holds in a DDPL chain, where",
                 " the rails come from cells precharged by the same CK."]
TAIL_CONS = [" the rails stay data.  No function: DDPL is not boolean in the voltage domain."]


def header_netlists(text):
    """{cell: netlist sha256} of the 'Netlists:' lines of one of our Liberty texts."""
    return dict(re.findall(r"^\s+(\S+): (?:extracted|schematic) \S+ sha256 ([0-9a-f]+)$", text, re.M))


def add_constraints(text, cons):
    """A Liberty text of this writer (without constraint arcs) with the constraint results
    `cons` {cell: results of cellsynth.char.constraints} added as library_text would write
    them: the header's constraint lines in place of the rule's sentence, the constraint
    template after the passive power template, each input rail's groups after its
    max_transition."""
    if not cons:
        return text
    if f"lu_table_template ({CONSTRAINT_TEMPLATE})" in text:
        raise ValueError("the Liberty already has constraint arcs")
    lines = text.split("\n")
    k = lines.index(TAIL_NO_CONS[0])
    if lines[k:k + len(TAIL_NO_CONS)] != TAIL_NO_CONS:
        raise ValueError("the Liberty's header is not this writer's")
    lines[k:k + len(TAIL_NO_CONS)] = TAIL_CONS
    order = [c for c in header_netlists(text) if c in cons]
    head = constraint_header([{"cons": cons[c]} for c in order])
    k = next(n for n, l in enumerate(lines) if l.startswith(" DDPL: the outputs are precharged"))
    lines[k:k] = head
    k = lines.index(f"  power_lut_template ({lb.PASSIVE_TEMPLATE}) {{")
    k = lines.index("  }", k) + 1
    lines[k:k] = template_lines([cons[c] for c in order])
    for cell in order:
        k = lines.index(f"  cell ({cell}) {{")
        end = lines.index("  }", k)
        pins = {r["pin"] for r in cons[cell]["constraints"]}
        for pin in sorted(pins):
            p = lines.index(f"    pin ({pin}) {{", k, end)
            m = next(n for n in range(p, end) if lines[n].startswith("      max_transition : "))
            groups = constraint_groups(cons[cell], pin, "      ")
            lines[m + 1:m + 1] = groups
            end += len(groups)
    return "\n".join(lines)
