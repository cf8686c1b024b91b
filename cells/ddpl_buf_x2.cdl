* ddpl_buf_x2 -- DDPL NOT/BUFFER, drive 2 (hand-written schematic, LVS reference)
* Same topology as ddpl_buf_x1 (Bugalho/Bellizia et al., Fig. 2 and section II): each rail
* has a dynamic node precharged to VDD by a PMOS gated by CK (CK low) and discharged by an
* NMOS gated by that input rail (no footer: DDPL inputs are low during precharge), followed
* by a static output inverter.  CK low: Y = Y_N = 0.  CK high: Y rises after A rises, Y_N
* after A_N.  The NOT is the same cell with its output rails swapped.
* Drive 2: output inverter twice ddpl_buf_x1's (PMOS 1.60u, NMOS 1.00u).  The dynamic node
* now carries twice the gate load, so the dynamic stage is scaled by about sqrt(2)
* (precharge PMOS 0.70u, evaluation NMOS 0.70u): input capacitance 1.4x ddpl_buf_x1's.
* Half A (node XA) and half A_N (node XAN) are identical devices (swap A<->A_N, Y<->Y_N,
* XA<->XAN): the layout mirrors them.
.SUBCKT ddpl_buf_x2 A A_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I CK:I Y:O Y_N:O VDD:B VSS:B
* half A
MPA   XA  CK  VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MNA   XA  A   VSS VSS sg13_lv_nmos W=0.70u L=0.13u
MPYA  Y   XA  VDD VDD sg13_lv_pmos W=1.60u L=0.13u
MNYA  Y   XA  VSS VSS sg13_lv_nmos W=1.00u L=0.13u
* half A_N
MPAN  XAN CK  VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MNAN  XAN A_N VSS VSS sg13_lv_nmos W=0.70u L=0.13u
MPYAN Y_N XAN VDD VDD sg13_lv_pmos W=1.60u L=0.13u
MNYAN Y_N XAN VSS VSS sg13_lv_nmos W=1.00u L=0.13u
.ENDS ddpl_buf_x2
