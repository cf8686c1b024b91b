"""python3 -m cellsynth.balance [--extended] [--report FILE] [--json FILE] [CELL ...]

Extracts the cells (ours from build/gds, building it with the layout generator if missing;
the reference sg13g2_buf_1 from a copy of the kit's GDS) and runs the balance bench
(cellsynth/balance/run.py: kit drivers on every input, whole-cycle windows, every input
transition repeated) with UDPL_JOBS (default 3) one-thread ngspice runs, one per load case:

  default     our cells: spec balance.section at every balance.temps_c with MF =
              balance.mismatch_factor, and every MF of balance.mf_sweep at MF_SWEEP_TEMP_C;
              the reference at MF = mismatch_factor and every temperature (side by side)
  --extended  spec balance.extended sections x temps_c, MF = mismatch_factor, both cells
  --orders    also, for a cell of two input pairs, the other rail orders between the pairs
              (run.ORDERS: A's rails delta/2 before B's, and B's before A's) at MF =
              mismatch_factor and MF_SWEEP_TEMP_C; the default bench raises both pairs' first
              rails at the same instant
  --side-by-side FILE   a short table of every cell's figures per point, side by side
              (reports/balance_gates.md: the gates beside ddpl_buf_x1)

Every figure is recomputed with numpy and checked against .meas; our cells are gated on NED /
NSD (limits.yaml `limits`) and E_avg against their nominal (limits.yaml `energy`; in the
default sweep every point of our cells must have one).
Exit status 1 if the two paths disagree, a cell did not work, or one of our cells fails a gate.
"""
import argparse
import sys
import time

from .. import BUILD, extract
from ..spec import spec
from . import gate, report
from . import run as brun

REFERENCE = "sg13g2_buf_1"
MF_SWEEP_TEMP_C = 27          # spec balance.mf_sweep: "both ways, at 27 C"


def default_points():
    """(points of our cells, points of the reference) of the default sweep."""
    b = spec()["balance"]
    ours = brun.points([b["section"]], b["temps_c"], {MF_SWEEP_TEMP_C: b["mf_sweep"]})
    ref = brun.points([b["section"]], b["temps_c"])
    return ours, ref


def order_points(cell, net):
    """The rail-order points of a cell (none for a cell of one input pair)."""
    b = spec()["balance"]
    pins = brun.subckt_pins(net, cell)
    if len(brun.input_pairs(pins)) < 2:
        return []
    return [(b["section"], MF_SWEEP_TEMP_C, b["mismatch_factor"], o) for o in brun.ORDERS]


def extended_points():
    e = spec()["balance"]["extended"]
    p = brun.points(e["sections"], e["temps_c"])
    return p, p


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(description="power balance sweep")
    ap.add_argument("cells", nargs="*", default=["ddpl_buf_x1"])
    ap.add_argument("--extended", action="store_true", help="spec balance.extended sweep")
    ap.add_argument("--report", help="markdown report (default build/balance/<sweep>.md)")
    ap.add_argument("--json", help="figures as JSON (default build/balance/<sweep>.json)")
    ap.add_argument("--orders", action="store_true", help="also the other rail orders (2 pairs)")
    ap.add_argument("--ci-point", action="store_true",
                    help="our cells at MF = mismatch_factor and MF_SWEEP_TEMP_C only (the point "
                         "the CI tests of the gates gate; the reference as usual)")
    ap.add_argument("--side-by-side", metavar="FILE", help="side-by-side summary (markdown)")
    ap.add_argument("--note", action="append", default=[], help="a line for the side-by-side report")
    ap.add_argument("--stored", nargs="*", default=[], metavar="CELL",
                    help="cells shown in the side-by-side table from limits.yaml `measured` "
                         "instead of being run")
    ap.add_argument("--with-extended", metavar="JSON",
                    help="add a summary of an earlier extended sweep's JSON to the report")
    a = ap.parse_args(argv)
    ours, ref = extended_points() if a.extended else default_points()
    if a.ci_point:
        b = spec()["balance"]
        ours = [(b["section"], MF_SWEEP_TEMP_C, b["mismatch_factor"])]
    name = "extended" if a.extended else "balance"
    t0 = time.time()
    nets = {}
    for c in a.cells:
        net = extract.ensure(c)
        nets[c] = (net, ours + (order_points(c, net) if a.orders and not a.extended else []))
    nets[REFERENCE] = (extract.extract_kit(REFERENCE), ref)
    dirs = brun.sweep(nets, None, spec()["balance"]["vdd_v"])
    results = {k: report.collect(d) for k, d in dirs.items()}
    secs = time.time() - t0
    bad = []
    for key, r in sorted(results.items(), key=lambda x: (x[0][0], x[0][1], x[0][2], x[0][3],
                                                        x[0][4] if len(x[0]) > 4 else "")):
        c, s, t, mf = key[:4]
        if len(key) > 4:
            s = f"{s} {key[4]}"
        n = r["np"]
        g = gate.check(n)
        eg, ebad = report.energy_gate(key, r)
        print(f"{c:14s} {s:7s} {t:5}C MF {mf:g}  E_avg {n['E_avg'] * 1e15:8.4f} fJ  "
              f"NED {n['NED']:.3e}  NSD {n['NSD']:.3e}  CV_avg {n['CV_avg']:.4f}  "
              f"CV_eval_avg {n['CV_eval_avg']:.4f}  gate {'pass' if not g else 'FAIL'}  E {eg}")
        for m in report.agreement(r):
            bad.append(f"{c} {s} {t}C MF {mf:g} .meas vs numpy: {m}")
        for m in n["functional_errors"]:
            bad.append(f"{c} {s} {t}C MF {mf:g} not working: {m}")
        if c != REFERENCE:
            bad += [f"{c} {s} {t}C MF {mf:g} gate: {m}" for m in g]
            if eg == "FAIL" or (eg == "-" and not a.extended):
                bad += [f"{c} {s} {t}C MF {mf:g} E gate: {m}" for m in
                        (ebad or gate.check_energy(n["E_avg"], None))]
    title = ("Power balance, extended sweep" if a.extended
             else f"Power balance of {', '.join(a.cells)} (extracted)")
    extra = report.extended_summary(a.with_extended) if a.with_extended else []
    runs = sum(len(v) for v in dirs.values())
    sim = sum(brun.elapsed(d) for v in dirs.values() for d in v)
    notes = [f"Sweep: {runs} one-thread ngspice runs, {sim:.0f} s of ngspice time in all "
             f"(about {sim / brun.jobs() / 60:.1f} min wall on {brun.jobs()} jobs); this "
             f"invocation {secs:.0f} s (runs whose deck had not changed were reused)."]
    md = report.write(a.report or BUILD / "balance" / f"{name}.md",
                      report.render(results, title, notes=notes, extra=extra))
    js = report.write(a.json or BUILD / "balance" / f"{name}.json", report.to_json(results))
    if a.side_by_side:
        sb = report.write(a.side_by_side, report.render_side_by_side(
            results, list(a.stored) + [c for c in a.cells], notes=notes + a.note, stored=a.stored))
        print(f"side-by-side {sb}")
    print(f"report {md}\njson   {js}\n{runs} runs in {secs:.1f} s")
    for m in bad:
        print(f"ERROR {m}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
