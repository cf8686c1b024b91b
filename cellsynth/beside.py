"""Each DDPL cell beside its nearest kit cell, on one convention (issue 6 item 7).

    python3 -m cellsynth.beside [CELL ...]                  # build/beside/beside_kit.{md,json},
                                                            # checked against reports/beside_kit.json
    python3 -m cellsynth.beside --write-reports [CELL ...]  # rewrite reports/beside_kit.{md,json}

The pairs are data (cells/beside.yaml: ddpl_buf_x1 -> sg13g2_buf_1, ...).  Both cells of a pair
are Magic-extracted by cellsynth.extract (ours from build/gds, the kit's from a copy of the
kit's GDS) and simulated by this one bench, one deck per cell:

  * corner cells/beside.yaml bench.corner of spec/library.yaml (typ: mos_tt, 1.2 V, 25 C);
  * every input pin is driven by its own kit sg13g2_buf_1 (spec balance.input_driver, from the
    kit's ngspice netlist, its own supply), fed by the ideal ramps of the balance stimulus
    (cellsynth/balance/stimulus.py: 20 ns DDPL cycles, CK rise, first rail 2 ns later, second
    rail delta later, rails fall one ramp before CK falls);
  * every output carries bench.load_pf to ground; the cell has its own VDD and VSS sources;
  * DDPL cell: the data words of every input transition (de Bruijn), one warm-up pass, then
    bench.repeats measured passes; kit cell: the toggled input 0 -> 1 -> 0 (one warm-up pair),
    the other inputs at their non-controlling level (kit_static).

Figures (50 %-50 % delays and 20-80 % transitions at the cell's own pins, energies from the
cell's own sources over windows from the quiet middle of one precharge to the next):
  DDPL   input rail rise -> output rise (evaluation; each output's trigger is the last input
         rail that rose before it, reported by rail position: first or second), CK fall ->
         output fall (precharge, the rails already low), energy per DDPL cycle;
  kit    input -> output rise and fall, energy per input toggle and per full cycle (a rise and
         a fall);
  energies: E_supply = VDD * Q_VDD (loads included) and E_int = 1/2 VDD (Q_VDD + Q_VSS) -
         1/2 C_load VDD^2 per output edge (the kit Liberty's convention, kit-facts), leakage
         over the window included (about 0.003 fJ per 20 ns);
  area   LEF SIZE (views/lef for ours, the kit's LEF for the kit cell);
  Liberty  the kit Liberty's figures of the kit cell, and ours of the DDPL cell, at the table
         point nearest to the measured input transition and the bench load.

Figures are kept with 4 significant digits; the committed JSON is compared with a fresh run
within spec gates.liberty_regen_rel / liberty_regen_abs_ps (delays, transitions) and
liberty_regen_rel (energies).
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import yaml

from . import BUILD, CELLS, ROOT, cdl, extract, kit, paths, spice
from .balance import metrics
from .balance import run as brun
from .balance import stimulus as st
from .spec import corner as spec_corner
from .spec import gate, spec

MAP = CELLS / "beside.yaml"
REPORT_MD = ROOT / "reports" / "beside_kit.md"
REPORT_JSON = ROOT / "reports" / "beside_kit.json"
SIG = 4                                   # significant digits kept


def data(path=MAP):
    with open(path) as f:
        return yaml.safe_load(f)


def kit_of(cell, path=MAP):
    d = data(path)["cells"]
    if cell not in d:
        raise SystemExit(f"beside: {cell} has no entry in {path}")
    return d[cell]


def sig(x, n=SIG):
    """x rounded to n significant digits (a float; 0 stays 0)."""
    if x is None or x == 0 or not math.isfinite(x):
        return x
    return float(f"{x:.{n - 1}e}")


def rounded(obj):
    """obj with every float at SIG significant digits (areas are exact: LEF grid values)."""
    if isinstance(obj, float):
        return sig(obj)
    if isinstance(obj, dict):
        return {k: (v if k == "area" else rounded(v)) for k, v in obj.items()}
    if isinstance(obj, list):
        return [rounded(v) for v in obj]
    return obj


# ---------------------------------------------------------------------------------------
# pins and areas
# ---------------------------------------------------------------------------------------

def kit_pininfo(cell):
    """{pin: 'I'|'O'|'B'} of a kit cell from the kit's CDL."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s[^\n]*\n\*\.PININFO\s+([^\n]*)",
                  kit.stdcell_cdl().read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"no .PININFO of {cell} in {kit.stdcell_cdl()}")
    return dict(x.split(":") for x in m.group(1).split())


