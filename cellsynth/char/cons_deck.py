"""Decks of the constraint search (cellsynth.char.constraints): one transient holds many copies
of the cell at one table point of the kit's CONSTRAINT_4x4 axes (constrained rail transition x
CK transition), each copy with its own rail sources, every copy's edges on one time plan:

  setup copies (the rail's fall before CK rises): the cell starts at the end of an evaluation
    (operating point with CK and every rail high, the dynamic nodes discharged); CK falls; every
    other rail falls right after it (a legal precharge); the constrained rail falls with its
    50 % crossing `offset` before CK's rising 50 % crossing (T0); CK rises; the rails then rise
    in one legal order in which the constrained rail is a second rail (see `orders`);
  hold copies (the rail's rise near the CK rise): the cell starts precharged (operating point
    with CK and every rail low); the constrained rail is the first rail of the order and rises
    with its 50 % crossing `offset` after T0 (negative: before CK rises); the other rails rise
    in that order at the DDPL instants.

The evaluation's rails rise at the DDPL instants after T0 + E (a pair's second rail delta after
its first, the pairs delta/pairs apart); E is past every searched offset.  Every copy drives its
outputs into the smallest load of the 7x7 delay axes."""
from dataclasses import dataclass, field

from .. import spice
from ..spec import corner as spec_corner
from . import deck as dk
from . import grid

QUIET_NS = 0.1                 # the first edge starts here (after the operating point)
# the maximum step: the kit-facts' 10 ps (delays within 0.1 ps of 1 ps steps), or a fifth of
# the faster ramp (the PWL corners are breakpoints and ngspice's truncation error control takes
# its own small steps on the edges: the characteriser's ramp/20 gave the same four values,
# to the last digit, of ddpl_buf_x1 typ [0][0] in a 4-step search, in 2.5 times the run time)
STEPS_PER_RAMP = 5
STOP_AFTER_NS = 0.05           # the transient ends this long after the outputs' final levels


@dataclass
class Copy:
    kind: str                  # 'setup' | 'hold'
    rail: str                  # the constrained rail
    offset: float              # ns: setup, T0 - rail's 50 % fall; hold, rail's 50 % rise - T0
    seq: tuple                 # the legal rising order of the evaluation
    ref: bool = False          # the reference copy of its (kind, rail): the legal timing


@dataclass
class PointPlan:
    r_in: float                # 0-100 % ramp of the rails (constrained pin transition)
    r_ck: float                # 0-100 % ramp of CK (related pin transition)
    w: float                   # half-width of the searched offsets
    t0: float                  # CK's rising 50 % crossing
    e: float                   # first evaluation rail's 50 % crossing after t0
    gap: float                 # DDPL gap delta / pairs
    delta: float
    end: float                 # outputs' final levels read here
    stop: float
    load: float
    copies: list = field(default_factory=list)


def orders(cell):
    """{('setup'|'hold', rail): the legal rising order its copies evaluate in}:
    setup: the first legal order in which the rail is a second rail and in which the rail, were
    it still up when CK rises, would change which rail closes an output (cells.DdplCell.events;
    the first order with the rail second when none does); hold: the first legal order whose
    first rail is the rail."""
    n = len(cell.pairs)
    out = {}
    for rail in cell.inputs:
        second = [seq for _l, _w, seq in cell.orders() if rail in seq[n:]]
        exposing = [seq for seq in second if _closers(cell, seq, stale=rail) != _closers(cell, seq)]
        out[("setup", rail)] = (exposing or second)[0]
        out[("hold", rail)] = next(seq for _l, _w, seq in cell.orders() if seq[0] == rail)
    return out


def _closers(cell, seq, stale=None):
    """{output: the rail of seq whose rise closes it}, with `stale` up from the start."""
    state = {stale} if stale else set()
    got = {}
    for r in seq:
        state.add(r)
        for o in cell.outputs:
            if o not in got and cell.closes(o, state):
                got[o] = r
    return got


def closing_order(cell, seq):
    """[(output, closing rail)] in the order the outputs close along seq."""
    c = _closers(cell, seq)
    return sorted(c.items(), key=lambda kv: seq.index(kv[1]))


def point_plan(cell, corner, tr_in, tr_ck, search):
    from ..spec import spec
    r_in, r_ck = dk.ramp_ns(tr_in, corner), dk.ramp_ns(tr_ck, corner)
    w = search["base_ns"] + (r_in + r_ck) / 2
    t0 = QUIET_NS + r_ck + w + r_in / 2
    e = w + r_in
    delta = spec()["ddpl"]["delta_ps"] * 1e-3
    gap = dk.ddpl_gap_ns(cell)
    n = len(cell.pairs)
    last = (n - 1) * gap + delta
    load = grid.axes(corner)[1][0]
    # the last rail at VDD, then the characteriser's window without its ramp term (the outputs
    # follow their rails; a reference copy that has not settled stops the point)
    settle = dk.WINDOW_BASE_NS + dk.WINDOW_NS_PER_PF * load
    end = t0 + e + last + r_in / 2 + settle
    return PointPlan(r_in, r_ck, w, t0, e, gap, delta, end, end + STOP_AFTER_NS, load)


