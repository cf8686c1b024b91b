"""Post-layout simulation of an extracted DDPL cell against its Verilog model.

    python3 -m cellsynth.postsim [ddpl_buf_x1]        # prints the comparison and the delays

ngspice runs the extracted netlist (paths.extracted) at each spec signoff_sim_corner (model
section, VDD and temperature of spec corners[...]) with the DDPL stimulus of
cellsynth.balance.stimulus (clock period block_reg4.clock_period_ns, rails delta_ps apart,
data bits 0 0 1 1 0: the four transitions 0->0, 0->1, 1->1, 1->0 across consecutive cycles),
each output loaded with block_reg4.output_load_pf.  The Verilog model (paths.verilog(), module
<cell> with ports A A_N CK Y Y_N) runs under iverilog -g2012 / vvp on the same input edges,
placed at the 50 % points of the analog ramps.  For every cycle both must show:
  * the same rail order: which of Y, Y_N rises first after CK rises;
  * the same levels at two sample points: late in precharge (1 ns before CK rises) and late in
    evaluation (1 ns before the inputs fall), with analog levels read at VDD/2.
Delays are measured on the analog traces at 50 %: A -> Y and A_N -> Y_N (rise),
CK fall -> Y / Y_N fall (precharge), and the output gap delta_o between the two rails.
"""
# Cells of two or more input pairs (the DDPL gates) take the same steps (postsim_pairs): the
# data words of cellsynth.balance.stimulus.balance_bits(n) (its de Bruijn pattern once after
# its lead: all 16 transitions of a 2-bit word, each pair's two rail orders given by its bit),
# the pairs' first rails at the same instant and, in two more runs, the second pair delta/2
# later and earlier (stimulus/balance.run ORDERS: the order of the pairs); the rail that rises
# first must follow the cell's function (cells/ddpl.yaml) in silicon and in the model.
import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import paths
from .balance import metrics
from .balance import run as brun
from .balance import stimulus as st
from .spec import corner as spec_corner
from .spec import spec

OUT = ("Y", "Y_N")


def load_cases():
    c = spec()["block_reg4"]["output_load_pf"] * 1e-12
    return {"post": {"Y": c, "Y_N": c}}


def run_corner(cell, netlist, corner, bits=st.BITS):
    c = spec_corner(corner)
    return brun.run_one(cell, netlist, c["section"], c["temp_c"], c["vdd_v"], load_cases(),
                        stage="postsim", tmax=None, bits=bits, title=f"postsim {corner}")


def analog_cycles(run_dir):
    """Per cycle: rail order, levels at the two sample points, delays (seconds)."""
    man, tr = metrics.load(run_dir)
    tm = st.Timing(vdd=man["vdd"], **man["timing"])
    t, vdd = tr["time"], man["vdd"]
    case = man["cases"]["post"]["outputs"]
    v = {o: tr[case[o]] for o in OUT}
    out = []
    for k, b in enumerate(man["bits"]):
        rise = {o: metrics.crossing(t, v[o], vdd / 2, tm.ck_rise(k), tm.ck_fall(k)) for o in OUT}
        t_in = {"Y": tm.mid(tm.first_rise(k) if b else tm.second_rise(k)),
                "Y_N": tm.mid(tm.second_rise(k) if b else tm.first_rise(k))}
        rec = {"cycle": k, "bit": b,
               "order": _order(rise),
               "pre": {o: int(np.interp(tm.precharge_sample(k), t, v[o]) > vdd / 2) for o in OUT},
               "late": {o: int(np.interp(tm.eval_sample(k), t, v[o]) > vdd / 2) for o in OUT},
               "rise": rise,
               "d_rise": {o: rise[o] - t_in[o] for o in OUT},
               "delta_o": abs(rise["Y"] - rise["Y_N"])}
        if k + 1 < len(man["bits"]):
            fall0 = tm.mid(tm.ck_fall(k))
            rec["d_fall"] = {o: metrics.crossing(t, v[o], vdd / 2, tm.ck_fall(k),
                                                 tm.ck_fall(k) + tm.period / 2, rising=False)
                             - fall0 for o in OUT}
        out.append(rec)
    return out


def _order(rise):
    if not all(np.isfinite(x) for x in rise.values()):
        return "none" if not any(np.isfinite(x) for x in rise.values()) else \
            min(rise, key=rise.get) + "_only"
    if rise["Y"] == rise["Y_N"]:
        return "tie"
    return min(rise, key=rise.get)


# --------------------------------------------------------------------------- Verilog side

