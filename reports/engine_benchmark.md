# Layout engine benchmark

Machine: AMD EPYC, nproc 8; date 2026-12-17 12:23 UTC; Python 3.11.7.  Written by `make bench-engine` (bench/engine/bench.py).

19 cells: 19 laid out, 0 refused (the engine's own message), 0 crashed (a traceback: its exception line); whole run 2434.2 s.  One fresh `python3 -m cellsynth.layout --cdl FILE CELL` per cell: time is its wall clock, peak its max RSS.  Width from the prBoundary (189/4) of the GDS it wrote; area = width x 3.78 um; area/T = area / transistors (M lines).  Kit: LEF SIZE and M lines of the kit's CDL.  Only the times and memory change from run to run.

| cell | transistors | width um | area um2 | area/T | kit cell | kit area/T | time s | peak MiB | result |
|---|---|---|---|---|---|---|---|---|---|
| synth_chain8 | 8 | 3.36 | 12.70 | 1.59 |  |  | 0.90 | 98.1 | ok |
| synth_chain16 | 16 | 5.76 | 21.77 | 1.36 |  |  | 2.54 | 101.7 | ok |
| synth_chain32 | 32 | 17.28 | 65.32 | 2.04 |  |  | 155.28 | 157.4 | ok |
| synth_chain64 | 64 | 33.60 | 127.01 | 1.98 |  |  | 1194.64 | 313.9 | ok |
| gen_aoi21 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_a21oi_1 | 1.51 | 0.98 | 97.1 | ok |
| gen_conv_half | 18 | 6.72 | 25.40 | 1.41 |  |  | 66.83 | 144.5 | ok |
| gen_delta_stage | 8 | 5.76 | 21.77 | 2.72 |  |  | 3.16 | 102.1 | ok |
| gen_mux2 | 12 | 5.28 | 19.96 | 1.66 | sg13g2_mux2_1 | 1.51 | 54.62 | 121.0 | ok |
| gen_nand3 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_nand3_1 | 1.51 | 1.71 | 97.0 | ok |
| gen_nor3 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_nor3_1 | 1.51 | 1.84 | 97.0 | ok |
| gen_stack4 | 8 | 2.88 | 10.89 | 1.36 |  |  | 1.66 | 97.4 | ok |
| gen_synth64 | 64 | 33.60 | 127.01 | 1.98 |  |  | 792.08 | 314.2 | ok |
| gen_tg_latch | 12 | 4.80 | 18.14 | 1.51 |  |  | 3.36 | 101.4 | ok |
| gen_wide | 4 | 3.36 | 12.70 | 3.18 |  |  | 1.28 | 98.9 | ok |
| gen_xor_static | 12 | 5.28 | 19.96 | 1.66 |  |  | 25.23 | 119.7 | ok |
| ddpl_and2_x1 | 16 | 11.04 | 41.73 | 2.61 | sg13g2_and2_1 | 1.51 | 43.56 | 138.8 | ok |
| ddpl_buf_x1 | 8 | 3.84 | 14.52 | 1.81 | sg13g2_buf_1 | 1.81 | 1.08 | 100.6 | ok |
| ddpl_buf_x2 | 8 | 4.80 | 18.14 | 2.27 | sg13g2_buf_2 | 2.27 | 5.30 | 114.4 | ok |
| ddpl_xor2_x1 | 18 | 11.52 | 43.55 | 2.42 | sg13g2_xor2_1 | 1.45 | 77.98 | 179.9 | ok |
