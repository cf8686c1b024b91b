"""ngspice decks for one table point (all arcs of the cell in one transient) and for leakage."""
from dataclasses import dataclass, field

from .. import spice
from ..spec import corner as spec_corner
from ..spec import spec
from . import grid
from .measure import BASELINE_FRACTION

# Time plan of the table-point transient: one edge per window of length
#   WINDOW_BASE_NS + WINDOW_RAMPS * ramp + WINDOW_NS_PER_PF * load
# (ramp = 0-100 % time of the input edge).  The measurement checks that every output has
# settled before the next edge, so a window too short stops the run instead of biasing it.
# Two exceptions in the evaluation of a cell of several input pairs (point_plan):
#   * a rail whose rise closes no network and leaves no dynamic node sharing its charge switches
#     no output: its window is WINDOW_BASE_NS + WINDOW_RAMPS * ramp (no load term);
#   * a rail whose rise leaves the cell in an intermediate state (cells.DdplCell.intermediate:
#     an output's network still open while one of its rails is up, so that its dynamic node may
#     share its charge with the network's internal nodes) is followed by the next rail after the
#     DDPL gap ddpl.delta_ps / (number of input pairs), as in a DDPL block, where a cell stays
#     in such a state for at most about delta: an output that floats low creeps up if the state
#     is held for nanoseconds (a DDPL gate has no keeper).  Such edges form a burst that ends
#     with a window of full length; outputs are measured up to the burst's end and settle there.
#     Inside a burst the window of a rail that closes nothing after a rail that closed an output
#     goes to that arc (the output is still rising in it: cells.DdplCell.schedule).
#     A cell of one pair never is in such a state (each rail closes its own output).
WINDOW_BASE_NS = 1.0
WINDOW_RAMPS = 2.0
WINDOW_NS_PER_PF = 60.0
# The rails-low cycle's rails fall before CK falls, 1 ps apart in pin order: ngspice-45 with the
# kit's OSDI models stopped with 'Timestep too small' where the four rails of ddpl_xor2_x1 fell
# at one instant (index_1[0], 0.3 pF), at every maximum step tried (1.55 to 1.09 ps, with
# method=gear or rshunt too), and ran through with them 1 ps apart.  Nothing is measured on
# that edge but the rails' own charges.
LOW_FALL_STAGGER_NS = 0.001
MAX_STEP_PS = 10.0                    # kit-facts: 10 ps gives delays within 0.1 ps of 1 ps
STEPS_PER_RAMP = 20
LEAK_OPTIONS = "abstol=1e-15"         # leakage currents are ~100 pA: resolve them to 0.1 %


def ramp_ns(transition_ns, corner):
    """0-100 % time of a linear edge whose slew (kit thresholds, e.g. 20-80 %, divided by the
    kit's slew_derate_from_library) is transition_ns."""
    th = grid.thresholds(corner)
    return transition_ns * th["slew_derate"] / (th["slew_hi"] - th["slew_lo"])


def ddpl_gap_ns(cell):
    """The time between consecutive rails of a DDPL cycle when the pairs are skewed evenly:
    delta / number of pairs (the balance bench's rail orders between two pairs: delta/2)."""
    return spec()["ddpl"]["delta_ps"] * 1e-3 / len(cell.pairs)


@dataclass
class Plan:
    """One transient: input edges (time_ns, pin, 'rise'|'fall', ramp_ns) and measurement
    windows (start_ns, end_ns, kind, info, quiet).  Windows tile the time from the first edge
    on.  quiet = {'before': (a, b), 'after': (a, b): the intervals whose mean currents are the
    quiescent currents before and after the window's edge; 'start': where the outputs' levels
    before the edge are read; 'end': the end of the burst the window belongs to (its own end
    outside a burst); 'short': True inside a burst}."""
    ramp: float
    window: float
    edges: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    stop: float = 0.0
    chain: dict = None


