# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 2 cells signed off through every view (ddpl_buf_x1, ddpl_buf_x2); ddpl_and2_x1 and ddpl_xor2_x1 laid out DRC/LVS clean by the engine, characterised (Liberty typ/slow/fast, Verilog, post-layout vs the model, bench/indep, OpenSTA); their LEF, abutment sign-off, beside-kit and datasheets not yet made |
| DDPL AND at the fast corner (issue 6, Liberty) | ddpl_and2_x1 characterised at every spec corner on the kit's 7x7 axes | not characterised at fast (mos_ff, 1.32 V, -40 C), left out of udpl_cellsynth_fast.lib (its header names the points): at index_2[0] (1 fF) with index_1[0] and [1], order 01 A>B, the NAND rail Y_N rises past VDD/2 on A_N alone, about 240 ps after A_N and before B (delta/2 later) closes its network: XYN shares its charge with the discharged stack node SYN and the output, held low only by its load, is pulled up through MPYNO.  Typ and slow, and every other fast point, are characterised (the rail stays within 16 mV of 0 V).  Next: a smaller stack node or a precharged/kept SYN (cell design), or a pair skew under ~200 ps at fast |
| Input pins' hidden power vs load (issue 6, Liberty) | every figure of the Liberty within gates.arc_resim_rel of an independent re-simulation | an input pin's hidden power (CK's rise; a gate's rail that closes no network) has no load index in Liberty, but a gate's outputs float in evaluation and the CK rise leaves them at a level that depends on their load: ddpl_xor2_x1 CK up to +-22.8 %, ddpl_and2_x1 CK +-11.3 %, A_N +-15.3 %, B +-8.6 %, ddpl_buf_x1 CK +-5.2 % (slow, index_1[0]) around the mean over the loads that the tables hold.  The Liberty header lists each such range (HIDDEN POWER RANGE); bench/indep checks that the table lies in it and its own figure at its load too.  Their share of a DDPL cycle is under 2 %.  Next: none in Liberty (a `when` cannot carry the load); a keeper or driven low output would remove the dependence |
