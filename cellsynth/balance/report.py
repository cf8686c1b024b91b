"""Collect the two measurement paths of a sweep, check that they agree, write the report.

Agreement of .meas (ngspice) and metrics.py (numpy) -- both integrate the same current
samples over the same windows with the trapezoid rule, each by its own code: ngspice's .meas
AVG times the window length (its trapezoid over the samples inside the window), numpy's
trapezoid with the window's ends interpolated (the ends lie in the quiet precharge, so the
two differ there by the leakage current over part of one step).  Until issue 6 .meas used
INTEG, Simpson's rules wherever the steps are equal: its weights alias the current spikes
that the maximum step under-resolves, by data word (cellsynth/balance/run.py), and the
AND's NED read 1.28e-4 by .meas against 1.39e-4 by numpy.
  * E, each (case, measured cycle): within E_REL = 1e-3 relative (what the two rules
    differed by at the 3 ps step; with one rule on both paths the difference is far below).
  * NED, NSD: within max(FIG_REL * value, FIG_ABS), FIG_REL = 5 %, FIG_ABS = 5e-6.  What is
    left between the paths enters NED and NSD directly.  5 % / 5e-6 leaves margin and still
    catches any error in a window, a sign, VDD or a formula, which moves the figures by far
    more.
"""
import copy
import datetime
import json
from pathlib import Path

from . import gate, metrics
from . import run as brun

E_REL = 1e-3
FIG_REL = 0.05
FIG_ABS = 5e-6


def collect(run_dirs):
    """{'meas': .meas figures, 'np': numpy figures, 'manifest'} of one run point (its decks,
    one per load case, or one folder)."""
    dirs = [run_dirs] if isinstance(run_dirs, (str, Path)) else list(run_dirs)
    man, meas = None, {}
    for d in dirs:
        m, q = brun.load_run(d)
        if man is None:
            man = copy.deepcopy(m)
        else:
            man["cases"].update(m["cases"])
        meas.update(q)
    return {"meas": brun.balance_meas_figures(man, meas), "np": metrics.figures(dirs),
            "manifest": man}


def agreement(fig):
    """Disagreements (list of strings) between the .meas and numpy figures of one run point."""
    m, n = fig["meas"], fig["np"]
    bad = []
    for case, row in n["E_cycles"].items():
        for lab, es in row.items():
            for j, e in enumerate(es):
                em = m["E_cycles"][case][lab][j]
                if abs(em - e) > E_REL * abs(e):
                    bad.append(f"E {case} {lab} #{j}: meas {em:.6e} vs numpy {e:.6e}")
    for k in ("NED", "NSD"):
        tol = max(FIG_REL * abs(n[k]), FIG_ABS)
        if abs(m[k] - n[k]) > tol:
            bad.append(f"{k}: meas {m[k]:.6e} vs numpy {n[k]:.6e} (tol {tol:.2e})")
    return bad


def max_rel_de(r):
    m, n = r["meas"], r["np"]
    return max(abs(m["E_cycles"][c][l][j] - e) / abs(e)
               for c, row in n["E_cycles"].items() for l, es in row.items()
               for j, e in enumerate(es))


def energy_gate(key, r):
    """E_avg gate of a run point: (status, failures); status 'pass', 'FAIL' or '-' (no
    nominal stored for the point: not gated).  A point of another rail order (a fifth key
    element) is gated against the nominal of its (cell, section, temperature, MF)."""
    c, s, t, mf = key[:4]
    nom = gate.energy_nominal(c, s, t, mf)
    if nom is None:
        return "-", []
    bad = gate.check_energy(r["np"]["E_avg"], nom)
    return ("FAIL" if bad else "pass"), bad


