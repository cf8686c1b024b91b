# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 4 cells laid out DRC/LVS clean (ddpl_buf_x1, ddpl_buf_x2, ddpl_and2_x1, ddpl_xor2_x1); ddpl_buf_x1 signed off through every view |
| engine suite (issue 5) | every suite CDL laid out DRC 0 / LVS match | 14 of 15 signed (cells/suite.yaml); not yet: gen_synth64 (routing does not close in any of its 64 tries, 34 min; 2 to 5 nets left in conflict) |
| cross-half coupling (issue 5) | <= 10 aF between the halves' dynamic nodes (gates.cross_half_coupling_af_max) | ddpl_buf_x1 meets it: 6.7 aF (a GatPoly line of CK on the axis across the channel, `devices.axis_shields`; 25 aF without it). Not yet ddpl_buf_x2: 45 aF (XA-XAN, Magic; make symmetry). Its halves share the supply diffusion on the axis, so the two inverters' XA and XAN gates stand 0.38 um apart with only diffusion between them, and Magic's poly sidewall coupling crosses diffusion. Placements with a break at the axis (width 4.80 to 5.76 um) did not route without Metal2 straps near the axis (24 to 67 aF) |
| engine run time (issue 5) | 64-transistor cell in a time that scales polynomially, measured by `make bench-engine` | reports/engine_benchmark.md: 8, 16 and 32 T chains laid out (0.6 s, 0.9 s, 129 s); the 64 T chains do not close (killed at the benchmark's 600 s per cell) |
