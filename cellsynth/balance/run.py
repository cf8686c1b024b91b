"""ngspice decks on extracted netlists: supply energy per cycle by .meas, raw traces by wrdata.

The balance bench (run_balance / build_balance_deck), one deck per (cell, model section,
temperature, mismatch factor MF):
  * every input of the cell (CK and each input rail; A of the CMOS reference) is driven by its
    own instance of the kit cell spec balance.input_driver (sg13g2_buf_1), taken from the
    kit's ngspice netlist (libs.ref/sg13g2_stdcell/spice, X-prefixed sg13_lv_* devices with
    their diffusion geometry), renamed drv_<cell>; the drivers are fed by ideal PWL ramps and
    powered by their own source Vdrv, so their energy is not part of E;
  * one cell instance per output-load case, each with its own VDD source Vdd_<case>:
    C_L1 on Y and MF x C_L1 on Y_N (`yl1`), and swapped (`ynl1`); the CMOS reference gets
    C_L1 (`xl1`) and MF x C_L1 (`xl2`);
  * the data words of stimulus.balance_bits: every input transition several times, the
    first pass not measured;
  * per case and measured cycle k, .meas avg i(Vdd_case) over stimulus.window(k): from the
    quiet middle of cycle k's precharge to the same point one period later, so that no window
    ends on a CK or input edge; the window's ends are breakpoints of the run (time points),
    the AVG's from/to reach EDGE beyond them (so that both end samples are inside whatever
    the last bits of the time values), and a .meas param multiplies by the window's length:
    Q = avg x length (printed with NGSPICE_MEAS_PRECISION digits; AVG itself prints 7),
    E = -VDD*Q (ngspice counts the current into the source's + node);
  * wrdata writes the supply currents, the cell's pin voltages (driven inputs and outputs),
    for cellsynth.balance.metrics to recompute everything from the samples.  A manifest.json
    beside the trace says what is where.

run_one / build_deck are the older bench without drivers that cellsynth.postsim uses for its
delays (no .meas there).

Integration: method=gear (with the default trapezoidal rule the current of the ideal VDD
source rings from sample to sample at +-1e-7 A), output step 10 ps and a 3 ps maximum
internal step for the energy runs.  Both paths take the trapezoid rule over the run's own time
points: .meas AVG (ngspice's trapezoid over the samples in the window, divided by their span)
times the window's length, and numpy's trapezoid (metrics.py); they agree within 0.5 ppb per
cycle.  .meas INTEG is not used: ngspice integrates with Simpson's 3/8 and 1/3 rules wherever
consecutive steps are equal (com_measure2.c), and nearly every step here is the maximum step,
edges included, so Simpson's alternating weights depend on where a current spike falls among
the samples, i.e. on the data word (extracted ddpl_xor2_x1: words 3.4e-4 of E apart at 5 ps,
NED 3.7e-5 at 3 ps, against the trapezoid's 3.9e-5 and 9.1e-6; ddpl_and2_x1 at 3 ps: NED
1.28e-4 against 1.39e-4).  A numpy copy of ngspice's rule reproduced every INTEG value within
0.2 ppb: the paths differed by the rule alone, not by the windows' ends or interpolation.
"""
import fcntl
import hashlib
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..spec import spec
from . import stimulus as st

os.environ.setdefault("NGSPICE_MEAS_PRECISION", "10")   # .meas prints 5 digits by default

TSTEP = 10e-12
TMAX_ENERGY = 3e-12
# Cells of two input pairs run at the same 3 ps.  A finer step was tried for them when .meas
# still used INTEG (Simpson, see above: at 3 ps its difference from the trapezoid depended on
# the word by about +-1e-5 of E on ddpl_and2_x1): at 2.0, 1.8, 1.62 and 1.46 ps ngspice 45
# stopped with "Timestep too small" at the input fall that ends cycle 24 (t = 499.833 ns), on
# both gates and both load cases.  A run that stops so is tried again at 0.9x the step, by
# count (TMAX_RETRIES); the failed deck is recorded and not run again.
TMAX_ENERGY_2PAIRS = TMAX_ENERGY
TMAX_RETRIES = 3
EDGE = 1e-15   # s, the AVG window's reach beyond its end samples (the run's next time point
#                after a breakpoint is at least 0.1 ps away)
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


def input_pairs(pins):
    """Dual-rail input pairs [(P, P_N)] of a DDPL cell, in pin order (the output pair Y excluded)."""
    s = set(pins)
    return [(p, f"{p}_N") for p in pins
            if f"{p}_N" in s and p not in ("Y", "CK", "VDD", "VSS")]


