"""bench/indep: the evaluation and precharge arcs of a DDPL cell at one table point (no
cellsynth code; decks and runner in indep.py).

probe  which rail closes which output in every legal rail order: the rails at the DDPL instants
       (one every delta/pairs), a small transition and the smallest load; the closer of an output is
       the last rail whose 50 % point comes before the output crosses the slew's low threshold.
arc    one DDPL cycle per legal order, and one more in the first order with the rails low
       before CK falls.  The rails rise one per window as the Liberty's header states: after a
       rail that leaves an output open while one of its rails (a rail with an arc to it) is up,
       the next rail follows after the DDPL gap delta/pairs (an intermediate state lasts no
       longer than in a DDPL block); otherwise after a full window (the bench's own, longer
       than the characteriser's) or, when the rail closed nothing, a window without load term.
       Delays and transitions of each output from its closer; the energy of each window
       1/2*VDD*(Q_VDD+Q_VSS) - quiescent currents - 1/2*C*VDD*|dV| of each output, the window
       of a closer going to its arc, the window of a rail that closes nothing to the arc closed
       last in the same burst (its output still rises there) or else to the rail's hidden
       energy; CK rise energy (hidden); the precharge in the chain condition (rails
       falling after CK as `chain` measured) and with the rails low; every pin's charge.
"""
from indep import (QUIET, WIN_BASE, WIN_PER_PF, WIN_PER_RAMP, Meas, ddpl_gap, dut, inputs, loads,
                   ngspice_dirs, node, orders, pwl, run_template, sources, spice_netlist, src)

LOW_STAGGER = 0.001      # ns between the rails' fall before CK (the rails-low cycle)


def probe(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, th_mid, derate,
          delta):
    """{'closers': {order label: {output: rail}}} found by simulation."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    w = WIN_BASE + WIN_PER_RAMP * ramp + WIN_PER_PF * load
    gap = ddpl_gap(roles, delta)
    pts = {p: [] for p in inputs(roles)}
    m = Meas()
    plan = []
    b = 1.0
    for k, (label, seq) in enumerate(orders(roles)):
        pts[roles["CK"]].append((b, vdd, None))
        times = {r: b + w + n * gap for n, r in enumerate(seq)}
        for r, t in times.items():
            pts[r].append((t, vdd, None))
        t_fall = max(times.values()) + ramp + w
        for r in roles["rails"]:
            pts[r].append((t_fall, 0, None))
        pts[roles["CK"]].append((t_fall + w, 0, None))
        for h, o in enumerate(roles["outputs"]):
            m(f"t_on{h}_{k}", f"WHEN v({node(o)})={th_lo * vdd} TD={b:.6f}n RISE=1")
            m(f"v_hi{h}_{k}", f"FIND v({node(o)}) AT={t_fall:.6f}n")
        plan.append((label, times))
        b = t_fall + 2 * w
    res = run_template("arc.sp.tmpl", b, work, "probe", models=ngspice_dirs()[0], section=section,
                       temp=temp, netlist=text.strip(), vdd=vdd,
                       sources=sources({p: pwl(v, ramp) for p, v in pts.items()}),
                       dut=dut(pins[cell], roles, cell=cell), loads=loads(roles, load),
                       step_ns=min(0.01, ramp / 25), measures="\n".join(m.lines))
    closers = {}
    for k, (label, times) in enumerate(plan):
        closers[label] = {}
        for h, o in enumerate(roles["outputs"]):
            t_on = res.get(f"t_on{h}_{k}")
            if t_on is None or res[f"v_hi{h}_{k}"] < 0.9 * vdd:
                raise RuntimeError(f"indep probe {label}: {o} did not rise")
            before = [r for r, t in times.items() if t + ramp / 2 <= t_on * 1e9]
            if not before:
                raise RuntimeError(f"indep probe {label}: {o} rose before any rail")
            closers[label][o] = max(before, key=times.get)
    return {"closers": closers}


def _schedule(roles, closers, seq, label, t, w, wh, gap):
    """[(rail, start, end, short)] of a cycle's rails from time t (see the module docstring)."""
    out, up = [], []
    for rail in seq:
        up.append(rail)
        open_ = [o for o in roles["outputs"] if closers[label][o] not in up]
        inter = any(set(roles["arcs"][o]) & set(up) for o in open_)
        closes = [o for o in roles["outputs"] if closers[label][o] == rail]
        length = gap if inter else (w if closes else wh)
        out.append((rail, t, t + length, inter))
        t += length
    return out


