// Input of tests/test_08b_sta.py (written by hand): two ddpl_buf_x1 in a chain, rails
// connected Y -> A and Y_N -> A_N, one CK port for both.
module ddpl_chain2 (a, a_n, ck, y, y_n);
  input  a, a_n, ck;
  output y, y_n;
  wire   n1, n1_n;
  ddpl_buf_x1 u0 (.A(a),  .A_N(a_n),  .CK(ck), .Y(n1), .Y_N(n1_n));
  ddpl_buf_x1 u1 (.A(n1), .A_N(n1_n), .CK(ck), .Y(y),  .Y_N(y_n));
endmodule
