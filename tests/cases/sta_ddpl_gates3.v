// Input of tests/test_08b_sta.py (written by hand): a buffer, an AND and an XOR in a chain on
// one CK port; the AND's A pair is the buffer's output pair, the XOR's A pair the AND's.
module ddpl_gates3 (a, a_n, b, b_n, c, c_n, ck, y, y_n);
  input  a, a_n, b, b_n, c, c_n, ck;
  output y, y_n;
  wire   n1, n1_n, n2, n2_n;
  ddpl_buf_x1  u0 (.A(a),  .A_N(a_n),  .CK(ck), .Y(n1), .Y_N(n1_n));
  ddpl_and2_x1 u1 (.A(n1), .A_N(n1_n), .B(b), .B_N(b_n), .CK(ck), .Y(n2), .Y_N(n2_n));
  ddpl_xor2_x1 u2 (.A(n2), .A_N(n2_n), .B(c), .B_N(c_n), .CK(ck), .Y(y),  .Y_N(y_n));
endmodule
