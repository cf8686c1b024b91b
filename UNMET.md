# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 4 cells signed off through every view (ddpl_buf_x1, ddpl_buf_x2, ddpl_and2_x1, ddpl_xor2_x1; the rows below say what of them is not met); next: the delta cell and the CMOS-to-DDPL converter (issue 7), the flip-flop (issue 8) |
| Symmetry of ddpl_xor2_x1's input pair (issue 5 item 6) | each mirrored pair of a dual-rail cell within gates.pair_cap_mismatch_rel / _abs_af (1 % or 10 aF), extracted | pair `A_N/A`: 2192.97 against 2271.10 aF (3.44 %, limit 22.71 aF).  A and A_N feed both halves (the XOR's cross nets) and the engine routes them whole, not as images: their tracks, lengths and neighbours differ (A_N-A coupling 607 aF).  Every other XOR pair meets the gate (XY/XYN 0.41 %, Y/Y_N 0.11 %, PY_A/PYN_AN 0.77 %) and the dynamic nodes' cross-half coupling is 0 aF; an input pair's mismatch loads the driving cell's rails unequally, which the balance tolerates by design (MF = 3 is 200 %).  Tried: the pair drawn as images joined across the axis by two bridges, one the other turned 180 degrees (equal length per layer and vias): closes only at 14.40 um and is worse (6.7 %), its bridge running beside CK (A-CK 573 aF against A_N-CK 315 aF).  Next: bridges with equal neighbours (CK's track symmetric about them), room reserved for them before the other nets.  ddpl_and2_x1's halves are not mirror images (B and B_N sit in different places of the two networks): its pairs are reported, not gated (build/symmetry/symmetry.md) |
| DDPL AND at the fast corner (issue 6, Liberty) | ddpl_and2_x1 characterised at every spec corner on the kit's 7x7 axes | not characterised at fast (mos_ff, 1.32 V, -40 C), left out of udpl_cellsynth_fast.lib (its header names the points): at index_2[0] (1 fF) with index_1[0] and [1], order 01 A>B, the NAND rail Y_N rises past VDD/2 on A_N alone, about 240 ps after A_N and before B (delta/2 later) closes its network: XYN shares its charge with the discharged stack node SYN and the output, held low only by its load, is pulled up through MPYNO.  Typ and slow, and every other fast point, are characterised (the rail stays within 16 mV of 0 V).  Tried (issue6-and, not kept): a PMOS on CK precharging each stack node (SY, SYN) removes the creep (extracted, every fast point characterised, floating outputs at most 19 mV) but makes the energy depend on the word (27 C MF 3: E 61.9-62.8 fJ by word, NED 1.4e-2 against 1e-3; E 62.5 fJ, was 46.9; not analysed further: probably a top NMOS that rises with its stack node at VDD stays off and one that rises with it at 0 V turns on, so the rails' gate charge follows the data).  bench/glitch/margin.py measures the creep (every word transition, either pair first or both together, rails falling 50 ps after CK or before it; not the characteriser's chain timing): extracted, fast, 1 fF, 18.6 ps, Y_N reaches 758 mV with the B pair delta/2 behind and 1277 mV with it delta behind (typ 279 / 715 mV, slow 24 / 306 mV).  Next: split stacks, the XOR's form (Y: A.B + B_N.B, Y_N: A_N.B + B_N.B_N; each top device over its own foot, the same graph in both halves, the same gate width per rail; ddpl_xor2_x1, already so, stays at 6.5 mV): the schematic stays at 5.6 mV where this one reaches 1336 mV, and an extracted layout of it at 16 mV, but no layout found yet meets the symmetry gate (XY-XYN 11.3 aF at best) and its balance is not yet measured |
| Input pins' hidden power vs load (issue 6, Liberty) | every figure of the Liberty within gates.arc_resim_rel of an independent re-simulation | an input pin's hidden power (CK's rise; a gate's rail that closes no network) has no load index in Liberty, but a gate's outputs float in evaluation and the CK rise leaves them at a level that depends on their load: ddpl_xor2_x1 CK up to +-22.8 %, ddpl_and2_x1 CK +-11.3 %, A_N +-15.3 %, B +-8.6 %, ddpl_buf_x1 CK +-5.2 % (slow, index_1[0]) around the mean over the loads that the tables hold.  The Liberty header lists each such range (HIDDEN POWER RANGE); bench/indep checks that the table lies in it and its own figure at its load too.  Their share of a DDPL cycle is under 2 %.  Next: none in Liberty (a `when` cannot carry the load); a keeper or driven low output would remove the dependence |