def kind_of(pins):
    s = set(pins)
    if {"CK", "Y", "Y_N", "VDD", "VSS"} <= s and input_pairs(pins):
        return DUAL
    if {"A", "X", "VDD", "VSS"} <= s:
        return SINGLE
    raise ValueError(f"pins {pins}: neither a DDPL buffer (A A_N CK Y Y_N) nor a CMOS buffer (A X)")


def outputs(kind):
    return ["Y", "Y_N"] if kind == DUAL else ["X"]


def inputs(kind, pins=None):
    if kind == DUAL:
        pairs = input_pairs(pins) if pins else [("A", "A_N")]
        return ["CK"] + [x for pr in pairs for x in pr]
    return ["A"]


def balance_load_cases(kind, mf=None):
    """{case: {output: farad}}: C_L1 on one rail and MF x C_L1 on the other, and swapped
    (spec balance; MF default mismatch_factor); a single-rail cell gets C_L1 and MF x C_L1."""
    b = spec()["balance"]
    c1 = b["c_l1_ff"] * 1e-15
    c2 = (b["mismatch_factor"] if mf is None else mf) * c1
    if kind == DUAL:
        return {"yl1": {"Y": c1, "Y_N": c2}, "ynl1": {"Y": c2, "Y_N": c1}}
    return {"xl1": {"X": c1}, "xl2": {"X": c2}}


def node(pin, case):
    return NODE[pin] if pin in NODE else f"{pin.lower()}_{case}"


def build_deck(cell, netlist, section, temp_c, vdd, cases, bits=st.BITS, tmax=None,
               title=""):
    """Deck text and manifest dict of the bench without drivers (cellsynth.postsim: delays
    and levels only, no energy)."""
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


def ned_nsd(values):
    """(NED, NSD) of a list of energies: plain Python (the .meas path; numpy is metrics.py's)."""
    n = len(values)
    mx, mn = max(values), min(values)
    avg = sum(values) / n
    sd = (sum((v - avg) ** 2 for v in values) / n) ** 0.5     # population sigma
    return (mx - mn) / mx, sd / avg


def run_one(cell, netlist, section, temp_c, vdd, cases=None, stage="postsim", tmax=TMAX_ENERGY,
            bits=st.BITS, title=""):
    """Run one deck of the bench without drivers (cellsynth.postsim); returns the run folder
    (manifest.json, trace.txt, deck.out, meas.json: empty, no .meas)."""
    kind = kind_of(subckt_pins(netlist, cell))
    cases = cases or balance_load_cases(kind)
    d = spice_run_dir(stage, cell, section, temp_c)
    deck, manifest = build_deck(cell, netlist, section, temp_c, vdd, cases, bits, tmax, title)
    return _run_cached(d, deck, manifest, netlist)


