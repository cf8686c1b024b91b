#!/usr/bin/env python3
"""Independent re-simulation of a DDPL cell's Liberty figures (bench/indep).

Shares no code with cellsynth: its own decks (arc.sp.tmpl, chain.sp.tmpl, cycle.sp.tmpl,
leak.sp.tmpl), its own ngspice call, its measurements by ngspice's `meas` commands, its own
CDL-to-SPICE conversion.  A cell is described by its roles (libread.ddpl_roles: the clock, the
input pairs P / P_N, the output pair, the rails of each output's evaluation arcs).

  chain  the chain condition: three cells on one CK, every input pair of a cell the output pair
         of the one before it; the middle one's outputs fall after CK (delay and transition of a
         rail in a DDPL chain, for a CK transition);
  probe  (arcs.py) which rail closes which output in every legal rail order, found by
         simulation (the rails at the DDPL instants, a small transition, the smallest load);
  arc    (arcs.py) one DDPL cycle per legal rail order at a table point, and one with the rails
         low before CK: evaluation and precharge delays, transitions and energies, pin charges,
         the hidden energies (CK rise, rails that close nothing);
  cycle  full DDPL cycles, one per legal order (rails at the DDPL instants, chain-condition
         precharge): VDD * the integral of I(VDD), less the loads' C*VDD^2 (energy closure);
  leak   a static state's leakage.

    python3 bench/indep/indep.py arc --netlist build/extract/ddpl_and2_x1/ddpl_and2_x1.pex.spice \
        --cell ddpl_and2_x1 --clock CK --pairs A:A_N,B:B_N --outputs Y:Y_N \
        --section mos_tt --vdd 1.2 --temp 25 --tr 0.174 --load 0.039 --chain-load 0.001 \
        --probe-tr 0.0186 --delta 0.5 --thresholds lo=0.2,mid=0.5,hi=0.8,derate=1 --work DIR
    python3 bench/indep/indep.py leak --netlist N --cell C --clock CK --pairs A:A_N \
        --outputs Y:Y_N --section mos_tt --vdd 1.2 --temp 25 --state CK=1,A=1,A_N=1 --work DIR

Each prints one JSON object.  Times in ns, capacitance in pF, energy in pJ, power in pW.
"""
import argparse
import itertools
import json
import os
import re
import string
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Window of each edge (ns): generous, different from the characteriser's on purpose.
WIN_BASE, WIN_PER_RAMP, WIN_PER_PF = 2.0, 3.0, 100.0
QUIET = 0.2          # fraction of a window, before an edge and at its end, for quiescent currents
TRIES = 3            # runs tried (ngspice-45 quirk, see run_template)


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
            try:
                res[m.group(1)] = float(m.group(2))
            except ValueError:
                pass                 # a failed meas leaves its name unset
    if p.returncode != 0 or not res:
        raise RuntimeError(f"ngspice failed in {work}/{name}.sp:\n{log[-2000:]}")
    return res


def fill(template, **kw):
    return string.Template((HERE / template).read_text()).substitute(**kw)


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


# ----------------------------------------------------------------------------------------
# The cell: roles, nodes, sources, legal orders
# ----------------------------------------------------------------------------------------

def node(pin, prefix=""):
    return {"VDD": "vdd_n", "VSS": "vss_n"}.get(pin, f"{prefix}n_{pin.lower()}")


def src(pin):
    return f"v_{pin.lower()}"


def inputs(roles):
    return [roles["CK"]] + list(roles["rails"])


def dut(pins, roles, name="xcell", cell="", conn=None):
    """The instance line of the DUT, its pins connected by name (conn overrides a pin's node)."""
    known = set(inputs(roles)) | set(roles["outputs"]) | {"VDD", "VSS"}
    extra = [p for p in pins if p not in known]
    if extra or known - set(pins):
        raise SystemExit(f"indep: pins {pins} do not match the roles {sorted(known)}")
    conn = conn or {}
    return f"{name} {' '.join(conn.get(p, node(p)) for p in pins)} {cell}"


def sources(pwls):
    return "\n".join(f"{src(p)} {node(p)} 0 PWL({w})" for p, w in pwls.items())


