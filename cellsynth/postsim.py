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


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(description="post-layout simulation vs the Verilog model")
    ap.add_argument("cell", nargs="?", default="ddpl_buf_x1")
    ap.add_argument("--netlist")
    ap.add_argument("--model")
    a = ap.parse_args(argv)
    res = postsim(a.cell, a.netlist, model=a.model)
    out = paths.run_dir("postsim", a.cell) / "postsim.json"
    out.write_text(json.dumps(res, indent=1, default=str))
    print(f"results {out}")
    bad = 0
    for c, r in res.items():
        print(f"{c}: {json.dumps(r['delays'])}")
        for m in r["mismatch"]:
            print(f"  MISMATCH {m}")
        bad += len(r["mismatch"])
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
