# udpl-cellsynth

Power-balanced **DDPL** (delay-based dual-rail precharge logic) standard cells for the IHP
SG13G2 130 nm open kit, and the Python layout synthesiser that draws them from hand-written CDL.
A DDPL bit is the order in which two rails rise after CK rises, Δ apart; both rails precharge
and evaluate every cycle, so the energy per cycle does not depend on the data, even with unequal
rail loads (papers: `../shared/references`).

Cells signed off through every view (the Makefile's `CELLS`): `ddpl_buf_x1` and `ddpl_buf_x2`
(DDPL NOT/BUFFER in two drives; the NOT is the same cell with its output rails swapped),
`ddpl_and2_x1` (AND/NAND; OR/NOR is the same cell with its rails swapped) and `ddpl_xor2_x1`
(XOR/XNOR), each with fan-in balanced halves: layout by the engine, kit DRC alone and in the
abutment array, kit LVS, Magic extraction, post-layout simulation against the Verilog model,
LEF, Liberty typ/slow/fast, Verilog, the independent bench, power balance, the kit cell beside
it and a datasheet (`reports/datasheets/`).  The buffers' balance is the spec sweep beside
sg13g2_buf_1 (`make balance`); the gates' is their own sweep with the other rail orders
(`make balance-gates`; `make all` runs their 27 C MF 3 point).  Binding numbers (corners,
SDC, derates, limits, gates) are the project's own `spec/library.yaml`, which the main job
reads (a clone with nothing beside it builds and signs off the library); `tests/test_01b_spec.py` compares every value with the specification,
`../shared/spec/library.yaml`.  What is not yet met is in [UNMET.md](UNMET.md).

## Set-up and use (a fresh machine of the `chip` kind: tools and kit in the image)

Build and sign off the library (the main job):

```
make all
```

Run the tests (CI runs exactly this, see `.ci/run`):

<!-- test-command -->
```
make test
```
<!-- /test-command -->

Each works on its own in a new shell: the first target that needs Python makes the
project's venv (`.venv`, from `requirements.txt`) and every recipe runs that interpreter.
(`make test` first runs `make all`, then `pytest -n 4 tests`; make runs three stages at a
time, `--jobs=3` in the Makefile.)  Outputs go to `build/`
(never committed).  Lay out any hand-written CDL of sg13_lv_nmos / sg13_lv_pmos M lines with
`.venv/bin/python -m cellsynth.layout --cdl FILE CELL` (GDS in `build/gds/`).  Committed views: `views/lef`, `views/lib`, `views/verilog`; short
reports in `reports/`, one datasheet per cell in `reports/datasheets/`.

## The tree

| stage | module | data |
|---|---|---|
| technology | `cellsynth/tech/` | `sg13g2_rules.yaml` (every rule with kit ID, value, deck file), `sg13g2_layers.yaml`, `sg13g2_row.yaml` |
| schematic | `cellsynth/cdl.py` | `cells/<cell>.cdl` (hand-written; the CDL alone is enough, no placement file) |
| analysis | `cellsynth/netlist.py` | fingers (m, nf, folding to the row band), pin pairs X/X_N, the mirror map of a dual-rail cell by graph isomorphism, and its cross nets (moved nets that touch both halves) |
| devices | `cellsynth/devices.py` | MOS fingers and diffusions (stepped, dog-bone), Cont/Via1 stacks, ntap/ptap strips, dantenna, the axis shield of a mirrored cell |
| place | `cellsynth/place.py` | columns (P over N, same gate first), order and orientations computed under two objectives (fewest breaks, or fewest nets over any point of the row); exhaustive up to 7 columns, beyond from a greedy and a spectral start by iterated local search (counts, a fixed seed); slots and x from the rules; half A and its mirror image |
| route | `cellsynth/route.py` | negotiated-congestion maze router (PathFinder) on GatPoly/Metal1/Metal2, every resource checked against the rules; mirrored cells route half A and its image, cross nets whole |
| finish | `cellsynth/finish.py` | same-net gaps filled, minimum areas grown, pin pieces |
| layout | `cellsynth/layout.py` | the pipeline: tries by count (channel height, placement objective, contact coverage, lattice offset, negotiation schedule), repair rounds after the own check, rails, ties, wells, implants, GDS (gdstk, fixed timestamp) |
| sign-off | `cellsynth/signoff/` | kit DRC and LVS, abutment array, row conventions, XOR vs kit, LEF vs GDS, own geometric check (`geomcheck.py`), the engine suite (`make suite`, `cells/suite.yaml`) |
| symmetry | `cellsynth/symmetry.py` | Magic extraction of dual-rail cells: pair capacitances and cross-half couplings |
| benchmark | `bench/engine/` | `make bench-engine`: generation time and memory against transistor count, area beside the kit |
| extraction | `cellsynth/extract.py` | Magic, `ext2spice cthresh 0` |
| post-layout sim | `cellsynth/postsim.py` | ngspice vs the Verilog model |
| views | `cellsynth/views/` | LEF, Liberty, Verilog |
| characterisation | `cellsynth/char/` | ngspice on the extracted netlist |
| independent bench | `bench/indep/` | its own decks and parser: shares no code with `cellsynth/char` |
| routed block | `cellsynth/block.py`, `blocks/` | Yosys + OpenROAD (ORFS), kit DRC/LVS, OpenSTA |
| power balance | `cellsynth/balance/` | E, NED, NSD, CV(t); numpy recomputation from raw traces |
| beside the kit | `cellsynth/beside.py` | `cells/beside.yaml` (each cell's nearest kit cell, the bench's load and corner): both cells Magic-extracted by `cellsynth.extract` and run on one bench (kit sg13g2_buf_1 drivers, the same load, typ); area, delays, energy per operation, both Liberties at the nearest table point.  `make beside` (in `all`, about 20 s) runs into `build/beside/` and compares with the committed `reports/beside_kit.json`; `make beside-report` rewrites `reports/beside_kit.{md,json}` |
| datasheets | `cellsynth/views/datasheet.py`, `cellsynth/views/svg.py` | `reports/datasheets/<cell>.md` from committed inputs (views/lib, views/lef, the CDL's pins, `cells/beside.yaml`, `reports/beside_kit.json`, `reports/datasheets/balance.json`); plots (supply-current traces, CV(t)) as plain-Python SVG in `build/datasheets/`.  `make datasheets` rewrites them (and the balance summary from `build/balance/balance.json`); `make datasheets-check` (in `all`) regenerates into `build/` and compares |

### The synthesis engine

`python3 -m cellsynth.layout --cdl FILE CELL` lays out any subckt of sg13_lv_nmos /
sg13_lv_pmos M lines (an optional `<cell>.yaml` beside the CDL may hold one hint, `first_try`,
the try that closed last time: the search starts there and wraps, so a stale hint costs time,
never a layout; `--no-hints` ignores it, as the benchmark does) (`cells/suite.yaml` lists the suite that CI signs off with the kit's DRC
and LVS; `build/reports/suite.md` has its table).  Each try places the fingers, routes, closes
same-net gaps, grows minimum areas and runs the own geometric check; a fault makes the
resources at it dearer and every net is routed again (repair rounds, by count); a try that
does not close gives way to the next (a taller channel, the placement with the fewest nets
over any point instead of the narrowest, contacts over part of the fingers, a shifted lattice,
another negotiation schedule; a negotiation that finds no new fewest count of conflicts in 25
rounds gives up).  A dual-rail cell whose halves are the same
circuit under the pin swap is placed and routed as mirror images (the DDPL buffers and the
XOR).  Where a net the swap moves touches both halves (the XOR's input rails A, A_N: the
cross nets) it cannot cross the axis as its image's image, so the cross nets are routed as
whole nets and every other net as mirror images (the others pay for a cross net on their
image; the finishing adds an image only where it is clear).  The AND's halves are not
isomorphic: it is drawn as one piece.  The halves of a cell routed as mirror images are
kept from coupling (Magic measures it: `make symmetry`, gate 10 aF between the halves'
dynamic nodes):
- the placer puts no dynamic node at the axis: neither its diffusion nor, where the halves
  share a supply diffusion there, its gate beside it (either costs more than any order's
  diffusion breaks, so a break elsewhere in the half is taken instead);
- where the gates beside the axis do carry dynamic nodes (ddpl_buf_x1), a GatPoly line of CK
  runs on the axis across the channel (`devices.axis_shields`): 6.7 aF (25 aF without it);
- a shared supply diffusion on the axis has its Metal1 strap drawn on through the row band
  to the channel (`devices.axis_straps`): ddpl_buf_x2's XA–XAN 5.2 aF (34.8 aF without those
  two pieces; 45.5 aF in the narrower 3.84 um placement with XA's gates facing across the
  axis contact);
- the dynamic nodes take no Metal2 (above the channel nothing would stand between a route
  and its image), except in a cell with cross nets, whose crossings need the channel's
  tracks too (the XOR did not close in its first 51 tries without it; its XY-XYN coupling
  is 0 aF).
Among the orientations with the fewest breaks the placer takes the shortest wire length (up
to 7 columns it keeps four paths per end state).  Metal2 is used inside a cell where the
router needs it, always under OBS in the LEF.

Tests are numbered from primitives up (`tests/test_00_devices.py` … `test_16_datasheet.py`);
test inputs written here are in `tests/cases/`, broken layouts are made by `tests/damage.py`.

## Row conventions (in numbers, um; compared with the kit's cells by `tests/test_01_rules.py`)

- Row height **3.78**, site **CoreSite 0.48**; widths are whole sites (mirrored DDPL cells use an
  even number, so the mirror axis lies on the Metal1 x-grid).  Origin at the lower-left corner.
- **Rails** on Metal1, **0.44** wide, centred on the cell edges, full width: VSS y −0.22…0.22,
  VDD y 3.56…4.00.  Mirrored rows share a rail.
- **Ties** (every cell ties itself, full width, no tap cells needed; LU.a/LU.b 20 um hold in any
  row): ptap Activ y −0.15…0.15 under pSD y −0.18…0.18; ntap Activ y 3.63…3.93 (N+, no pSD);
  Cont 0.16 at x = 0.16 + 0.48·k on both.
- **NWell** y 1.75…4.17, x −0.24…W+0.24 (abutting NWells merge).
- **pSD** over the PMOS y 1.76…3.60 and over the ptap y −0.18…0.18, x −0.07…W+0.07.
- Device bands (derived from the rules, not typed in): NMOS Activ from y 0.48 (pSD.j from the
  ptap's pSD), PMOS Activ up to y 3.30 (pSD.i inside the PMOS pSD); gate end caps Gat.c.
- **Pins** on Metal1 (shape on Metal1.pin 8/2 inside the drawing, label on Metal1.text 8/25);
  each signal pin covers a vertical line x = 0.48·k (the ORFS Metal1 x-tracks) with room for a
  Via1 (0.19 + 2·0.01).  Internal Metal1 is OBS in the LEF; Metal2 only inside a cell, as OBS.
- The kit's own cells mostly follow these numbers (72 of 83 logic cells; a few have NWell at
  1.74 or 1.65 and pSD at 1.66): the conventions are the kit majority, and the abutment array
  (our cell beside inv_1, buf_1, nand2_1, dfrbp_1, two rows mirrored about a shared rail, both x
  orientations) passes the kit DRC.

## Sign-off (the kit's)

- DRC: `run_drc.py --no_density` with the full deck (never `--disable_extra_rules`, `--table`
  or `--precheck_drc`), violations counted from the `.lyrdb`, on each cell and on the abutment
  array.
- LVS: `run_lvs.py` against the hand-written CDL, verdict from its log (it exits 0 on a
  mismatch), never `--ignore_top_ports_mismatch`.
- No kit cell equals ours on Activ, GatPoly and Metal1 (KLayout XOR, both x orientations).

## DDPL timing model (views/lib, views/verilog)

- **Cells as data**: `cells/ddpl.yaml` gives each DDPL cell's clock, input pairs (true rail,
  complement `P_N`), output pair and the Boolean function of the true output; which input rails
  close each output rail's evaluation network is read from the schematic (`cellsynth/char/cells.py`:
  the NMOS paths from the node that gates the output's pull-up to VSS) and checked against the
  function.  A legal DDPL rail order is an input word with an order of the pairs: the pairs'
  first rails in that order, then their second rails in the same order (one pair: A first or
  A_N first; two pairs: 4 words x 2 pair orders).  An evaluation arc rail -> output exists
  where some legal order's rail closes the output's network: the buffers A -> Y, A_N -> Y_N;
  ddpl_and2_x1 (Y = A.B, networks Y: A.B + B.B_N, Y_N: A_N.B + B_N) A, B, B_N -> Y and A_N, B,
  B_N -> Y_N; ddpl_xor2_x1 every rail -> both outputs.  The characteriser measures each arc in
  every order that exercises it; an arc whose output does not rise is an error.
