"""python3 -m cellsynth.balance [--extended] [--report FILE] [--json FILE] [CELL ...]

Extracts the cells (ours from build/gds, building it with the layout generator if missing;
the reference sg13g2_buf_1 from a copy of the kit's GDS), runs the sweep of spec balance
(section, temps_c; --extended: balance.extended sections x temps_c) at balance.vdd_v with
UDPL_JOBS (default 3) one-thread ngspice runs, recomputes every figure with numpy, checks
.meas against numpy and gates our cells' NED / NSD against limits.yaml.
Exit status 1 if the two paths disagree, a cell did not work, or one of our cells fails the gate.
"""
import argparse
import sys
import time

from .. import BUILD, extract
from ..spec import spec
from . import gate, report
from . import run as brun

REFERENCE = "sg13g2_buf_1"


def main(argv=None):
    from cellsynth import kit
    kit.kit_root()          # an unknown kit is nokit: nothing is read or written
    ap = argparse.ArgumentParser(description="power balance sweep")
    ap.add_argument("cells", nargs="*", default=["ddpl_buf_x1"])
    ap.add_argument("--extended", action="store_true", help="spec balance.extended sweep")
    ap.add_argument("--report", help="markdown report (default build/balance/<sweep>.md)")
    ap.add_argument("--json", help="figures as JSON (default build/balance/<sweep>.json)")
    ap.add_argument("--with-extended", metavar="JSON",
                    help="add a summary of an earlier extended sweep's JSON to the report")
    a = ap.parse_args(argv)
    b = spec()["balance"]
    sections = b["extended"]["sections"] if a.extended else [b["section"]]
    temps = b["extended"]["temps_c"] if a.extended else b["temps_c"]
    name = "extended" if a.extended else "balance"
    t0 = time.time()
    nets = {c: extract.ensure(c) for c in a.cells}
    nets[REFERENCE] = extract.extract_kit(REFERENCE)
    dirs = brun.sweep(nets, sections, temps, b["vdd_v"])
    results = {k: report.collect(d) for k, d in dirs.items()}
    secs = time.time() - t0
    bad = []
    for (c, s, t), r in sorted(results.items()):
        n = r["np"]
        g = gate.check(n)
        print(f"{c:14s} {s:7s} {t:5}C  E_avg {n['E_avg'] * 1e15:8.4f} fJ  NED {n['NED']:.3e}  "
              f"NSD {n['NSD']:.3e}  CV_max {n['CV_max']:.3g}  CV_avg {n['CV_avg']:.4f}  "
              f"gate {'pass' if not g else 'FAIL'}")
        for m in report.agreement(r):
            bad.append(f"{c} {s} {t}C .meas vs numpy: {m}")
        for m in n["functional_errors"]:
            bad.append(f"{c} {s} {t}C not working: {m}")
        if c != REFERENCE:
            bad += [f"{c} {s} {t}C gate: {m}" for m in g]
    title = ("Power balance, extended sweep" if a.extended
             else f"Power balance of {', '.join(a.cells)} (extracted)")
    extra = report.extended_summary(a.with_extended) if a.with_extended else []
    notes = [f"Sweep: {len(dirs)} ngspice runs, {secs:.0f} s wall with {brun.jobs()} jobs."]
    md = report.write(a.report or BUILD / "balance" / f"{name}.md",
                      report.render(results, title, notes=notes, extra=extra))
    js = report.write(a.json or BUILD / "balance" / f"{name}.json", report.to_json(results))
    print(f"report {md}\njson   {js}\n{len(dirs)} runs in {secs:.1f} s")
    for m in bad:
        print(f"ERROR {m}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
