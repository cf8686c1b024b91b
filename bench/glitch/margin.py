#!/usr/bin/env python3
"""Charge-sharing margin of a DDPL gate: how far an output that floats low in evaluation rises
before its evaluation network closes (bench/glitch, issue 6: ddpl_and2_x1 at the fast corner).

A DDPL gate's output is held low in evaluation only by its load until its network closes; a
rail that rises without closing the network (the cell in an intermediate state,
cells.DdplCell.intermediate) can let the dynamic node share its charge with the network's
internal nodes, and the output PMOS then pulls the output up.  This bench drives the cell with
ideal linear ramps (as the characteriser's table points), the smallest table load on each
output, and measures, for every cycle and each output, the highest output voltage (the `level`) from the CK
rise until the rail that closes that output's network reaches 20 % of VDD (below the NMOS
threshold: the network has not yet begun to conduct; for a fast edge, its start), and the
`rise`: the highest level from the first rail's edge on less the level there (the CK rise
kicks a floating output below 0 first: the rise is what the rails add, charge sharing).

Stimulus, per (corner, input transition): for each pair timing (`A>B`: the B pair's rails a gap
after the A pair's, `B>A`, `same`: both pairs at one instant) a train of 17 cycles that holds
every one of the 16 transitions between two-bit words (previous word -> word), each rail pair
first rail then second rail delta later, the rails falling 50 ps after CK begins to fall
(chain order, though faster than the characteriser's chain condition) or, with --rails-first,
before it (every stack node left at 0 V, the hardest case for charge sharing).  The gap
is delta/2 (the DDPL gap of two pairs, as the characteriser's bursts) and, as a stress, delta
(the intermediate state held for the largest skew at which the second rails still follow the
order of the first).  delta = spec ddpl.delta_ps at every corner, as the characteriser.

    .venv/bin/python bench/glitch/margin.py ddpl_and2_x1 [--extracted | --cdl FILE]
        [--netlist FILE] [--corners fast typ slow] [--slews 0 6] [--load-index 0] [--gaps 0.5 1.0]
        [--rails-first] [--jobs 3] [--reuse]

Prints a table and writes build/glitch/<cell>_<kind>.json.  Runs in build/runs/glitch/.
"""
import argparse
import itertools
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cellsynth import BUILD, cdl, spice  # noqa: E402
from cellsynth.char import deck as dk  # noqa: E402
from cellsynth.char import grid  # noqa: E402
from cellsynth.char.cells import ddpl_cell  # noqa: E402
from cellsynth.char.measure import load_wave  # noqa: E402
from cellsynth.char.netlist import Netlist, extracted, schematic, subckt_pins  # noqa: E402
from cellsynth.spec import corner as spec_corner  # noqa: E402
from cellsynth.spec import spec  # noqa: E402

MAX_JOBS = 3
REUSE = False
CLOSE_FRACTION = 0.2      # the window ends when the closing rail is at 20 % of VDD


def words_sequence():
    """17 words holding every transition between two-bit words once (an Eulerian circuit of the
    complete digraph with loops on 4 vertices, fixed)."""
    words = list(itertools.product((0, 1), repeat=2))
    # Hierholzer, written out for a small fixed graph
    seq = []
    used = set()

    def hier(w):
        for n in words:
            if (w, n) not in used:
                used.add((w, n))
                hier(n)
        seq.append(w)
    hier((0, 0))
    seq.reverse()
    assert len(seq) == 17 and len({(a, b) for a, b in zip(seq, seq[1:])}) == 16
    return seq


RAILS_FIRST = False      # --rails-first: the rails fall before CK (inputs low in the precharge)


def plan(cell, corner, transition_ns, gap_frac):
    """(Plan, cycles): the edges and, per cycle, {'t_ck', 'word', 'timing', 'close': {out: t}}."""
    r = dk.ramp_ns(transition_ns, corner)
    delta = spec()["ddpl"]["delta_ps"] * 1e-3
    gap = gap_frac * delta
    (a, an), (b, bn) = cell.pairs
    p = dk.Plan(r, 1.0 + 2 * r)
    cycles = []
    t = 1.0
    for timing in ("A>B", "B>A", "same"):
        for word in words_sequence():
            t_ck = t
            p.edges.append((t, cell.clock, "rise", r))
            t1 = t + r + 0.5
            off = {"A>B": (0.0, gap), "B>A": (gap, 0.0), "same": (0.0, 0.0)}[timing]
            rises = []
            for (tr, cr), bit, o in zip(cell.pairs, word, off):
                first, second = (tr, cr) if bit else (cr, tr)
                rises += [(t1 + o, first), (t1 + o + delta, second)]
            rises.sort()
            for tt, rail in rises:
                p.edges.append((tt, rail, "rise", r))
            # which rail closes each output (the first edge after which its network is closed)
            close, state = {}, set()
            for tt, rail in rises:
                state.add(rail)
                for o in cell.outputs:
                    if o not in close and cell.closes(o, state):
                        close[o] = tt
            t_fall = rises[-1][0] + r + 1.0
            if RAILS_FIRST:                            # the rails fall, then CK
                for k, rail in enumerate(cell.inputs):
                    p.edges.append((t_fall + 0.001 * k, rail, "fall", r))
                t_fall += r + 0.5
            p.edges.append((t_fall, cell.clock, "fall", r))
            for rail in cell.inputs if not RAILS_FIRST else ():   # after CK (chain order)
                p.edges.append((t_fall + r / 2 + 0.05, rail, "fall", r))
            cycles.append({"t_ck": t_ck, "word": word, "timing": timing, "close": close,
                           "t_first": rises[0][0]})
            t = t_fall + 2 * r + 1.5
    p.stop = t
    return p, cycles


