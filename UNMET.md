# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 2 cells signed off through every view (ddpl_buf_x1, ddpl_buf_x2); ddpl_and2_x1 and ddpl_xor2_x1 laid out DRC/LVS clean by the engine, their views not yet made |