def point_plan(cell, corner, transition_ns, load_pf, chain):
    """The DDPL cycles of one table point, every input edge a linear ramp of the table's
    transition except the rails' chain-condition fall:

      one cycle per legal rail order of the cell (cells.DdplCell.orders: every input word with
      every order of the pairs; for a buffer rail A first, then rail A_N first): CK rises, the
      rails rise one per window in that order, CK falls and the rails fall after CK, as the
      outputs of a DDPL cell precharged by the same CK (chain condition: `chain` =
      {'delay': CK 50 % -> rail 50 % (ns), 'ramp': 0-100 % time of the rail fall});
      one more cycle in the first order with every rail falling before CK falls (inputs
      already low: the rails' own fall, and the precharge with the inputs low).

    Every cycle evaluates and precharges both output rails.  Windows: 'ck_rise', 'eval' (info:
    {'rail', 'pos', 'case', 'closes': the outputs whose network this rise closes, 'cond'}),
    'rails_fall' (the last cycle), 'precharge' (info: 'chain' or 'low').  Window lengths: see
    the top of this module (a full window, a window without load term for a rail that switches
    nothing, the DDPL gap inside a burst of charge-sharing states)."""
    r = ramp_ns(transition_ns, corner)
    w = WINDOW_BASE_NS + WINDOW_RAMPS * r + WINDOW_NS_PER_PF * load_pf
    wh = WINDOW_BASE_NS + WINDOW_RAMPS * r
    gap = ddpl_gap_ns(cell)
    # the chain precharge window also holds the rails' fall, up to delay + ramp after CK
    wp = w + r + chain["delay"] + chain["ramp"]
    plan = Plan(r, w, chain=dict(chain))
    ck = cell.clock
    orders = cell.orders()
    cycles = [(lab, seq, "chain") for lab, _w, seq in orders] + [(orders[0][0], orders[0][2], "low")]
    t = w                                   # a quiet window first: the baseline of edge 0
    quiet = (w - BASELINE_FRACTION * w, w)  # the last quiescent interval
    burst = []                              # windows of the burst not yet closed

    def window(ts, te, kind, info, length=None, short=False):
        nonlocal quiet, burst
        q = {"before": quiet, "start": burst[0][0] if burst else ts, "short": short}
        plan.windows.append((ts, te, kind, info, q))
        if short:
            burst.append(plan.windows[-1])
            return
        b = BASELINE_FRACTION * (length or w)
        quiet = (te - b, te)
        q["after"], q["end"] = quiet, te
        for win in burst:                   # the burst ends with this window
            win[4]["after"], win[4]["end"] = quiet, te
        burst = []

    for label, seq, cond in cycles:
        plan.edges.append((t, ck, "rise", r))
        window(t, t + w, "ck_rise", None)
        t += w
        for k, (rail, closes, short, owner) in enumerate(cell.schedule(seq)):
            plan.edges.append((t, rail, "rise", r))
            info = {"rail": rail, "pos": k, "case": label, "closes": closes, "cond": cond,
                    "owner": owner}
            if short:
                window(t, t + gap, "eval", info, short=True)
                t += gap
            else:
                length = w if closes else wh
                window(t, t + length, "eval", info, length)
                t += length
        if cond == "low":
            for n, rail in enumerate(cell.inputs):
                plan.edges.append((t + n * LOW_FALL_STAGGER_NS, rail, "fall", r))
            window(t, t + w, "rails_fall", None)
            t += w
            plan.edges.append((t, ck, "fall", r))
            window(t, t + w, "precharge", "low")
            t += w
        else:
            plan.edges.append((t, ck, "fall", r))
            # rail 50 % = CK 50 % + delay; a linear ramp is at 50 % half-way
            tr = t + r / 2 + chain["delay"] - chain["ramp"] / 2
            for rail in cell.inputs:
                plan.edges.append((tr, rail, "fall", chain["ramp"]))
            window(t, t + wp, "precharge", "chain")
            t += wp
    plan.stop = t
    return plan