def loads(roles, load, prefix=""):
    return "\n".join(f"cl_{prefix}{o.lower()} {node(o, prefix)} 0 {load:.6g}p" for o in roles["outputs"])


def orders(roles):
    """[(label, rails in rising order)]: every word (all ones first) with every order of the
    pairs; the pairs' first rails (the true rail for 1) in that order, then their second rails
    in the same order."""
    pairs = roles["pairs"]
    out = []
    for word in itertools.product((1, 0), repeat=len(pairs)):
        for perm in itertools.permutations(range(len(pairs))):
            first = [pairs[k][0 if word[k] else 1] for k in perm]
            second = [pairs[k][1 if word[k] else 0] for k in perm]
            label = "".join(map(str, word)) + " " + ">".join(pairs[k][0] for k in perm)
            out.append((label, first + second))
    return out


def ddpl_gap(roles, delta):
    """The DDPL time between consecutive rails, the pairs skewed evenly: delta / pairs."""
    return delta / len(roles["pairs"])


def pwl(points, ramp_default):
    """'0 0 t1 v t1+r v' ... from [(t_start_ns, new_level, ramp_ns or None)], level 0 at 0."""
    s, lvl = ["0 0"], 0.0
    for tt, new, r in sorted(points):
        r = ramp_default if r is None else r
        s += [f"{tt:.6f}n {lvl}", f"{tt + r:.6f}n {new}"]
        lvl = new
    return " ".join(s)


class Meas:
    def __init__(self):
        self.lines = []

    def __call__(self, name, spec):
        self.lines.append(f"meas tran {name} {spec}")
        self.lines.append(f'echo "RES {name} $&{name}"')

    def let(self, name, expr):
        self.lines.append(f"let {name} = {expr}")
        self.lines.append(f'echo "RES {name} $&{name}"')


# ----------------------------------------------------------------------------------------
# chain, cycle, leak
# ----------------------------------------------------------------------------------------