def extended_summary(path, lim=None):
    """Markdown lines: per cell and section, the worst NED / NSD over the temperatures of an
    extended-sweep JSON (build/balance/extended.json from `make balance-extended`)."""
    lim = lim or gate.limits()
    data = json.loads(Path(path).read_text())
    rows = {}
    for key, r in data.items():
        c, s, t, mf = key.split("|")
        n = r["np"]
        w = rows.setdefault((c, s, mf), {"NED": (-1, None), "NSD": (-1, None), "temps": []})
        w["temps"].append(int(t))
        for k in ("NED", "NSD"):
            if n[k] > w[k][0]:
                w[k] = (n[k], t)
    out = ["## Extended sweep (`make balance-extended`, not run in CI)", "",
           f"From {Path(path).name}: worst figure over the temperatures, per model section.", "",
           "| cell | section | MF | temps [C] | worst NED (at C) | worst NSD (at C) | gate |",
           "|---|---|---|---|---|---|---|"]
    for (c, s, mf), w in sorted(rows.items(), key=lambda x: (not x[0][0].startswith("ddpl"), x[0])):
        ok = w["NED"][0] <= lim["NED"] and w["NSD"][0] <= lim["NSD"]
        out.append(f"| {c} | {s} | {mf} | {', '.join(map(str, sorted(w['temps'])))} | "
                   f"{w['NED'][0]:.3e} ({w['NED'][1]}) | {w['NSD'][0]:.3e} ({w['NSD'][1]}) | "
                   f"{'pass' if ok else 'FAIL'} |")
    return out + [""]


def _fj(x):
    return f"{x * 1e15:.4f}"


def _ps(v):
    return "-" if v is None else f"{v[0] * 1e12:.1f}-{v[1] * 1e12:.1f}"


def _order(results, cells):
    return sorted(results, key=lambda k: (cells.index(k[0]), k[1], k[3] != 3, k[2], k[3],
                                          k[4] if len(k) > 4 else ""))


def _cellname(key):
    """The cell column: the cell, and its rail order if the point has one."""
    return key[0] if len(key) < 5 else f"{key[0]} ({key[4]})"


def key_str(key):
    c, s, t, m = key[:4]
    return "|".join([c, s, str(t), f"{m:g}"] + list(key[4:]))


def _first_manifest_per_cell(results, keys):
    out = {}
    for k in keys:
        out.setdefault(k[0], results[k]["manifest"])
    return out


