# Layout engine benchmark

Machine: Intel(R) Xeon(R) Processor, nproc 8; date 2026-12-16 20:22 UTC; Python 3.11.7.  Written by `make bench-engine` (bench/engine/bench.py).

19 cells: 11 laid out, 8 refused (the engine's own message), 0 crashed (a traceback: its exception line); whole run 241.9 s.  One fresh `python3 -m cellsynth.layout --cdl FILE CELL` per cell: time is its wall clock, peak its max RSS.  Width from the prBoundary (189/4) of the GDS it wrote; area = width x 3.78 um; area/T = area / transistors (M lines).  Kit: LEF SIZE and M lines of the kit's CDL.  Only the times and memory change from run to run.

| cell | transistors | width um | area um2 | area/T | kit cell | kit area/T | time s | peak MiB | result |
|---|---|---|---|---|---|---|---|---|---|
| synth_chain8 | 8 | 3.36 | 12.70 | 1.59 |  |  | 0.41 | 97.4 | ok |
| synth_chain16 | 16 | 5.76 | 21.77 | 1.36 |  |  | 0.54 | 99.9 | ok |
| synth_chain32 | 32 |  |  |  |  |  | 14.36 | 115.0 | refused: build/bench/synth/synth_chain32.cdl: synth_chain32: no layout closes in 8 tries: |
| synth_chain64 | 64 |  |  |  |  |  | 87.93 | 137.9 | refused: build/bench/synth/synth_chain64.cdl: synth_chain64: no layout closes in 8 tries: |
| gen_aoi21 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_a21oi_1 | 1.51 | 0.34 | 96.2 | ok |
| gen_conv_half | 18 | 9.60 | 36.29 | 2.02 |  |  | 3.26 | 106.7 | ok |
| gen_delta_stage | 8 |  |  |  |  |  | 2.67 | 102.2 | refused: tests/cases/gen/gen_delta_stage.cdl: gen_delta_stage: no layout closes in 8 tries: |
| gen_mux2 | 12 | 6.24 | 23.59 | 1.97 | sg13g2_mux2_1 | 1.51 | 1.62 | 103.7 | ok |
| gen_nand3 | 6 | 3.84 | 14.52 | 2.42 | sg13g2_nand3_1 | 1.51 | 1.20 | 96.9 | ok |
| gen_nor3 | 6 | 2.40 | 9.07 | 1.51 | sg13g2_nor3_1 | 1.51 | 0.34 | 96.2 | ok |
| gen_stack4 | 8 | 4.80 | 18.14 | 2.27 |  |  | 0.89 | 98.2 | ok |
| gen_synth64 | 64 |  |  |  |  |  | 88.54 | 136.9 | refused: tests/cases/gen/gen_synth64.cdl: gen_synth64: no layout closes in 8 tries: |
| gen_tg_latch | 12 |  |  |  |  |  | 5.33 | 103.2 | refused: tests/cases/gen/gen_tg_latch.cdl: gen_tg_latch: no layout closes in 8 tries: |
| gen_wide | 4 | 3.36 | 12.70 | 3.18 |  |  | 0.43 | 98.3 | ok |
| gen_xor_static | 12 |  |  |  |  |  | 6.19 | 105.9 | refused: tests/cases/gen/gen_xor_static.cdl: gen_xor_static: no layout closes in 8 tries: |
| ddpl_and2_x1 | 12 |  |  |  |  |  | 5.96 | 106.3 | refused: cells/ddpl_and2_x1.cdl: ddpl_and2_x1: no layout closes in 8 tries: |
| ddpl_buf_x1 | 8 | 3.84 | 14.52 | 1.81 | sg13g2_buf_1 | 1.81 | 0.53 | 99.2 | ok |
| ddpl_buf_x2 | 8 | 4.80 | 18.14 | 2.27 | sg13g2_buf_2 | 2.27 | 2.70 | 102.3 | ok |
| ddpl_xor2_x1 | 14 |  |  |  |  |  | 18.65 | 110.9 | refused: cells/ddpl_xor2_x1.cdl: ddpl_xor2_x1: no layout closes in 8 tries: |
