// Testbench of tests/test_08_liberty.py for the Verilog models of the two-input DDPL gates
// (written by hand).  Both gates share the inputs.  Prints every edge as
// "E <time in ns> <signal> <value>" (outputs as <cell>.<pin>) and the start of each cycle as
// "C <time> <word> <rails in rising order>"; the test checks the DDPL behaviour against the
// schematic's networks and the specify delays against the typ Liberty.
`timescale 1ns/1ps
module char_verilog_gates_tb;
  reg A = 1'b0, A_N = 1'b0, B = 1'b0, B_N = 1'b0, CK = 1'b0;
  wire and_y, and_yn, xor_y, xor_yn;
  ddpl_and2_x1 u_and (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CK(CK), .Y(and_y), .Y_N(and_yn));
  ddpl_xor2_x1 u_xor (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CK(CK), .Y(xor_y), .Y_N(xor_yn));
  always @(A)      $display("E %0.3f A %b", $realtime, A);
  always @(A_N)    $display("E %0.3f A_N %b", $realtime, A_N);
  always @(B)      $display("E %0.3f B %b", $realtime, B);
  always @(B_N)    $display("E %0.3f B_N %b", $realtime, B_N);
  always @(CK)     $display("E %0.3f CK %b", $realtime, CK);
  always @(and_y)  $display("E %0.3f ddpl_and2_x1.Y %b", $realtime, and_y);
  always @(and_yn) $display("E %0.3f ddpl_and2_x1.Y_N %b", $realtime, and_yn);
  always @(xor_y)  $display("E %0.3f ddpl_xor2_x1.Y %b", $realtime, xor_y);
  always @(xor_yn) $display("E %0.3f ddpl_xor2_x1.Y_N %b", $realtime, xor_yn);
  // one DDPL cycle: CK rises, the four rails rise 3 ns apart in the order given, they fall
  // together, CK falls
  task cycle(input [8*8-1:0] name, input integer r0, input integer r1, input integer r2,
             input integer r3);
    integer k, r;
    begin
      #5 CK = 1'b1;
      $display("C %0.3f %0s %0d %0d %0d %0d", $realtime, name, r0, r1, r2, r3);
      for (k = 0; k < 4; k = k + 1) begin
        r = (k == 0) ? r0 : (k == 1) ? r1 : (k == 2) ? r2 : r3;
        #3 case (r) 0: A = 1'b1; 1: A_N = 1'b1; 2: B = 1'b1; 3: B_N = 1'b1; endcase
      end
      #5 A = 1'b0; A_N = 1'b0; B = 1'b0; B_N = 1'b0;   // the dynamic nodes hold
      #5 CK = 1'b0;                                     // precharge: every output falls
    end
  endtask
  initial begin
    // rails: 0 = A, 1 = A_N, 2 = B, 3 = B_N
    cycle("11_A>B", 0, 2, 1, 3);
    cycle("11_B>A", 2, 0, 3, 1);
    cycle("10_A>B", 0, 3, 1, 2);
    cycle("10_B>A", 3, 0, 2, 1);
    cycle("01_A>B", 1, 2, 0, 3);
    cycle("01_B>A", 2, 1, 3, 0);
    cycle("00_A>B", 1, 3, 0, 2);
    cycle("00_B>A", 3, 1, 2, 0);
    // an unknown rail in evaluation: an output whose network it can close becomes unknown
    // until the precharge clears it
    #5 CK = 1'b1;
    $display("C %0.3f x 2 0", $realtime);
    #3 B = 1'b1;
    #3 A = 1'bx;
    #5 A = 1'b0; B = 1'b0;
    #5 CK = 1'b0;
    #10 $finish;
  end
endmodule
