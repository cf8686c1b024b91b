# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 2 cells signed off through every view (ddpl_buf_x1, ddpl_buf_x2); ddpl_and2_x1 and ddpl_xor2_x1 laid out DRC/LVS clean by the engine, characterised (Liberty typ/slow/fast, Verilog, post-layout vs the model, bench/indep, OpenSTA); their LEF, abutment sign-off, beside-kit and datasheets not yet made |
| DDPL XOR power balance (issue 6 item 6) | NED <= 1e-3, NSD <= 4e-4 on the extracted ddpl_xor2_x1 (limits.yaml) | redesigned (output pull-down on an in-cell inverted clock): every word draws the same energy within a load case, but the two load cases differ by 0.18 fJ (NED 3.8e-3, NSD 1.9e-3 at 27 C MF 3, reports/balance_gates.md): the shared CKN inverter keeps the halves from being drawn as mirror images. Next: one CKN inverter per half (the halves then mirror; that layout did not close in 9 min, not yet retried) |
| gates balance sweep (issue 6 item 6) | the spec sweep on the extracted AND and XOR: MF 3 at -40/27/125 C, MF 1..5 at 27 C, both rail orders between the pairs, each with a stored E nominal | only 27 C MF 3 measured and stored (ddpl_and2_x1 NED 1.39e-4, NSD 4.9e-5); `make balance-gates` runs the rest (about 36 one-thread runs of 3.5-10 min) |
| .meas / numpy agreement on the AND | NED and NSD within 5 % or 5e-6 (cellsynth/balance/report.py) | ddpl_and2_x1 at 27 C MF 3: NED 1.28e-4 (.meas) vs 1.39e-4 (numpy), the quadrature difference depends on the word by +-1e-5 of E at the 3 ps step; finer steps (2.0 to 1.46 ps) stopped with "Timestep too small" at t = 499.833 ns. Both paths are under the limit; `make balance-gates(-ci)` exits 1 on it, so the gates are not yet in `make all` |
| DDPL AND at the fast corner (issue 6, Liberty) | ddpl_and2_x1 characterised at every spec corner on the kit's 7x7 axes | not characterised at fast (mos_ff, 1.32 V, -40 C), left out of udpl_cellsynth_fast.lib (its header names the points): at index_2[0] (1 fF) with index_1[0] and [1], order 01 A>B, the NAND rail Y_N rises past VDD/2 on A_N alone, about 240 ps after A_N and before B (delta/2 later) closes its network: XYN shares its charge with the discharged stack node SYN and the output, held low only by its load, is pulled up through MPYNO.  Typ and slow, and every other fast point, are characterised (the rail stays within 16 mV of 0 V).  Next: a smaller stack node or a precharged/kept SYN (cell design), or a pair skew under ~200 ps at fast |
| Input pins' hidden power vs load (issue 6, Liberty) | every figure of the Liberty within gates.arc_resim_rel of an independent re-simulation | an input pin's hidden power (CK's rise; a gate's rail that closes no network) has no load index in Liberty, but a gate's outputs float in evaluation and the CK rise leaves them at a level that depends on their load: ddpl_xor2_x1 CK up to +-22.8 %, ddpl_and2_x1 CK +-11.3 %, A_N +-15.3 %, B +-8.6 %, ddpl_buf_x1 CK +-5.2 % (slow, index_1[0]) around the mean over the loads that the tables hold.  The Liberty header lists each such range (HIDDEN POWER RANGE); bench/indep checks that the table lies in it and its own figure at its load too.  Their share of a DDPL cycle is under 2 %.  Next: none in Liberty (a `when` cannot carry the load); a keeper or driven low output would remove the dependence |