def _run_cached(d, deck, manifest, netlist):
    """Run `deck` in folder d unless the same deck (same netlist, same manifest) already ran
    there (e.g. `make all` before the tests): its traces are reused, never simulated twice.
    One process per folder at a time (a lock file: test workers that need the same run wait
    for it), and at most jobs() ngspice runs at once across processes (slot lock files)."""
    sha = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    msha = hashlib.sha256(json.dumps(manifest, sort_keys=True).encode()).hexdigest()
    deck = f"* netlist sha256 {sha}\n* manifest sha256 {msha}\n" + deck
    outs = [d / f for f in ("deck.sp", "trace.txt", "meas.json", "manifest.json")]
    with open(d / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if all(p.exists() for p in outs) and outs[0].read_text() == deck:
            return d
        for old in ("trace.txt", "meas.json", "manifest.json"):
            if (d / old).exists():
                (d / old).unlink()
        with _NgspiceSlot():
            log = spice.run(deck, d)
        meas = parse_meas(log)
        (d / "manifest.json").write_text(json.dumps(manifest, indent=1))
        (d / "meas.json").write_text(json.dumps(meas, indent=1))
        if not (d / "trace.txt").exists():
            raise RuntimeError(f"ngspice wrote no trace in {d}")
    return d


class _NgspiceSlot:
    """One of jobs() slot files under build/runs/.slots, held (flock) for one ngspice run, so
    that pytest workers and make share one limit of parallel simulations."""

    def __enter__(self):
        from ..paths import run_dir
        slots = run_dir(".slots")
        while True:
            for i in range(jobs()):
                f = open(slots / f"slot{i}", "w")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except OSError:
                    f.close()
                    continue
                self.f = f
                return self
            time.sleep(0.2)

    def __exit__(self, *exc):
        fcntl.flock(self.f, fcntl.LOCK_UN)
        self.f.close()


def spice_run_dir(stage, cell, section, temp_c):
    from ..paths import run_dir
    return run_dir(stage, cell, f"{section}_{temp_c}C")


def points(sections, temps, mfs_at=None):
    """Run points [(section, temp, mf)] of a sweep: MF = spec mismatch_factor at every section
    and temperature, and every MF of mfs_at = {temp: [mf, ...]} (spec mf_sweep at 27 C) in
    the spec section."""
    b = spec()["balance"]
    out = [(s, t, b["mismatch_factor"]) for s in sections for t in temps]
    for t, mfs in (mfs_at or {}).items():
        out += [(b["section"], t, m) for m in mfs]
    seen, uniq = set(), []
    for p in out:
        if p not in seen:
            seen.add(p)
            uniq.append(p)
    return uniq


def sweep(cells, pts, vdd=None, stage="balance"):
    """Run every (cell, section, temp, mf) of pts [(section, temp, mf)], one deck per load
    case, with jobs() parallel one-thread ngspice runs.  cells: {cell: netlist} or
    {cell: (netlist, the cell's own pts)}.  Returns {(cell, section, temp, mf): [run folders]}."""
    vdd = vdd if vdd is not None else spec()["balance"]["vdd_v"]
    todo = []
    for c, n in cells.items():
        n, cp = (n if isinstance(n, tuple) else (n, pts))
        kind = kind_of(subckt_pins(n, c))
        for p in cp:
            s, t, m = p[:3]
            order = p[3] if len(p) > 3 else None
            key = (c, s, t, m) if order is None else (c, s, t, m, order)
            for case, loads in balance_load_cases(kind, m).items():
                kw = dict(cell=c, netlist=n, section=s, temp_c=t, vdd=vdd, mf=m, stage=stage,
                          cases={case: loads}, tag=f"/{case}")
                if order:
                    kw["order"] = order
                todo.append((key, kw))
    # longest runs first (the DDPL cells with their drivers), so that the jobs end together
    todo.sort(key=lambda x: x[0][0].startswith("sg13g2"))
    out = {}
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        futs = [(k, ex.submit(run_balance, **kw)) for k, kw in todo]
        for k, f in futs:
            out.setdefault(k, []).append(f.result())
    return out


def driver_subckt(cell=None):
    """{'cell', 'name' (drv_<cell>), 'text' (.subckt), 'ports', 'in', 'out'} of the kit cell
    spec balance.input_driver, from the kit's ngspice netlist; pin directions from its CDL."""
    from .. import kit
    cell = cell or spec()["balance"]["input_driver"]
    text = kit.stdcell_spice().read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text,
                  re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in {kit.stdcell_spice()}")
    ports = m.group(1).split()
    body = [l for l in m.group(2).splitlines() if l.strip() and not l.startswith("*")]
    pi = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s[^\n]*\n\*\.PININFO\s+([^\n]*)",
                   kit.stdcell_cdl().read_text(), re.M | re.I)
    if not pi:
        raise ValueError(f"no .PININFO of {cell} in {kit.stdcell_cdl()}")
    dirs = dict(x.split(":") for x in pi.group(1).split())
    ins = [p for p in ports if dirs.get(p) == "I"]
    outs = [p for p in ports if dirs.get(p) == "O"]
    if len(ins) != 1 or len(outs) != 1 or not {"VDD", "VSS"} <= set(ports):
        raise ValueError(f"{cell}: not a one-input, one-output kit cell ({dirs})")
    name = f"drv_{cell}"
    sub = "\n".join([f"* {cell} from the kit's ngspice netlist, renamed {name} (the reference "
                     f"DUT is the extracted {cell})",
                     f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])
    return {"cell": cell, "name": name, "text": sub, "ports": ports, "in": ins[0],
            "out": outs[0]}


def in_node(pin, case):
    return f"{pin.lower()}_{case}"


