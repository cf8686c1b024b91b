#!/usr/bin/env python3
"""Independent re-simulation of a DDPL cell's Liberty figures (bench/indep).

Shares no code with cellsynth: its own decks (arc.sp.tmpl, chain.sp.tmpl, cycle.sp.tmpl,
leak.sp.tmpl), its own ngspice call, its measurements by ngspice's `meas` commands, its own
CDL-to-SPICE conversion.

  chain  the chain condition: three cells on one CK, the middle one's outputs falling after CK
         (delay and transition of a rail in a DDPL chain, for a CK transition);
  arc    three DDPL cycles at one table point (rail 0 first, rail 1 first, both with the rails
         falling after CK as measured by `chain`; rail 0 first with the rails low before CK):
         evaluation and precharge delays, transitions and energies, pin charges, CK-rise energy;
  cycle  one full DDPL cycle (both rails delta apart, chain-condition precharge): VDD * the
         integral of I(VDD), less the loads' C*VDD^2 (energy closure);
  leak   a static state's leakage.

    python3 bench/indep/indep.py arc  --netlist N --cell C --pins CK=CK,R0=A,O0=Y,R1=A_N,O1=Y_N \
        --section mos_tt --vdd 1.2 --temp 25 --tr 0.174 --load 0.039 --chain-load 0.001 \
        --thresholds lo=0.2,mid=0.5,hi=0.8,derate=1 --work DIR
    python3 bench/indep/indep.py leak --netlist N --cell C --pins ... --section ... --vdd ... \
        --temp ... --state CK=1,R0=1,R1=1 --work DIR

Each prints one JSON object.  Times in ns, capacitance in pF, energy in pJ, power in pW.
"""
import argparse
import json
import os
import re
import string
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROLES = ("CK", "R0", "O0", "R1", "O1", "VDD", "VSS")
NODE = {"CK": "ck_n", "R0": "r0_n", "O0": "o0_n", "R1": "r1_n", "O1": "o1_n",
        "VDD": "vdd_n", "VSS": "vss_n"}

# Window of each edge (ns): generous, different from the characteriser's on purpose.
WIN_BASE, WIN_PER_RAMP, WIN_PER_PF = 2.0, 3.0, 100.0
QUIET = 0.2          # fraction of a window, before an edge and at its end, for quiescent currents


def ngspice_dirs():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    return root / "models", root / "osdi"


