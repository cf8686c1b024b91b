// Testbench of tests/test_08_liberty.py for the Verilog model of ddpl_buf_x1 (written by hand).
// Prints every edge as "E <time in ns> <signal> <value>"; the test checks the DDPL behaviour and
// the specify delays against the typ Liberty.
`timescale 1ns/1ps
module char_verilog_tb;
  reg A = 1'b0, A_N = 1'b0, CK = 1'b0;
  wire Y, Y_N;
  ddpl_buf_x1 dut (.A(A), .A_N(A_N), .CK(CK), .Y(Y), .Y_N(Y_N));
  always @(A)   $display("E %0.3f A %b", $realtime, A);
  always @(A_N) $display("E %0.3f A_N %b", $realtime, A_N);
  always @(CK)  $display("E %0.3f CK %b", $realtime, CK);
  always @(Y)   $display("E %0.3f Y %b", $realtime, Y);
  always @(Y_N) $display("E %0.3f Y_N %b", $realtime, Y_N);
  initial begin
    // cycle 1 (DDPL logic 1): A rises first, then A_N; inputs return low before CK falls
    #5 CK = 1'b1;
    #5 A = 1'b1;
    #5 A_N = 1'b1;
    #5 A = 1'b0; A_N = 1'b0;        // the dynamic nodes hold: Y and Y_N stay 1
    #5 CK = 1'b0;                   // precharge: Y and Y_N fall
    // cycle 2: only A_N evaluates
    #5 CK = 1'b1;
    #5 A_N = 1'b1;
    #5 A_N = 1'b0;
    #5 CK = 1'b0;
    // cycle 3: an unknown rail in evaluation makes its output unknown; precharge clears it
    #5 CK = 1'b1;
    #5 A = 1'bx;
    #5 A = 1'b0;
    #5 CK = 1'b0;
    #5 $finish;
  end
endmodule
