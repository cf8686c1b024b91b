// ddpl_chain: four ddpl_buf_x1 (DDPL dual-rail buffers) in a chain, CK shared.
// A/A_N -> u0 -> u1 -> u2 -> u3 -> Y/Y_N.  Structural only: every instance is a cell of the
// library, and the flow must keep all four (cellsynth.block checks 6_final.v against this file).
module ddpl_chain (A, A_N, CK, Y, Y_N);
  input  A;
  input  A_N;
  input  CK;
  output Y;
  output Y_N;

  wire n1, n1_n, n2, n2_n, n3, n3_n;

  ddpl_buf_x1 u0 (.A(A),  .A_N(A_N),  .CK(CK), .Y(n1), .Y_N(n1_n));
  ddpl_buf_x1 u1 (.A(n1), .A_N(n1_n), .CK(CK), .Y(n2), .Y_N(n2_n));
  ddpl_buf_x1 u2 (.A(n2), .A_N(n2_n), .CK(CK), .Y(n3), .Y_N(n3_n));
  ddpl_buf_x1 u3 (.A(n3), .A_N(n3_n), .CK(CK), .Y(Y),  .Y_N(Y_N));
endmodule