def pininfo(cell):
    return kit_pininfo(cell) if cell.startswith("sg13g2_") else dict(cdl.load(cell).pininfo)


def lef_size(text, cell):
    """(width, height) in um of MACRO cell's SIZE."""
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.S)
    if not m:
        raise ValueError(f"no SIZE of {cell}")
    return float(m.group(1)), float(m.group(2))


def area(cell):
    text = (kit.stdcell_lef() if cell.startswith("sg13g2_") else paths.lef(cell)).read_text()
    w, h = lef_size(text, cell)
    return {"width_um": w, "height_um": h, "area_um2": round(w * h, 4)}


# ---------------------------------------------------------------------------------------
# the deck
# ---------------------------------------------------------------------------------------

def _node(pin):
    return pin.lower()


def kit_edges(tm, bits, pin, tstop):
    return {pin: [(tm.first_rise(k), tm.vdd if b else 0.0) for k, b in enumerate(bits)
                  if tm.first_rise(k) < tstop]}


def build_deck(cell, netlist, bench=None, static=None, toggle=None):
    """Deck text and manifest of one cell on the beside bench."""
    bench = bench or data()["bench"]
    cor = spec_corner(bench["corner"])
    vdd, load = cor["vdd_v"], bench["load_pf"] * 1e-12
    pins = brun.subckt_pins(netlist, cell)
    info = pininfo(cell)
    outs = [p for p in pins if info.get(p) == "O"]
    ins = [p for p in pins if info.get(p) == "I"]
    tm = st.timing(vdd)
    ddpl = "CK" in ins
    if ddpl:
        pairs = brun.input_pairs(pins)
        bits, measured = st.balance_bits(len(pairs), repeats=bench["repeats"], warmup=1)
        windows = [(k, st.label(bits, k), *st.window(tm, k)) for k in measured]
        edges = st.ddpl_edges_pairs(tm, bits, pairs, windows[-1][3])
    else:
        pairs = []
        bits = (0,) + (1, 0) * (1 + bench["repeats"])
        measured = list(range(3, len(bits)))
        windows = [(k, st.label(bits, k), *st.window(tm, k)) for k in measured]
        edges = kit_edges(tm, bits, toggle, windows[-1][3])
        for p, lv in (static or {}).items():
            edges[p] = []
    tstop = windows[-1][3]
    drv = brun.driver_subckt()
    lines = [f"* beside-kit bench: {cell} {cor['section']} {cor['temp_c']}C vdd={vdd} "
             f"load={bench['load_pf']}pF",
             spice.header(cor["section"], cor["temp_c"], "method=gear").rstrip(),
             f".include {Path(netlist).resolve()}",
             drv["text"],
             f".param vdd={vdd}",
             "Vdrv vdrv 0 {vdd}"]
    for pin in ins:
        lv = (static or {}).get(pin)
        v0 = vdd if lv else 0.0
        src = (st.pwl(st.pwl_points(edges[pin], tm)) if lv is None
               else f"DC {v0:g}")
        lines.append(f"Vsrc_{_node(pin)} src_{_node(pin)} 0 {src}")
        dc = {drv["in"]: f"src_{_node(pin)}", drv["out"]: f"in_{_node(pin)}",
              "VDD": "vdrv", "VSS": "0"}
        lines.append(f"Xdrv_{_node(pin)} {' '.join(dc[p] for p in drv['ports'])} {drv['name']}")
    conn = []
    for p in pins:
        conn.append("vdd_dut" if p == "VDD" else "vss_dut" if p == "VSS"
                    else f"in_{_node(p)}" if p in ins else f"out_{_node(p)}")
    lines += ["Vdd_dut vdd_dut 0 {vdd}", "Vss_dut vss_dut 0 0",
              f"Xdut {' '.join(conn)} {cell}"]
    for o in outs:
        lines.append(f"Cl_{_node(o)} out_{_node(o)} 0 {load:.6g}")
    vecs = (["i(vdd_dut)", "i(vss_dut)"] + [f"v(in_{_node(p)})" for p in ins]
            + [f"v(out_{_node(o)})" for o in outs])
    lines.append(".save " + " ".join(vecs))
    lines.append(f".tran {brun.TSTEP:.3g} {tstop:.9g} 0 {bench['tmax_ps'] * 1e-12:.3g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata trace.txt {' '.join(vecs)}", ".endc", ".end"]
    manifest = {
        "bench": "beside", "cell": cell, "kind": "ddpl" if ddpl else "kit", "pins": pins,
        "inputs": ins, "outputs": outs, "toggle": toggle, "static": static or {},
        "pairs": [list(p) for p in pairs], "section": cor["section"], "temp_c": cor["temp_c"],
        "vdd": vdd, "load_f": load, "bits": [list(b) if isinstance(b, tuple) else b for b in bits],
        "windows": [{"cycle": k, "label": lab, "t0": a, "t1": b} for k, lab, a, b in windows],
        "timing": {k: getattr(tm, k) for k in ("period", "duty", "ramp", "in_delay", "delta")},
        "driver": drv["cell"], "trace": "trace.txt", "tmax": bench["tmax_ps"] * 1e-12,
    }
    return "\n".join(lines) + "\n", manifest


