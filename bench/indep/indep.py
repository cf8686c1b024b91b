#!/usr/bin/env python3
"""Independent re-simulation of a DDPL cell's Liberty figures (bench/indep).

Shares no code with cellsynth: its own decks (arc.sp.tmpl, leak.sp.tmpl), its own ngspice
call, its measurements by ngspice's `meas` commands, its own CDL-to-SPICE conversion.

    python3 bench/indep/indep.py arc  --netlist N --cell C --pins CK=CK,R0=A,O0=Y,R1=A_N,O1=Y_N \
        --section mos_tt --vdd 1.2 --temp 25 --tr 0.174 --load 0.039 --work DIR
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


def arc(netlist, cell, roles, section, vdd, temp, tr, load, work, th_lo, th_hi, th_mid, derate):
    """Both halves of the cell at one (input transition, load) point.  The thresholds are
    fractions of VDD (slew low/high, delay) and the slew derate, as the Liberty states them."""
    text, pins = spice_netlist(netlist)
    ramp = tr * derate / (th_hi - th_lo)
    w = WIN_BASE + WIN_PER_RAMP * ramp + WIN_PER_PF * load
    t = {}
    for h in (0, 1):
        b = 1.0 + 4 * w * h
        t[h] = {"ck_r": b, "r_r": b + w, "r_f": b + 2 * w, "ck_f": b + 3 * w}
    stop = 1.0 + 8 * w + 1.0          # a quiet tail after the last window

    def pwl(points):
        s, lvl = ["0 0"], 0.0
        for tt, new in points:
            s += [f"{tt:.6f}n {lvl}", f"{tt + ramp:.6f}n {new}"]
            lvl = new
        return " ".join(s)

    ck = pwl([(t[0]["ck_r"], vdd), (t[0]["ck_f"], 0), (t[1]["ck_r"], vdd), (t[1]["ck_f"], 0)])
    r0 = pwl([(t[0]["r_r"], vdd), (t[0]["r_f"], 0)])
    r1 = pwl([(t[1]["r_r"], vdd), (t[1]["r_f"], 0)])
    lo, mid, hi = th_lo * vdd, th_mid * vdd, th_hi * vdd
    m = []

    def meas(name, spec):
        m.append(f"meas tran {name} {spec}")
        m.append(f'echo "RES {name} $&{name}"')

    q = QUIET * w
    for h in (0, 1):
        r, o = f"v(r{h}_n)", f"v(o{h}_n)"
        ckn = h + 1
        meas(f"d_ev{h}", f"TRIG {r} VAL={mid} RISE=1 TARG {o} VAL={mid} RISE=1")
        meas(f"s_ev{h}", f"TRIG {o} VAL={lo} RISE=1 TARG {o} VAL={hi} RISE=1")
        meas(f"d_pc{h}", f"TRIG v(ck_n) VAL={mid} FALL={ckn} TARG {o} VAL={mid} FALL=1")
        meas(f"s_pc{h}", f"TRIG {o} VAL={hi} FALL=1 TARG {o} VAL={lo} FALL=1")
        meas(f"t_ev{h}", f"WHEN {o}={mid} RISE=1")
        meas(f"t_pc{h}", f"WHEN {o}={mid} FALL=1")
        for ev, key in (("ev", "r_r"), ("pc", "ck_f")):
            ts, te = t[h][key], t[h][key] + w
            tsw = f"$&t_{ev}{h}"
            for sup in ("vdd_src", "vss_src"):
                meas(f"qa_{sup}_{ev}{h}", f"INTEG i({sup}) FROM={ts:.6f}n TO={tsw}")
                meas(f"qb_{sup}_{ev}{h}", f"INTEG i({sup}) FROM={tsw} TO={te:.6f}n")
                meas(f"ib_{sup}_{ev}{h}", f"AVG i({sup}) FROM={ts - q:.6f}n TO={ts:.6f}n")
                meas(f"ia_{sup}_{ev}{h}", f"AVG i({sup}) FROM={te - q:.6f}n TO={te:.6f}n")
            meas(f"vs_{ev}{h}", f"FIND {o} AT={ts:.6f}n")
            meas(f"ve_{ev}{h}", f"FIND {o} AT={te:.6f}n")
        for key, src in (("r_r", f"vr{h}"), ("r_f", f"vr{h}"), ("ck_r", "vck"), ("ck_f", "vck")):
            ts = t[h][key]
            meas(f"q_{key}{h}", f"INTEG i({src}) FROM={ts:.6f}n TO={ts + w:.6f}n")
    step = min(0.01, ramp / 25)
    deck = fill("arc.sp.tmpl", models=ngspice_dirs()[0], section=section, temp=temp,
                netlist=text.strip(), vdd=vdd, pwl_ck=ck, pwl_r0=r0, pwl_r1=r1,
                dut_nodes=dut_nodes(pins[cell], roles), cell=cell, load=f"{load:.6g}",
                step=f"{step:.6g}n", stop=f"{stop:.6g}n", measures="\n".join(m))
    res = run_ngspice(deck, work, "arc")
    out = {"halves": [], "ck_cap": {}}
    for h in (0, 1):
        half = {}
        for ev in ("ev", "pc"):
            key = "r_r" if ev == "ev" else "ck_f"
            ts = t[h][key]
            te = ts + w
            tsw = res[f"t_{ev}{h}"] * 1e9
            e = 0.0
            for sup, sign in (("vdd_src", -1.0), ("vss_src", 1.0)):
                qtot = sign * (res[f"qa_{sup}_{ev}{h}"] + res[f"qb_{sup}_{ev}{h}"]) * 1e12
                ib = sign * res[f"ib_{sup}_{ev}{h}"]
                ia = sign * res[f"ia_{sup}_{ev}{h}"]
                # A*s -> pC: x1e12; baseline A*ns -> pC: x1e3
                qdyn = qtot - (ib * (tsw - ts) + ia * (te - tsw)) * 1e3
                e += 0.5 * vdd * qdyn
            dv = abs(res[f"ve_{ev}{h}"] - res[f"vs_{ev}{h}"])
            e -= 0.5 * vdd * load * dv
            half[ev] = {"delay": res[f"d_{ev}{h}"] * 1e9,
                        "transition": res[f"s_{ev}{h}"] * 1e9 / derate,
                        "energy": e,
                        "out_dir": "rise" if res[f"ve_{ev}{h}"] > res[f"vs_{ev}{h}"] else "fall"}
        half["rail_cap"] = {"rise": -res[f"q_r_r{h}"] * 1e12 / vdd,
                            "fall": res[f"q_r_f{h}"] * 1e12 / vdd}
        half["ck_cap"] = {"rise": -res[f"q_ck_r{h}"] * 1e12 / vdd,
                          "fall": res[f"q_ck_f{h}"] * 1e12 / vdd}
        out["halves"].append(half)
    out["ck_cap"] = {d: sum(hh["ck_cap"][d] for hh in out["halves"]) / 2 for d in ("rise", "fall")}
    return out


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
    ap.add_argument("what", choices=("arc", "leak"))
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pins", required=True, help="role=pin,... roles " + " ".join(ROLES))
    ap.add_argument("--section", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--tr", type=float)
    ap.add_argument("--load", type=float)
    ap.add_argument("--thresholds", help="lo=F,mid=F,hi=F,derate=F from the Liberty header")
    ap.add_argument("--state", help="CK=0|1,R0=0|1,R1=0|1")
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    roles = _kv(a.pins)
    if a.what == "arc":
        if not (a.thresholds and a.tr is not None and a.load is not None):
            ap.error("arc needs --thresholds, --tr and --load")
        th = _kv(a.thresholds, float)
        r = arc(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, a.tr, a.load, a.work,
                th["lo"], th["hi"], th["mid"], th["derate"])
    else:
        r = leak(a.netlist, a.cell, roles, a.section, a.vdd, a.temp, _kv(a.state, int), a.work)
    print(json.dumps(r, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
