// A wrong model of ddpl_buf_x1 that forgets the precharge: the outputs never return to 0
// once set.  The comparison must report precharge-level mismatches (cycles 1..4).
`timescale 1ns/1ps
module ddpl_buf_x1 (input A, input A_N, input CK, output reg Y, output reg Y_N);
  initial begin Y = 1'b0; Y_N = 1'b0; end
  always @* begin
    if (CK) begin if (A) Y = 1'b1; if (A_N) Y_N = 1'b1; end
  end
endmodule
