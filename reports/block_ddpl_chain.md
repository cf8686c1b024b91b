# Block ddpl_chain (four ddpl_buf_x1)

Written by `make block` (`python -m cellsynth.block all --variant base`); logs and reports in build/block/ddpl_chain/. ORFS ihp-sg13g2, NUM_CORES=2.
Constraints from spec block_reg4: CK period 20.0 ns, duty 0.5, in/out delay 2.0/2.0 ns, input transition 0.1 ns, load 0.005 pF, derate 0.95/1.05, limits 1.0 ns / 0.3 pF / fanout 8.

| step | result | wall time (s) |
|---|---|---|
| flow (to 6_final.gds) | PASS: cells ddpl_buf_x1 4, sg13g2_buf_2 3; inserted 3 buffer(s) (clkbuf_0_CK:sg13g2_buf_2, clkbuf_1_0__f_CK:sg13g2_buf_2, clkbuf_1_1__f_CK:sg13g2_buf_2); antenna diodes: A_N 1 | 40.1 |
| DRC (full deck, --no_density) | PASS: 0 violation(s) | 25.7 |
| LVS (deep) | PASS: match | 5.5 |
| STA | PASS: 3 corners | 0.4 |

Worst slacks include the precharge arcs (CK fall -> Y, Y_N fall), which STA sees as clock paths through the cells; the data paths are input rail -> output rail through the four cells (delay from the input pin to the output pin, derated).

| corner | rc | setup WS (ns) | hold WS (ns) | setup TNS | hold TNS | limit violations | data paths: delay max/min (ns), slack max/min (ns) |
|---|---|---|---|---|---|---|---|
| typ | typ | 7.695 | 4.265 | 0.000 | 0.000 | 0 | A->Y 0.2936/0.2652, slack 15.706/4.265; A_N->Y_N 0.3057/0.2760, slack 15.694/4.276 |
| slow | typ | 7.540 | 4.411 | 0.000 | 0.000 | 0 | A->Y 0.4551/0.4110, slack 15.545/4.411; A_N->Y_N 0.4737/0.4276, slack 15.526/4.428 |
| fast | typ | 7.792 | 4.179 | 0.000 | 0.000 | 0 | A->Y 0.1984/0.1792, slack 15.802/4.179; A_N->Y_N 0.2063/0.1863, slack 15.794/4.186 |