def testbench(cell, tm, bits=st.BITS):
    """A self-checking-free testbench: it prints the input and output events and the samples."""
    edges = st.ddpl_edges(tm, bits)
    ev = []
    for pin, es in edges.items():
        for t0, val in es:
            ev.append((tm.mid(t0), 1, f"{pin} = 1'b{1 if val > 0 else 0};"))
    for k in range(len(bits)):
        ev.append((tm.precharge_sample(k), 2, f'$display("S pre {k} %b %b", Y, Y_N);'))
        ev.append((tm.eval_sample(k), 2, f'$display("S late {k} %b %b", Y, Y_N);'))
    ev.sort()
    body, now = [], 0.001e-12
    for t, _, stmt in ev:
        dt_ps = (t - now) * 1e12
        body.append(f"    #({dt_ps:.4f}) {stmt}" if dt_ps > 0 else f"    {stmt}")
        now = t
    tend = (tm.tstop(len(bits)) - now) * 1e12
    return "\n".join([
        "`timescale 1ps/1fs",
        "module tb;",
        "  reg A, A_N, CK;                // x until 1 fs: every model then sees a 0 event",
        "  wire Y, Y_N;",
        f"  {cell} dut (.A(A), .A_N(A_N), .CK(CK), .Y(Y), .Y_N(Y_N));",
        '  always @(Y)   $display("E %0.4f Y %b", $realtime, Y);',
        '  always @(Y_N) $display("E %0.4f Y_N %b", $realtime, Y_N);',
        "  initial begin",
        "    #(0.001) A = 1'b0; A_N = 1'b0; CK = 1'b0;",
        *body,
        f"    #({tend:.4f}) $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


def run_verilog(cell, vdd, model=None, run_dir=None, bits=st.BITS):
    """Compile and run the model with the testbench; returns the vvp log text."""
    model = Path(model or paths.verilog())
    if not model.exists():
        raise FileNotFoundError(f"no Verilog model at {model}")
    d = Path(run_dir or paths.run_dir("postsim", cell, "verilog"))
    d.mkdir(parents=True, exist_ok=True)
    tm = st.timing(vdd)
    (d / "tb.v").write_text(testbench(cell, tm, bits))
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "sim.vvp", "tb.v", str(model.resolve())],
                       cwd=d, capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed in {d}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=d, capture_output=True, text=True)
    (d / "vvp.out").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"vvp failed in {d}:\n{p.stdout}{p.stderr}")
    return p.stdout


def digital_cycles(log, tm, bits=st.BITS):
    """Per cycle from the vvp log: rail order (first 0->1 of Y / Y_N after CK rises) and the
    sampled levels ('x'/'z' kept as such, so they never match an analog level)."""
    rises = {o: [] for o in OUT}
    samples = {}
    for line in log.splitlines():
        m = re.match(r"E\s+([0-9.]+)\s+(Y|Y_N)\s+(\S)", line)
        if m and m.group(3) == "1":
            rises[m.group(2)].append(float(m.group(1)) * 1e-12)
        m = re.match(r"S\s+(pre|late)\s+(\d+)\s+(\S)\s+(\S)", line)
        if m:
            samples[(m.group(1), int(m.group(2)))] = {"Y": _lvl(m.group(3)), "Y_N": _lvl(m.group(4))}
    out = []
    for k, b in enumerate(bits):
        a, z = tm.ck_rise(k), tm.ck_fall(k)
        rise = {o: next((t for t in rises[o] if a <= t < z), float("inf")) for o in OUT}
        out.append({"cycle": k, "bit": b, "order": _order(rise), "rise": rise,
                    "pre": samples.get(("pre", k)), "late": samples.get(("late", k))})
    return out


def _lvl(c):
    return int(c) if c in "01" else c


def compare(analog, digital):
    """List of disagreements between the analog and digital per-cycle records."""
    bad = []
    for a, d in zip(analog, digital):
        k = a["cycle"]
        want = st.expected_first(a["bit"])
        if a["order"] != d["order"]:
            bad.append(f"cycle {k}: rail order spice {a['order']} vs verilog {d['order']}")
        if a["order"] != want:
            bad.append(f"cycle {k}: spice {a['order']} first, bit {a['bit']} wants {want}")
        for s in ("pre", "late"):
            if a[s] != d[s]:
                bad.append(f"cycle {k}: {s} levels spice {a[s]} vs verilog {d[s]}")
    if len(analog) != len(digital):
        bad.append(f"{len(analog)} analog cycles vs {len(digital)} digital")
    return bad