def run_one(job):
    netlist, cellname, corner, i1, gap_frac, load_pf, tag = job
    cell = ddpl_cell(cellname)
    tr = grid.axes(corner)[0][i1]
    p, cycles = plan(cell, corner, tr, gap_frac)
    vdd = spec_corner(corner)["vdd_v"]
    text, names = dk.deck(netlist, cell, corner, p, load_pf)
    run_dir = BUILD / "runs" / "glitch" / f"{cellname}_{tag}" / f"{corner}_i{i1}_g{gap_frac}"
    if not (REUSE and (run_dir / "wave.txt").is_file()
            and (run_dir / "deck.sp").read_text() == text):
        spice.run(text, run_dir, name="deck")
    w = load_wave(run_dir / "wave.txt", names)
    t = w["time"] * 1e9
    res = []
    for c in cycles:
        for o in cell.outputs:
            v = w[f"v({dk.node(o)})"]
            sel = (t >= c["t_ck"]) & (t <= c["close"][o] + CLOSE_FRACTION * p.ramp)
            k = np.argmax(v[sel])
            # the rise from the level where the first rail begins to rise (after the CK edge's
            # kick): what charge sharing adds
            v0 = float(np.interp(c["t_first"], t, v))
            late = sel & (t >= c["t_first"])
            res.append({"out": o, "word": "".join(map(str, c["word"])), "timing": c["timing"],
                        "vmax": float(v[sel][k]), "t_after_ck": float(t[sel][k] - c["t_ck"]),
                        "rise": float(v[late].max()) - v0})
    worst = max(res, key=lambda x: x["vmax"])
    worst_rise = max(res, key=lambda x: x["rise"])
    return {"corner": corner, "i1": i1, "transition_ns": tr, "gap_frac": gap_frac,
            "load_pf": load_pf, "vdd": vdd, "worst": worst, "worst_rise": worst_rise,
            "by_out": {o: max((x for x in res if x["out"] == o), key=lambda x: x["vmax"])
                       for o in cell.outputs},
            "cycles": res}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--extracted", action="store_true", help="build/extract/<cell>/<cell>.pex.spice")
    g.add_argument("--cdl", type=Path, help="another CDL of the cell (a design variant)")
    g.add_argument("--netlist", type=Path, help="another extracted netlist of the cell")
    ap.add_argument("--corners", nargs="+", default=["fast", "typ", "slow"])
    ap.add_argument("--slews", nargs="+", type=int, default=[0, 6], help="index_1 indices")
    ap.add_argument("--load-index", type=int, default=0, help="index_2 index")
    ap.add_argument("--gaps", nargs="+", type=float, default=[0.5, 1.0], help="pair gap / delta")
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--tag", default=None)
    ap.add_argument("--rails-first", action="store_true",
                    help="the rails fall before CK (stack nodes left at 0 V), not after it")
    ap.add_argument("--reuse", action="store_true", help="measure again a run folder whose deck "
                    "is the same (no simulation)")
    a = ap.parse_args(argv)
    global REUSE, RAILS_FIRST
    REUSE, RAILS_FIRST = a.reuse, a.rails_first
    if a.extracted:
        nl, kind = extracted(a.cell), "extracted"
    elif a.netlist:
        nl, kind = extracted(a.cell, a.netlist), "extracted_" + a.netlist.stem
    elif a.cdl:
        c = cdl.load(a.cell, a.cdl)
        text = cdl.to_spice(c)
        nl, kind = Netlist(a.cell, "schematic", str(a.cdl), text, subckt_pins(text, a.cell)), a.cdl.stem
    else:
        nl, kind = schematic(a.cell), "schematic"
    tag = a.tag or kind
    jobs = [(nl, a.cell, c, i1, gf, grid.axes(c)[1][a.load_index], tag)
            for c in a.corners for i1 in a.slews for gf in a.gaps]
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, MAX_JOBS))) as ex:
        out = list(ex.map(run_one, jobs))
    print(f"{a.cell} ({kind}, {nl.source}): highest output level before its network closes, "
          f"load {out[0]['load_pf'] * 1e3:g} fF, 16 word transitions x pair timings A>B, B>A, same")
    print("| corner | VDD | transition [ns] | gap/delta | worst level [mV] | % VDD | output | word | timing | worst rise [mV] (output word timing) |"
          + "".join(f" {o} worst [mV] |" for o in ddpl_cell(a.cell).outputs))
    print("|---|---|---|---|---|---|---|---|---|---|" + "---|" * len(ddpl_cell(a.cell).outputs))
    for r in out:
        wst = r["worst"]
        print(f"| {r['corner']} | {r['vdd']} | {r['transition_ns']} | {r['gap_frac']} | "
              f"{wst['vmax'] * 1e3:.1f} | {100 * wst['vmax'] / r['vdd']:.1f} | {wst['out']} | "
              f"{wst['word']} | {wst['timing']} | {r['worst_rise']['rise'] * 1e3:.1f} "
              f"({r['worst_rise']['out']} {r['worst_rise']['word']} {r['worst_rise']['timing']}) |"
              + "".join(f" {x['vmax'] * 1e3:.1f} ({x['word']} {x['timing']}) |" for x in r["by_out"].values()))
    f = BUILD / "glitch" / f"{a.cell}_{tag}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(out, indent=1))
    print(f"wrote {f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
