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
    """Edges of one transient: (time_ns, pin, 'rise'|'fall'), all with the same ramp."""
    ramp: float
    window: float
    edges: list = field(default_factory=list)
    stop: float = 0.0


def point_plan(cell, corner, transition_ns, load_pf):
    r = ramp_ns(transition_ns, corner)
    w = WINDOW_BASE_NS + WINDOW_RAMPS * r + WINDOW_NS_PER_PF * load_pf
    plan = Plan(r, w)
    t = w                                   # a quiet window first: the baseline of edge 0
    for inp, _out in cell.rails:
        for pin, d in ((cell.clock, "rise"), (inp, "rise"), (inp, "fall"), (cell.clock, "fall")):
            plan.edges.append((t, pin, d))
            t += w
    plan.stop = t
    return plan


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


def pwl(plan, pin, vdd):
    pts = [(0.0, 0.0)]
    level = 0.0
    for t, p, d in plan.edges:
        if p != pin:
            continue
        new = vdd if d == "rise" else 0.0
        pts.append((t, level))
        pts.append((t + plan.ramp, new))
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


def deck(netlist, cell, corner, plan, loads_pf, out_file="wave.txt", extra_opts=""):
    """Deck text: DUT from the netlist (pins by name), ideal sources, a load on each output."""
    vdd = spec_corner(corner)["vdd_v"]
    head, body = _dut(netlist, cell, corner, extra_opts, loads_pf)
    lines = head + [f"v{s.lower()} {node(s)} 0 {v}" for s, v in (("VDD", vdd), ("VSS", 0.0))]
    for pin in (cell.clock,) + cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 {pwl(plan, pin, vdd)}")
    lines += body
    step = min(MAX_STEP_PS, plan.ramp * 1000.0 / STEPS_PER_RAMP)
    lines.append(f".tran {step:.6g}p {plan.stop:.6g}n 0 {step:.6g}p")
    vecs = [f"v({node(p)})" for p in (cell.clock,) + cell.inputs + cell.outputs]
    vecs += ["i(vvdd)", "i(vvss)"] + [f"i({source(p)})" for p in (cell.clock,) + cell.inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out_file} " + " ".join(vecs), ".endc", ".end", ""]
    return "\n".join(lines), ["time"] + vecs
