# UNMET: figures not yet met

The one list of what the library does not yet meet.  CI prints it; no release while it holds a row.

| what | figure wanted | where it stands |
|---|---|---|
| library scope | ~25 cells (AND/NAND, XOR/XNOR, flip-flop, converter, delay cell, PUF, TRNG, sensors) | 1 cell: ddpl_buf_x1 |