def chain_plan(cell, corner, transition_ns, load_pf):
    """The source of the chain condition: three cells in a row on one CK (c0 <- ideal inputs,
    c1 <- c0's outputs, c2 <- c1's outputs: every input pair of a cell is the output pair of
    the cell before it), one cycle (CK rise, c0's input rails rise one by one in pin order, they
    fall together, CK falls).  c1 is in the chain condition itself; its outputs, loaded by c2's
    inputs (one input pin per pair of c2 on each output rail), are the rails of a DDPL cell in
    a chain."""
    r = ramp_ns(transition_ns, corner)
    w = WINDOW_BASE_NS + WINDOW_RAMPS * r + WINDOW_NS_PER_PF * load_pf
    plan = Plan(r, w)
    t = w
    for pin in (cell.clock,) + cell.inputs:
        plan.edges.append((t, pin, "rise", r))
        t += w
    plan.edges += [(t, rail, "fall", r) for rail in cell.inputs]
    t += w
    plan.edges.append((t, cell.clock, "fall", r))
    plan.windows.append((t, t + 2 * w, "precharge", "chain_source", None))
    plan.stop = t + 2 * w
    return plan


def chain_deck(netlist, cell, corner, plan, load_pf, out_file="wave.txt", attempt=0):
    """Deck of chain_plan: instances c0, c1, c2 of the DUT; c2's outputs carry load_pf.
    The waveform holds CK and c1's outputs (nodes c1_<output>)."""
    vdd = spec_corner(corner)["vdd_v"]
    head, _ = _dut(netlist, cell, corner)
    lines = head + [f"v{s.lower()} {node(s)} 0 {v}" for s, v in (("VDD", vdd), ("VSS", 0.0))]
    for pin in (cell.clock,) + cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 {pwl(plan, pin, vdd)}")
    # each input rail of c(k+1) is the output rail of c(k) of the same polarity
    rail_out = {rail: cell.outputs[pos] for pair in cell.pairs for pos, rail in enumerate(pair)}
    for k in range(3):
        conn = {}
        for p in netlist.pins:
            if p in ("VDD", "VSS") or p == cell.clock:
                conn[p] = node(p)
            elif p in rail_out:                         # an input rail
                conn[p] = node(p) if k == 0 else f"c{k - 1}_{rail_out[p].lower()}"
            else:                                       # an output rail
                conn[p] = f"c{k}_{p.lower()}"
        lines.append(f"xc{k} {' '.join(conn[p] for p in netlist.pins)} {cell.name}")
    lines += [f"cload_c2_{o.lower()} c2_{o.lower()} 0 {load_pf:.6g}p" for o in cell.outputs]
    step = min(MAX_STEP_PS, plan.ramp * 1000.0 / STEPS_PER_RAMP)
    lines.append(tran(step, plan, attempt))
    vecs = [f"v({node(cell.clock)})"] + [f"v(c1_{o.lower()})" for o in cell.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out_file} " + " ".join(vecs), ".endc", ".end", ""]
    return "\n".join(lines), ["time"] + vecs


def leak_states(cell):
    """The static states of a DDPL cell: (when-condition, {input pin: 0|1}).

    Only these two are static (every internal node driven): precharge (clock and inputs low)
    and the end of evaluation (clock and both rails high), the states a DDPL cell holds for
    the two half periods.  The states in between are dynamic (a precharged node floats) and
    short (they last the rail delay): they have no leakage figure of their own."""
    ck = cell.clock
    ins = cell.inputs
    pre = "&".join([f"!{ck}"] + [f"!{p}" for p in ins])
    ev = "&".join([ck] + list(ins))
    return [(pre, {ck: 0, **{p: 0 for p in ins}}), (ev, {ck: 1, **{p: 1 for p in ins}})]