def delays(analog):
    """Worst (max) delays in ps over the cycles, and the output gap delta_o range."""
    dr = [a["d_rise"][o] for a in analog for o in OUT]
    df = [a["d_fall"][o] for a in analog if "d_fall" in a for o in OUT]
    do = [a["delta_o"] for a in analog]
    ps = 1e12
    return {"rise_max_ps": max(dr) * ps, "rise_min_ps": min(dr) * ps,
            "fall_max_ps": max(df) * ps, "fall_min_ps": min(df) * ps,
            "delta_o_min_ps": min(do) * ps, "delta_o_max_ps": max(do) * ps}


def postsim(cell="ddpl_buf_x1", netlist=None, corners=None, model=None):
    """Run every signoff corner; returns {corner: {'analog','digital','mismatch','delays'}}."""
    netlist = netlist or paths.extracted(cell)
    corners = corners or spec()["signoff_sim_corners"]
    with ThreadPoolExecutor(max_workers=brun.jobs()) as ex:
        dirs = dict(zip(corners, ex.map(lambda c: run_corner(cell, netlist, c), corners)))
    res = {}
    for c in corners:
        vdd = spec_corner(c)["vdd_v"]
        an = analog_cycles(dirs[c])
        log = run_verilog(cell, vdd, model, paths.run_dir("postsim", cell, f"verilog_{c}"))
        dg = digital_cycles(log, st.timing(vdd))
        res[c] = {"analog": an, "digital": dg, "mismatch": compare(an, dg), "delays": delays(an),
                  "run_dir": str(dirs[c])}
    return res


# --------------------------------------------------------------------- cells of several pairs

PAIR_ORDERS = (None, "A_first", "B_first")     # None: every pair's first rail at one instant


def deck_pairs(cell, netlist, corner, bits, order=None):
    """(deck text, manifest) of a cell of several input pairs, ideal PWL sources (the
    stimulus's edges), block_reg4.output_load_pf on each output; the analog trace only."""
    from . import spice
    from .char.cells import ddpl_cell
    c = spec_corner(corner)
    d = ddpl_cell(cell)
    tm = st.timing(c["vdd_v"])
    pins = brun.subckt_pins(netlist, cell)
    pairs = [tuple(p) for p in d.pairs]
    tstop = tm.tstop(len(bits))
    skew = brun.order_skew(order, pairs, tm)
    edges = st.ddpl_edges_pairs(tm, bits, pairs, tstop, skew)
    load = spec()["block_reg4"]["output_load_pf"] * 1e-12
    lines = [f"* postsim {cell} {corner} order {order or 'together'}",
             spice.header(c["section"], c["temp_c"], "method=gear").rstrip(),
             f".include {Path(netlist).resolve()}"]
    for pin, e in edges.items():
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {st.pwl(st.pwl_points(e, tm))}")
    lines.append(f"Vdd vdd 0 {c['vdd_v']}")
    lines.append(f"X1 {' '.join('0' if p == 'VSS' else p.lower() for p in pins)} {cell}")
    lines += [f"Cl_{o.lower()} {o.lower()} 0 {load:.6g}" for o in d.outputs]
    vecs = [f"v({p.lower()})" for p in ("CK",) + d.inputs + d.outputs]
    lines += [f".tran {brun.TSTEP:.3g} {tstop:.9g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata trace.txt {' '.join(vecs)}", ".endc", ".end"]
    man = {"cell": cell, "corner": corner, "vdd": c["vdd_v"], "order": order,
           "bits": [list(b) for b in bits], "edges": edges, "skew": skew, "tstep": brun.TSTEP,
           "timing": {k: getattr(tm, k) for k in ("period", "duty", "ramp", "in_delay", "delta")},
           "trace": "trace.txt"}
    return "\n".join(lines) + "\n", man


def run_pairs(cell, netlist, corner, bits, order=None):
    """Run (or reuse) one deck; returns the run folder."""
    d = paths.run_dir("postsim", cell, f"{corner}_{order or 'together'}")
    deck, man = deck_pairs(cell, netlist, corner, bits, order)
    return brun._run_cached(d, deck, man, netlist)


def _first_rises(tm, edges, k):
    """{rail: the 50 % time of its rise in cycle k} (the stimulus's own instants)."""
    a, z = tm.ck_rise(k), tm.ck_fall(k)
    return {p: tm.mid(t0) for p, es in edges.items() if p != "CK"
            for t0, v in es if v > 0 and a <= t0 < z}


