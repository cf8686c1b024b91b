// A wrong model of ddpl_buf_x1 (rails swapped: Y follows A_N).  test_07 runs it against the
// post-layout simulation and the comparison must report a rail-order mismatch in every cycle.
`timescale 1ns/1ps
module ddpl_buf_x1 (input A, input A_N, input CK, output reg Y, output reg Y_N);
  always @* begin
    if (!CK) begin Y = 1'b0; Y_N = 1'b0; end
    else begin if (A_N) Y = 1'b1; if (A) Y_N = 1'b1; end
  end
endmodule
