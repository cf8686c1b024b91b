* gen_xor_static -- static CMOS XOR2 with balanced input loads, Y = A xor B
* (layout-engine test input).  A_N and B_N from two identical inverters (PMOS 0.84u,
* NMOS 0.55u); a complex gate drives Y directly:
*   pull-down (Y = 0 when A = B): (A series B) parallel (B_N series A_N), NMOS 0.74u;
*   pull-up   (Y = 1 when A /= B): (B series A_N) parallel (B_N series A), PMOS 1.12u
*   (series order from Y: first device named first).
* Balance: A and B each drive one inverter + one NMOS 0.74u + one PMOS 1.12u; A is the
* output-side device of its NMOS stack and the supply-side device of its PMOS stack, B the
* reverse, so the two inputs' Miller loads are mirror images rather than identical.
* A_N and B_N each drive one NMOS + one PMOS (A_N: both at the supply side; B_N: both at the
* output side).  The cell is symmetric under A<->B only up to these stack positions.
.SUBCKT gen_xor_static A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* input inverters
MPIA  A_N A   VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNIA  A_N A   VSS VSS sg13_lv_nmos W=0.55u L=0.13u
MPIB  B_N B   VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNIB  B_N B   VSS VSS sg13_lv_nmos W=0.55u L=0.13u
* pull-down
MNA   Y   A   SAB VSS sg13_lv_nmos W=0.74u L=0.13u
MNB   SAB B   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNBN  Y   B_N SBA VSS sg13_lv_nmos W=0.74u L=0.13u
MNAN  SBA A_N VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* pull-up
MPB   Y   B   TBA VDD sg13_lv_pmos W=1.12u L=0.13u
MPAN  TBA A_N VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPBN  Y   B_N TAB VDD sg13_lv_pmos W=1.12u L=0.13u
MPA   TAB A   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS gen_xor_static
