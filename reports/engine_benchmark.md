# Layout engine benchmark

Machine: Intel(R) Xeon(R) Processor, nproc 8; date 2026-12-16 22:24 UTC; Python 3.11.7.  Written by `make bench-engine` (bench/engine/bench.py).

19 cells: 17 laid out, 0 refused (the engine's own message), 0 crashed (a traceback: its exception line), 2 otherwise failed; whole run 1470.4 s.  One fresh `python3 -m cellsynth.layout --cdl FILE CELL` per cell: time is its wall clock, peak its max RSS.  Width from the prBoundary (189/4) of the GDS it wrote; area = width x 3.78 um; area/T = area / transistors (M lines).  Kit: LEF SIZE and M lines of the kit's CDL.  Only the times and memory change from run to run.

| cell | transistors | width um | area um2 | area/T | kit cell | kit area/T | time s | peak MiB | result |
|---|---|---|---|---|---|---|---|---|---|
| synth_chain8 | 8 | 3.36 | 12.70 | 1.59 |  |  | 0.61 | 97.2 | ok |
| synth_chain16 | 16 | 5.76 | 21.77 | 1.36 |  |  | 0.86 | 99.9 | ok |
| synth_chain32 | 32 | 17.28 | 65.32 | 2.04 |  |  | 129.00 | 161.9 | ok |
| synth_chain64 | 64 |  |  |  |  |  | 600.03 | 303.1 | killed by signal 9 (timeout 600.0 s) |
| gen_aoi21 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_a21oi_1 | 1.51 | 0.68 | 96.3 | ok |
| gen_conv_half | 18 | 9.60 | 36.29 | 2.02 |  |  | 57.00 | 138.7 | ok |
| gen_delta_stage | 8 | 5.76 | 21.77 | 2.72 |  |  | 0.77 | 101.2 | ok |
| gen_mux2 | 12 | 6.24 | 23.59 | 1.97 | sg13g2_mux2_1 | 1.51 | 22.19 | 120.3 | ok |
| gen_nand3 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_nand3_1 | 1.51 | 0.47 | 96.3 | ok |
| gen_nor3 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_nor3_1 | 1.51 | 0.43 | 96.3 | ok |
| gen_stack4 | 8 | 2.88 | 10.89 | 1.36 |  |  | 1.00 | 96.8 | ok |
| gen_synth64 | 64 |  |  |  |  |  | 600.02 | 301.5 | killed by signal 9 (timeout 600.0 s) |
| gen_tg_latch | 12 | 4.80 | 18.14 | 1.51 |  |  | 1.28 | 101.0 | ok |
| gen_wide | 4 | 3.36 | 12.70 | 3.18 |  |  | 0.66 | 98.4 | ok |
| gen_xor_static | 12 | 5.76 | 21.77 | 1.81 |  |  | 44.34 | 128.4 | ok |
| ddpl_and2_x1 | 12 | 7.68 | 29.03 | 2.42 | sg13g2_and2_1 | 1.51 | 4.19 | 105.6 | ok |
| ddpl_buf_x1 | 8 | 3.84 | 14.52 | 1.81 | sg13g2_buf_1 | 1.81 | 0.79 | 99.3 | ok |
| ddpl_buf_x2 | 8 | 3.84 | 14.52 | 1.81 | sg13g2_buf_2 | 2.27 | 2.96 | 101.0 | ok |
| ddpl_xor2_x1 | 14 | 5.76 | 21.77 | 1.56 | sg13g2_xor2_1 | 1.45 | 3.06 | 104.0 | ok |
