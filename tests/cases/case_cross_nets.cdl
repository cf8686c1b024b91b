* case_cross_nets -- a dual-rail cell whose input rails feed both halves (the engine's cross
* nets): the dynamic XOR / XNOR network of ddpl_xor2_x1 without its output stage.  Its halves
* are the same circuit under Y<->Y_N, A<->A_N (B, B_N fixed); A and A_N touch both halves.
.SUBCKT case_cross_nets A A_N B B_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CK:I Y:O Y_N:O VDD:B VSS:B
MPY     Y      CK  VDD    VDD sg13_lv_pmos W=0.50u L=0.13u
MNYA    Y      A   PY_A   VSS sg13_lv_nmos W=0.50u L=0.13u
MNYBN   PY_A   B_N VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
MNYAN   Y      A_N PY_AN  VSS sg13_lv_nmos W=0.50u L=0.13u
MNYB    PY_AN  B   VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
MPYN    Y_N    CK  VDD    VDD sg13_lv_pmos W=0.50u L=0.13u
MNYNA   Y_N    A   PYN_A  VSS sg13_lv_nmos W=0.50u L=0.13u
MNYNB   PYN_A  B   VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
MNYNAN  Y_N    A_N PYN_AN VSS sg13_lv_nmos W=0.50u L=0.13u
MNYNBN  PYN_AN B_N VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS case_cross_nets
