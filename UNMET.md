# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 2 cells signed off through every view (ddpl_buf_x1, ddpl_buf_x2); ddpl_and2_x1 and ddpl_xor2_x1 laid out DRC/LVS clean by the engine, their views not yet made |
| cross-half coupling (issue 5) | <= 10 aF between the halves' dynamic nodes (gates.cross_half_coupling_af_max) | ddpl_buf_x1 meets it: 6.7 aF (a GatPoly line of CK on the axis across the channel, `devices.axis_shields`; 25 aF without it). Not yet ddpl_buf_x2: 45 aF (XA-XAN, Magic; make symmetry). Its halves share the supply diffusion on the axis, so the two inverters' XA and XAN gates stand 0.38 um apart with only diffusion between them, and Magic's poly sidewall coupling crosses diffusion. Placements with a break at the axis (width 4.80 to 5.76 um) did not route without Metal2 straps near the axis (24 to 67 aF) |