def rail_time(plan, cell, seq, pos):
    """50 % crossing of the rail in position pos of seq (normal DDPL schedule)."""
    n = len(cell.pairs)
    return plan.t0 + plan.e + (pos % n) * plan.gap + (plan.delta if pos >= n else 0.0)


def copy_edges(plan, cell, c):
    """{rail: [(start, level_after, ramp)]} of one copy; CK is shared (ck_setup / ck_hold)."""
    r = plan.r_in
    vdd = 1.0                                  # scaled by the caller
    edges = {x: [] for x in cell.inputs}
    if c.kind == "setup":
        fall_others = QUIET_NS + plan.r_ck
        for x in cell.inputs:
            t50 = plan.t0 - c.offset if x == c.rail else fall_others + r / 2
            edges[x].append((t50 - r / 2, 0.0, r))
        for pos, x in enumerate(c.seq):
            edges[x].append((rail_time(plan, cell, c.seq, pos) - r / 2, vdd, r))
    else:
        for pos, x in enumerate(c.seq):
            t50 = plan.t0 + c.offset if pos == 0 else rail_time(plan, cell, c.seq, pos)
            edges[x].append((t50 - r / 2, vdd, r))
    return edges


def _pwl(start_level, edges, vdd):
    pts = [(0.0, start_level)]
    lvl = start_level
    for t, new, ramp in sorted(edges):
        if t < pts[-1][0] - 1e-9:
            raise ValueError(f"constraint deck: overlapping edges at {t:.4g} ns")
        pts.append((t, lvl))
        pts.append((t + ramp, new * vdd))
        lvl = new * vdd
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def dynamic_nodes(netlist, cell):
    """{output: the node that gates its pull-up PMOS (a device between the output and VDD)} of
    the netlist's subcircuit (device lines: name d g s b model ...)."""
    lines, inside = [], False
    for raw in netlist.text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        lines.append(raw)
    dev = []
    for l in lines:
        tok = l.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell.name
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if inside and tok[0][0] in "XxMm" and len(tok) >= 6:
            dev.append(tok)
    out = {}
    for o in cell.outputs:
        gates = {t[2] for t in dev if "pmos" in t[5].lower() and {t[1], t[3]} == {o, "VDD"}}
        if len(gates) != 1:
            raise SystemExit(f"char: {netlist.source}: output {o} has pull-ups gated by {sorted(gates)}")
        out[o] = gates.pop()
    return out


def ck_node(kind):
    return f"ck_{kind}"


def copy_node(k, pin):
    return f"c{k}_{pin.lower()}"


def deck(netlist, cell, corner, plan, attempt=0):
    """(deck text, wave vector names) of the plan's copies."""
    vdd = spec_corner(corner)["vdd_v"]
    nodes = dynamic_nodes(netlist, cell)
    lines = [f"* udpl-cellsynth constraints: {cell.name} {corner} ({netlist.kind} netlist {netlist.source})",
             spice.corner_header(corner).rstrip(), netlist.text.rstrip(), "",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    ck_fall = [(QUIET_NS, 0.0, plan.r_ck)]
    ck_rise = [(plan.t0 - plan.r_ck / 2, 1.0, plan.r_ck)]
    lines.append(f"vck_setup {ck_node('setup')} 0 {_pwl(vdd, ck_fall + ck_rise, vdd)}")
    lines.append(f"vck_hold {ck_node('hold')} 0 {_pwl(0.0, ck_rise, vdd)}")
    vecs = [f"v({ck_node('setup')})", f"v({ck_node('hold')})"]
    for k, c in enumerate(plan.copies):
        start = vdd if c.kind == "setup" else 0.0
        for x, ed in copy_edges(plan, cell, c).items():
            lines.append(f"vin_c{k}_{x.lower()} {copy_node(k, x)} 0 {_pwl(start, ed, vdd)}")
        conn = []
        for p in netlist.pins:
            if p in ("VDD", "VSS"):
                conn.append(p.lower())
            elif p == cell.clock:
                conn.append(ck_node(c.kind))
            else:
                conn.append(copy_node(k, p))
        lines.append(f"xc{k} {' '.join(conn)} {cell.name}")
        lines += [f"cload_c{k}_{o.lower()} {copy_node(k, o)} 0 {plan.load:.6g}p" for o in cell.outputs]
        vecs.append(f"v({copy_node(k, c.rail)})")
        vecs += [f"v({copy_node(k, o)})" for o in cell.outputs]
        vecs += [f"v(xc{k}.{nodes[o]})" for o in cell.outputs]
    step = min(dk.MAX_STEP_PS, min(plan.r_in, plan.r_ck) * 1000.0 / STEPS_PER_RAMP)
    stepx = step * (1.0 - dk.TRAN_STEP_CUT * attempt)
    lines.append(f".tran {stepx:.6g}p {plan.stop:.6g}n 0 {stepx:.6g}p")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata wave.txt " + " ".join(vecs), "rusage everything", ".endc", ".end", ""]
    return "\n".join(lines), ["time"] + vecs
