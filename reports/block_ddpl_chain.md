# Block ddpl_chain (four ddpl_buf_x1)

Written by `make block` (`python -m cellsynth.block all --variant base`); logs and reports in build/block/ddpl_chain/. ORFS ihp-sg13g2, NUM_CORES=2.
Constraints from spec block_reg4: CK period 20.0 ns, duty 0.5, in/out delay 2.0/2.0 ns, input transition 0.1 ns, load 0.005 pF, derate 0.95/1.05, limits 1.0 ns / 0.3 pF / fanout 8.

| step | result | wall time (s) |
|---|---|---|
| flow (to 6_final.gds) | PASS: cells ddpl_buf_x1 4, sg13g2_buf_2 3; inserted 3 buffer(s) (clkbuf_0_CK:sg13g2_buf_2, clkbuf_1_0__f_CK:sg13g2_buf_2, clkbuf_1_1__f_CK:sg13g2_buf_2); antenna diodes: none | 80.0 |
| DRC (full deck, --no_density) | PASS: 0 violation(s) | 36.9 |
| LVS (deep) | PASS: match | 6.6 |
| STA | PASS: 3 corners | 0.5 |

Worst slacks include the precharge arcs (CK fall -> Y, Y_N fall), which STA sees as clock paths through the cells; the data paths are input rail -> output rail through the four cells (delay from the input pin to the output pin, derated).

| corner | rc | setup WS (ns) | hold WS (ns) | setup TNS | hold TNS | limit violations | data paths: delay max/min (ns), slack max/min (ns) |
|---|---|---|---|---|---|---|---|
| typ | typ | 7.689 | 4.272 | 0.000 | 0.000 | 0 | A->Y 0.3015/0.2723, slack 15.698/4.272; A_N->Y_N 0.3200/0.2890, slack 15.680/4.289 |
| slow | typ | 7.530 | 4.423 | 0.000 | 0.000 | 0 | A->Y 0.4684/0.4230, slack 15.532/4.423; A_N->Y_N 0.4969/0.4488, slack 15.503/4.449 |
| fast | typ | 7.788 | 4.183 | 0.000 | 0.000 | 0 | A->Y 0.2031/0.1834, slack 15.797/4.183; A_N->Y_N 0.2150/0.1942, slack 15.785/4.194 |
