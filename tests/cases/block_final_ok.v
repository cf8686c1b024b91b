// A routed ddpl_chain as OpenROAD's write_verilog writes it (three clock-tree buffers
// inserted by CTS, fill cells left out).  Input of tests/test_10_block.py.
module ddpl_chain (A,
    A_N,
    CK,
    Y,
    Y_N);
 input A;
 input A_N;
 input CK;
 output Y;
 output Y_N;

 wire n1;
 wire n1_n;
 wire n2;
 wire n2_n;
 wire n3;
 wire n3_n;
 wire clknet_0_CK;
 wire clknet_1_0__leaf_CK;
 wire clknet_1_1__leaf_CK;

 sg13g2_buf_2 clkbuf_0_CK (.A(CK),
    .X(clknet_0_CK));
 sg13g2_buf_2 clkbuf_1_0__f_CK (.A(clknet_0_CK),
    .X(clknet_1_0__leaf_CK));
 sg13g2_buf_2 clkbuf_1_1__f_CK (.A(clknet_0_CK),
    .X(clknet_1_1__leaf_CK));
 ddpl_buf_x1 u0 (.A(A),
    .A_N(A_N),
    .CK(clknet_1_0__leaf_CK),
    .Y(n1),
    .Y_N(n1_n));
 ddpl_buf_x1 u1 (.A(n1),
    .A_N(n1_n),
    .CK(clknet_1_0__leaf_CK),
    .Y(n2),
    .Y_N(n2_n));
 ddpl_buf_x1 u2 (.A(n2),
    .A_N(n2_n),
    .CK(clknet_1_1__leaf_CK),
    .Y(n3),
    .Y_N(n3_n));
 ddpl_buf_x1 u3 (.A(n3),
    .A_N(n3_n),
    .CK(clknet_1_1__leaf_CK),
    .Y(Y),
    .Y_N(Y_N));
endmodule