def chain(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, th_mid, derate):
    """The chain condition's rail fall for a CK transition tr: three cells on one CK, the
    middle one's outputs measured.  Returns {'delay': CK 50 % -> rail 50 % (ns), 'transition':
    rail 20-80 % / derate (ns), 'ramp': 0-100 % time of a linear edge with that transition}."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    w = WIN_BASE + WIN_PER_RAMP * ramp + WIN_PER_PF * load
    t, pts = 1.0, {p: [] for p in inputs(roles)}
    for p in inputs(roles):                    # CK rises, then c0's rails one by one
        pts[p].append((t, vdd, None))
        t += w
    for r in roles["rails"]:
        pts[r].append((t, 0, None))
    t_ck_f = t + w
    pts[roles["CK"]].append((t_ck_f, 0, None))
    stop = t_ck_f + 2 * w
    ys, yn = roles["outputs"]
    # the output rail of c(k) that drives each input rail of c(k+1): true rail <- Y, complement <- Y_N
    drive = {r: (ys if k == 0 else yn) for pr in roles["pairs"] for k, r in enumerate(pr)}
    duts = []
    for k in range(3):
        conn = {p: node(p, f"c{k}_") for p in roles["outputs"]}
        if k:
            conn.update({r: node(drive[r], f"c{k - 1}_") for r in roles["rails"]})
        duts.append(dut(pins[cell], roles, f"xc{k}", cell, conn))
    lo, mid, hi = th_lo * vdd, th_mid * vdd, th_hi * vdd
    m = Meas()
    td = f"TD={t_ck_f - 0.5:.6f}n"
    for h, o in enumerate(roles["outputs"]):
        v = f"v({node(o, 'c1_')})"
        m(f"d{h}", f"TRIG v({node(roles['CK'])}) VAL={mid} {td} FALL=1 TARG {v} VAL={mid} {td} FALL=1")
        m(f"s{h}", f"TRIG {v} VAL={hi} {td} FALL=1 TARG {v} VAL={lo} {td} FALL=1")
        m(f"vhigh{h}", f"FIND {v} AT={t_ck_f:.6f}n")
    res = run_template("chain.sp.tmpl", stop, work, "chain", models=ngspice_dirs()[0],
                       section=section, temp=temp, netlist=text.strip(), vdd=vdd,
                       sources=sources({p: pwl(v, ramp) for p, v in pts.items()}),
                       duts="\n".join(duts), loads=loads(roles, load, "c2_"),
                       step_ns=min(0.01, ramp / 25), measures="\n".join(m.lines))
    for h in range(2):
        if res[f"vhigh{h}"] < 0.95 * vdd:
            raise RuntimeError(f"indep chain: c1 output {h} not high before the CK fall")
    d = sum(res[f"d{h}"] for h in range(2)) / 2 * 1e9
    s = sum(res[f"s{h}"] for h in range(2)) / 2 * 1e9 / derate
    return {"delay": d, "transition": s, "ramp": s * derate / (th_hi - th_lo)}


def cycle(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, derate,
          chain_fall, period, duty, first_after, delta):
    """One full DDPL cycle per legal order (cycle.sp.tmpl), one after the other, and the energy
    of each: VDD * integral of the VDD current over [CK rise, next CK rise] (pJ), less the
    loads' C*VDD^2 per output (charged once, discharged once).  Rails: the pair in position k of
    the order rises first_after + k*delta/pairs after CK (its first rail), its second rail delta
    later; CK falls at period*duty, the rails fall in the chain condition."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    D, rc = chain_fall["delay"], chain_fall["ramp"]
    gap = ddpl_gap(roles, delta)
    n = len(roles["pairs"])
    pts = {p: [] for p in inputs(roles)}
    m = Meas()
    cyc = []
    t0 = 1.0 + period * (1 - duty)               # a precharge half period first
    for k, (label, seq) in enumerate(orders(roles)):
        ts = t0 + k * period
        ck_f = ts + period * duty
        r_f = ck_f + ramp / 2 + D - rc / 2
        pts[roles["CK"]] += [(ts, vdd, None), (ck_f, 0, None)]
        for pos, rail in enumerate(seq):
            tr_ = ts + first_after + (pos % n) * gap + (delta if pos >= n else 0.0)
            pts[rail] += [(tr_, vdd, None), (r_f, 0, rc)]
            if tr_ + ramp >= ck_f or r_f + rc >= ts + period:
                raise SystemExit("indep cycle: the edges do not fit in the period")
        m(f"q_vdd{k}", f"INTEG i(vdd_src) FROM={ts:.6f}n TO={ts + period:.6f}n")
        for h, o in enumerate(roles["outputs"]):
            m(f"v_end{h}_{k}", f"FIND v({node(o)}) AT={ts + period:.6f}n")
            m(f"v_ev{h}_{k}", f"FIND v({node(o)}) AT={ck_f:.6f}n")
        cyc.append(label)
    stop = t0 + len(cyc) * period + 0.1
    res = run_template("cycle.sp.tmpl", stop, work, "cycle", models=ngspice_dirs()[0],
                       section=section, temp=temp, netlist=text.strip(), vdd=vdd,
                       sources=sources({p: pwl(v, ramp) for p, v in pts.items()}),
                       dut=dut(pins[cell], roles, cell=cell), loads=loads(roles, load),
                       step_ns=min(0.01, ramp / 25, rc / 25), measures="\n".join(m.lines))
    out = {"duration_ns": period, "cycles": {}}
    e_loads = len(roles["outputs"]) * load * vdd ** 2
    for k, label in enumerate(cyc):
        for h in range(2):
            if res[f"v_ev{h}_{k}"] < 0.98 * vdd or res[f"v_end{h}_{k}"] > 0.02 * vdd:
                raise RuntimeError(f"indep cycle {label}: output {h} did not evaluate and precharge "
                                   f"({res[f'v_ev{h}_{k}']:.3f} V, {res[f'v_end{h}_{k}']:.3f} V)")
        e = -res[f"q_vdd{k}"] * 1e12 * vdd            # A*s -> pC, x V -> pJ
        out["cycles"][label] = {"e_supply": e, "e_loads": e_loads, "energy": e - e_loads}
    out["energy"] = sum(c["energy"] for c in out["cycles"].values()) / len(cyc)
    return out


