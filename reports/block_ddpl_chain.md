# Block ddpl_chain (four ddpl_buf_x1)

Written by `make block` (`python -m cellsynth.block all --variant base`); logs and reports in build/block/ddpl_chain/. ORFS ihp-sg13g2, NUM_CORES=2.
Constraints from spec block_reg4: CK period 20.0 ns, duty 0.5, in/out delay 2.0/2.0 ns, input transition 0.1 ns, load 0.005 pF, derate 0.95/1.05, limits 1.0 ns / 0.3 pF / fanout 8.

| step | result | wall time (s) |
|---|---|---|
| flow (to 6_final.gds) | PASS: cells ddpl_buf_x1 4, sg13g2_buf_2 3; inserted 3 buffer(s) (clkbuf_0_CK:sg13g2_buf_2, clkbuf_1_0__f_CK:sg13g2_buf_2, clkbuf_1_1__f_CK:sg13g2_buf_2); antenna diodes: none | 91.9 |
| DRC (full deck, --no_density) | PASS: 0 violation(s) | 40.5 |
| LVS (deep) | PASS: match | 7.9 |
| STA | PASS: 3 corners | 0.5 |

Worst slacks include the precharge arcs (falling_edge CK -> Y, Y_N: launched at the CK fall, the clock network ending at each cell's CK); the data paths are input rail -> output rail through the four cells (delay from the input pin to the output pin, derated).

| corner | rc | setup WS (ns) | hold WS (ns) | setup TNS | hold TNS | limit violations | data paths: delay max/min (ns), slack max/min (ns) |
|---|---|---|---|---|---|---|---|
| typ | typ | 7.591 | 4.277 | 0.000 | 0.000 | 0 | A->Y 0.3068/0.2771, slack 15.693/4.277; A_N->Y_N 0.3251/0.2936, slack 15.675/4.294 |
| slow | typ | 7.377 | 4.424 | 0.000 | 0.000 | 0 | A->Y 0.4695/0.4240, slack 15.530/4.424; A_N->Y_N 0.4978/0.4495, slack 15.502/4.450 |
| fast | typ | 7.726 | 4.189 | 0.000 | 0.000 | 0 | A->Y 0.2090/0.1888, slack 15.791/4.189; A_N->Y_N 0.2209/0.1995, slack 15.779/4.200 |
