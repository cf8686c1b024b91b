// Testbench of tests/test_08d_verilog.py for the constraint checks of the ddpl_buf_x1 model
// (written by hand).  Prints every output edge as "E <time in ns> <signal> <value>" and the
// CK rises as "C <time>".  Cycles: 1 legal; 2 A falls 0.01 ns before CK rises (setup violation
// at 45); 3 evaluates after it; 4 A rises 0.1 ns before CK rises (hold violation at 65); 5 A_N
// does not fall in the precharge (high when CK rises at 105: hold violation); 6 nothing rises;
// 7 legal.
`timescale 1ns/1ps
module char_verilog_cons_tb;
  reg A = 1'b0, A_N = 1'b0, CK = 1'b0;
  wire Y, Y_N;
  ddpl_buf_x1 dut (.A(A), .A_N(A_N), .CK(CK), .Y(Y), .Y_N(Y_N));
  always @(Y)   $display("E %0.3f Y %b", $realtime, Y);
  always @(Y_N) $display("E %0.3f Y_N %b", $realtime, Y_N);
  always @(posedge CK) $display("C %0.3f", $realtime);
  initial begin
    #5     CK = 1'b1;                   // cycle 1 (5)
    #2     A = 1'b1;
    #0.5   A_N = 1'b1;
    #7.5   CK = 1'b0;                   // 15
    #0.2   A = 1'b0; A_N = 1'b0;
    #9.8   CK = 1'b1;                   // cycle 2 (25)
    #2     A = 1'b1;
    #0.5   A_N = 1'b1;
    #7.5   CK = 1'b0;                   // 35
    #0.2   A_N = 1'b0;
    #9.79  A = 1'b0;                    // 44.99: 0.01 ns before CK rises
    #0.01  CK = 1'b1;                   // cycle 3 (45)
    #2     A = 1'b1;
    #0.5   A_N = 1'b1;
    #7.5   CK = 1'b0;                   // 55
    #0.2   A = 1'b0; A_N = 1'b0;
    #9.7   A = 1'b1;                    // 64.9: 0.1 ns before CK rises
    #0.1   CK = 1'b1;                   // cycle 4 (65)
    #2.5   A_N = 1'b1;
    #7.5   CK = 1'b0;                   // 75
    #0.2   A = 1'b0; A_N = 1'b0;
    #9.8   CK = 1'b1;                   // cycle 5 (85)
    #2     A = 1'b1;
    #0.5   A_N = 1'b1;
    #7.5   CK = 1'b0;                   // 95
    #0.2   A = 1'b0;                    // A_N stays high
    #9.8   CK = 1'b1;                   // cycle 6 (105)
    #10    CK = 1'b0;                   // 115
    #0.2   A_N = 1'b0;
    #9.8   CK = 1'b1;                   // cycle 7 (125): legal
    #2     A = 1'b1;
    #0.5   A_N = 1'b1;
    #7.5   CK = 1'b0;                   // 135
    #0.2   A = 1'b0; A_N = 1'b0;
    #9.8   CK = 1'b1;                   // 145
    #5     $finish;
  end
endmodule