def leak(netlist, cell, roles, section, vdd, temp, state, work):
    """Leakage (pW) of a static state {pin: 0|1} of CK and every rail, by an operating point:
    the power drawn from VDD and from the input sources."""
    text, pins = spice_netlist(netlist)
    v = {p: vdd if state[p] else 0.0 for p in inputs(roles)}
    meas = []
    for p in inputs(roles):
        meas += [f"let i_{p.lower()} = i({src(p)})", f'echo "RES i_{p.lower()} $&i_{p.lower()}"']
    deck = fill("leak.sp.tmpl", models=ngspice_dirs()[0], section=section, temp=temp,
                netlist=text.strip(), vdd=vdd,
                sources="\n".join(f"{src(p)} {node(p)} 0 DC {v[p]}" for p in inputs(roles)),
                dut=dut(pins[cell], roles, cell=cell), measures="\n".join(meas))
    res = run_ngspice(deck, work, "leak")
    p = -res["i_vdd"] * vdd - sum(res[f"i_{q.lower()}"] * v[q] for q in inputs(roles))
    return {"power_pw": p * 1e12}


# ----------------------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------------------

def _kv(text, conv=str):
    return {k: conv(v) for k, v in (x.split("=") for x in text.split(","))}


def main(argv=None):
    import arcs
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=("chain", "probe", "arc", "leak"))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--clock", default="CK")
    ap.add_argument("--pairs", required=True, help="P:P_N,...")
    ap.add_argument("--outputs", default="Y:Y_N")
    ap.add_argument("--arcs", help="OUT=R1+R2;OUT2=... (default: every rail to both outputs)")
    ap.add_argument("--section", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--tr", type=float)
    ap.add_argument("--load", type=float)
    ap.add_argument("--probe-tr", type=float, help="transition of the probe run (ns)")
    ap.add_argument("--delta", type=float, default=0.5, help="DDPL rail gap (ns)")
    ap.add_argument("--thresholds", help="lo=F,mid=F,hi=F,derate=F from the Liberty header")
    ap.add_argument("--chain-load", type=float, help="pF on the chain source's last cell")
    ap.add_argument("--state", help="PIN=0|1,... for CK and every rail")
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    pairs = [x.split(":") for x in a.pairs.split(",")]
    rails = [r for p in pairs for r in p]
    outs = a.outputs.split(":")
    arc_rails = {o: list(rails) for o in outs}
    if a.arcs:
        arc_rails = {k: v.split("+") for k, v in (x.split("=") for x in a.arcs.split(";"))}
    roles = {"CK": a.clock, "pairs": pairs, "rails": rails, "outputs": outs, "arcs": arc_rails,
             "VDD": "VDD", "VSS": "VSS"}
    work = Path(a.work)
    if a.what == "leak":
        r = leak(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, _kv(a.state, int), work)
    else:
        if not (a.thresholds and a.tr is not None and a.load is not None):
            ap.error(f"{a.what} needs --thresholds, --tr and --load")
        th = _kv(a.thresholds, float)
        kw = dict(th_lo=th["lo"], th_hi=th["hi"], th_mid=th["mid"], derate=th["derate"])
        if a.what == "probe":
            r = arcs.probe(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, a.tr, a.load,
                           work / "probe", delta=a.delta, **kw)
        else:
            if a.chain_load is None:
                ap.error("needs --chain-load (the last cell of the chain source's load, pF)")
            ch = chain(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, a.tr, a.chain_load,
                       work / "chain", **kw)
            if a.what == "chain":
                r = ch
            else:
                pr = arcs.probe(a.netlist, a.cell, roles, a.section, a.vdd, a.temp,
                                a.probe_tr or a.tr, a.chain_load, work / "probe", delta=a.delta, **kw)
                r = arcs.arc(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, a.tr, a.load,
                             work, chain_fall=ch, closers=pr["closers"], delta=a.delta, **kw)
    print(json.dumps(r, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(HERE))
    sys.exit(main())
