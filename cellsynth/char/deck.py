"""ngspice decks for one table point (all arcs of the cell in one transient) and for leakage."""
from dataclasses import dataclass, field

from .. import spice
from ..spec import corner as spec_corner
from . import grid

# Time plan of the table-point transient: one edge per window of length
#   WINDOW_BASE_NS + WINDOW_RAMPS * ramp + WINDOW_NS_PER_PF * load
# (ramp = 0-100 % time of the input edge).  The measurement checks that every output has
# settled before the next edge, so a window too short stops the run instead of biasing it.
WINDOW_BASE_NS = 1.0
WINDOW_RAMPS = 2.0
WINDOW_NS_PER_PF = 60.0
MAX_STEP_PS = 10.0                    # kit-facts: 10 ps gives delays within 0.1 ps of 1 ps
STEPS_PER_RAMP = 20
LEAK_OPTIONS = "abstol=1e-15"         # leakage currents are ~100 pA: resolve them to 0.1 %


def ramp_ns(transition_ns, corner):
    """0-100 % time of a linear edge whose slew (kit thresholds, e.g. 20-80 %, divided by the
    kit's slew_derate_from_library) is transition_ns."""
    th = grid.thresholds(corner)
    return transition_ns * th["slew_derate"] / (th["slew_hi"] - th["slew_lo"])


@dataclass
class Plan:
    """One transient: input edges (time_ns, pin, 'rise'|'fall', ramp_ns) and measurement
    windows (start_ns, end_ns, kind, info).  Windows tile the time from the first edge on."""
    ramp: float
    window: float
    edges: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    stop: float = 0.0
    chain: dict = None


def point_plan(cell, corner, transition_ns, load_pf, chain):
    """Three DDPL cycles at one table point, every input edge a linear ramp of the table's
    transition except the rails' chain-condition fall:

      cycle 0  CK rise, rail 0 rises, rail 1 rises, CK falls; the rails fall after CK, as the
               outputs of a DDPL cell precharged by the same CK (chain condition: `chain` =
               {'delay': CK 50 % -> rail 50 % (ns), 'ramp': 0-100 % time of the rail fall});
      cycle 1  the same with rail 1 first;
      cycle 2  rail 0 first, both rails fall before CK falls (inputs already low).

    Every cycle precharges both output rails.  Windows: 'ck_rise', 'eval' (info: the rail and
    its position), 'rails_fall' (cycle 2), 'precharge' (info: 'chain' or 'low')."""
    r = ramp_ns(transition_ns, corner)
    w = WINDOW_BASE_NS + WINDOW_RAMPS * r + WINDOW_NS_PER_PF * load_pf
    # the chain precharge window also holds the rails' fall, up to delay + ramp after CK
    wp = w + r + chain["delay"] + chain["ramp"]
    plan = Plan(r, w, chain=dict(chain))
    ck = cell.clock
    r0, r1 = cell.inputs
    t = w                                   # a quiet window first: the baseline of edge 0
    for first, second, cond in ((r0, r1, "chain"), (r1, r0, "chain"), (r0, r1, "low")):
        plan.edges.append((t, ck, "rise", r))
        plan.windows.append((t, t + w, "ck_rise", None))
        t += w
        for k, rail in enumerate((first, second)):
            plan.edges.append((t, rail, "rise", r))
            plan.windows.append((t, t + w, "eval", (rail, k)))
            t += w
        if cond == "low":
            for rail in (r0, r1):
                plan.edges.append((t, rail, "fall", r))
            plan.windows.append((t, t + w, "rails_fall", None))
            t += w
            plan.edges.append((t, ck, "fall", r))
            plan.windows.append((t, t + w, "precharge", "low"))
            t += w
        else:
            plan.edges.append((t, ck, "fall", r))
            # rail 50 % = CK 50 % + delay; a linear ramp is at 50 % half-way
            tr = t + r / 2 + chain["delay"] - chain["ramp"] / 2
            for rail in (r0, r1):
                plan.edges.append((tr, rail, "fall", chain["ramp"]))
            plan.windows.append((t, t + wp, "precharge", "chain"))
            t += wp
    plan.stop = t
    return plan


def chain_plan(cell, corner, transition_ns, load_pf):
    """The source of the chain condition: three cells in a row on one CK (c0 <- ideal inputs,
    c1 <- c0's outputs, c2 <- c1's outputs), one cycle (CK rise, rail 0 rises, rail 1 rises,
    c0's inputs fall, CK falls).  c1 is in the chain condition itself; its outputs, loaded by
    c2's inputs, are the rails of a DDPL cell in a chain."""
    r = ramp_ns(transition_ns, corner)
    w = WINDOW_BASE_NS + WINDOW_RAMPS * r + WINDOW_NS_PER_PF * load_pf
    plan = Plan(r, w)
    r0, r1 = cell.inputs
    t = w
    for pin, d in ((cell.clock, "rise"), (r0, "rise"), (r1, "rise")):
        plan.edges.append((t, pin, d, r))
        t += w
    plan.edges += [(t, r0, "fall", r), (t, r1, "fall", r)]
    t += w
    plan.edges.append((t, cell.clock, "fall", r))
    plan.windows.append((t, t + 2 * w, "precharge", "chain_source"))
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
    rail_out = dict(cell.rails)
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