def run(cell, netlist, bench=None, static=None, toggle=None, stage="beside"):
    deck, man = build_deck(cell, netlist, bench, static, toggle)
    d = paths.run_dir(stage, cell)
    return brun._run_cached(d, deck, man, netlist)


# ---------------------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------------------

def _cross(t, v, level, a, b, rising):
    return metrics.crossing(t, v, level, a, b, rising)


def _slew(t, v, vdd, t50, rising):
    """20-80 % time of the edge through t50 (the crossings nearest to it)."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    a, b = t50 - 2e-9, t50 + 2e-9
    if rising:
        t20 = _last_before(t, v, lo, a, t50, True)
        t80 = _cross(t, v, hi, t50, b, True)
    else:
        t80 = _last_before(t, v, hi, a, t50, False)
        t20 = _cross(t, v, lo, t50, b, False)
    return abs(t80 - t20)


def _last_before(t, v, level, a, b, rising):
    m = np.nonzero((t >= a) & (t <= b))[0]
    vv, tt = v[m], t[m]
    s = (vv >= level) if rising else (vv <= level)
    j = np.nonzero(~s[:-1] & s[1:])[0]
    if not len(j):
        return float("nan")
    j = j[-1]
    return float(tt[j] + (level - vv[j]) * (tt[j + 1] - tt[j]) / (vv[j + 1] - vv[j]))


def _stats(vals):
    return {"mean": float(np.mean(vals)), "min": float(np.min(vals)),
            "max": float(np.max(vals)), "n": len(vals)}


def measure(run_dir):
    """Figures of one beside run (see the module docstring); times in s, energies in J."""
    man, tr = metrics.load(run_dir)
    t, vdd, load = tr["time"], man["vdd"], man["load_f"]
    idd, iss = -tr["i(vdd_dut)"], tr["i(vss_dut)"]
    T = man["timing"]["period"]
    delta = man["timing"]["delta"]
    vin = {p: tr[f"v(in_{_node(p)})"] for p in man["inputs"]}
    vout = {o: tr[f"v(out_{_node(o)})"] for o in man["outputs"]}
    mid = 0.5 * vdd
    out = {"cell": man["cell"], "kind": man["kind"], "load_pf": load * 1e12, "vdd": vdd,
           "section": man["section"], "temp_c": man["temp_c"]}
    arcs, energy, in_slew = {}, {}, {}

    def window_e(w, n_edges):
        qdd = metrics.window_integral(t, idd, w["t0"], w["t1"])
        qss = metrics.window_integral(t, iss, w["t0"], w["t1"])
        return vdd * qdd, 0.5 * vdd * (qdd + qss) - 0.5 * load * vdd ** 2 * n_edges

    for w in man["windows"]:
        a, b = w["t0"], w["t1"]
        for p, v in vin.items():
            for rising in (True, False):
                tc = _cross(t, v, mid, a, b, rising)
                if math.isfinite(tc):
                    in_slew.setdefault(p, []).append(_slew(t, v, vdd, tc, rising))
        if man["kind"] == "ddpl":
            rails = [p for p in man["inputs"] if p != "CK"]
            t_in = {p: _cross(t, vin[p], mid, a, b, True) for p in rails}
            order = sorted(rails, key=lambda p: t_in[p])
            t_ck = _cross(t, vin["CK"], mid, a + T / 4, b, False)   # the CK fall ending the cycle
            for o, v in vout.items():
                t_o = _cross(t, v, mid, a, b, True)
                # the trigger: the last rail that rose before the output; rails that rose at
                # the same instant (other pairs' rails) cannot be told apart: all are named
                t_last = max(t_in[p] for p in rails if t_in[p] < t_o)
                trig = [p for p in rails if t_last - delta / 4 <= t_in[p] < t_o]
                pos = "first" if order.index(trig[0]) < len(pairs_of(man)) else "second"
                k = f"{'|'.join(trig)}->{o} rise ({pos})"
                arcs.setdefault(k, {"delay": [], "transition": []})
                arcs[k]["delay"].append(t_o - t_last)
                arcs[k]["transition"].append(_slew(t, v, vdd, t_o, True))
                t_f = _cross(t, v, mid, t_ck, b, False)
                k = f"CK->{o} fall"
                arcs.setdefault(k, {"delay": [], "transition": []})
                arcs[k]["delay"].append(t_f - t_ck)
                arcs[k]["transition"].append(_slew(t, v, vdd, t_f, False))
            es, ei = window_e(w, 2 * len(vout))
            energy.setdefault("cycle", {"supply": [], "internal": []})
            energy["cycle"]["supply"].append(es)
            energy["cycle"]["internal"].append(ei)
        else:
            p = man["toggle"]
            bit = man["bits"][w["cycle"]]
            rising = bool(bit)
            t_i = _cross(t, vin[p], mid, a, b, rising)
            for o, v in vout.items():
                orise = _out_rises(man, o, rising)
                t_o = _cross(t, v, mid, t_i, b, orise)
                k = f"{p}->{o} {'rise' if orise else 'fall'}"
                arcs.setdefault(k, {"delay": [], "transition": []})
                arcs[k]["delay"].append(t_o - t_i)
                arcs[k]["transition"].append(_slew(t, v, vdd, t_o, orise))
            es, ei = window_e(w, len(vout))
            key = "toggle_rise" if rising else "toggle_fall"
            energy.setdefault(key, {"supply": [], "internal": []})
            energy[key]["supply"].append(es)
            energy[key]["internal"].append(ei)
    if man["kind"] == "kit":
        energy["cycle"] = {q: [r + f for r, f in zip(energy["toggle_rise"][q],
                                                        energy["toggle_fall"][q])]
                           for q in ("supply", "internal")}
    out["arcs"] = {k: {f: _stats(v) for f, v in a.items()} for k, a in sorted(arcs.items())}
    out["energy"] = {k: {q: _stats(v) for q, v in e.items()} for k, e in sorted(energy.items())}
    out["input_transition"] = _stats([x for v in in_slew.values() for x in v])
    return out


def pairs_of(man):
    return man["pairs"] or [[]]


def _out_rises(man, out, in_rising):
    """Whether the kit cell's output rises with a rising toggle input (positive unate unless
    the kit Liberty says negative_unate)."""
    return in_rising if man.get("sense", "positive_unate") == "positive_unate" else not in_rising


# ---------------------------------------------------------------------------------------
# Liberty figures at the nearest table point
# ---------------------------------------------------------------------------------------

def _nearest(axis, x):
    return min(range(len(axis)), key=lambda i: abs(axis[i] - x))


def liberty_point(lib_group, cell, transition_ns, load_pf):
    """{arc: {figure: value}} of one cell of a parsed Liberty (views.liberty.read) at the table
    point nearest to (transition_ns, load_pf), and the point itself.  Delays and transitions in
    s, energies in J (kit units: ns, pJ)."""
    c = lib_group.one("cell", cell)
    out, pt = {}, None
    for pin in c.find("pin"):
        for tg in pin.find("timing"):
            rel = tg.attrs["related_pin"]
            for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                g = tg.find(kind)
                if not g:
                    continue
                i1, i2 = g[0].floats("index_1")[0], g[0].floats("index_2")[0]
                i, j = _nearest(i1, transition_ns), _nearest(i2, load_pf)
                pt = (i1[i], i2[j])
                k = f"{rel}->{pin.name} {edge}"
                out.setdefault(k, {})["delay"] = g[0].floats("values")[i][j] * 1e-9
                tt = tg.find(f"{edge}_transition")
                if tt:
                    out[k]["transition"] = tt[0].floats("values")[i][j] * 1e-9
        for pg in pin.find("internal_power"):
            rel = pg.attrs.get("related_pin")
            for edge in ("rise", "fall"):
                g = pg.find(f"{edge}_power")
                if not g or not rel:
                    continue
                i1, i2 = g[0].floats("index_1")[0], g[0].floats("index_2")[0]
                i, j = _nearest(i1, transition_ns), _nearest(i2, load_pf)
                out.setdefault(f"{rel}->{pin.name} {edge}", {})["energy"] = \
                    g[0].floats("values")[i][j] * 1e-12
    return {"point": {"transition_ns": pt[0], "load_pf": pt[1]}, "arcs": out}


def kit_liberty(corner):
    from .views import liberty
    return liberty.read(kit.stdcell_lib(corner))


def own_liberty(corner):
    from .views import liberty
    return liberty.read(paths.liberty(corner))


# ---------------------------------------------------------------------------------------
# the whole comparison
# ---------------------------------------------------------------------------------------

def collect(cells, stage="beside"):
    """{'bench': settings, 'cells': {cell: {'kit': kit cell, 'ours': figs, 'theirs': figs}}},
    rounded to SIG digits (the JSON that is committed and compared)."""
    d = data()
    bench = d["bench"]
    klib, olib = kit_liberty(bench["corner"]), own_liberty(bench["corner"])
    res = {"bench": {**bench, "vdd_v": spec_corner(bench["corner"])["vdd_v"],
                     "section": spec_corner(bench["corner"])["section"],
                     "temp_c": spec_corner(bench["corner"])["temp_c"],
                     "driver": spec()["balance"]["input_driver"],
                     "period_ns": spec()["block_reg4"]["clock_period_ns"],
                     "delta_ps": spec()["ddpl"]["delta_ps"]},
           "cells": {}}
    from concurrent.futures import ThreadPoolExecutor
    futs = {}
    with ThreadPoolExecutor(max_workers=brun.jobs()) as ex:   # slot files cap ngspice runs
        for cell in cells:
            e = kit_of(cell)
            kc = e["kit"]
            futs[cell] = (ex.submit(run, cell, extract.ensure(cell), bench, stage=stage),
                          ex.submit(run, kc, extract.ensure_kit(kc), bench,
                                    static=e.get("kit_static") or {}, toggle=e["kit_toggle"],
                                    stage=stage))
    for cell in cells:
        kc = kit_of(cell)["kit"]
        ours, theirs = (measure(f.result()) for f in futs[cell])
        ours["area"], theirs["area"] = area(cell), area(kc)
        ours["devices"] = len(cdl.load(cell).devices)
        theirs["devices"] = _kit_devices(kc)
        for figs, lib, name in ((ours, olib, cell), (theirs, klib, kc)):
            # a cell not yet characterised has no Liberty figures (None)
            figs["liberty"] = (liberty_point(lib, name, figs["input_transition"]["mean"] * 1e9,
                                             bench["load_pf"])
                               if lib.find("cell", name) else None)
        res["cells"][cell] = {"kit": kc, "ours": ours, "theirs": theirs}
    return rounded(json.loads(json.dumps(res)))


def _kit_devices(cell):
    text = kit.stdcell_cdl().read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?^\.ENDS", text, re.M | re.S | re.I)
    return sum(1 for l in m.group(0).splitlines() if l[:1].upper() == "M")


# ---------------------------------------------------------------------------------------
# comparison of a committed JSON with a fresh one
# ---------------------------------------------------------------------------------------

def tolerances():
    return {"rel": float(gate("liberty_regen_rel")),
            "abs_s": float(gate("liberty_regen_abs_ps")) * 1e-12}


def _leaves(obj, path=()):
    if isinstance(obj, dict):
        for k, v in obj.items():
            yield from _leaves(v, path + (str(k),))
    elif isinstance(obj, list):
        for i, v in enumerate(obj):
            yield from _leaves(v, path + (str(i),))
    else:
        yield path, obj


def compare(committed, fresh, tol=None):
    """Differences (list of strings) between two beside JSONs: every number of the committed
    one must be in the fresh one, within tol['rel'] relative, or tol['abs_s'] for times
    (delays, transitions; whichever is larger); other values must be equal."""
    tol = tol or tolerances()
    fl = dict(_leaves(fresh))
    bad = []
    for path, v in _leaves(committed):
        key = "/".join(path)
        if path not in fl:
            bad.append(f"{key}: missing in the fresh run")
            continue
        f = fl[path]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or path[-1] == "n":
            if v != f:
                bad.append(f"{key}: committed {v!r}, fresh {f!r}")
            continue
        is_time = any(p in ("delay", "transition", "input_transition") for p in path)
        lim = max(tol["rel"] * abs(f), tol["abs_s"] if is_time else 0.0)
        if not abs(v - f) <= lim:
            bad.append(f"{key}: committed {v:.6g}, fresh {f:.6g} (tolerance {lim:.3g})")
    for path in fl:
        if path not in dict(_leaves(committed)):
            bad.append(f"{'/'.join(path)}: not in the committed JSON")
    return bad


# ---------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------

def ps(x):
    return "-" if x is None else f"{x * 1e12:.1f}"


def fj(x):
    return "-" if x is None else f"{x * 1e15:.4g}"


def _range_ps(s):
    return (f"{ps(s['mean'])}" if abs(s["max"] - s["min"]) < 0.05e-12
            else f"{ps(s['mean'])} ({ps(s['min'])}-{ps(s['max'])})")


def _range_fj(s):
    return (f"{fj(s['mean'])}" if abs(s["max"] - s["min"]) < 0.0005e-15
            else f"{fj(s['mean'])} ({fj(s['min'])}-{fj(s['max'])})")


def render(res):
    b = res["bench"]
    L = ["# DDPL cells beside their nearest kit cells (one bench, one convention)", "",
         "Generated by `make beside-report` (`python3 -m cellsynth.beside --write-reports`) "
         "from a fresh run; `make beside` repeats the run into build/beside/ and compares it "
         "with reports/beside_kit.json (tests/test_15_beside.py).", "",
         "## Bench (cellsynth/beside.py, pairs in cells/beside.yaml)", "",
         "- Both cells Magic-extracted by `cellsynth.extract` (ext2spice cthresh 0); ours from "
         "the generator's GDS, the kit's from a copy of the kit's GDS.",
         f"- Corner {b['corner']}: {b['section']}, {b['vdd_v']:g} V, {b['temp_c']:g} C. Every "
         f"input pin driven by its own kit {b['driver']} (kit ngspice netlist, own supply) "
         "from the balance bench's ideal ramps; every output loaded with "
         f"{b['load_pf'] * 1e3:g} fF; the cell has its own VDD and VSS sources.",
         f"- DDPL: {b['period_ns']:g} ns cycles, CK high for the second half, first rail 2 ns "
         f"after CK rises, second rail {b['delta_ps']:g} ps later, every input transition of "
         f"the data word once warm-up then {b['repeats']} measured pass(es); the rails fall "
         "just before CK falls (precharge with the rails low; the Liberty's CK->Y fall tables "
         "are the chain condition, where the rails fall after CK: see the datasheet).",
         "- Kit cell: the toggled input 0 -> 1 -> 0 at the first-rail instants, one warm-up "
         "pair, other inputs at a non-controlling level.",
         "- Delay 50 %-50 % and transition 20-80 % at the cell's own pins. Energy: E_supply = "
         "VDD x Q_VDD over a window from the quiet middle of one precharge to the next "
         "(loads' charge included); E_int = 1/2 VDD (Q_VDD + Q_VSS) - 1/2 C VDD^2 per output "
         "edge, the kit Liberty's internal-energy convention (per DDPL cycle: two edges per "
         "output rail).",
         "- Liberty: the kit Liberty's figures of the kit cell, and ours of the DDPL cell "
         "(views/lib, tables hold the slower rail order), at the table point nearest to the "
         "measured input transition and the load.", ""]
    for cell, r in res["cells"].items():
        o, k = r["ours"], r["theirs"]
        kc = r["kit"]
        L += [f"## {cell} beside {kc}", "",
              f"| figure | {cell} | {kc} |", "|---|---|---|",
              f"| area (LEF SIZE) | {o['area']['width_um']:g} x {o['area']['height_um']:g} = "
              f"{o['area']['area_um2']:.4g} um² ({o['devices']} devices) | "
              f"{k['area']['width_um']:g} x {k['area']['height_um']:g} = "
              f"{k['area']['area_um2']:.4g} um² ({k['devices']} devices) |",
              f"| input transition at the pins (20-80 %) [ps] | {_range_ps(o['input_transition'])} | "
              f"{_range_ps(k['input_transition'])} |"]
        oarcs = list(o["arcs"].items())
        karcs = list(k["arcs"].items())
        n = max(len(oarcs), len(karcs))
        for i in range(n):
            oa = f"{oarcs[i][0]}: {_range_ps(oarcs[i][1]['delay'])}" if i < len(oarcs) else ""
            ka = f"{karcs[i][0]}: {_range_ps(karcs[i][1]['delay'])}" if i < len(karcs) else ""
            L.append(f"| delay 50-50 % [ps] | {oa} | {ka} |")
        for i in range(n):
            oa = (f"{oarcs[i][0]}: {_range_ps(oarcs[i][1]['transition'])}"
                  if i < len(oarcs) else "")
            ka = (f"{karcs[i][0]}: {_range_ps(karcs[i][1]['transition'])}"
                  if i < len(karcs) else "")
            L.append(f"| output transition 20-80 % [ps] | {oa} | {ka} |")
        oe, ke = o["energy"], k["energy"]
        L += [f"| energy per input toggle, E_int / E_supply [fJ] | - (DDPL: per cycle) | rise "
              f"{_range_fj(ke['toggle_rise']['internal'])} / {_range_fj(ke['toggle_rise']['supply'])}; "
              f"fall {_range_fj(ke['toggle_fall']['internal'])} / "
              f"{_range_fj(ke['toggle_fall']['supply'])} |",
              f"| energy per cycle, E_int / E_supply [fJ] | "
              f"{_range_fj(oe['cycle']['internal'])} / {_range_fj(oe['cycle']['supply'])} "
              f"(every cycle, whatever the data) | {_range_fj(ke['cycle']['internal'])} / "
              f"{_range_fj(ke['cycle']['supply'])} (a rise and a fall; a cycle without a toggle "
              f"costs leakage only) |"]
        for who, figs in ((cell, o), (kc, k)):
            lp = figs["liberty"]
            if lp is None:
                L.append(f"| {'our' if who == cell else 'kit'} Liberty ({who}) | not "
                         "characterised yet | |")
                continue
            pt = lp["point"]
            parts = []
            for arc, f in lp["arcs"].items():
                s = f"{arc}: " + ", ".join(
                    x for x in (f"delay {ps(f['delay'])} ps" if "delay" in f else "",
                                f"transition {ps(f['transition'])} ps" if "transition" in f else "",
                                f"energy {fj(f['energy'])} fJ" if "energy" in f else "") if x)
                parts.append(s)
            L.append(f"| {'our' if who == cell else 'kit'} Liberty at {pt['transition_ns']:g} ns / "
                     f"{pt['load_pf'] * 1e3:g} fF ({who}) | " +
                     ("; ".join(parts) if who == cell else "") + " | " +
                     ("; ".join(parts) if who == kc else "") + " |")
        L.append("")
        tog = kit_of(cell)["kit_toggle"]
        ke_l = sum(f.get("energy", 0) for arc, f in k["liberty"]["arcs"].items()
                   if arc.startswith(f"{tog}->"))
        if ke_l:
            L.append(f"Kit Liberty per full cycle (rise + fall internal energy): {fj(ke_l)} fJ, "
                     f"against {fj(ke['cycle']['internal']['mean'])} fJ on this bench "
                     "(extracted, kit-driven edges).")
            L.append("")
    return "\n".join(L) + "\n"


def write(res, md, js):
    md, js = Path(md), Path(js)
    md.parent.mkdir(parents=True, exist_ok=True)
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(json.dumps(res, indent=1) + "\n")
    md.write_text(render(res))
    return md, js


def main(argv=None):
    kit.kit_root()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=["ddpl_buf_x1"])
    ap.add_argument("--write-reports", action="store_true",
                    help="write reports/beside_kit.{md,json} (else build/beside/)")
    a = ap.parse_args(argv)
    res = collect(a.cells)
    if a.write_reports:
        md, js = write(res, REPORT_MD, REPORT_JSON)
        print(f"beside: wrote {md} and {js}")
        return 0
    md, js = write(res, BUILD / "beside" / "beside_kit.md", BUILD / "beside" / "beside_kit.json")
    print(f"beside: wrote {md} and {js}")
    if not REPORT_JSON.exists():
        print(f"beside: {REPORT_JSON} missing (make beside-report)")
        return 1
    committed = json.loads(REPORT_JSON.read_text())
    bad = compare({"cells": {c: v for c, v in committed["cells"].items() if c in a.cells},
                   "bench": committed["bench"]}, res)
    for m in bad:
        print(f"beside: DIFFERS {m}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
