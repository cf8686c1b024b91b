"""bench/indep: the setup / hold constraint of one input rail of a DDPL cell at one point of
the constraint axes, by its own decks and its own search (no cellsynth code).

The definition is the one the Liberty header states (CONSTRAINT ARCS; its fractions on the
CONSTRAINT CRITERION line): at CK's rising 50 % crossing every dynamic node (the gate of the
PMOS between an output and VDD, read here from the netlist) is at or above (1 - node_margin)
VDD, every output at or below low_level VDD and, for setup, the rail too; then, with the rails
rising at the DDPL instants in a legal order (setup: the first legal order with the rail as a
second rail; hold: the first with the rail first), every output ends within `settled` of VDD,
the outputs cross VDD/2 in the order of their rails (the bench's probe), and for setup none
crosses more than early_gap DDPL gaps before the same evaluation with the rail falling early.

Search: plain bisection, one copy per run, STEPS runs in [-span, +span] (the bench's own,
wider span and time plan than the characteriser's); the value is the passing end.  A search
whose failing end passes returns that end with 'bounded': False.
"""
from indep import Meas, ddpl_gap, dut, inputs, loads, ngspice_dirs, node, orders, run_template, \
    sources, spice_netlist

SPAN_BASE = 1.0           # ns: the searched offsets span +-(SPAN_BASE + both ramps)
STEPS = 13                # bisection runs: 2 span / 2^13 (0.26 ps at the smallest transitions)
PRE = 2.0                 # ns of precharge before the searched span


def dynamic_nodes(text, cell, roles):
    """{output: gate of the PMOS between it and VDD} of the netlist's subcircuit."""
    out, inside = {}, False
    for raw in text.splitlines():
        tok = raw.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == cell
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "xXmM" and len(tok) >= 6 and "pmos" in tok[5].lower():
            for o in roles["outputs"]:
                if {tok[1], tok[3]} == {o, "VDD"}:
                    out.setdefault(o, set()).add(tok[2])
    if sorted(out) != sorted(roles["outputs"]) or any(len(v) != 1 for v in out.values()):
        raise SystemExit(f"indep cons: pull-up gates of {cell}: {out}")
    return {o: v.pop() for o, v in out.items()}


def order_for(roles, kind, rail):
    n = len(roles["pairs"])
    for _label, seq in orders(roles):
        if (kind == "setup" and rail in seq[n:]) or (kind == "hold" and seq[0] == rail):
            return seq
    raise SystemExit(f"indep cons: no legal order for {kind} of {rail}")


def trial(netlist, cell, roles, section, vdd, temp, tr_in, tr_ck, load, kind, rail, offset, work,
          th_lo, th_hi, th_mid, derate, delta, ref_offset=None):
    """One run: the rail's edge at `offset` (setup: CK 50 % - rail's falling 50 %; hold: rail's
    rising 50 % - CK 50 %).  Returns the measured levels and crossing times."""
    text, pins = spice_netlist(netlist)
    nodes = dynamic_nodes(text, cell, roles)
    r_in, r_ck = (tr * derate / (th_hi - th_lo) for tr in (tr_in, tr_ck))
    span = SPAN_BASE + r_in + r_ck
    seq = order_for(roles, kind, rail)
    n, gap = len(roles["pairs"]), ddpl_gap(roles, delta)
    ck = roles["CK"]
    t_ck = 1.0 + r_ck + PRE + span                    # CK's rising 50 %
    first = span + r_in + 0.5                         # first evaluation rail after t_ck
    edges = {p: [] for p in inputs(roles)}            # (50 % time, level, ramp)
    start = vdd if kind == "setup" else 0.0
    if kind == "setup":
        edges[ck].append((1.0 + r_ck / 2, 0.0, r_ck))
        for x in roles["rails"]:
            t50 = t_ck - offset if x == rail else 1.0 + r_ck + 0.1 + r_in / 2
            edges[x].append((t50, 0.0, r_in))
    edges[ck].append((t_ck, vdd, r_ck))
    for pos, x in enumerate(seq):
        t50 = t_ck + first + (pos % n) * gap + (delta if pos >= n else 0.0)
        if kind == "hold" and pos == 0:
            t50 = t_ck + offset
        edges[x].append((t50, vdd, r_in))
    t_end = t_ck + first + (n - 1) * gap + delta + r_in + 2.0 + 100.0 * load
    pwls = {}
    for p, ed in edges.items():
        pts, lvl = [f"0 {start}"], start
        for t50, new, r in sorted(ed):
            pts += [f"{t50 - r / 2:.6f}n {lvl}", f"{t50 + r / 2:.6f}n {new}"]
            lvl = new
        pwls[p] = " ".join(pts)
    m = Meas()
    at_ck = f"WHEN v({node(ck)})={th_mid * vdd} RISE=1"
    for h, o in enumerate(roles["outputs"]):
        m(f"node{h}", f"FIND v(xcell.{nodes[o]}) {at_ck}")
        m(f"out{h}", f"FIND v({node(o)}) {at_ck}")
        m(f"end{h}", f"FIND v({node(o)}) AT={t_end:.6f}n")
        m(f"t{h}", f"WHEN v({node(o)})={th_mid * vdd} RISE=LAST")
    m("rail", f"FIND v({node(rail)}) {at_ck}")
    res = run_template("cons.sp.tmpl", t_end, work, "cons", min(0.01, min(r_in, r_ck) / 10),
                       models=ngspice_dirs()[0], section=section, temp=temp, netlist=text.strip(),
                       vdd=vdd, sources=sources(pwls), dut=dut(pins[cell], roles, cell=cell),
                       loads=loads(roles, load), measures="\n".join(m.lines))
    return {"seq": seq, "span": span, "gap": gap, "t_ck": t_ck, "res": res}


