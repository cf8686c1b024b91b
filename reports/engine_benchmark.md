# Layout engine benchmark

Machine: Intel(R) Xeon(R) Processor, nproc 8; date 2026-12-16 19:13 UTC; Python 3.11.7.  Written by `make bench-engine` (bench/engine/bench.py).

6 cells: 1 laid out, 0 refused (the engine's own message), 5 crashed (a traceback: its exception line); whole run 1.1 s.  One fresh `python3 -m cellsynth.layout --cdl FILE CELL` per cell: time is its wall clock, peak its max RSS.  Width from the prBoundary (189/4) of the GDS it wrote; area = width x 3.78 um; area/T = area / transistors (M lines).  Kit: LEF SIZE and M lines of the kit's CDL.  Only the times and memory change from run to run.

| cell | transistors | width um | area um2 | area/T | kit cell | kit area/T | time s | peak MiB | result |
|---|---|---|---|---|---|---|---|---|---|
| synth_chain8 | 8 |  |  |  |  |  | 0.17 | 30.2 | crashed: FileNotFoundError: [Errno 2] No such file or directory: 'cells/synth_chain8.yaml' |
| synth_chain16 | 16 |  |  |  |  |  | 0.16 | 30.2 | crashed: FileNotFoundError: [Errno 2] No such file or directory: 'cells/synth_chain16.yaml' |
| synth_chain32 | 32 |  |  |  |  |  | 0.17 | 30.2 | crashed: FileNotFoundError: [Errno 2] No such file or directory: 'cells/synth_chain32.yaml' |
| synth_chain64 | 64 |  |  |  |  |  | 0.18 | 30.2 | crashed: FileNotFoundError: [Errno 2] No such file or directory: 'cells/synth_chain64.yaml' |
| gen_synth64 | 64 |  |  |  |  |  | 0.20 | 30.2 | crashed: FileNotFoundError: [Errno 2] No such file or directory: 'cells/gen_synth64.yaml' |
| ddpl_buf_x1 | 8 | 3.84 | 14.52 | 1.81 | sg13g2_buf_1 | 1.81 | 0.21 | 30.2 | ok |
