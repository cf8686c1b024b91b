"""One-page datasheet per cell (issue 6 item 8): reports/datasheets/<cell>.md, its plots as SVG
in build/datasheets/.

    python3 -m cellsynth.views.datasheet [CELL ...]            # write reports/datasheets/<cell>.md
    python3 -m cellsynth.views.datasheet --out DIR [CELL ...]  # the Markdown into DIR instead
    python3 -m cellsynth.views.datasheet --plots [CELL ...]    # the SVGs only (build/datasheets/)
    python3 -m cellsynth.views.datasheet --balance-summary     # reports/datasheets/balance.json
                                                               # from build/balance/balance.json
                                                               # and build/balance/gates.json
    python3 -m cellsynth.views.datasheet --check [CELL ...]    # regenerate into build/datasheets/,
                                                               # compare with the committed files

The Markdown comes from committed inputs only (and the kit's own files under $PDK_ROOT):
views/lib/udpl_cellsynth_{typ,slow,fast}.lib, views/lef/<cell>.lef, cells/<cell>.cdl (pins),
cells/beside.yaml (function table, kit cell, the stated table point),
reports/datasheets/balance.json (the balance figures, a rounded summary of `make balance`'s
build/balance/balance.json and `make balance-gates`'s build/balance/gates.json; the check of
`make all` compares it with the buffers' sweep and the gates' CI point, gates_ci.json) and reports/beside_kit.json (`make beside-report`), and the kit's
Liberty and LEF for the kit cell.  Figures carry 4 significant digits (NED/NSD 3), so the file is
the same wherever it is regenerated; tests/test_16_datasheet.py regenerates it and compares.
The plots need the balance bench's traces (build/runs/balance/, `make balance`): every
supply-current trace of the cell over one cycle (every input transition, both load cases,
every measured repetition) and CV(t) across them.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from .. import BUILD, ROOT, beside, cdl, kit, paths
from ..spec import corner as spec_corner
from ..spec import spec
from . import liberty, svg

OUT = ROOT / "reports" / "datasheets"
PLOTS = BUILD / "datasheets"
BALANCE_SUMMARY = OUT / "balance.json"
BALANCE_JSON = BUILD / "balance" / "balance.json"          # make balance: the buffers, the kit cell
GATES_JSON = BUILD / "balance" / "gates.json"              # make balance-gates: the gates' sweep
GATES_CI_JSON = BUILD / "balance" / "gates_ci.json"        # make balance-gates-ci: their CI point
CORNERS = ("typ", "slow", "fast")
KEEP = ("E_avg", "E_min", "E_max", "NED", "NSD", "CV_avg", "CV_eval_avg", "t_cv_over_ns")


def g4(x):
    return f"{x:.4g}"


def fF(x_pf):
    return g4(x_pf * 1e3)


def ps(x_ns):
    return f"{x_ns * 1e3:.1f}"


def fJ(x_pj):
    return g4(x_pj * 1e3)


# ---------------------------------------------------------------------------------------
# balance summary (a committed input, from make balance)
# ---------------------------------------------------------------------------------------

def balance_summary(path=BALANCE_JSON, gates=GATES_JSON):
    """{'source', 'points': {cell: [{section, temp_c, mf, E_avg_fJ, ..., NED, NSD, ...}]}}
    of a balance.json and the gates' JSON (their points that the first does not hold; the
    other rail orders left out), rounded (4 significant digits, NED/NSD/CV 3).  From the
    gates' CI point only (gates_ci.json) the summary names the gates 'partial': a comparison
    then looks only at the points it has."""
    data = json.loads(Path(path).read_text())
    extra = json.loads(Path(gates).read_text()) if gates and Path(gates).exists() else {}
    have = {k.split("|")[0] for k in data}
    added = {k: r for k, r in extra.items() if k not in data and len(k.split("|")) == 4}
    data = dict(data, **added)
    pts = {}
    for key, r in data.items():
        c, s, t, mf = key.split("|")
        n = r["np"]
        p = {"section": s, "temp_c": int(t), "mf": float(mf)}
        for k in KEEP:
            v = n[k]
            if k.startswith("E_"):
                p[f"{k}_fJ"] = beside.sig(v * 1e15, 6)
            elif k.startswith("t_"):
                p[k] = round(v, 2)
            else:
                p[k] = beside.sig(v, 3)
        pts.setdefault(c, []).append(p)
    for c in pts:
        pts[c].sort(key=lambda p: (p["section"], p["mf"] != spec()["balance"]["mismatch_factor"],
                                   p["temp_c"], p["mf"]))
    src = [f"{Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path}"]
    if added:
        src.append(f"{Path(gates).relative_to(ROOT) if Path(gates).is_relative_to(ROOT) else gates}")
    out = {"source": " + ".join(src) + " (make balance, make balance-gates), numpy figures",
           "points": dict(sorted(pts.items()))}
    if added and Path(gates).name == GATES_CI_JSON.name:
        out["partial"] = sorted({k.split("|")[0] for k in added} - have)
    return out


def fresh_summary():
    """The summary of what `make all` ran: the buffers' sweep and the gates' CI point."""
    return balance_summary(BALANCE_JSON, GATES_CI_JSON if GATES_CI_JSON.exists() else GATES_JSON)


def compare_balance(committed, fresh):
    """Differences between two balance summaries: E within the balance report's E_REL, NED/NSD
    within max(FIG_REL x value, FIG_ABS) (cellsynth/balance/report.py), CV within 5 % or 0.002,
    the time over the CV threshold within 0.05 ns."""
    from ..balance import report
    bad = []
    partial = set(fresh.get("partial", []))
    for c, cps in committed["points"].items():
        fps = {(p["section"], p["temp_c"], p["mf"]): p for p in fresh["points"].get(c, [])}
        if c in partial and not fps:
            bad.append(f"{c}: not in the fresh figures")
        for p in cps:
            k = (p["section"], p["temp_c"], p["mf"])
            if k not in fps and c in partial:
                continue                  # the gates' other points: make balance-gates
            if k not in fps:
                bad.append(f"{c} {k}: not in the fresh figures")
                continue
            f = fps[k]
            for name, v in p.items():
                if name in ("section", "temp_c", "mf"):
                    continue
                fv = f[name]
                if name.startswith("E_"):
                    tol = report.E_REL * abs(fv)
                elif name in ("NED", "NSD"):
                    tol = max(report.FIG_REL * abs(fv), report.FIG_ABS)
                elif name.startswith("CV"):
                    tol = max(0.05 * abs(fv), 0.002)
                else:
                    tol = 0.05
                if not abs(v - fv) <= tol:
                    bad.append(f"{c} {k} {name}: committed {v:.6g}, fresh {fv:.6g} "
                               f"(tolerance {tol:.3g})")
    return bad


# ---------------------------------------------------------------------------------------
# readers
# ---------------------------------------------------------------------------------------

def _nearest_index(axis, x):
    return min(range(len(axis)), key=lambda i: abs(axis[i] - x))


def _lib_path(corner, lib_dir=None):
    return (Path(lib_dir) / paths.liberty(corner).name) if lib_dir else paths.liberty(corner)


def lib_cell(corner, cell, lib_dir=None):
    return liberty.read(_lib_path(corner, lib_dir)).one("cell", cell)


def in_corner(cell, corner, lib_dir=None):
    """Is the cell in that corner's Liberty (a cell that could not be characterised at a corner
    is left out of its file and named in its header, UNMET.md says why)?"""
    return any(g.name == cell for g in liberty.read(_lib_path(corner, lib_dir)).find("cell"))


def cycle_fractions(text, cell):
    """{('A', 'Y') or ('A', 'hidden'): fraction} of one DDPL cycle, from the Liberty header's
    closure ("<cell> cycle: A -> Y 1, A hidden 1/2, ..."): the share of the legal rail orders
    in which that arc (or that input rail's hidden power) happens."""
    from fractions import Fraction
    m = re.search(rf"^\s+{re.escape(cell)} cycle: (.+)$", text, re.M)
    if not m:
        raise SystemExit(f"datasheet: no '{cell} cycle:' line in the Liberty header")
    out = {}
    for item in m.group(1).split(", "):
        w = item.split()
        key = (w[0], w[2]) if w[1] == "->" else (w[0], "hidden")
        out[key] = float(Fraction(w[-1]))
    return out


def corner_figures(cell, corner, point, lib_dir=None):
    """Delays, transitions, energies of every arc, CK's hidden energy, leakage, pin
    capacitances of one corner at the table point nearest to `point` (Liberty units: ns, pF,
    pJ, pW)."""
    c = lib_cell(corner, cell, lib_dir)
    out = {"arcs": {}, "pins": {}, "point": None,
           "fractions": cycle_fractions(_lib_path(corner, lib_dir).read_text(), cell)}
    for pin in c.find("pin"):
        a = pin.attrs
        if a.get("direction") == "input":
            rng = [float(x) for d in ("rise", "fall")
                   for x in pin.complex.get(f"{d}_capacitance_range", [[a[f"{d}_capacitance"]]])[0]]
            out["pins"][pin.name] = {
                "rise": float(a["rise_capacitance"]), "fall": float(a["fall_capacitance"]),
                "range": [min(rng), max(rng)],
                "clock": a.get("clock") == "true"}
            for ip in pin.find("internal_power"):
                for d in ("rise", "fall"):
                    g = ip.find(f"{d}_power")
                    if g:
                        i1 = g[0].floats("index_1")[0]
                        i = _nearest_index(i1, point["transition_ns"])
                        out["pins"][pin.name][f"hidden_{d}_pj"] = g[0].floats("values")[0][i]
        else:
            out["pins"][pin.name] = {"max_cap": float(a["max_capacitance"])}
            for tg in pin.find("timing"):
                rel = tg.attrs["related_pin"]
                for d in ("rise", "fall"):
                    g = tg.find(f"cell_{d}")
                    if not g:
                        continue
                    i1, i2 = g[0].floats("index_1")[0], g[0].floats("index_2")[0]
                    i = _nearest_index(i1, point["transition_ns"])
                    j = _nearest_index(i2, point["load_pf"])
                    out["point"] = (i1[i], i2[j])
                    arc = out["arcs"].setdefault((rel, pin.name, d), {"type": tg.attrs["timing_type"]})
                    arc["delay"] = g[0].floats("values")[i][j]
                    arc["transition"] = tg.one(f"{d}_transition").floats("values")[i][j]
            for ip in pin.find("internal_power"):
                rel = ip.attrs["related_pin"]
                for d in ("rise", "fall"):
                    g = ip.find(f"{d}_power")
                    if g:
                        i1, i2 = g[0].floats("index_1")[0], g[0].floats("index_2")[0]
                        i = _nearest_index(i1, point["transition_ns"])
                        j = _nearest_index(i2, point["load_pf"])
                        out["arcs"].setdefault((rel, pin.name, d), {})["energy"] = \
                            g[0].floats("values")[i][j]
    out["leakage_pw"] = float(c.attrs["cell_leakage_power"])
    out["area"] = float(c.attrs["area"]) if "area" in c.attrs else None
    return out


def cycle_energy_pj(f, period_ns):
    """Internal energy of one DDPL cycle from the Liberty, as its header closes it: CK's hidden
    energy + each evaluation arc's rise energy x the fraction of the rail orders in which it
    happens + each input rail's hidden rise x its fraction + both precharge arcs + leakage x
    period."""
    fr = f["fractions"]
    e = 0.0
    for pin, p in f["pins"].items():
        if p.get("clock"):
            e += p.get("hidden_rise_pj", 0.0) + p.get("hidden_fall_pj", 0.0)
        else:
            e += p.get("hidden_rise_pj", 0.0) * fr.get((pin, "hidden"), 0.0)
    for (rel, o, d), a in f["arcs"].items():
        e += a.get("energy", 0.0) * (fr.get((rel, o), 0.0) if d == "rise" else 1.0)
    return e + f["leakage_pw"] * 1e-12 * period_ns * 1e-9 * 1e12


def kit_point(kit_cell, corner, point, toggle):
    """The kit cell's Liberty figures at the same point (delay, transition, energy per arc)."""
    lib = liberty.read(kit.stdcell_lib(corner))
    r = beside.liberty_point(lib, kit_cell, point["transition_ns"], point["load_pf"])
    return {k: v for k, v in r["arcs"].items() if k.startswith(f"{toggle}->")}


# ---------------------------------------------------------------------------------------
# the page
# ---------------------------------------------------------------------------------------

def render(cell, lib_dir=None, balance=None, beside_json=None):
    d = beside.data()
    entry = beside.kit_of(cell)
    kc = entry["kit"]
    point = d["sheet_point"]
    sub = cdl.load(cell)
    period_ns = spec()["block_reg4"]["clock_period_ns"]
    figs = {c: corner_figures(cell, c, point, lib_dir) if in_corner(cell, c, lib_dir) else None
            for c in CORNERS}
    NC = "not characterised (UNMET.md)"

    def col(c, fn):
        return fn(figs[c]) if figs[c] else NC
    w, h = beside.lef_size(paths.lef(cell).read_text(), cell)
    kw, kh = beside.lef_size(kit.stdcell_lef().read_text(), kc)
    bal = json.loads(Path(balance or BALANCE_SUMMARY).read_text())["points"]
    bj = json.loads(Path(beside_json or beside.REPORT_JSON).read_text())
    bs = bj["cells"].get(cell)
    pt = figs["typ"]["point"]
    kit_typ = kit_point(kc, "typ", {"transition_ns": pt[0], "load_pf": pt[1]}, entry["kit_toggle"])
    mf0 = spec()["balance"]["mismatch_factor"]
    ours_pts = bal.get(cell, [])
    kit_pts = bal.get(kc, [])

    def bpt(pts, t, mf):
        return next((p for p in pts if p["temp_c"] == t and p["mf"] == mf), None)

    rails = [(p, o) for (p, o, dd), a in figs["typ"]["arcs"].items() if dd == "rise"]
    L = [f"# {cell}", "",
         f"DDPL (delay-based dual-rail precharge logic) cell, {entry['logic']}. "
         "Generated by `make datasheets` (`python3 -m cellsynth.views.datasheet`) from "
         "views/lib, views/lef, cells/" + f"{cell}.cdl, cells/beside.yaml, "
         "reports/datasheets/balance.json and reports/beside_kit.json: do not edit.", ""]
    # headline
    b27 = bpt(ours_pts, 27, mf0)
    k27 = bpt(kit_pts, 27, mf0)
    a_rise = [a for (p, o, dd), a in figs["typ"]["arcs"].items() if dd == "rise"]
    a_fall = [a for (p, o, dd), a in figs["typ"]["arcs"].items() if dd == "fall"]
    kr = next((v for k, v in kit_typ.items() if k.endswith(" rise")), {})
    kf = next((v for k, v in kit_typ.items() if k.endswith(" fall")), {})
    L += [f"## Headline (typ corner, {g4(pt[0])} ns input transition, {fF(pt[1])} fF load)", "",
          f"| figure | {cell} | {kc} (kit) |", "|---|---|---|",
          f"| area | {w:g} x {h:g} = {w * h:.4g} um² ({len(sub.devices)} devices) | "
          f"{kw:g} x {kh:g} = {kw * kh:.4g} um² |",
          f"| delay, output rise | {' / '.join(ps(a['delay']) for a in a_rise)} ps (rail -> output, "
          f"evaluation) | {ps(kr.get('delay', 0) * 1e9)} ps |",
          f"| delay, output fall | {' / '.join(ps(a['delay']) for a in a_fall)} ps (CK fall -> "
          f"output, precharge, chain condition) | {ps(kf.get('delay', 0) * 1e9)} ps |",
          f"| internal energy per operation (Liberty) | {fJ(cycle_energy_pj(figs['typ'], period_ns))} "
          f"fJ per DDPL cycle, whatever the data | "
          f"{fJ((kr.get('energy', 0) + kf.get('energy', 0)) * 1e12)} fJ per full cycle "
          f"(rise {fJ(kr.get('energy', 0) * 1e12)}, fall {fJ(kf.get('energy', 0) * 1e12)}) |"]
    if b27 and k27:
        L.append(f"| energy per cycle, balance bench (27 C, C_L1 2 fF, MF {mf0:g}) | "
                 f"{g4(b27['E_avg_fJ'])} fJ (NED {b27['NED']:.3g}, NSD {b27['NSD']:.3g}) | "
                 f"{g4(k27['E_min_fJ'])}-{g4(k27['E_max_fJ'])} fJ by data (NED "
                 f"{k27['NED']:.3g}, NSD {k27['NSD']:.3g}) |")
    if bs:
        o, k = bs["ours"], bs["theirs"]
        L.append(f"| beside-kit bench (typ, kit-driven edges, {bj['bench']['load_pf'] * 1e3:g} fF; "
                 "reports/beside_kit.md) | "
                 + ", ".join(f"{a} {ps(v['delay']['mean'] * 1e9)} ps" for a, v in o["arcs"].items()
                             if "(second)" not in a and not a.startswith("A_N") and "Y_N" not in a)
                 + f"; {g4(o['energy']['cycle']['internal']['mean'] * 1e15)} fJ per cycle | "
                 + ", ".join(f"{a} {ps(v['delay']['mean'] * 1e9)} ps" for a, v in k["arcs"].items())
                 + f"; {g4(k['energy']['cycle']['internal']['mean'] * 1e15)} fJ per full cycle |")
    L.append("")
    # pins
    L += ["## Pins", "",
          "| pin | direction | capacitance typ rise / fall [fF] | range typ (every case) [fF] | "
          "slow rise / fall [fF] | fast rise / fall [fF] |", "|---|---|---|---|---|---|"]
    dirs = {"I": "input", "O": "output", "B": "supply"}
    for p in sub.pins:
        dr = dirs[sub.pininfo.get(p, "B")]
        t = figs["typ"]["pins"].get(p)
        if t and "rise" in t:
            extra = " (clock)" if t["clock"] else ""
            L.append(f"| {p} | {dr}{extra} | {fF(t['rise'])} / {fF(t['fall'])} | "
                     f"{fF(t['range'][0])}-{fF(t['range'][1])} | "
                     + " | ".join(col(c, lambda f: f"{fF(f['pins'][p]['rise'])} / {fF(f['pins'][p]['fall'])}")
                                  for c in ("slow", "fast")) + " |")
        elif t:
            L.append(f"| {p} | {dr} | max load {fF(t['max_cap'])} | | | |")
        else:
            L.append(f"| {p} | {dr} | | | | |")
    L += ["", "## Function (DDPL)", ""]
    rows = entry["function"]
    L += ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    L += ["| " + " | ".join(r) + " |" for r in rows[1:]]
    L += ["", "A bit is the order of the two rails: the rail that rises first carries it, the "
          f"other rises about delta ({spec()['ddpl']['delta_ps']} ps) later; both rails "
          "evaluate and precharge every cycle. Inputs must be low while CK is low (no footer): "
          "each input rail's setup_rising (fall) and hold_rising (rise) arcs to CK in the "
          "Liberty check it.",
          ""]
    # corners
    hdr = []
    for c in CORNERS:
        sc = spec_corner(c)
        hdr.append(f"{c} ({sc['section']}, {sc['vdd_v']:g} V, {sc['temp_c']:g} C)")
    pts = {c: figs[c]["point"] for c in CORNERS if figs[c]}
    L += [f"## Delays and energies at three corners ({g4(pt[0])} ns input transition, "
          f"{fF(pt[1])} fF load)", "",
          "Liberty (views/lib) at the table point " + ", ".join(
              f"{c} {g4(pts[c][0])} ns / {fF(pts[c][1])} fF" if c in pts else f"{c} {NC}"
              for c in CORNERS) + ". "
          "The tables hold the slower of the two rail orders (rail first or second, max); the "
          "characteriser keeps only that one in the Liberty. The faster order is measured by the "
          "beside-kit bench (typ only, below). Precharge arcs (CK fall -> output fall) are in the "
          "chain condition: the input rails fall after CK, as in a DDPL block.", "",
          "| figure | " + " | ".join(hdr) + " |", "|---|" + "---|" * len(CORNERS)]
    for key in figs["typ"]["arcs"]:
        rel, o, dd = key
        L.append(f"| {rel} -> {o} {dd}: delay [ps] | "
                 + " | ".join(col(c, lambda f: ps(f["arcs"][key]["delay"])) for c in CORNERS) + " |")
        L.append(f"| {rel} -> {o} {dd}: transition 20-80 % [ps] | "
                 + " | ".join(col(c, lambda f: ps(f["arcs"][key]["transition"])) for c in CORNERS) + " |")
        L.append(f"| {rel} -> {o} {dd}: internal energy [fJ] | "
                 + " | ".join(col(c, lambda f: fJ(f["arcs"][key]["energy"])) for c in CORNERS) + " |")
    for p, v in figs["typ"]["pins"].items():
        if "hidden_rise_pj" in v:
            L.append(f"| {p} rise, hidden (no output switches) [fJ] | "
                     + " | ".join(col(c, lambda f: fJ(f["pins"][p]["hidden_rise_pj"])) for c in CORNERS) + " |")
    L.append("| leakage (mean of the static states) [pW] | "
             + " | ".join(col(c, lambda f: g4(f["leakage_pw"])) for c in CORNERS) + " |")
    L.append(f"| internal energy per DDPL cycle ({period_ns:g} ns; the above, each evaluation arc "
             "and input hidden rise weighted by its share of the rail orders, as the Liberty "
             "header closes it) [fJ] | "
             + " | ".join(col(c, lambda f: fJ(cycle_energy_pj(f, period_ns))) for c in CORNERS) + " |")
    L.append("")
    if bs:
        o = bs["ours"]
        L += ["Both rail orders on the beside-kit bench (typ, "
              f"{ps(o['input_transition']['mean'] * 1e9)} ps input edges, "
              f"{bj['bench']['load_pf'] * 1e3:g} fF, rails low before CK falls): "
              + "; ".join(f"{a} {ps(v['delay']['mean'] * 1e9)} ps" for a, v in o["arcs"].items())
              + ".", ""]
    # balance
    L += ["## Power balance (balance bench; reports/balance.md, reports/balance_gates.md)", "",
          f"Extracted cell, every input through a kit {spec()['balance']['input_driver']}, "
          f"{spec()['balance']['section']}, {spec()['balance']['vdd_v']:g} V; C_L1 = "
          f"{spec()['balance']['c_l1_ff']:g} fF on one rail and MF x C_L1 on the other, both ways; "
          "E per cycle over every input transition, repeated.", "",
          "| T [C] | MF | E_avg [fJ] | E min-max [fJ] | NED | NSD | CV_avg | "
          f"{kc} E min-max [fJ] | {kc} NED |", "|---|---|---|---|---|---|---|---|---|"]
    for p in ours_pts:
        kp = bpt(kit_pts, p["temp_c"], p["mf"])
        L.append(f"| {p['temp_c']} | {p['mf']:g} | {g4(p['E_avg_fJ'])} | "
                 f"{g4(p['E_min_fJ'])}-{g4(p['E_max_fJ'])} | {p['NED']:.3g} | {p['NSD']:.3g} | "
                 f"{p['CV_avg']:.3g} | "
                 + (f"{g4(kp['E_min_fJ'])}-{g4(kp['E_max_fJ'])} | {kp['NED']:.3g} |" if kp
                    else "- | - |"))
    mfs = sorted(p["mf"] for p in ours_pts if p["temp_c"] == 27)
    if mfs:
        L += ["", "NED at 27 C by mismatch factor: " + ", ".join(
            f"MF {m:g}: {bpt(ours_pts, 27, m)['NED']:.3g}" for m in mfs) + "."]
    L.append("")
    # beside
    if bs:
        o, k = bs["ours"], bs["theirs"]
        L += [f"## Beside the kit's {kc} (reports/beside_kit.md)", "",
              "Both Magic-extracted by the project's extractor, one bench: kit-driven inputs, "
              f"{bj['bench']['load_pf'] * 1e3:g} fF on every output, {bj['bench']['corner']}.", "",
              f"| figure | {cell} | {kc} |", "|---|---|---|",
              f"| area [um²] | {o['area']['area_um2']:.4g} | {k['area']['area_um2']:.4g} |",
              "| delays [ps] | " + "; ".join(f"{a} {ps(v['delay']['mean'] * 1e9)}"
                                            for a, v in o["arcs"].items()) + " | "
              + "; ".join(f"{a} {ps(v['delay']['mean'] * 1e9)}" for a, v in k["arcs"].items()) + " |",
              f"| internal energy [fJ] | {g4(o['energy']['cycle']['internal']['mean'] * 1e15)} per "
              "DDPL cycle | rise toggle "
              f"{g4(k['energy']['toggle_rise']['internal']['mean'] * 1e15)}, fall toggle "
              f"{g4(k['energy']['toggle_fall']['internal']['mean'] * 1e15)}, full cycle "
              f"{g4(k['energy']['cycle']['internal']['mean'] * 1e15)} |",
              f"| kit Liberty at {g4(k['liberty']['point']['transition_ns'])} ns / "
              f"{g4(k['liberty']['point']['load_pf'] * 1e3)} fF | - | "
              + "; ".join(f"{a} {ps(v['delay'] * 1e9)} ps, {g4(v['energy'] * 1e15)} fJ"
                          for a, v in k["liberty"]["arcs"].items()) + " |", ""]
    # plots
    L += ["## Plots (drawn by `make datasheets` into build/datasheets/, not committed)", "",
          f"![supply current, every transition](../../build/datasheets/{cell}_idd.svg)", "",
          f"![CV(t) of the supply current](../../build/datasheets/{cell}_cv.svg)", "",
          f"`build/datasheets/{cell}_idd.svg`: the cell's VDD current over one cycle, every "
          f"input transition, both load cases and every measured repetition (27 C, MF {mf0:g}); "
          f"`build/datasheets/{cell}_cv.svg`: CV(t) = std / |mean| across those traces.", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------------------

def plots(cell, out_dir=PLOTS):
    """Draw <cell>_idd.svg and <cell>_cv.svg from the balance traces at 27 C, MF =
    mismatch_factor; returns the paths (raises if the traces are missing: run make balance)."""
    import numpy as np
    from ..balance import metrics
    b = spec()["balance"]
    point = BUILD / "runs" / "balance" / cell / f"{b['section']}_27C_MF{b['mismatch_factor']:g}"
    dirs = sorted(p for p in point.glob("*") if (p / "manifest.json").exists())
    if not dirs:
        raise SystemExit(f"datasheet: no balance traces in {point} (run make balance)")
    parts = [metrics.cycle_currents(*metrics.load(d)) for d in dirs]
    grid = parts[0][0] * 1e9
    series, mats = [], []
    for (g, mat, labels) in parts:
        mats.append(mat)
        for row, lab in zip(mat, labels):
            case, trans, _ = lab.split(":")
            series.append((list(grid), list(row * 1e6), f"{case} {trans}"))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    man = metrics.load(dirs[0])[0]
    ev = [x * 1e9 for x in man["eval_phase"]]
    idd = svg.line_plot(series, title=f"{cell}: VDD current over one cycle, every transition "
                        f"(27 C, MF {b['mismatch_factor']:g})",
                        xlabel="time from the quiet middle of the precharge [ns]",
                        ylabel="I(VDD) [uA]",
                        notes=[f"CK high {ev[0]:g}-{ev[1]:g} ns", f"{len(series)} traces"])
    cv, mean, std = metrics.cv_curve(np.vstack(mats))
    cvs = svg.line_plot([(list(grid), [float(x) for x in cv], "CV(t)")],
                        title=f"{cell}: CV(t) of the supply current across {len(series)} traces",
                        xlabel="time from the quiet middle of the precharge [ns]",
                        ylabel="CV = std / |mean|", logy=True, ylim=(1e-6, 1e2),
                        notes=[f"CK high {ev[0]:g}-{ev[1]:g} ns"])
    p1, p2 = out_dir / f"{cell}_idd.svg", out_dir / f"{cell}_cv.svg"
    p1.write_text(idd)
    p2.write_text(cvs)
    return [p1, p2]


def write(cell, out_dir=OUT, **kw):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{cell}.md"
    p.write_text(render(cell, **kw))
    return p


def main(argv=None):
    kit.kit_root()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", type=Path, help="folder of the Markdown (default reports/datasheets)")
    ap.add_argument("--plots", action="store_true", help="draw the SVGs only")
    ap.add_argument("--balance-summary", action="store_true",
                    help=f"write {BALANCE_SUMMARY.relative_to(ROOT)} from {BALANCE_JSON.relative_to(ROOT)}")
    ap.add_argument("--check", action="store_true",
                    help="regenerate into build/datasheets and compare with the committed files")
    a = ap.parse_args(argv)
    if a.balance_summary:
        BALANCE_SUMMARY.parent.mkdir(parents=True, exist_ok=True)
        gates = GATES_JSON if GATES_JSON.exists() else GATES_CI_JSON    # the full sweep if made
        BALANCE_SUMMARY.write_text(json.dumps(balance_summary(BALANCE_JSON, gates), indent=1) + "\n")
        print(f"datasheet: wrote {BALANCE_SUMMARY}")
        return 0
    if not a.cells:
        ap.error("name the cells")
    if a.plots:
        for c in a.cells:
            for p in plots(c):
                print(f"datasheet: drew {p}")
        return 0
    if a.check:
        bad = []
        fresh = fresh_summary()
        bad += [f"balance summary: {m}" for m in
                compare_balance(json.loads(BALANCE_SUMMARY.read_text()), fresh)]
        for c in a.cells:
            p = write(c, PLOTS)
            com = OUT / f"{c}.md"
            if not com.exists() or com.read_text() != p.read_text():
                bad.append(f"{c}: {com.relative_to(ROOT)} differs from the regenerated {p} "
                           "(make datasheets)")
            for q in plots(c):
                print(f"datasheet: drew {q}")
        for m in bad:
            print(f"datasheet: {m}")
        return 1 if bad else 0
    for c in a.cells:
        print(f"datasheet: wrote {write(c, a.out or OUT)}")
        for q in plots(c):
            print(f"datasheet: drew {q}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