def correct(tr, roles, kind, vdd, crit, ref=None):
    """(ok, why) of a trial by the stated definition."""
    res, why = tr["res"], []
    for h, o in enumerate(roles["outputs"]):
        if res.get(f"node{h}", 0.0) < (1 - crit["node_margin"]) * vdd:
            why.append(f"node of {o} {res.get(f'node{h}')}")
        if res.get(f"out{h}", vdd) > crit["low_level"] * vdd:
            why.append(f"{o} {res.get(f'out{h}')} at CK")
        if res.get(f"end{h}", 0.0) < (1 - crit["settled"]) * vdd:
            why.append(f"{o} {res.get(f'end{h}')} at the end")
    if kind == "setup" and res.get("rail", vdd) > crit["low_level"] * vdd:
        why.append(f"rail {res.get('rail')} at CK")
    t = [res.get(f"t{h}") for h in range(2)]
    if None not in t and ref is not None:
        # order: the output whose rail rises first in the order rises first (reference's order)
        rt = [ref["res"][f"t{h}"] for h in range(2)]
        if (t[0] < t[1]) != (rt[0] < rt[1]):
            why.append(f"outputs in the order {t}, reference {rt}")
        if kind == "setup":
            for h in range(2):
                if t[h] < rt[h] - crit["early_gap"] * tr["gap"]:
                    why.append(f"output {h} {rt[h] - t[h]:.4f} ns early")
    return not why, "; ".join(why)


def constraint(netlist, cell, roles, section, vdd, temp, tr_in, tr_ck, load, kind, rail, work,
               crit, th_lo, th_hi, th_mid, derate, delta):
    """{'value', 'bounded', 'interval', 'runs'} of the rail's setup or hold at (tr_in, tr_ck)."""
    kw = dict(th_lo=th_lo, th_hi=th_hi, th_mid=th_mid, derate=derate, delta=delta)
    args = (netlist, cell, roles, section, vdd, temp, tr_in, tr_ck, load, kind, rail)
    r_in, r_ck = (tr * derate / (th_hi - th_lo) for tr in (tr_in, tr_ck))
    span = SPAN_BASE + r_in + r_ck
    # the reference: setup, the rail falling with the others (early); hold, the rail first at
    # its DDPL instant (after any searched offset)
    ref = trial(*args, span if kind == "setup" else span + r_in + 0.5, work / "ref", **kw)
    ok, why = correct(ref, roles, kind, vdd, crit)
    if not ok:
        raise RuntimeError(f"indep cons: reference of {kind} {rail} fails: {why}")
    lo, hi = -span, span
    runs = 1
    for end in (hi, lo):
        ok, why = correct(trial(*args, end, work / f"end{runs}", **kw), roles, kind, vdd, crit, ref)
        runs += 1
        if end == hi and not ok:
            raise RuntimeError(f"indep cons: {kind} {rail} fails at {hi} ns: {why}")
        if end == lo and ok:
            return {"value": lo, "bounded": False, "interval": [lo, lo], "runs": runs}
    for k in range(STEPS):
        mid = (lo + hi) / 2
        ok, _why = correct(trial(*args, mid, work / f"b{k}", **kw), roles, kind, vdd, crit, ref)
        runs += 1
        lo, hi = (lo, mid) if ok else (mid, hi)
    return {"value": hi, "bounded": True, "interval": [lo, hi], "runs": runs}