- **CK is the clock pin** (`clock : true`).  The precharge arcs CK → Y and CK → Y_N (the outputs
  fall) are `timing_type : falling_edge` arcs with cell_fall / fall_transition tables: STA
  launches the precharge at the CK fall and ends the clock network at CK.  The evaluation arcs
  (the outputs rise) are combinational `positive_unate` data arcs with rise tables only.  A
  combinational CK → Y arc (the form before issue 6) carries the clock into every rail of a
  DDPL block; `tests/test_08b_sta.py` checks both forms in OpenSTA on two chained buffers and
  on a buffer → AND → XOR chain (the old form must fail).  The Verilog model's output rail rises
  when its network closes (`(A & B) | (B & B_N)` for the AND's Y) and falls while CK is low; its
  specify block follows the Liberty: one `(rail => Y)` path per evaluation arc (the rail that
  changed last, the one that closed the network, gives the delay) and `(negedge CK => (Y : 1'b0))`.
- **"DDPL inputs are low while CK is low"** (the evaluation NMOS has no footer) is checked by
  constraint arcs, not removed by a footer: each input rail has `setup_rising` (fall_constraint)
  and `hold_rising` (rise_constraint) arcs to CK's rise (Characterisation, below).  In a DDPL
  block every rail comes from a DDPL cell precharged by the same CK, so STA checks that its
  precharge (the fall launched at CK's fall) ends its setup before the next CK rise, and that
  no rail rises earlier than its hold allows (the Verilog model flags both).
- **The gates' outputs float low in evaluation** (their pull-down is gated by the in-cell CKN,
  not by the dynamic node): until its network closes an output is held low only by its load.
  The CK rise kicks it below 0 V (down to -0.12 V at 1 fF), and a dynamic node that shares its
  charge with its network (e.g. the AND's Y with A or B_N up and B low) lets it creep up when
  that state is held for nanoseconds (0.2-0.7 V after a few ns at 1-39 fF, the AND's Y_N past
  VDD/2 at 1 fF).  In a DDPL block the state lasts at most about delta, and at the DDPL
  instants the creep stays within 16 mV at typ and slow; the characteriser keeps to that timing
  (below) and stops on an output that crosses VDD/2 before its network closes.  At the fast
  corner, 1 fF, index_1[0] and [1], the AND's Y_N still does so on A_N alone within delta/2:
  ddpl_and2_x1 is left out of udpl_cellsynth_fast.lib (its header names the points; UNMET.md).
  The CK rise also leaves a floating output at a load-dependent level, so that CK's and the
  rails' hidden power depend on the load, which Liberty cannot index (HIDDEN POWER RANGE in the
  header; UNMET.md).
- **Figures at 0.174 ns / 39 fF** (typ; slow): ddpl_and2_x1 B→Y 236; 362 ps, A→Y 249; 376,
  B_N→Y_N 272; 404 ps (the slowest arc), CK→Y fall 434; 654 ps; ddpl_xor2_x1 rail→output
  262-271; 392-410 ps, CK→Y fall 388; 583 ps; ddpl_buf_x1 A→Y 257; 380 ps, CK→Y fall 364; 548 ps;
  ddpl_buf_x2 A→Y 184; 263 ps, CK→Y fall 308; 448 ps.

## Characterisation (cellsynth/char, bench/indep)

- **Tables 7x7 on the kit's own axes**: `cellsynth/char/grid.py` reads the kit Liberty's
  TIMING_DELAY_7x7ds1 axes of each corner at run time (input transition 0.0186–2.5074 ns,
  load 0.001–0.3 pF); input pins' hidden power is a 7x1 table on the same transitions (the mean
  over the loads).  `make views-char` (= `make liberty verilog`) characterises the Makefile's
  CELLS (mk/char.mk's CHAR_CELLS) in one pool of 3 ngspice jobs: a buffer about
  5 CPU-min per corner, ddpl_and2_x1 about 28 and ddpl_xor2_x1 about 18 (row index_1[0], at a
  1.5 ps step, is a third of it); all four cells took 78 min on 2 jobs (150 CPU-min).
- **Every point is one DDPL cycle per legal rail order** (cells.DdplCell.orders), both outputs
  evaluating and precharging in each, and one more in the first order with the rails low before
  CK falls (pin capacitances and the rails-low precharge only).  The rails rise one per window
  (a full window, or one without the load term for a rail that switches nothing); a rail that
  leaves the cell in an intermediate state (an output still open while one of its rails is up)
  is followed by the next after the DDPL gap ddpl.delta_ps / pairs, as in a DDPL block (the
  balance bench's pair orders are delta/2 apart), and such a burst is measured to its end; in a
  burst, the window of a rail that closes nothing after a rail that closed an output belongs to
  that arc (its output still rises there), so that a rail's hidden power holds only its own
  edge and does not depend on the load (its table has no load index).
  Delay and transition tables hold the slower (max) of the orders that exercise the arc; energy
  tables the mean of those orders (so that a cycle summed from the tables is the mean cycle);
  the results (build/runs/char/<cell>/extracted/<corner>/results.json) keep the faster case of
  every figure (`fastest`, the datasheet's), the most energy, the cases and the lowest/highest
  level of each floating output.  Pin capacitances are the mean, and their ranges the min/max,
  of every case (every order, both precharge cases; CK falls with both rails precharging).
- **Precharge in the chain condition**: the rails fall after CK falls, as the outputs of a DDPL
  cell on the same CK.  Their delay after CK and transition come from a chain of three of the
  same cell on one CK (every input pair of a cell driven by the output pair of the cell before
  it; one run per CK transition; the header of each Liberty lists them).  At typ,
  0.174 ns / 39 fF: the buffer's CK→Y fall 364 ps and 16.4 fJ per rail in the chain condition
  against 270 ps and 5.9 fJ with the rails already low (the precharge PMOS fights the input
  NMOS until the rail has fallen).
- **Energy closes**: one DDPL cycle, the mean over the legal orders = CK rise (hidden power on
  CK) + each evaluation arc's rise_power x the fraction of the orders in which it closes its
  output + each rail's hidden rise_power x the fraction in which its rise closes nothing
  (outside an arc's burst) + the
  two precharge arcs (a CK fall's window shared equally by CK→Y and CK→Y_N) + leakage x period;
  the fractions are in the Liberty header (buffer: each arc 1; AND: e.g. B→Y 5/8).
  Results of a changed measurement (no change of the decks) need no new simulation:
  `python3 -m cellsynth.char --reuse` measures the stored waveforms again.
  `tests/test_09b_indep_controls.py` (e) compares this sum with bench/indep's simulation of one
  full DDPL cycle per legal order at the DDPL instants (VDD·∫I(VDD) − the loads' C·VDD², mean)
  within `gates.energy_closure_rel` (3 %) at typ and slow, for every cell.
- **Independent bench** (bench/indep, tests/test_09*): its own decks, `meas` and Liberty reader;
  it finds by simulation which rail closes which output in every order (a probe at the DDPL
  instants), re-simulates every arc at four table points and checks every entry type (a delay
  doubled, an edge or sense swapped, the fastest case for the slowest: each caught, for the
  buffers and the gates).
- **CI**: `tests/test_08_liberty.py` regenerates the buffers whole (15 min on 2 jobs) and the
  gates at the points of `char_regen` (tests/cases/char_indep.yaml: typ (0,0), (2,2), (6,6),
  slow and fast (2,2); with the failing points of a cell left out of a corner, 2.7 min), with
  the header's netlist sha256 equal to the extraction's: each point is a transient of its own,
  made by code that does not branch on the point, so that a change of code or netlist shows
  there; the aggregates of all points (pin capacitance ranges, hidden power) are checked by
  containment and by bench/indep.  `make liberty-check` regenerates everything.
- **Constraint arcs of the input rails** (`cellsynth/char/constraints.py`, decks
  `cons_deck.py`, data `constraints.yaml`): the rule "DDPL inputs are low while CK is low" is
  checked by STA (chosen) rather than removed by a footer (cost below).  Per input rail, related
  to CK's rise: `setup_rising` with a `fall_constraint` table (CK 50 % minus the rail's falling
  50 %: how long before CK rises the rail must have fallen) and `hold_rising` with a
  `rise_constraint` table (the rail's rising 50 % minus CK's: how early it may rise; negative =
  before CK).  Tables 4x4 on the kit's own CONSTRAINT_4x4 axes (rail transition x CK
  transition, 0.0186–2.5074 ns), read from the kit's Liberty of each corner at run time
  (`grid.constraint_axes`); template `CONSTRAINT_4x4` as the kit's.
  **Correct** (one copy of the cell): at CK's rising 50 % crossing every dynamic node (the gate
  of an output's pull-up PMOS, found in the netlist) is at or above 0.9 VDD (`node_margin`
  0.1: the output pull-up then sees |Vgs| ≤ 0.13 V) and every output rail at or below 0.1 VDD
  (`low_level`), for setup the constrained rail too (it has fallen); then the evaluation, the
  rails at the DDPL instants in a legal order (setup: the first in which the rail rises second
  and, were it still up, would close an output early; hold: the first in which it rises first),
  brings every output within 2 % of VDD (the characteriser's SETTLED_FRACTION), in the order of
  the rails that close them, none more than half a DDPL gap before the reference copy (setup:
  the same evaluation with the rail falling right after CK).  The fractions are in
  `constraints.yaml` with their reasons and in the Liberty header (CONSTRAINT CRITERION).
  **Search**: per table point, the setup and the hold of every rail (2 x rails searches) are
  searched side by side, one ngspice run per step holding `copies` copies of the cell per
  search at offsets that split its interval evenly (the first run also both ends and one
  reference copy per search; every copy has its own rail sources, CK is shared per kind), in
  ±(0.3 ns + (rail ramp + CK ramp)/2); after `steps` runs the interval is (copies+1)^steps
  = 1024 times smaller (0.65 ps at the smallest transitions, 8.8 ps at the largest) and the
  table holds its passing end (conservative).  The passing end must pass (else the point is not
  characterised); where the failing end passes too the entry is the search's end and marked
  unbounded (header: UNBOUNDED), e.g. the AND's A, A_N and B hold: alone they close no network
  and nothing fights the precharge.  An N-ary search (copies 3, steps 5: 5 runs per point)
  and a bisection (copies 1, steps 10: 10 runs per point) gave the same values to 0.1 ps on
  ddpl_buf_x1 typ [0][0] and [3][0]; the bisection needs 13 copy-runs per search against 18
  and is the one used (ddpl_buf_x1 typ [3][0]: 29.5 s of ngspice, with the outputs' settling
  window shortened to the characteriser's window less its ramp term, against 46.2 s).  Run count: 10
  runs per table point, 160 per cell and corner, 1920 for the four cells at three corners.
  ngspice time (one thread each; elapsed, on a machine shared at load 8-12 on 8 cores) per
  corner typ / slow / fast: ddpl_buf_x1 339 / 335 / 298 s, ddpl_buf_x2 454 / 511 / 521 s,
  ddpl_and2_x1 1742 / 1716 / 1418 s, ddpl_xor2_x1 973 / 785 / 985 s: 10,079 s (2.8 h) in all,
  58 min of wall time on 3 jobs.
  **Figures** (typ, ddpl_buf_x1, rail A = A_N): setup 64 ps at 0.0186/0.0186 ns to 1.68 ns at
  2.5 ns rail transitions (there it is the rail's own fall to 0.1 VDD: 0.4 of its ramp), hold
  −14 ps at 0.0186/0.0186 ns, −564 ps at a 2.5 ns rail and fast CK, +140 ps at 2.5/2.5 ns (a
  slow CK leaves the precharge PMOS on past its 50 %); slow / fast at [0][0]: setup 106 / 39 ps,
  hold −18.7 / −10.3 ps.  ddpl_buf_x2 typ: setup 75 ps at [0][0] (to 1.68 ns), hold −13.6 ps
  (−484 to +140 ps).  ddpl_and2_x1 typ: B_N, which alone discharges Y_N's node (top and foot of
  its stack), setup 67.2 ps and hold −20.0 ps at [0][0] (hold −597 to +26 ps); A, A_N and B
  setup 12.9 ps (their own fall to 0.1 VDD) and hold unbounded (−331 ps to −4.48 ns, the
  search's end).  ddpl_xor2_x1: no rail alone closes a network: setup 12.9 ps to 1.68 ns (the
  rail's own fall) and hold unbounded on every rail, at every corner.
  Results: `build/runs/char/<cell>/extracted/<corner>/constraints.json` beside results.json
  (netlist sha256, criterion, search, values, intervals, bounded flags, orders, runs, ngspice
  seconds).  `make constraints` (`python3 -m cellsynth.char --constraints`) makes them without
  touching the delay/power results; `python3 -m cellsynth.char --rewrite` writes the Liberty
  from the stored results with the stored constraints (each sha256 the netlist's now);
  `--constraints-into LIB --out DIR` adds them to an existing Liberty of the same netlists.
  The Verilog model (`make verilog`) takes the typ values at constraint point [0][0]:
  `$setup(negedge R, posedge CK, ...)` (and `$hold` where the hold is positive) in specify, and
  a behavioural check (Icarus ignores timing checks) that prints `UDPL VIOLATION`, toggles the
  cell's notifier and makes its outputs X until CK falls.
  **Footer, not chosen**: an NMOS gated by CK in series with each half's evaluation network (one
  per dynamic node) would remove the rule: +1 NMOS per half, 2 per cell (area at the cells'
  own density per device: ddpl_buf_x1 8 → 10 devices, 14.5 → about 18.1 um², +25 %;
  ddpl_and2_x1 16 → 18, 41.7 → about 46.9 um², +12.5 %; ddpl_xor2_x1 18 → 20, +11 %), two more
  gate loads on CK, and a series device in every evaluation path: a quick schematic simulation
  of one buffer half (typ, 0.174 ns 20-80 % input transition, 39 fF) reads A → Y
  240.9 ps without it and 259.8 ps with a 0.5 um footer (+19 ps, +7.9 %); both devices at
  1.0 um give 231.4 ps back at twice the input NMOS's width (rail load) and area.  It would
  also remove the precharge fight of the chain condition (16.4 vs 5.9 fJ per rail).
  Tests: `tests/test_08e_constraints.py` (stored results for every cell and corner, the Liberty
  groups, --rewrite = --constraints-into, regenerated points, OpenSTA: a rail arriving half its
  setup before CK's rise is a setup violation on u0/A of the buffer -> AND -> XOR block, one
  0.1 ns before CK a hold violation, none at the spec's 2 ns input delay), `test_08d` (Verilog
  checks), `tests/test_09c_indep_constraints.py` (bench/indep/cons.py: its own decks and
  bisection re-measure the buffer's setup and hold at [0][0] within gates.arc_resim; the setup
  doubled, the edges swapped and setup/hold swapped each fail).
- ngspice-45 with the kit's OSDI models stopped a few runs with "Timestep too small" on a
  breakpoint with a 10 ps maximum step and not with 9 ps: such a run is run again with a step
  10 % smaller, at most three runs (`cellsynth/char/deck.py`, `tran`).

## ddpl_buf_x1 beside sg13g2_buf_1 (extracted, drawn by the synthesis engine)

| figure | ddpl_buf_x1 | sg13g2_buf_1 |
|---|---|---|
| area | 3.84 × 3.78 = 14.52 um² (8 devices) | 1.92 × 3.78 = 7.26 um² (4 devices) |
| delay typ, 0.174 ns / 39 fF (Liberty) | A→Y rise 257.4 ps, CK→Y fall 364.1 ps (chain condition; 269.7 ps with the rails low) | A→X rise 214.3 ps, fall 198.5 ps |
| delay slow, same point | 380.5 ps, 548.0 ps | 315.7 ps, 297.4 ps |
| internal energy per output edge, typ, same point | 6.18 fJ rise, 16.44 fJ fall (chain condition; 5.86 fJ with the rails low) | 5.74 fJ, 5.78 fJ |
| energy per cycle, 2 fF / 6 fF loads, 27 °C, inputs from kit buf_1 drivers | 34.1777–34.1783 fJ, whatever the data | 0.002–13.51 fJ, by data |
| NED / NSD at MF 3, −40, 27, 125 °C | 1.7e-5 / 8.7e-6, 1.9e-5 / 9.5e-6, 3.5e-5 / 1.7e-5 | ≈1.0 / ≈1.05 |
| NED at 27 °C, MF 1 … 5 (C_L2 = MF × 2 fF, both ways) | 9e-12, 1.1e-5, 1.9e-5, 2.4e-5, 2.8e-5 | – |
| XA–XAN coupling (Magic) | 6.7 aF with the CK shield on the axis (25 aF without it, 112 aF in the first hand placement; gate 10 aF) | – |

Limits (`cellsynth/balance/limits.yaml`): NED ≤ 1.0e-3, NSD ≤ 4.0e-4 (fixed by the first run),
and E_avg within ±2 % of the cell's stored nominal at each point (a copy of the extracted
netlist without one precharge PMOS reads −49 %, one with 1 fF more on a dynamic node +4.2 %:
both fail it; the second passes NED and NSD).  The balance bench drives every input through
the kit's sg13g2_buf_1 (15–25 ps 20–80 % at the pins, −40 to 125 °C) and measures whole cycles from the quiet
middle of one precharge to the next, every input transition repeated.  E is taken twice from
the same samples by the trapezoid rule, by ngspice (`.meas AVG` over a window whose ends are
time points of the run) and by numpy: they agree within 1 ppb per cycle.  `.meas INTEG` is not
used: where the steps are equal it integrates by Simpson's rules, whose alternating weights
alias the current spikes by data word (the AND's NED read 1.28e-4 by INTEG, 1.39e-4 by the
trapezoid; `cellsynth/balance/run.py`).
Details: `reports/balance.md`, `reports/block_ddpl_chain.md`.

The two-input gates (`reports/balance_gates.md`, `make balance-gates`; the bench drives all
five inputs through the kit driver and plays all 16 transitions of the two-bit word twice;
`--orders` adds A's rails delta/2 before B's and the reverse): with static output inverters
the AND's energy depended on the word (short-circuit current of the output inverter follows
how the dynamic node falls: NED 3.4e-3 extracted).  Both gates now pull their outputs down with
an NMOS on CKN, the clock inverted inside the cell, so an output draws C*VDD whatever its node
does; the AND's network is fan-in balanced (same graph in both halves).  What is left between
the load cases is each output's small load-dependent excess at the clock edges (kicked by CKN
and its own node while the device holding it turns off): equal halves draw it equally.  The
XOR's halves therefore each have their own inverter of the clock (onto the shared CKN): they
are the same circuit under the swap and are drawn as mirror images (A, A_N routed whole);
with one shared inverter the one-piece layout had put Y beside CKN and XY and its load cases
differed by 0.18 fJ (NED 3.8e-3).  Extracted, `make balance-gates` (numpy; .meas agrees at
every point; `make balance-gates-ci`, the 27 C MF 3 point that the tests gate, is part of
`make all`):

| cell | size | E 27 C MF 3 | NED / NSD at MF 3, -40 / 27 / 125 C | NED at 27 C, MF 1 ... 5 | NED, rail orders A_first / B_first (27 C MF 3) |
|---|---|---|---|---|---|
| ddpl_and2_x1 | 16 T, 11.04 x 3.78 um | 46.89 fJ | 1.71e-4 / 5.8e-5, 1.39e-4 / 4.9e-5, 8.62e-4 / 3.04e-4 | 1.44e-4, 2.15e-4, 1.39e-4, 2.75e-4, 4.78e-4 | 1.76e-4 / 1.85e-4 |
| ddpl_xor2_x1 | 18 T, 11.52 x 3.78 um (was 16 T, 6.72 um) | 55.21 fJ (was 46.94) | 1.63e-5 / 6.5e-6, 1.18e-5 / 4.1e-6, 1.63e-5 / 5.7e-6 | 9.9e-6, 1.21e-5, 1.18e-5, 1.04e-5, 8.9e-6 | 3.4e-5 / 4.1e-5 |

The AND's worst point is 125 C (NED 8.6e-4, NSD 3.0e-4: 14 % and 24 % under the limits):
there its energy depends on the word (00 and 11 about 0.036 fJ above 01), not on the load
case.  NED below about 1e-4 is within what the quadrature of the 3 ps samples resolves: the
same traces integrated over every other sample (6 ps) read NED 3.6e-4 (AND) and 1.4e-4 (XOR)
at 27 C MF 3.
