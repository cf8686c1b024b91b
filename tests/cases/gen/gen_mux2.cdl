* gen_mux2 -- static CMOS 2:1 multiplexer, X = S ? A1 : A0 (layout-engine test input)
* S_N from an inverter; an AOI22 gives XB = NOT(A0.S_N + A1.S); an output inverter gives X.
* AOI22 pull-down: (A0 series S_N) parallel (A1 series S), NMOS 0.74u; pull-up:
* (A0 parallel A1) series (S parallel S_N), PMOS 1.12u.  12 devices; widths comparable to
* sg13g2_mux2_1 (different topology: the kit's cell uses split pull-up/pull-down stacks).
.SUBCKT gen_mux2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MPS   S_N S   VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNS   S_N S   VSS VSS sg13_lv_nmos W=0.55u L=0.13u
* AOI22
MPA0  TA  A0  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPA1  TA  A1  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPSL  XB  S   TA  VDD sg13_lv_pmos W=1.12u L=0.13u
MPSN  XB  S_N TA  VDD sg13_lv_pmos W=1.12u L=0.13u
MNA0  XB  A0  SA0 VSS sg13_lv_nmos W=0.74u L=0.13u
MNSN  SA0 S_N VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNA1  XB  A1  SA1 VSS sg13_lv_nmos W=0.74u L=0.13u
MNSL  SA1 S   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* output inverter
MPX   X   XB  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNX   X   XB  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_mux2