def leak_deck(netlist, cell, corner):
    """Operating points of the static states; the log gets one 'LEAK <i> <watts>' line each."""
    c = spec_corner(corner)
    vdd = c["vdd_v"]
    head, body = _dut(netlist, cell, corner, extra_opts=LEAK_OPTIONS)
    states = leak_states(cell)
    src = (cell.clock,) + cell.inputs
    lines = head + [f"v{s.lower()} {node(s)} 0 {v}" for s, v in (("VDD", vdd), ("VSS", 0.0))]
    lines += [f"{source(p)} {node(p)} 0 DC 0" for p in src] + body
    lines += [".control"]
    for k, (_name, levels) in enumerate(states):
        for p in src:
            lines.append(f"alter {source(p)} dc = {vdd if levels[p] else 0.0}")
        lines.append("op")
        terms = [f"(-i(vvdd))*{vdd}"] + [f"(-i({source(p)}))*v({node(p)})" for p in src]
        lines.append(f"let leak{k} = " + " + ".join(terms))
        lines.append(f"echo LEAK {k} $&leak{k}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), states


TRAN_MARGIN = 1.0          # .tran ends this many windows after the plan's end
TRAN_TRIES = 3             # runs tried, each with a step TRAN_STEP_CUT smaller than the last
TRAN_STEP_CUT = 0.1


def tran(step_ps, plan, attempt=0):
    """The .tran line.  ngspice-45 with the kit's OSDI models stopped some runs with 'Timestep
    too small' (timestep 1.25e-23 s) on a breakpoint, e.g. where an input ramp ends at VDD, with
    a 10 ps maximum step, and ran them through with 9 ps or 20 ps: a run that fails so is run
    again (cellsynth.char.run, at most TRAN_TRIES runs) with the step cut by TRAN_STEP_CUT
    each time; a failure that stays is raised.  The transient ends TRAN_MARGIN windows after
    the plan's end (the last time point is never a measured one)."""
    step = step_ps * (1.0 - TRAN_STEP_CUT * attempt)
    end = plan.stop + TRAN_MARGIN * plan.window
    return f".tran {step:.6g}p {end:.6g}n 0 {step:.6g}p"


def pwl(plan, pin, vdd):
    pts = [(0.0, 0.0)]
    level = 0.0
    for t, p, d, ramp in sorted(plan.edges):
        if p != pin:
            continue
        new = vdd if d == "rise" else 0.0
        pts.append((t, level))
        pts.append((t + ramp, new))
        level = new
    if len(pts) == 1:
        return "DC 0"
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def node(pin):
    return pin.lower()


def source(pin):
    return f"vin_{pin.lower()}"


def _dut(netlist, cell, corner, extra_opts="", loads_pf=None):
    """(header lines, DUT + load lines) with the DUT's pins connected by name."""
    known = set(cell.inputs) | {cell.clock} | set(cell.outputs) | {"VDD", "VSS"}
    missing = known - set(netlist.pins)
    extra = set(netlist.pins) - known
    if missing or extra:
        raise SystemExit(f"char: {netlist.source}: pins {netlist.pins} do not match the cell's "
                         f"(missing {sorted(missing)}, unknown {sorted(extra)})")
    head = [f"* udpl-cellsynth char: {cell.name} {corner} ({netlist.kind} netlist {netlist.source})",
            spice.corner_header(corner, extra_opts).rstrip(), netlist.text.rstrip(), ""]
    body = [f"xdut {' '.join(node(p) for p in netlist.pins)} {cell.name}"]
    if loads_pf is not None:
        body += [f"cload_{p.lower()} {node(p)} 0 {loads_pf:.6g}p" for p in cell.outputs]
    return head, body


def deck(netlist, cell, corner, plan, loads_pf, out_file="wave.txt", extra_opts="", attempt=0):
    """Deck text: DUT from the netlist (pins by name), ideal sources, a load on each output."""
    vdd = spec_corner(corner)["vdd_v"]
    head, body = _dut(netlist, cell, corner, extra_opts, loads_pf)
    lines = head + [f"v{s.lower()} {node(s)} 0 {v}" for s, v in (("VDD", vdd), ("VSS", 0.0))]
    for pin in (cell.clock,) + cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 {pwl(plan, pin, vdd)}")
    lines += body
    # the step follows the table's input ramp; the chain condition's faster rail fall is no
    # delay reference and its PWL corners are breakpoints (a step of 1/20 of that ramp
    # moved delays by < 0.5 ps and energies by < 0.3 % at 4x the run time)
    step = min(MAX_STEP_PS, plan.ramp * 1000.0 / STEPS_PER_RAMP)
    lines.append(tran(step, plan, attempt))
    vecs = [f"v({node(p)})" for p in (cell.clock,) + cell.inputs + cell.outputs]
    vecs += ["i(vvdd)", "i(vvss)"] + [f"i({source(p)})" for p in (cell.clock,) + cell.inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out_file} " + " ".join(vecs), ".endc", ".end", ""]
    return "\n".join(lines), ["time"] + vecs