def render(results, title, lim=None, notes=(), extra=()):
    """Markdown report.  results: {(cell, section, temp, mf): collect()}."""
    lim = lim or gate.limits()
    cells = sorted({k[0] for k in results}, key=lambda c: (not c.startswith("ddpl"), c))
    keys = _order(results, cells)
    any_man = results[keys[0]]["manifest"]
    tm = any_man["timing"]
    w0 = any_man["windows"][0]
    q = w0["t0"] - w0["cycle"] * tm["period"]
    labels = sorted({w["label"] for w in any_man["windows"]})
    reps = len(any_man["windows"]) // max(1, len(labels))
    out = [f"# {title}", "",
           f"Generated by `python3 -m cellsynth.balance` on {datetime.date.today()}.", "",
           "## Setup", "",
           "- Netlists: Magic extraction with parasitic capacitances (`cellsynth.extract`, "
           "ext2spice cthresh 0); sg13g2_buf_1 (the CMOS reference) extracted the same way "
           "from the kit's GDS.",
           f"- Inputs: every input pin of every instance "
           f"({', '.join(sorted({p for k in keys for x in results[k]['manifest']['cases'].values() for p in x['inputs']}))}) is "
           f"driven by its own {any_man['driver']['cell']} (spec balance.input_driver) from the "
           f"kit's ngspice netlist ({any_man['driver']['source']}), fed by ideal ramps of "
           f"{tm['ramp'] * 1e12:.1f} ps 0-100 %; the drivers have their own supply, "
           "E counts only the cell's own VDD source (one per instance).",
           f"- VDD {any_man['vdd']} V; clock period {tm['period'] * 1e9:g} ns, duty {tm['duty']}; "
           f"DDPL rails {tm['delta'] * 1e12:g} ps apart, first rail {tm['in_delay'] * 1e9:g} ns "
           f"after CK rises (at the drivers' inputs).",
           *[f"- {c}: data words {' '.join(map(lambda b: ''.join(map(str, b)) if isinstance(b, list) else str(b), m['bits']))}: "
             f"every input transition ({len({w['label'] for w in m['windows']})}: "
             f"{', '.join(sorted({w['label'] for w in m['windows']}))}) "
             f"{len(m['windows']) // len({w['label'] for w in m['windows']})} times, measured; "
             f"the first {m['windows'][0]['cycle']} cycles (cycle 0 from the DC operating point) "
             f"settle the cell and are not ({len(m['windows'])} cycles per load case)."
             for c, m in _first_manifest_per_cell(results, keys).items()],
           f"- Cycle windows: from {q * 1e9:g} ns after the cycle's CK fall (the quiet middle "
           f"of the precharge) to the same point one period later: each holds CK rise, the "
           "rails' rise and fall and the next precharge, and ends on no edge.",
           "- Loads: DDPL `yl1` = C_L1 on Y, MF x C_L1 on Y_N; `ynl1` swapped. "
           "CMOS buffer: `xl1` = C_L1 on X, `xl2` = MF x C_L1. C_L1 = spec balance.c_l1_ff; "
           "one deck per load case.",
           "- E = VDD x integral of the cell's VDD current over a window; NED, NSD over every "
           "measured cycle of both load cases; CV(t) = std/|mean| of the supply current across "
           f"those traces at each {any_man['tstep'] * 1e12:g} ps sample of the window, "
           "summarised over the window and over the evaluation phase (CK high).",
           f"- ngspice method=gear, output step {any_man['tstep'] * 1e12:g} ps, max internal "
           f"step {any_man['tmax'] * 1e12:g} ps; E by `.meas integ` and again by numpy "
           "(`cellsynth/balance/metrics.py`) from the wrdata traces.",
           *[f"- {n}" for n in notes],
           "", "## Figures (numpy; .meas agrees, see below)", "",
           "| cell | section | T [C] | MF | E_avg [fJ] | E_min [fJ] | E_max [fJ] | NED | NSD | "
           "CV_max | CV_avg | CV_eval_avg | t(CV>10%) [ns] | NED/NSD gate | E gate |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for key in keys:
        n = results[key]["np"]
        g = gate.check(n, lim)
        eg, _ = energy_gate(key, results[key])
        out.append(f"| {_cellname(key)} | {key[1]} | {key[2]} | {key[3]:g} | {_fj(n['E_avg'])} | "
                   f"{_fj(n['E_min'])} | {_fj(n['E_max'])} | {n['NED']:.3e} | {n['NSD']:.3e} | "
                   f"{n['CV_max']:.3g} | {n['CV_avg']:.4f} | {n['CV_eval_avg']:.4f} | "
                   f"{n['t_cv_over_ns']:.2f} | "
                   f"{'pass' if not g else 'FAIL (' + ', '.join(gate.failed_figures(n, lim)) + ')'} | "
                   f"{eg} |")
    out += ["", f"NED/NSD gate (cellsynth/balance/limits.yaml): NED <= {lim['NED']:g}, "
            f"NSD <= {lim['NSD']:g}. The CMOS reference is expected to fail it.",
            "E gate: E_avg within the window of the cell's stored nominal (limits.yaml "
            "`energy`; `-`: no nominal stored for that cell or point).", "",
            "Reading CV: t(CV>10%) is the time per cycle during which the supply current "
            "depends on the data by more than 10 %; for a DDPL cell it should stay within the "
            "window between the two rails (about delta, ref. 000 section V). A CV_max near 1 "
            "there means half the traces carry the first rail's current spike and the other "
            "half none yet (std = mean). The CMOS buffer's CV also counts its state-dependent "
            "leakage between edges.", "",
            "## Input edges at the cell's pins (kit driver), 20-80 % [ps], min-max over the "
            "measured cycles", "",
            "| cell | T [C] | MF | pin | rise | fall |", "|---|---|---|---|---|---|"]
    for key in keys:
        for pin, e in results[key]["np"]["input_edges_20_80"].items():
            out.append(f"| {_cellname(key)} | {key[2]} | {key[3]:g} | {pin} | {_ps(e['rise'])} | "
                       f"{_ps(e['fall'])} |")
    out += ["", "## Energy per cycle [fJ] (numpy / .meas, mean over the repetitions)", ""]
    for key in keys:
        r = results[key]
        labs = list(next(iter(r["np"]["E"].values())).keys())
        out.append(f"**{_cellname(key)} {key[1]} {key[2]} C MF {key[3]:g}** (largest spread between "
                   f"repetitions of one transition: {r['np']['repeat_spread']:.1e})")
        out.append("")
        out.append("| load case | " + " | ".join(labs) + " |")
        out.append("|---|" + "---|" * len(labs))
        for case, row in r["np"]["E"].items():
            out.append(f"| {case} | " + " | ".join(
                f"{_fj(row[l])} / {_fj(r['meas']['E'][case][l])}" for l in labs) + " |")
        out.append("")
    out += list(extra)
    out += ["## .meas against numpy", "",
            f"Tolerances: E {E_REL:g} relative per cycle; NED and NSD max({FIG_REL:g} x value, "
            f"{FIG_ABS:g}) (why: cellsynth/balance/report.py). |i| at the window ends: the "
            "largest supply current at any window end over the peak current.", "",
            "| cell | section | T [C] | MF | max rel. dE | NED meas / numpy | NSD meas / numpy | "
            "|i| at window ends | agree |",
            "|---|---|---|---|---|---|---|---|---|"]
    for key in keys:
        r = results[key]
        m, n = r["meas"], r["np"]
        out.append(f"| {_cellname(key)} | {key[1]} | {key[2]} | {key[3]:g} | {max_rel_de(r):.2e} | "
                   f"{m['NED']:.4e} / {n['NED']:.4e} | {m['NSD']:.4e} / {n['NSD']:.4e} | "
                   f"{n['boundary_current_rel']:.1e} | {'yes' if not agreement(r) else 'NO'} |")
    return "\n".join(out) + "\n"


def to_json(results):
    return json.dumps({key_str(k): {"meas": r["meas"], "np": r["np"]}
                       for k, r in results.items()}, indent=1)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def stored_figures(cell, path=None):
    """{(section, temp, mf): {'E_avg', 'NED', 'NSD', 'CV_avg'}} of a cell from limits.yaml
    `measured` (the figures recorded when its nominal was stored), for a side-by-side table
    whose sweep did not run that cell."""
    import yaml
    data = yaml.safe_load(Path(path or gate.LIMITS).read_text()).get("measured") or {}
    out = {}
    sec = (yaml.safe_load(Path(path or gate.LIMITS).read_text()).get("energy") or {}) \
        .get(cell, {}).get("section", "mos_tt")
    for t, x in (data.get(cell) or {}).items():
        out[(sec, int(t), 3)] = x
    for m, x in (data.get(f"{cell}_mf_27C") or {}).items():
        out[(sec, 27, m)] = x
    return {k: {"E_avg": v["E_avg_fJ"] * 1e-15, "NED": v["NED"], "NSD": v["NSD"],
                "CV_avg": v.get("CV_avg", float("nan"))} for k, v in out.items()}


def render_side_by_side(results, cells, notes=(), lim=None, stored=()):
    """Markdown: per run point, E_avg, NED, NSD and CV_avg of every cell side by side (the
    gates beside ddpl_buf_x1), with each cell's gates; rail-order points after the rest.
    stored: cells whose figures come from limits.yaml `measured` (not run by this sweep)."""
    lim = lim or gate.limits()
    results = dict(results)
    for c in stored:
        for p, f in stored_figures(c).items():
            results.setdefault((c, *p), {"np": f, "stored": True})
    cells = [c for c in cells if any(k[0] == c for k in results)]
    pts = sorted({k[1:] for k in results if k[0] in cells},
                 key=lambda p: (len(p) > 3, p[0], p[2] != 3, p[1], p[2], p[3:]))
    out = ["# Power balance of the DDPL gates beside ddpl_buf_x1 (extracted)", "",
           f"Generated by `python3 -m cellsynth.balance --side-by-side` (`make balance-gates`) "
           f"on {datetime.date.today()}.  Bench: cellsynth/balance (every input through the "
           "kit's sg13g2_buf_1, whole-cycle windows from the quiet middle of one precharge to "
           "the next, every input transition repeated: 4 transitions of the buffer's bit, all "
           "16 of the gates' two-bit word, each twice after the settling cycles; loads C_L1 on Y "
           "and MF x C_L1 on Y_N and swapped).  Rail order: by default the first rails of A and "
           "B rise at the same instant and the second rails delta later; `A_first` / `B_first` "
           "move the other pair's rails delta/2 later.", "",
           f"Limits (cellsynth/balance/limits.yaml): NED <= {lim['NED']:g}, NSD <= {lim['NSD']:g}; "
           "E_avg within the window of the stored nominal.  Figures from numpy; .meas against "
           "numpy (report.agreement) below.",
           *[f"{n}" for n in notes], "",
           "| section | T [C] | MF | order | " + " | ".join(
               f"{c} E_avg [fJ] | NED | NSD | CV_avg" for c in cells) + " |",
           "|---|---|---|---|" + "---|---|---|---|" * len(cells)]
    bad = []
    for p in pts:
        row = [p[0], str(p[1]), f"{p[2]:g}", p[3] if len(p) > 3 else "same instant"]
        for c in cells:
            r = results.get((c, *p))
            if r is None:
                row += ["-"] * 4
                continue
            n = r["np"]
            g = gate.check(n, lim)
            eg, _ = energy_gate((c, *p), r) if not r.get("stored") else ("-", [])
            if g or eg == "FAIL":
                bad.append(f"{c} {p}: {', '.join(g) or 'E gate'}")
            row += [f"{_fj(n['E_avg'])}{'' if eg != 'FAIL' else ' (E FAIL)'}",
                    f"{n['NED']:.2e}{' FAIL' if 'NED' in gate.failed_figures(n, lim) else ''}",
                    f"{n['NSD']:.2e}{' FAIL' if 'NSD' in gate.failed_figures(n, lim) else ''}",
                    f"{n['CV_avg']:.4f}"]
        out.append("| " + " | ".join(row) + " |")
    out += ["", "Every point passes the NED / NSD and E gates." if not bad else
            "Points that fail a gate: " + "; ".join(bad), ""]
    dis = [f"{_cellname(k)} {k[1]} {k[2]} C MF {k[3]:g}: {m}" for k in sorted(
        (k for k in results if not results[k].get("stored") and k[0] in cells), key=str)
        for m in agreement(results[k])]
    out += [".meas against numpy: " + ("every point agrees." if not dis else
                                        "; ".join(dis) + " (the two paths disagree beyond the "
                                        f"tolerance: {FIG_REL:g} x value or {FIG_ABS:g})."), ""]
    if stored:
        out += [f"Figures of {', '.join(stored)}: recorded in cellsynth/balance/limits.yaml "
                "`measured` (same bench and layout; not run by this invocation).", ""]
    out += ["## Worst figure per cell", "", "| cell | worst NED (point) | worst NSD (point) | "
            "E_avg range [fJ] | largest spread between repetitions |", "|---|---|---|---|---|"]
    for c in cells:
        ks = [k for k in results if k[0] == c]
        kn = max(ks, key=lambda k: results[k]["np"]["NED"])
        ks2 = max(ks, key=lambda k: results[k]["np"]["NSD"])
        es = [results[k]["np"]["E_avg"] for k in ks]
        rs = [results[k]["np"]["repeat_spread"] for k in ks if "repeat_spread" in results[k]["np"]]
        out.append(f"| {c} | {results[kn]['np']['NED']:.2e} ({'|'.join(map(str, kn[1:]))}) | "
                   f"{results[ks2]['np']['NSD']:.2e} ({'|'.join(map(str, ks2[1:]))}) | "
                   f"{_fj(min(es))}-{_fj(max(es))} | "
                   f"{(f'{max(rs):.1e}' if rs else 'stored')} |")
    return "\n".join(out) + "\n"