def analog_cycles_pairs(run_dir, cell):
    from .char.cells import ddpl_cell
    d = ddpl_cell(cell)
    man, tr = metrics.load(run_dir)
    tm = st.Timing(vdd=man["vdd"], **man["timing"])
    t, vdd = tr["time"], man["vdd"]
    outs = d.outputs
    v = {o: tr[f"v({o.lower()})"] for o in outs}
    out = []
    for k, w in enumerate(man["bits"]):
        word = tuple(w)
        rise = {o: metrics.crossing(t, v[o], vdd / 2, tm.ck_rise(k), tm.ck_fall(k)) for o in outs}
        ins = _first_rises(tm, man["edges"], k)
        seq = sorted(ins, key=lambda p: (ins[p], d.inputs.index(p)))
        rec = {"cycle": k, "word": "".join(map(str, word)), "order": _order_of(rise, outs),
               "want": outs[0] if d.value(word) else outs[1],
               "pre": {o: int(np.interp(tm.precharge_sample(k), t, v[o]) > vdd / 2) for o in outs},
               "late": {o: int(np.interp(tm.eval_sample(k), t, v[o]) > vdd / 2) for o in outs},
               "rise": rise, "seq": seq}
        # the delay of each output after the rail that closed its network (the latest rail up
        # when it closes; rails rising at one instant count as one)
        closed = {o: next(i for i in range(len(seq)) if d.closes(o, seq[:i + 1])) for o in outs}
        rec["d_rise"] = {o: rise[o] - ins[seq[closed[o]]] for o in outs}
        rec["delta_o"] = abs(rise[outs[0]] - rise[outs[1]])
        if k + 1 < len(man["bits"]):
            fall0 = tm.mid(tm.ck_fall(k))
            rec["d_fall"] = {o: metrics.crossing(t, v[o], vdd / 2, tm.ck_fall(k),
                                                 tm.ck_fall(k) + tm.period / 2, rising=False)
                             - fall0 for o in outs}
        out.append(rec)
    return out


def _order_of(rise, outs):
    if not all(np.isfinite(x) for x in rise.values()):
        return "none" if not any(np.isfinite(x) for x in rise.values()) else \
            min(rise, key=rise.get) + "_only"
    if rise[outs[0]] == rise[outs[1]]:
        return "tie"
    return min(rise, key=rise.get)


def testbench_pairs(cell, man):
    """Testbench of a cell of several pairs on the run's own edges (50 % instants)."""
    from .char.cells import ddpl_cell
    d = ddpl_cell(cell)
    tm = st.Timing(vdd=man["vdd"], **man["timing"])
    ins = ("CK",) + d.inputs
    ev = []
    for pin, es in man["edges"].items():
        for t0, val in es:
            ev.append((tm.mid(t0), 1, f"{pin} = 1'b{1 if val > 0 else 0};"))
    outs = ", ".join(d.outputs)
    for k in range(len(man["bits"])):
        ev.append((tm.precharge_sample(k), 2, f'$display("S pre {k} %b %b", {outs});'))
        ev.append((tm.eval_sample(k), 2, f'$display("S late {k} %b %b", {outs});'))
    ev.sort()
    body, now = [], 0.001e-12
    for tt, _, stmt in ev:
        dt_ps = (tt - now) * 1e12
        body.append(f"    #({dt_ps:.4f}) {stmt}" if dt_ps > 0 else f"    {stmt}")
        now = tt
    tend = (tm.tstop(len(man["bits"])) - now) * 1e12
    return "\n".join([
        "`timescale 1ps/1fs", "module tb;",
        f"  reg {', '.join(ins)};",
        f"  wire {outs};",
        f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in ins + d.outputs) + ");",
        *[f'  always @({o}) $display("E %0.4f {o} %b", $realtime, {o});' for o in d.outputs],
        "  initial begin",
        "    #(0.001) " + " ".join(f"{p} = 1'b0;" for p in ins),
        *body, f"    #({tend:.4f}) $finish;", "  end", "endmodule"]) + "\n"


