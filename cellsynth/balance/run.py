"""ngspice decks on extracted netlists: supply energy per cycle by .meas, raw traces by wrdata.

One deck per (cell, model section, temperature) holds one instance per output-load case, each
with its own VDD source, all driven by the same input sources, so every case sees the same
stimulus.  The deck measures, per case and clock cycle k, Q = integ i(VDD) over [kT, (k+1)T]
(.meas; E = -VDD*Q: ngspice counts the current into the source's + node) and writes the
supply currents and node voltages with wrdata, for cellsynth.balance.metrics to recompute
everything from the samples.  A manifest.json beside the trace says what is where.

Integration: method=gear (with the default trapezoidal rule the current of the ideal VDD
source rings from sample to sample at +-1e-7 A, which .meas's Simpson rule does not average
out), output step 10 ps and a 2 ps maximum internal step for the energy runs: at a 10 ps
maximum step the current spikes of a switching edge are sampled too coarsely and .meas
(Simpson / trapezoid) and a trapezoid over the same samples differ by 1-3 % on
sg13g2_buf_1; at 2 ps by about 1e-4, against a 1 ps run within 2e-4.
"""
import hashlib
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..spec import spec
from . import stimulus as st

os.environ.setdefault("NGSPICE_MEAS_PRECISION", "10")   # .meas prints 5 digits by default

TSTEP = 10e-12
TMAX_ENERGY = 2e-12
DUAL, SINGLE = "dual", "single"
NODE = {"A": "a", "A_N": "a_n", "CK": "ck"}


def jobs():
    """Parallel ngspice runs (one thread each): $UDPL_JOBS, default 3."""
    return max(1, int(os.environ.get("UDPL_JOBS", "3")))