def arc(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, th_mid, derate,
        chain_fall, closers, delta):
    """The figures of one table point (see the module docstring):
      'arcs'      {'R->O': [{'case', 'delay', 'transition', 'energy', 'out_dir'}, ...]}
      'precharge' {O: {'chain': [...], 'low': [...]}} ('out_dir' too)
      'hidden'    {pin: [pJ, ...]} rises that switch no output (CK, rails)
      'pin_cap'   {pin: {'rise': [pF, ...], 'fall': [...]}}"""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    w = WIN_BASE + WIN_PER_RAMP * ramp + WIN_PER_PF * load
    wh = WIN_BASE + WIN_PER_RAMP * ramp
    gap = ddpl_gap(roles, delta)
    D, rc = chain_fall["delay"], chain_fall["ramp"]
    wp = w + D + rc + ramp
    ck, outs = roles["CK"], roles["outputs"]
    pts = {p: [] for p in inputs(roles)}
    cycles = [(label, seq, "chain") for label, seq in orders(roles)]
    cycles.append((cycles[0][0], cycles[0][1], "low"))
    plan, b = [], 1.0
    for label, seq, cond in cycles:
        c = {"label": label, "cond": cond, "ck_r": b}
        pts[ck].append((b, vdd, None))
        c["rails"] = _schedule(roles, closers, seq, label, b + w, w, wh, gap)
        for rail, ts, _te, _s in c["rails"]:
            pts[rail].append((ts, vdd, None))
        t = c["rails"][-1][2]
        if cond == "chain":
            c["ck_f"] = t
            c["r_f"], c["r_f_ramp"] = t + ramp / 2 + D - rc / 2, rc
            c["pc_end"] = t + wp
        else:
            c["r_f"], c["r_f_ramp"] = t, ramp
            c["ck_f"] = t + w
            c["pc_end"] = c["ck_f"] + w
        for n, r in enumerate(roles["rails"]):
            # rails falling before CK: 1 ps apart (ngspice-45 stopped on four at one instant)
            stagger = LOW_STAGGER * n if cond == "low" else 0.0
            pts[r].append((c["r_f"] + stagger, 0, c["r_f_ramp"]))
        pts[ck].append((c["ck_f"], 0, None))
        plan.append(c)
        b = c["pc_end"]
    lo, mid, hi = th_lo * vdd, th_mid * vdd, th_hi * vdd
    m = Meas()
    q = QUIET * w

    def window_meas(name, ts, te, before, after):
        for s in ("vdd_src", "vss_src"):
            m(f"q_{s}_{name}", f"INTEG i({s}) FROM={ts:.6f}n TO={te:.6f}n")
            m(f"ib_{s}_{name}", f"AVG i({s}) FROM={before[0]:.6f}n TO={before[1]:.6f}n")
            m(f"ia_{s}_{name}", f"AVG i({s}) FROM={after[0]:.6f}n TO={after[1]:.6f}n")
        for h, o in enumerate(outs):
            m(f"va{h}_{name}", f"FIND v({node(o)}) AT={ts:.6f}n")
            m(f"vb{h}_{name}", f"FIND v({node(o)}) AT={te:.6f}n")

    for k, c in enumerate(plan):
        ckr = c["ck_r"]
        m(f"t_ckr{k}", f"WHEN v({node(ck)})={mid} TD={ckr - 0.5:.6f}n RISE=1")
        window_meas(f"ckr{k}", ckr, ckr + w, (ckr - q, ckr), (ckr + w - q, ckr + w))
        m(f"q_ckr{k}", f"INTEG i({src(ck)}) FROM={ckr:.6f}n TO={ckr + w:.6f}n")
        # the rails: windows, quiet intervals of their bursts, charges
        quiet, burst, wins = (ckr + w - q, ckr + w), [], []
        for rail, ts, te, short in c["rails"]:
            wins.append({"rail": rail, "ts": ts, "te": te, "before": quiet})
            burst.append(wins[-1])
            if not short:
                quiet = (te - QUIET * (te - ts), te)
                for x in burst:
                    x["after"], x["end"] = quiet, te
                burst = []
        c["wins"] = wins
        for n, x in enumerate(wins):
            window_meas(f"r{k}_{n}", x["ts"], x["te"], x["before"], x["after"])
            m(f"q_rr{k}_{n}", f"INTEG i({src(x['rail'])}) FROM={x['ts']:.6f}n TO={x['end']:.6f}n")
            m(f"t_in{k}_{n}", f"WHEN v({node(x['rail'])})={mid} TD={x['ts']:.6f}n RISE=1")
        for h, o in enumerate(outs):
            x = next(x for x in wins if x["rail"] == closers[c["label"]][o])
            td = f"TD={x['ts']:.6f}n"
            r = f"v({node(x['rail'])})"
            m(f"d_ev{h}_{k}", f"TRIG {r} VAL={mid} {td} RISE=1 TARG v({node(o)}) VAL={mid} {td} RISE=1")
            m(f"s_ev{h}_{k}", f"TRIG v({node(o)}) VAL={lo} {td} RISE=1 TARG v({node(o)}) VAL={hi} {td} RISE=1")
            m(f"t_ev{h}_{k}", f"WHEN v({node(o)})={mid} {td} RISE=1")
            m(f"v0_ev{h}_{k}", f"FIND v({node(o)}) AT={x['ts']:.6f}n")
            m(f"v1_ev{h}_{k}", f"FIND v({node(o)}) AT={x['end']:.6f}n")
            # the precharge of this output
            tdp = f"TD={c['ck_f'] - 0.5 * ramp:.6f}n"
            m(f"d_pc{h}_{k}", f"TRIG v({node(ck)}) VAL={mid} {tdp} FALL=1 TARG v({node(o)}) VAL={mid} {tdp} FALL=1")
            m(f"s_pc{h}_{k}", f"TRIG v({node(o)}) VAL={hi} {tdp} FALL=1 TARG v({node(o)}) VAL={lo} {tdp} FALL=1")
            m(f"t_pc{h}_{k}", f"WHEN v({node(o)})={mid} {tdp} FALL=1")
        # both outputs precharge in one window: its energy, shared by the precharge arcs
        pce = c["pc_end"]
        m.let(f"t_pcm{k}", "(" + " + ".join(f"t_pc{h}_{k}" for h in range(len(outs))) + f") / {len(outs)}")
        window_meas(f"pc{k}", c["ck_f"], pce, (c["ck_f"] - q, c["ck_f"]), (pce - q, pce))
        m(f"q_ckf{k}", f"INTEG i({src(ck)}) FROM={c['ck_f']:.6f}n TO={pce:.6f}n")
        fs, fe = (c["ck_f"], pce) if c["cond"] == "chain" else (c["r_f"], c["ck_f"])
        for r in roles["rails"]:
            m(f"q_rf{k}_{r.lower()}", f"INTEG i({src(r)}) FROM={fs:.6f}n TO={fe:.6f}n")
    step = min(0.01, ramp / 25, rc / 25)
    res = run_template("arc.sp.tmpl", b, work, "arc", models=ngspice_dirs()[0], section=section,
                       temp=temp, netlist=text.strip(), vdd=vdd,
                       sources=sources({p: pwl(v, ramp) for p, v in pts.items()}),
                       dut=dut(pins[cell], roles, cell=cell), loads=loads(roles, load),
                       step_ns=step, measures="\n".join(m.lines))
    return _collect(res, plan, roles, closers, vdd, load, derate)


