* damaged copy: the evaluation NMOS of rail A (MNA) at half width; the layout drawn from it must fail LVS against cells/ddpl_buf_x1.cdl
* Bugalho/Bellizia et al., Fig. 2 and section II: each rail has a dynamic node that is
* precharged to VDD by a PMOS gated by CK (CK low) and discharged by an NMOS gated by
* that input rail (no footer: DDPL inputs are low during precharge), followed by a static
* output inverter.  CK low: Y = Y_N = 0.  CK high: Y rises after A rises, Y_N after A_N.
* The NOT is the same cell with its output rails swapped.
* Half A (node XA) and half A_N (node XAN) are identical devices: the layout mirrors them.
.SUBCKT ddpl_buf_x1 A A_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I CK:I Y:O Y_N:O VDD:B VSS:B
* half A
MPA   XA  CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNA   XA  A   VSS VSS sg13_lv_nmos W=0.25u L=0.13u
MPYA  Y   XA  VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYA  Y   XA  VSS VSS sg13_lv_nmos W=0.50u L=0.13u
* half A_N
MPAN  XAN CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNAN  XAN A_N VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPYAN Y_N XAN VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYAN Y_N XAN VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS ddpl_buf_x1