def subckt_pins(netlist, cell):
    """Port order of .subckt `cell` in a netlist file."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in {netlist}")
    return m.group(1).split()


def kind_of(pins):
    s = set(pins)
    if {"A", "A_N", "CK", "Y", "Y_N", "VDD", "VSS"} <= s:
        return DUAL
    if {"A", "X", "VDD", "VSS"} <= s:
        return SINGLE
    raise ValueError(f"pins {pins}: neither a DDPL buffer (A A_N CK Y Y_N) nor a CMOS buffer (A X)")


def outputs(kind):
    return ["Y", "Y_N"] if kind == DUAL else ["X"]


def inputs(kind):
    return ["CK", "A", "A_N"] if kind == DUAL else ["A"]


def balance_load_cases(kind):
    """{case: {output: farad}}: C_L1 on one rail and mismatch_factor x C_L1 on the other, and
    swapped (spec balance); a single-rail cell gets C_L1 and mismatch_factor x C_L1."""
    b = spec()["balance"]
    c1 = b["c_l1_ff"] * 1e-15
    c2 = b["mismatch_factor"] * c1
    if kind == DUAL:
        return {"yl1": {"Y": c1, "Y_N": c2}, "ynl1": {"Y": c2, "Y_N": c1}}
    return {"xl1": {"X": c1}, "xl2": {"X": c2}}


def node(pin, case):
    return NODE[pin] if pin in NODE else f"{pin.lower()}_{case}"


def build_deck(cell, netlist, section, temp_c, vdd, cases, bits=st.BITS, tmax=None,
               title="", meas=True):
    """Deck text and manifest dict (without run-folder paths)."""
    pins = subckt_pins(netlist, cell)
    kind = kind_of(pins)
    tm = st.timing(vdd)
    ncyc = len(bits)
    edges = st.ddpl_edges(tm, bits) if kind == DUAL else st.cmos_edges(tm, bits)
    lines = [f"* {title or 'balance'}: {cell} {section} {temp_c}C vdd={vdd}",
             spice.header(section, temp_c, "method=gear").rstrip(),
             f".include {Path(netlist).resolve()}",
             f".param vdd={vdd}"]
    for pin, e in edges.items():
        lines.append(f"V{NODE[pin]} {NODE[pin]} 0 {st.pwl(st.pwl_points(e, tm))}")
    vecs_i, vecs_v = [], [f"v({NODE[p]})" for p in inputs(kind)]
    for case, loads in cases.items():
        conn = []
        for p in pins:
            if p == "VSS":
                conn.append("0")
            elif p == "VDD":
                conn.append(f"vdd_{case}")
            else:
                conn.append(node(p, case))
        lines.append(f"Vdd_{case} vdd_{case} 0 {{vdd}}")
        lines.append(f"X{case} {' '.join(conn)} {cell}")
        for o, c in loads.items():
            lines.append(f"Cl_{case}_{o.lower()} {node(o, case)} 0 {c:.6g}")
        vecs_i.append(f"i(vdd_{case})")
        vecs_v += [f"v({node(o, case)})" for o in outputs(kind)]
    tstop = tm.tstop(ncyc)
    lines.append(f".tran {TSTEP:.3g} {tstop:.9g}" + (f" 0 {tmax:.3g}" if tmax else ""))
    if meas:
        for case in cases:
            for k in range(ncyc):
                lines.append(f".meas tran q_{case}_{k} integ i(vdd_{case}) "
                             f"from={tm.start(k):.9g} to={tm.start(k + 1):.9g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata trace.txt {' '.join(vecs_i + vecs_v)}", ".endc", ".end"]
    manifest = {
        "cell": cell, "kind": kind, "pins": pins, "section": section, "temp_c": temp_c,
        "vdd": vdd, "bits": list(bits),
        "timing": {k: getattr(tm, k) for k in ("period", "duty", "ramp", "in_delay", "delta")},
        "cases": {c: {"supply": f"i(vdd_{c})",
                      "outputs": {o: f"v({node(o, c)})" for o in outputs(kind)},
                      "loads_f": loads} for c, loads in cases.items()},
        "inputs": {p: f"v({NODE[p]})" for p in inputs(kind)},
        "trace": "trace.txt", "tstep": TSTEP, "tmax": tmax,
    }
    return "\n".join(lines) + "\n", manifest


def parse_meas(log):
    """{name: value} of the .meas results (first report of each name)."""
    out = {}
    for m in re.finditer(r"^(q_\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        out.setdefault(m.group(1).lower(), float(m.group(2)))
    return out


def energies_from_meas(meas, manifest):
    """{case: [E per cycle k]} in joules from the .meas charges."""
    vdd = manifest["vdd"]
    n = len(manifest["bits"])
    out = {}
    for case in manifest["cases"]:
        qs = []
        for k in range(n):
            key = f"q_{case}_{k}"
            if key not in meas:
                raise RuntimeError(f"missing .meas {key}")
            qs.append(-vdd * meas[key])
        out[case] = qs
    return out


def ned_nsd(values):
    """(NED, NSD) of a list of energies: plain Python (the .meas path; numpy is metrics.py's)."""
    n = len(values)
    mx, mn = max(values), min(values)
    avg = sum(values) / n
    sd = (sum((v - avg) ** 2 for v in values) / n) ** 0.5     # population sigma
    return (mx - mn) / mx, sd / avg


def meas_figures(manifest, meas):
    """E per (case, transition), NED, NSD from the .meas path."""
    e = energies_from_meas(meas, manifest)
    table = {case: {label: e[case][k] for k, label in st.transitions(manifest["bits"])}
             for case in e}
    allv = [v for c in table.values() for v in c.values()]
    ned, nsd = ned_nsd(allv)
    return {"E": table, "NED": ned, "NSD": nsd, "E_avg": sum(allv) / len(allv)}


def run_one(cell, netlist, section, temp_c, vdd, cases=None, stage="balance", tmax=TMAX_ENERGY,
            bits=st.BITS, title=""):
    """Run one deck; returns the run folder (manifest.json, trace.txt, deck.out, meas.json)."""
    kind = kind_of(subckt_pins(netlist, cell))
    cases = cases or balance_load_cases(kind)
    d = spice_run_dir(stage, cell, section, temp_c)
    deck, manifest = build_deck(cell, netlist, section, temp_c, vdd, cases, bits, tmax, title)
    # the same deck on the same netlist already ran here (e.g. `make all` before the tests):
    # its traces are reused, never simulated twice
    sha = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    deck = f"* netlist sha256 {sha}\n" + deck
    outs = [d / f for f in ("deck.sp", "trace.txt", "meas.json", "manifest.json")]
    if all(p.exists() for p in outs) and outs[0].read_text() == deck:
        return d
    for old in ("trace.txt", "meas.json", "manifest.json"):
        if (d / old).exists():
            (d / old).unlink()
    log = spice.run(deck, d)
    meas = parse_meas(log)
    (d / "manifest.json").write_text(json.dumps(manifest, indent=1))
    (d / "meas.json").write_text(json.dumps(meas, indent=1))
    if not (d / "trace.txt").exists():
        raise RuntimeError(f"ngspice wrote no trace in {d}")
    return d


def spice_run_dir(stage, cell, section, temp_c):
    from ..paths import run_dir
    return run_dir(stage, cell, f"{section}_{temp_c}C")


def sweep(cells, sections, temps, vdd=None):
    """Run every (cell, section, temp) with `jobs()` parallel ngspice processes.
    cells: {cell: netlist}.  Returns {(cell, section, temp): run folder}."""
    vdd = vdd if vdd is not None else spec()["balance"]["vdd_v"]
    todo = [(c, n, s, t) for c, n in cells.items() for s in sections for t in temps]
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        futs = {(c, s, t): ex.submit(run_one, c, n, s, t, vdd) for c, n, s, t in todo}
        return {k: f.result() for k, f in futs.items()}


def load_run(d):
    d = Path(d)
    return json.loads((d / "manifest.json").read_text()), json.loads((d / "meas.json").read_text())