def digital_cycles_pairs(log, man, cell):
    from .char.cells import ddpl_cell
    d = ddpl_cell(cell)
    tm = st.Timing(vdd=man["vdd"], **man["timing"])
    outs = d.outputs
    rises = {o: [] for o in outs}
    samples = {}
    for line in log.splitlines():
        m = re.match(r"E\s+([0-9.]+)\s+(\S+)\s+(\S)", line)
        if m and m.group(2) in rises and m.group(3) == "1":
            rises[m.group(2)].append(float(m.group(1)) * 1e-12)
        m = re.match(r"S\s+(pre|late)\s+(\d+)\s+(\S)\s+(\S)", line)
        if m:
            samples[(m.group(1), int(m.group(2)))] = {outs[0]: _lvl(m.group(3)), outs[1]: _lvl(m.group(4))}
    out = []
    for k in range(len(man["bits"])):
        a, z = tm.ck_rise(k), tm.ck_fall(k)
        rise = {o: next((tt for tt in rises[o] if a <= tt < z), float("inf")) for o in outs}
        out.append({"cycle": k, "order": _order_of(rise, outs), "rise": rise,
                    "pre": samples.get(("pre", k)), "late": samples.get(("late", k))})
    return out


def compare_pairs(analog, digital):
    bad = []
    for a, dg in zip(analog, digital):
        k = a["cycle"]
        if a["order"] != dg["order"]:
            bad.append(f"cycle {k} word {a['word']}: rail order spice {a['order']} vs verilog {dg['order']}")
        if a["order"] != a["want"]:
            bad.append(f"cycle {k}: spice {a['order']} first, word {a['word']} wants {a['want']}")
        for s in ("pre", "late"):
            if a[s] != dg[s]:
                bad.append(f"cycle {k}: {s} levels spice {a[s]} vs verilog {dg[s]}")
    if len(analog) != len(digital):
        bad.append(f"{len(analog)} analog cycles vs {len(digital)} digital")
    return bad


def postsim_pairs(cell, netlist=None, corners=None, model=None, orders=PAIR_ORDERS):
    """Every signoff corner and pair order: {corner: {order: {'analog', 'digital', 'mismatch',
    'delays', 'transitions'}}}."""
    from .char.cells import ddpl_cell
    netlist = netlist or paths.extracted(cell)
    corners = corners or spec()["signoff_sim_corners"]
    bits, _measured = st.balance_bits(len(ddpl_cell(cell).pairs), repeats=1)
    jobs = [(c, o) for c in corners for o in orders]
    with ThreadPoolExecutor(max_workers=brun.jobs()) as ex:
        dirs = dict(zip(jobs, ex.map(lambda j: run_pairs(cell, netlist, j[0], bits, j[1]), jobs)))
    res = {}
    for c, o in jobs:
        man, _ = metrics.load(dirs[(c, o)])
        an = analog_cycles_pairs(dirs[(c, o)], cell)
        vd = paths.run_dir("postsim", cell, f"verilog_{c}_{o or 'together'}")
        (vd / "tb.v").write_text(testbench_pairs(cell, man))
        log = _run_tb(vd, model)
        dg = digital_cycles_pairs(log, man, cell)
        res.setdefault(c, {})[o or "together"] = {
            "analog": an, "digital": dg, "mismatch": compare_pairs(an, dg), "delays": delays(an),
            "transitions": sorted({f"{''.join(map(str, bits[k - 1]))}->{''.join(map(str, bits[k]))}"
                                   for k in range(1, len(bits))}),
            "run_dir": str(dirs[(c, o)])}
    return res


def _run_tb(d, model=None):
    model = Path(model or paths.verilog())
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "sim.vvp", "tb.v", str(model.resolve())],
                       cwd=d, capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed in {d}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=d, capture_output=True, text=True)
    (d / "vvp.out").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"vvp failed in {d}:\n{p.stdout}{p.stderr}")
    return p.stdout


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(description="post-layout simulation vs the Verilog model")
    ap.add_argument("cell", nargs="?", default="ddpl_buf_x1")
    ap.add_argument("--netlist")
    ap.add_argument("--model")
    a = ap.parse_args(argv)
    from .char.cells import ddpl_cell
    if len(ddpl_cell(a.cell).pairs) > 1:
        res = postsim_pairs(a.cell, a.netlist, model=a.model)
        flat = {f"{c} {o}": r for c, per in res.items() for o, r in per.items()}
    else:
        res = postsim(a.cell, a.netlist, model=a.model)
        flat = res
    out = paths.run_dir("postsim", a.cell) / "postsim.json"
    out.write_text(json.dumps(res, indent=1, default=str))
    print(f"results {out}")
    bad = 0
    for c, r in flat.items():
        print(f"{c}: {json.dumps(r['delays'])}")
        for m in r["mismatch"]:
            print(f"  MISMATCH {m}")
        bad += len(r["mismatch"])
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