def build_balance_deck(cell, netlist, section, temp_c, vdd, mf, cases=None, bits=None,
                       measured=None, tmax=None, driver=None, title="", opts="",
                       order=None):
    """Deck text and manifest of the balance bench (see the module docstring).  order: None
    (every pair's first rail at the same instant) or a name of ORDERS (one pair's rails later
    than the other's)."""
    pins = subckt_pins(netlist, cell)
    kind = kind_of(pins)
    cases = cases or balance_load_cases(kind, mf)
    tm = st.timing(vdd)
    pairs = input_pairs(pins) if kind == DUAL else []
    if tmax is None:
        tmax = TMAX_ENERGY_2PAIRS if len(pairs) >= 2 else TMAX_ENERGY
    if bits is None:
        bits, measured = st.balance_bits(max(1, len(pairs)))
    windows = [(k, st.label(bits, k), *st.window(tm, k)) for k in measured]
    tstop = windows[-1][3]
    skew = order_skew(order, pairs, tm)
    edges = (st.ddpl_edges_pairs(tm, bits, pairs, tstop, skew) if kind == DUAL
             else st.cmos_edges_until(tm, bits, tstop))
    drv = driver_subckt(driver)
    ins = inputs(kind, pins)
    lines = [f"* {title or 'balance'}: {cell} {section} {temp_c}C vdd={vdd} MF={mf}",
             spice.header(section, temp_c, f"method=gear {opts}".strip()).rstrip(),
             f".include {Path(netlist).resolve()}",
             drv["text"],
             f".param vdd={vdd}",
             "* ideal ramps into the drivers; the drivers' own supply Vdrv (not part of E)",
             "Vdrv vdrv 0 {vdd}"]
    for pin in ins:
        lines.append(f"Vsrc_{pin.lower()} src_{pin.lower()} 0 "
                     f"{st.pwl(st.pwl_points(edges[pin], tm))}")
    # the windows' ends as breakpoints (the corners of a source that stays at 0 V): every
    # window starts and ends on a time point of the simulation, for .meas AVG and numpy alike
    ends = sorted({x for _, _, a, b in windows for x in (a, b)})
    lines.append("Vwin win 0 " + st.pwl([(0.0, 0.0)] + [(x, 0.0) for x in ends]))
    vecs_i, vecs_v = [], []
    for case, loads in cases.items():
        conn = []
        for p in pins:
            conn.append("0" if p == "VSS" else f"vdd_{case}" if p == "VDD"
                        else in_node(p, case) if p in ins else node(p, case))
        for pin in ins:     # each input of each instance has its own driver
            dc = {drv["in"]: f"src_{pin.lower()}", drv["out"]: in_node(pin, case),
                  "VDD": "vdrv", "VSS": "0"}
            lines.append(f"Xdrv_{case}_{pin.lower()} {' '.join(dc[p] for p in drv['ports'])} "
                         f"{drv['name']}")
        lines.append(f"Vdd_{case} vdd_{case} 0 {{vdd}}")
        lines.append(f"X{case} {' '.join(conn)} {cell}")
        for o, c in loads.items():
            lines.append(f"Cl_{case}_{o.lower()} {node(o, case)} 0 {c:.6g}")
        vecs_i.append(f"i(vdd_{case})")
        vecs_v += [f"v({node(o, case)})" for o in outputs(kind)]
        vecs_v += [f"v({in_node(p, case)})" for p in ins]
    # keep only what is written and measured (ngspice otherwise stores every node and
    # device current at every step)
    lines.append(".save " + " ".join(vecs_i + vecs_v))
    lines.append(f".tran {TSTEP:.3g} {tstop:.9g}" + (f" 0 {tmax:.3g}" if tmax else ""))
    for case in cases:
        for k, _, a, b in windows:
            lines.append(f".meas tran iavg_{case}_{k} avg i(vdd_{case}) from={a - EDGE:.12g} "
                         f"to={b + EDGE:.12g}")
            lines.append(f".meas tran q_{case}_{k} param='iavg_{case}_{k}*{b - a:.12g}'")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata trace.txt {' '.join(vecs_i + vecs_v)}", ".endc", ".end"]
    q = st.quiet_offset(tm)
    manifest = {
        "bench": "balance", "cell": cell, "kind": kind, "pins": pins, "section": section,
        "temp_c": temp_c, "vdd": vdd, "mf": mf,
        "bits": [list(b) if isinstance(b, tuple) else b for b in bits],
        "pairs": [list(p) for p in pairs], "measured": list(measured),
        "windows": [{"cycle": k, "label": lab, "t0": a, "t1": b} for k, lab, a, b in windows],
        "timing": {k: getattr(tm, k) for k in ("period", "duty", "ramp", "in_delay", "delta")},
        # evaluation phase (CK high at the drivers' inputs), seconds from the window start
        "eval_phase": [tm.ck_rise(0) - q, tm.ck_fall(0) - q],
        "driver": {"cell": drv["cell"], "subckt": drv["name"], "supply": "i(vdrv)",
                   "source": "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"},
        "cases": {c: {"supply": f"i(vdd_{c})",
                      "outputs": {o: f"v({node(o, c)})" for o in outputs(kind)},
                      "inputs": {p: f"v({in_node(p, c)})" for p in ins},
                      "loads_f": loads} for c, loads in cases.items()},
        "trace": "trace.txt", "tstep": TSTEP, "tmax": tmax,
    }
    if order:
        manifest["order"] = order
        manifest["skew_s"] = skew
    return "\n".join(lines) + "\n", manifest


