# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 4 cells laid out DRC/LVS clean (ddpl_buf_x1, ddpl_buf_x2, ddpl_and2_x1, ddpl_xor2_x1); ddpl_buf_x1 signed off through every view |
| engine suite (issue 5) | every suite CDL laid out DRC 0 / LVS match | 14 of 15 signed (cells/suite.yaml); not yet: gen_synth64 (routing does not close in any of its 64 tries, 34 min; 2 to 5 nets left in conflict) |
| cross-half coupling (issue 5) | <= 10 aF between the halves' dynamic nodes (gates.cross_half_coupling_af_max) | ddpl_buf_x1 25 aF, ddpl_buf_x2 105 aF (XA-XAN, Magic; make symmetry); was 112 aF on ddpl_buf_x1. In both the inverter's XA gate lies next to the axis, facing its image |
| engine run time (issue 5) | 64-transistor cell in a time that scales polynomially, measured by `make bench-engine` | reports/engine_benchmark.md: 8, 16 and 32 T chains laid out (0.6 s, 0.9 s, 129 s); the 64 T chains do not close (killed at the benchmark's 600 s per cell) |
