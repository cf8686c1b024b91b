// Stand-in for ddpl_chain made of kit cells only (FLOW_VARIANT standin), used to develop and
// test the flow while the ddpl_buf_x1 views do not exist.  Each stage is two sg13g2_and2_1,
// Y = A & CK and Y_N = A_N & CK: the evaluation function of the DDPL buffer (CK low: both
// rails low).  Same ports, same nets, same instance names with _a / _n suffixes.
module ddpl_chain (A, A_N, CK, Y, Y_N);
  input  A;
  input  A_N;
  input  CK;
  output Y;
  output Y_N;

  wire n1, n1_n, n2, n2_n, n3, n3_n;

  sg13g2_and2_1 u0_a (.A(A),    .B(CK), .X(n1));
  sg13g2_and2_1 u0_n (.A(A_N),  .B(CK), .X(n1_n));
  sg13g2_and2_1 u1_a (.A(n1),   .B(CK), .X(n2));
  sg13g2_and2_1 u1_n (.A(n1_n), .B(CK), .X(n2_n));
  sg13g2_and2_1 u2_a (.A(n2),   .B(CK), .X(n3));
  sg13g2_and2_1 u2_n (.A(n2_n), .B(CK), .X(n3_n));
  sg13g2_and2_1 u3_a (.A(n3),   .B(CK), .X(Y));
  sg13g2_and2_1 u3_n (.A(n3_n), .B(CK), .X(Y_N));
endmodule