def _energy(res, name, ts, te, tsw, vdd, load, n_out):
    """1/2*VDD*(Q_VDD+Q_VSS) of a window, the quiescent currents before/after tsw removed, less
    1/2*C*VDD*|dV| of each output (pJ)."""
    tsw = min(max(tsw, ts), te)
    e = 0.0
    for s, sign in (("vdd_src", -1.0), ("vss_src", 1.0)):
        qd = sign * (res[f"q_{s}_{name}"] * 1e12
                     - (res[f"ib_{s}_{name}"] * (tsw - ts) + res[f"ia_{s}_{name}"] * (te - tsw)) * 1e3)
        e += 0.5 * vdd * qd
    return e - sum(0.5 * vdd * load * abs(res[f"vb{h}_{name}"] - res[f"va{h}_{name}"])
                   for h in range(n_out))


def _collect(res, plan, roles, closers, vdd, load, derate):
    ck, outs = roles["CK"], roles["outputs"]
    out = {"arcs": {}, "precharge": {o: {"chain": [], "low": []} for o in outs},
           "hidden": {ck: []}, "pin_cap": {p: {"rise": [], "fall": []} for p in inputs(roles)},
           "closers": closers}
    for k, c in enumerate(plan):
        w = c["rails"][0][1] - c["ck_r"]
        out["hidden"][ck].append(_energy(res, f"ckr{k}", c["ck_r"], c["ck_r"] + w,
                                         res[f"t_ckr{k}"] * 1e9, vdd, load, len(outs)))
        out["pin_cap"][ck]["rise"].append(-res[f"q_ckr{k}"] * 1e12 / vdd)
        out["pin_cap"][ck]["fall"].append(res[f"q_ckf{k}"] * 1e12 / vdd)
        for r in roles["rails"]:
            out["pin_cap"][r]["fall"].append(res[f"q_rf{k}_{r.lower()}"] * 1e12 / vdd)
        closer_of = {closers[c["label"]][o]: (h, o) for h, o in enumerate(outs)}
        last = None                         # the arc closed last in the current burst
        for n, (x, (_r, _ts, _te, short)) in enumerate(zip(c["wins"], c["rails"])):
            out["pin_cap"][x["rail"]]["rise"].append(-res[f"q_rr{k}_{n}"] * 1e12 / vdd)
            if c["cond"] == "chain":
                e_in = _energy(res, f"r{k}_{n}", x["ts"], x["te"], res[f"t_in{k}_{n}"] * 1e9, vdd,
                               load, len(outs))
                if x["rail"] in closer_of:
                    h, o = closer_of[x["rail"]]
                    last = {"case": c["label"], "delay": res[f"d_ev{h}_{k}"] * 1e9,
                            "transition": res[f"s_ev{h}_{k}"] * 1e9 / derate,
                            "energy": _energy(res, f"r{k}_{n}", x["ts"], x["te"],
                                              res[f"t_ev{h}_{k}"] * 1e9, vdd, load, len(outs)),
                            "out_dir": "rise" if res[f"v1_ev{h}_{k}"] > res[f"v0_ev{h}_{k}"] else "fall"}
                    out["arcs"].setdefault(f"{x['rail']}->{o}", []).append(last)
                elif last is not None:
                    last["energy"] += e_in  # that arc's output still rises in this window
                else:
                    out["hidden"].setdefault(x["rail"], []).append(e_in)
            if not short:
                last = None                 # the burst ends with this window
        e_pc = _energy(res, f"pc{k}", c["ck_f"], c["pc_end"], res[f"t_pcm{k}"] * 1e9, vdd, load, len(outs))
        for h, o in enumerate(outs):
            out["precharge"][o][c["cond"]].append({
                "case": c["label"], "delay": res[f"d_pc{h}_{k}"] * 1e9,
                "transition": res[f"s_pc{h}_{k}"] * 1e9 / derate, "energy": e_pc / len(outs),
                "out_dir": "rise" if res[f"vb{h}_pc{k}"] > res[f"va{h}_pc{k}"] else "fall"})
    return out


def summary(cases):
    """{'max', 'mean', 'min'} of each figure of a list of cases, and the output's direction
    ('mixed' when the cases disagree)."""
    out = {}
    for f in ("delay", "transition", "energy"):
        v = [x[f] for x in cases]
        out[f] = {"max": max(v), "mean": sum(v) / len(v), "min": min(v)}
    dirs = {x["out_dir"] for x in cases}
    out["out_dir"] = dirs.pop() if len(dirs) == 1 else "mixed"
    return out