# Rail orders between the input pairs of a multi-input cell.  The default bench raises the first
# rail of every pair at the same instant (and the second rails delta later).  A DDPL gate fed by
# cells of different depths sees one pair's rails earlier than the other's; the DDPL timing
# allows it while the skew stays under delta (else the output's rail gap shrinks to nothing):
# ORDERS moves the second pair's rails by +-delta/2 (A's rails before B's, and B's before A's).
ORDERS = {"A_first": 0.5, "B_first": -0.5}


def order_skew(order, pairs, tm):
    """{pair: seconds} of a rail order (None: no skew)."""
    if not order:
        return {}
    if order not in ORDERS or len(pairs) < 2:
        raise ValueError(f"rail order {order!r}: one of {sorted(ORDERS)}, on a cell of two pairs")
    f = ORDERS[order] * tm.delta
    # the later pair moves, so that no edge comes earlier than the bench's first-rail instant
    return {pairs[1][0]: f} if f > 0 else {pairs[0][0]: -f}


def run_balance(cell, netlist, section, temp_c, vdd, mf, stage="balance", tag="", **kw):
    """Run one balance deck (cached, see _run_cached); returns the run folder.  A deck that
    ngspice stops with "Timestep too small" is recorded in the folder (failed_decks.json, so
    that it is not run again) and the run is tried at 0.9x the maximum step, TMAX_RETRIES
    times at most."""
    from ..paths import run_dir
    order = kw.get("order")
    d = run_dir(stage, cell, f"{section}_{temp_c}C_MF{mf:g}" + (f"_{order}" if order else "") + tag)
    failed_f = d / "failed_decks.json"
    tmax = kw.pop("tmax", None)
    for attempt in range(TMAX_RETRIES + 1):
        deck, manifest = build_balance_deck(cell, netlist, section, temp_c, vdd, mf, tmax=tmax, **kw)
        tmax = manifest["tmax"]
        key = hashlib.sha256((deck + hashlib.sha256(Path(netlist).read_bytes()).hexdigest())
                             .encode()).hexdigest()
        failed = json.loads(failed_f.read_text()) if failed_f.exists() else []
        if key not in failed:
            try:
                return _run_cached(d, deck, manifest, netlist)
            except RuntimeError as e:
                if "Timestep too small" not in str(e) or attempt == TMAX_RETRIES:
                    raise
                failed_f.write_text(json.dumps(failed + [key], indent=1))
        tmax = 0.9 * tmax
    raise RuntimeError(f"{d}: every maximum step stopped with 'Timestep too small'")


def meas_energies(manifest, meas):
    """{case: {transition: [E per measured cycle]}} in joules from the .meas charges."""
    vdd = manifest["vdd"]
    out = {}
    for case in manifest["cases"]:
        row = out.setdefault(case, {})
        for w in manifest["windows"]:
            key = f"q_{case}_{w['cycle']}"
            if key not in meas:
                raise RuntimeError(f"missing .meas {key}")
            row.setdefault(w["label"], []).append(-vdd * meas[key])
    return out


def balance_meas_figures(manifest, meas):
    """E per (case, transition) (mean and every cycle), NED, NSD over every measured cycle,
    from the .meas path (plain Python)."""
    e = meas_energies(manifest, meas)
    allv = [v for row in e.values() for vs in row.values() for v in vs]
    ned, nsd = ned_nsd(allv)
    mean = {c: {lab: sum(vs) / len(vs) for lab, vs in row.items()} for c, row in e.items()}
    return {"E": mean, "E_cycles": e, "NED": ned, "NSD": nsd, "E_avg": sum(allv) / len(allv)}


def elapsed(d):
    """ngspice's 'Total elapsed time' [s] of a run folder (0 if not found)."""
    m = re.search(r"Total elapsed time \(seconds\) = ([0-9.]+)", (Path(d) / "deck.out").read_text())
    return float(m.group(1)) if m else 0.0


def load_run(d):
    d = Path(d)
    return json.loads((d / "manifest.json").read_text()), json.loads((d / "meas.json").read_text())