def spice_netlist(path):
    """(text, cell pins by cell name) of a SPICE netlist, or of a CDL converted to SPICE."""
    text = Path(path).read_text()
    if str(path).lower().endswith(".cdl"):
        out = []
        for line in text.splitlines():
            t = line.strip()
            if not t or t.startswith("*"):
                continue
            tok = t.split()
            if tok[0].upper().startswith("M"):
                params = " ".join(p.lower() for p in tok[6:])
                out.append(f"X{tok[0]} {' '.join(tok[1:6])} {params}")
            else:
                out.append(t)
        text = "\n".join(out) + "\n"
    pins = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", text, re.I | re.M):
        pins[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    return text, pins


def run_ngspice(deck, work, name):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    _, osdi = ngspice_dirs()
    (work / ".spiceinit").write_text(
        "".join(f"osdi '{p}'\n" for p in sorted(osdi.glob("*.osdi"))) + "set num_threads=1\n")
    (work / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=env,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (work / f"{name}.log").write_text(log)
    res = {}
    for line in log.splitlines():
        m = re.match(r"^RES (\S+) (\S+)\s*$", line.strip())
        if m:
            res[m.group(1)] = float(m.group(2))
    if p.returncode != 0 or not res:
        raise RuntimeError(f"ngspice failed in {work}/{name}.sp:\n{log[-2000:]}")
    return res


def dut_nodes(pins, roles):
    inv = {v: k for k, v in roles.items()}
    missing = [p for p in pins if p not in inv]
    if missing:
        raise SystemExit(f"indep: pins {missing} have no role")
    return " ".join(NODE[inv[p]] for p in pins)


def fill(template, **kw):
    return string.Template((HERE / template).read_text()).substitute(**kw)


TRIES = 3            # runs tried (ngspice-45 quirk, see run_template)


def run_template(template, stop_ns, work, name, step_ns, **kw):
    """Fill and run a deck whose transient must cover [0, stop_ns] with a maximum step of
    step_ns.  ngspice-45 with the OSDI models can stop a run with 'Timestep too small' on a
    breakpoint for one maximum step and not for a slightly smaller one: a run that fails so is
    run again with the step 15 % smaller, at most TRIES runs; a failure that stays is raised.
    .tran ends 1 ns after stop_ns."""
    for k in range(TRIES):
        step = step_ns * (1.0 - 0.15 * k)
        deck = fill(template, tstop=f"{stop_ns + 1.0:.6g}n", step=f"{step:.6g}n", **kw)
        try:
            return run_ngspice(deck, work, name)
        except RuntimeError as e:
            if "Timestep too small" not in str(e) or k + 1 == TRIES:
                raise


def _pwl(points, ramp_default):
    """'0 0 t1 v t1+r v' ... from [(t_start_ns, new_level, ramp_ns or None)], level 0 at 0."""
    s, lvl = ["0 0"], 0.0
    for tt, new, r in sorted(points):
        r = ramp_default if r is None else r
        s += [f"{tt:.6f}n {lvl}", f"{tt + r:.6f}n {new}"]
        lvl = new
    return " ".join(s)


class _Meas:
    def __init__(self):
        self.lines = []

    def __call__(self, name, spec):
        self.lines.append(f"meas tran {name} {spec}")
        self.lines.append(f'echo "RES {name} $&{name}"')

    def let(self, name, expr):
        self.lines.append(f"let {name} = {expr}")
        self.lines.append(f'echo "RES {name} $&{name}"')


def chain(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, th_mid, derate):
    """The chain condition's rail fall for a CK transition tr: three cells on one CK, the
    middle one's outputs measured.  Returns {'delay': CK 50 % -> rail 50 % (ns), 'transition':
    rail 20-80 % / derate (ns), 'ramp': 0-100 % time of a linear edge with that transition}."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    w = WIN_BASE + WIN_PER_RAMP * ramp + WIN_PER_PF * load
    t_ck_r, t_r0, t_r1, t_rf, t_ck_f = 1.0, 1.0 + w, 1.0 + 2 * w, 1.0 + 3 * w, 1.0 + 4 * w
    stop = t_ck_f + 2 * w
    inv = {v: k for k, v in roles.items()}
    nodes = []
    for k in range(3):
        n = []
        for p in pins[cell]:
            role = inv.get(p)
            if role is None:
                raise SystemExit(f"indep: pin {p} has no role")
            if role in ("VDD", "VSS", "CK"):
                n.append(NODE[role])
            elif role in ("R0", "R1"):
                n.append(NODE[role] if k == 0 else f"c{k - 1}_o{role[1]}")
            else:
                n.append(f"c{k}_o{role[1]}")
        nodes.append(" ".join(n))
    lo, mid, hi = th_lo * vdd, th_mid * vdd, th_hi * vdd
    m = _Meas()
    for h in (0, 1):
        o = f"v(c1_o{h})"
        m(f"d{h}", f"TRIG v(ck_n) VAL={mid} TD={t_ck_f - 0.5:.6f}n FALL=1 "
                   f"TARG {o} VAL={mid} TD={t_ck_f - 0.5:.6f}n FALL=1")
        m(f"s{h}", f"TRIG {o} VAL={hi} TD={t_ck_f - 0.5:.6f}n FALL=1 TARG {o} VAL={lo} TD={t_ck_f - 0.5:.6f}n FALL=1")
        m(f"vhigh{h}", f"FIND {o} AT={t_ck_f:.6f}n")
    res = run_template("chain.sp.tmpl", stop, work, "chain", models=ngspice_dirs()[0], section=section, temp=temp,
                netlist=text.strip(), vdd=vdd,
                pwl_ck=_pwl([(t_ck_r, vdd, None), (t_ck_f, 0, None)], ramp),
                pwl_r0=_pwl([(t_r0, vdd, None), (t_rf, 0, None)], ramp),
                pwl_r1=_pwl([(t_r1, vdd, None), (t_rf, 0, None)], ramp),
                nodes_c0=nodes[0], nodes_c1=nodes[1], nodes_c2=nodes[2], cell=cell,
                load=f"{load:.6g}", step_ns=min(0.01, ramp / 25),
                measures="\n".join(m.lines))
    for h in (0, 1):
        if res[f"vhigh{h}"] < 0.95 * vdd:
            raise RuntimeError(f"indep chain: c1 output {h} not high before the CK fall")
    d = sum(res[f"d{h}"] for h in (0, 1)) / 2 * 1e9
    s = sum(res[f"s{h}"] for h in (0, 1)) / 2 * 1e9 / derate
    return {"delay": d, "transition": s, "ramp": s * derate / (th_hi - th_lo)}


def _energy(res, name, ts, te, tsw, vdd, load, dvs):
    """1/2*VDD*(Q_VDD+Q_VSS) of a window, quiescent currents before/after tsw removed, less
    1/2*C*VDD*dV of each output.  Charges in pC, energy in pJ."""
    e = 0.0
    for sup, sign in (("vdd_src", -1.0), ("vss_src", 1.0)):
        qtot = sign * (res[f"qa_{sup}_{name}"] + res[f"qb_{sup}_{name}"]) * 1e12
        ib = sign * res[f"ib_{sup}_{name}"]
        ia = sign * res[f"ia_{sup}_{name}"]
        qdyn = qtot - (ib * (tsw - ts) + ia * (te - tsw)) * 1e3     # A*ns -> pC
        e += 0.5 * vdd * qdyn
    return e - sum(0.5 * vdd * load * dv for dv in dvs)


def _energy_meas(m, name, ts, te, tsw, q):
    for sup in ("vdd_src", "vss_src"):
        m(f"qa_{sup}_{name}", f"INTEG i({sup}) FROM={ts:.6f}n TO={tsw}")
        m(f"qb_{sup}_{name}", f"INTEG i({sup}) FROM={tsw} TO={te:.6f}n")
        m(f"ib_{sup}_{name}", f"AVG i({sup}) FROM={ts - q:.6f}n TO={ts:.6f}n")
        m(f"ia_{sup}_{name}", f"AVG i({sup}) FROM={te - q:.6f}n TO={te:.6f}n")


def arc(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, th_mid, derate,
        chain_fall):
    """Three DDPL cycles at one (input transition, load) point (arc.sp.tmpl):
    cycle 0 R0 first, cycle 1 R1 first (rails fall after CK: chain_fall = {'delay', 'ramp'}
    from chain()), cycle 2 R0 first with the rails falling before CK.  The thresholds are
    fractions of VDD (slew low/high, delay) and the slew derate, as the Liberty states them."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    w = WIN_BASE + WIN_PER_RAMP * ramp + WIN_PER_PF * load
    D, rc = chain_fall["delay"], chain_fall["ramp"]
    wp = w + D + rc + ramp
    cyc = []
    b = 1.0
    for first, cond in ((0, "chain"), (1, "chain"), (0, "low")):
        c = {"first": first, "cond": cond, "ck_r": b, "rr": {first: b + w, 1 - first: b + 2 * w}}
        if cond == "chain":
            c["ck_f"] = b + 3 * w
            c["r_f"] = c["ck_f"] + ramp / 2 + D - rc / 2
            c["r_f_ramp"] = rc
            c["pc_end"] = c["ck_f"] + wp
        else:
            c["r_f"] = b + 3 * w
            c["r_f_ramp"] = ramp
            c["ck_f"] = b + 4 * w
            c["pc_end"] = c["ck_f"] + w
        cyc.append(c)
        b = c["pc_end"]
    stop = b + 1.0
    ck = _pwl([x for c in cyc for x in ((c["ck_r"], vdd, None), (c["ck_f"], 0, None))], ramp)
    rails = [_pwl([x for c in cyc for x in ((c["rr"][h], vdd, None), (c["r_f"], 0, c["r_f_ramp"]))], ramp)
             for h in (0, 1)]
    lo, mid, hi = th_lo * vdd, th_mid * vdd, th_hi * vdd
    m = _Meas()
    q = QUIET * w
    for k, c in enumerate(cyc):
        td = f"TD={c['ck_r'] - 0.5:.6f}n"
        # CK rise: no output switches (hidden power), CK's charge
        m(f"t_ckr{k}", f"WHEN v(ck_n)={mid} {td} RISE=1")
        _energy_meas(m, f"ckr{k}", c["ck_r"], c["ck_r"] + w, f"$&t_ckr{k}", q)
        m(f"q_ckr{k}", f"INTEG i(vck) FROM={c['ck_r']:.6f}n TO={c['ck_r'] + w:.6f}n")
        for h in (0, 1):
            r, o = f"v(r{h}_n)", f"v(o{h}_n)"
            ts = c["rr"][h]
            tdh = f"TD={ts - 0.5 * w:.6f}n"
            m(f"d_ev{h}_{k}", f"TRIG {r} VAL={mid} {tdh} RISE=1 TARG {o} VAL={mid} {tdh} RISE=1")
            m(f"s_ev{h}_{k}", f"TRIG {o} VAL={lo} {tdh} RISE=1 TARG {o} VAL={hi} {tdh} RISE=1")
            m(f"t_ev{h}_{k}", f"WHEN {o}={mid} {tdh} RISE=1")
            _energy_meas(m, f"ev{h}_{k}", ts, ts + w, f"$&t_ev{h}_{k}", q)
            m(f"vs_ev{h}_{k}", f"FIND {o} AT={ts:.6f}n")
            m(f"ve_ev{h}_{k}", f"FIND {o} AT={ts + w:.6f}n")
            m(f"q_rr{h}_{k}", f"INTEG i(vr{h}) FROM={ts:.6f}n TO={ts + w:.6f}n")
            # the precharge of this output
            tdp = f"TD={c['ck_f'] - 0.5 * ramp:.6f}n"
            m(f"d_pc{h}_{k}", f"TRIG v(ck_n) VAL={mid} {tdp} FALL=1 TARG {o} VAL={mid} {tdp} FALL=1")
            m(f"s_pc{h}_{k}", f"TRIG {o} VAL={hi} {tdp} FALL=1 TARG {o} VAL={lo} {tdp} FALL=1")
            m(f"t_pc{h}_{k}", f"WHEN {o}={mid} {tdp} FALL=1")
            m(f"vs_pc{h}_{k}", f"FIND {o} AT={c['ck_f']:.6f}n")
            m(f"ve_pc{h}_{k}", f"FIND {o} AT={c['pc_end']:.6f}n")
            # the rail's fall: inside the precharge window (chain) or before it (low)
            fs, fe = (c["ck_f"], c["pc_end"]) if c["cond"] == "chain" else (c["r_f"], c["ck_f"])
            m(f"q_rf{h}_{k}", f"INTEG i(vr{h}) FROM={fs:.6f}n TO={fe:.6f}n")
        # both rails precharge in this window: its energy, shared by the two precharge arcs
        m.let(f"t_pcm_{k}", f"(t_pc0_{k} + t_pc1_{k}) / 2")
        _energy_meas(m, f"pc{k}", c["ck_f"], c["pc_end"], f"$&t_pcm_{k}", q)
        m(f"q_ckf{k}", f"INTEG i(vck) FROM={c['ck_f']:.6f}n TO={c['pc_end']:.6f}n")
    step = min(0.01, ramp / 25, rc / 25)
    res = run_template("arc.sp.tmpl", stop, work, "arc", models=ngspice_dirs()[0], section=section, temp=temp,
                netlist=text.strip(), vdd=vdd, pwl_ck=ck, pwl_r0=rails[0], pwl_r1=rails[1],
                dut_nodes=dut_nodes(pins[cell], roles), cell=cell, load=f"{load:.6g}",
                step_ns=step, measures="\n".join(m.lines))
    out = {"halves": [], "ck_cap": {"rise": [], "fall": []}, "ck_rise_energy": [],
           "chain_fall": dict(chain_fall)}
    for k, c in enumerate(cyc):
        tsw = res[f"t_ckr{k}"] * 1e9
        out["ck_rise_energy"].append(_energy(res, f"ckr{k}", c["ck_r"], c["ck_r"] + w, tsw, vdd, load, []))
        out["ck_cap"]["rise"].append(-res[f"q_ckr{k}"] * 1e12 / vdd)
        out["ck_cap"]["fall"].append(res[f"q_ckf{k}"] * 1e12 / vdd)
    for h in (0, 1):
        half = {"ev_cases": [], "pc_cases": [], "rail_cap": {"rise": [], "fall": []}}
        for k, c in enumerate(cyc):
            ts = c["rr"][h]
            dv = abs(res[f"ve_ev{h}_{k}"] - res[f"vs_ev{h}_{k}"])
            half["ev_cases"].append({
                "order": "first" if c["first"] == h else "second", "cond": c["cond"],
                "delay": res[f"d_ev{h}_{k}"] * 1e9, "transition": res[f"s_ev{h}_{k}"] * 1e9 / derate,
                "energy": _energy(res, f"ev{h}_{k}", ts, ts + w, res[f"t_ev{h}_{k}"] * 1e9, vdd, load, [dv]),
                "out_dir": "rise" if res[f"ve_ev{h}_{k}"] > res[f"vs_ev{h}_{k}"] else "fall"})
            dvs = [abs(res[f"ve_pc{g}_{k}"] - res[f"vs_pc{g}_{k}"]) for g in (0, 1)]
            e_pc = _energy(res, f"pc{k}", c["ck_f"], c["pc_end"], res[f"t_pcm_{k}"] * 1e9, vdd, load, dvs)
            half["pc_cases"].append({
                "cond": c["cond"], "delay": res[f"d_pc{h}_{k}"] * 1e9,
                "transition": res[f"s_pc{h}_{k}"] * 1e9 / derate, "energy": e_pc / 2,
                "out_dir": "rise" if res[f"ve_pc{h}_{k}"] > res[f"vs_pc{h}_{k}"] else "fall"})
            half["rail_cap"]["rise"].append(-res[f"q_rr{h}_{k}"] * 1e12 / vdd)
            half["rail_cap"]["fall"].append(res[f"q_rf{h}_{k}"] * 1e12 / vdd)
        # the figures the Liberty states: the slower of the two rail orders (chain condition)
        for ev, cases in (("ev", half["ev_cases"]), ("pc", half["pc_cases"])):
            use = [x for x in cases if x["cond"] == "chain"]
            half[ev] = {f: max(x[f] for x in use) for f in ("delay", "transition", "energy")}
            dirs = {x["out_dir"] for x in use}
            half[ev]["out_dir"] = dirs.pop() if len(dirs) == 1 else "mixed"
        low = [x for x in half["pc_cases"] if x["cond"] == "low"]
        half["pc_low"] = {f: max(x[f] for x in low) for f in ("delay", "transition", "energy")}
        out["halves"].append(half)
    return out


def cycle(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, derate,
          chain_fall, period, duty, first_after, delta, first=0):
    """One full DDPL cycle (cycle.sp.tmpl) and its energy: VDD * integral of the VDD current
    over [start, end] (pJ), less the loads' C*VDD^2 per output (charged once, discharged once).
    CK rises at `start`, rail `first` rises first_after later, the other delta after it, CK falls
    at start + period*duty, the rails fall in the chain condition; the cycle ends one period
    after it started.  A settled precharge both before and after."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    D, rc = chain_fall["delay"], chain_fall["ramp"]
    t0 = 1.0 + period * (1 - duty)        # a precharge half period first
    ck_f = t0 + period * duty
    r_f = ck_f + ramp / 2 + D - rc / 2
    t_end = t0 + period
    rr = {first: t0 + first_after, 1 - first: t0 + first_after + delta}
    if rr[1 - first] + ramp >= ck_f or r_f + rc >= t_end:
        raise SystemExit("indep cycle: the edges do not fit in the period")
    m = _Meas()
    m("q_vdd", f"INTEG i(vdd_src) FROM={t0:.6f}n TO={t_end:.6f}n")
    for h in (0, 1):
        m(f"v_end{h}", f"FIND v(o{h}_n) AT={t_end:.6f}n")
        m(f"v_ev{h}", f"FIND v(o{h}_n) AT={ck_f:.6f}n")
    step = min(0.01, ramp / 25, rc / 25)
    res = run_template("cycle.sp.tmpl", t_end + 0.1, work, "cycle", models=ngspice_dirs()[0], section=section,
                    temp=temp,
                netlist=text.strip(), vdd=vdd,
                pwl_ck=_pwl([(t0, vdd, None), (ck_f, 0, None)], ramp),
                pwl_r0=_pwl([(rr[0], vdd, None), (r_f, 0, rc)], ramp),
                pwl_r1=_pwl([(rr[1], vdd, None), (r_f, 0, rc)], ramp),
                dut_nodes=dut_nodes(pins[cell], roles), cell=cell, load=f"{load:.6g}",
                step_ns=step, measures="\n".join(m.lines))
    for h in (0, 1):
        if res[f"v_ev{h}"] < 0.98 * vdd or res[f"v_end{h}"] > 0.02 * vdd:
            raise RuntimeError(f"indep cycle: output {h} did not evaluate and precharge "
                               f"({res[f'v_ev{h}']:.3f} V, {res[f'v_end{h}']:.3f} V)")
    e_total = -res["q_vdd"] * 1e12 * vdd            # A*s -> pC, x V -> pJ
    return {"e_supply": e_total, "e_loads": 2 * load * vdd ** 2,
            "energy": e_total - 2 * load * vdd ** 2, "duration_ns": t_end - t0}


def leak(netlist, cell, roles, section, vdd, temp, state, work):
    text, pins = spice_netlist(netlist)
    v = {k: vdd if state[k] else 0.0 for k in ("CK", "R0", "R1")}
    deck = fill("leak.sp.tmpl", models=ngspice_dirs()[0], section=section, temp=temp,
                netlist=text.strip(), vdd=vdd, v_ck=v["CK"], v_r0=v["R0"], v_r1=v["R1"],
                dut_nodes=dut_nodes(pins[cell], roles), cell=cell)
    res = run_ngspice(deck, work, "leak")
    p = -res["i_vdd"] * vdd - res["i_ck"] * v["CK"] - res["i_r0"] * v["R0"] - res["i_r1"] * v["R1"]
    return {"power_pw": p * 1e12}


def _kv(text, conv=str):
    return {k: conv(v) for k, v in (x.split("=") for x in text.split(","))}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=("chain", "arc", "leak"))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pins", required=True, help="role=pin,... roles " + " ".join(ROLES))
    ap.add_argument("--section", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--tr", type=float)
    ap.add_argument("--load", type=float)
    ap.add_argument("--thresholds", help="lo=F,mid=F,hi=F,derate=F from the Liberty header")
    ap.add_argument("--chain-load", type=float, help="pF on the chain source's last cell")
    ap.add_argument("--state", help="CK=0|1,R0=0|1,R1=0|1")
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    roles = _kv(a.pins)
    if a.what in ("arc", "chain"):
        if not (a.thresholds and a.tr is not None and a.load is not None):
            ap.error("arc needs --thresholds, --tr and --load")
        th = _kv(a.thresholds, float)
        kw = dict(th_lo=th["lo"], th_hi=th["hi"], th_mid=th["mid"], derate=th["derate"])
        if a.chain_load is None:
            ap.error("arc needs --chain-load (the last cell of the chain source's load, pF)")
        ch = chain(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, a.tr, a.chain_load,
                   Path(a.work) / "chain", **kw)
        r = ch if a.what == "chain" else arc(a.netlist, a.cell, roles, a.section, a.vdd, a.temp,
                                             a.tr, a.load, a.work, chain_fall=ch, **kw)
    else:
        r = leak(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, _kv(a.state, int), a.work)
    print(json.dumps(r, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
