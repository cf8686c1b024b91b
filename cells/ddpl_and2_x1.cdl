* ddpl_and2_x1 -- DDPL AND/NAND, drive 1 (hand-written schematic, LVS reference)
* DDPL dynamic style as ddpl_buf_x1 (Bugalho/Bellizia et al., section II): each output rail
* has a dynamic node precharged to VDD by a PMOS gated by CK and discharged by an NMOS
* network of the input rails (no footer: DDPL inputs are low during precharge), then a
* static output inverter.  Y = A.B: node XY discharged by A series B.  Y_N = A_N + B_N:
* node XYN discharged by A_N parallel B_N.  CK low: Y = Y_N = 0.  CK high: the rail whose
* network closes first rises first; both are high once all four input rails are high.
* OR/NOR is the same cell with the rails swapped (A<->A_N, B<->B_N, Y<->Y_N).
*
* Fan-in balancing (cf. Bellizia et al., SC-DDPL, section III-B, Fig. 5a): both pull-down
* networks have the same graph -- two devices in parallel from the dynamic node to a stack
* node, then one device from the stack node to VSS -- with one dummy device per half:
*   half Y : XY  -[A  | dummy, gate VSS (never on)]- SY  -[B]- VSS
*   half Y_N: XYN -[A_N | B_N]-                       SYN -[dummy, gate VDD (always on)]- VSS
* All six evaluation NMOS are W=1.00u (two in series ~ ddpl_buf_x1's single 0.50u).
* Balanced: every input rail A, A_N, B, B_N drives exactly one NMOS gate, W=1.00u L=0.13u;
* XY and XYN each carry two NMOS drains (1.00u) + one precharge PMOS drain (0.50u) + the
* gates of an identical output inverter; SY and SYN each carry three NMOS junctions (two
* sources + one drain); every discharge path is two devices in series; the precharge
* PMOS and output inverters are identical in both halves.
* Left unbalanced: the gate positions differ -- A, A_N, B_N switch a device at the top of
* the stack, B the foot device (source at VSS), so their Miller/gate-to-channel charge is not
* identical; on the Y side, A rising before B shares XY's charge with SY (a small droop on
* XY, absent on XYN, whose stack node SYN is held at VSS by the always-on foot); the dummy
* gates are tied to VSS (half Y) and VDD (half Y_N), so the two halves are the same graph
* but not the same circuit under a pin swap (the layout cannot copy one half's gate
* routing onto the other verbatim); the way each dynamic node falls depends on the datum
* (a series pair switching together, one device after the other, or after charge sharing;
* one or two parallel devices), so the output inverters' short-circuit energy is not
* data-independent (schematic level, tt: about 0.1-0.2 fJ of about 52 fJ per cycle; the
* precharge energy is the same for every datum).  Every stack node is at 0 V at the end of
* each evaluation (all input rails high), so the state at the start of a cycle is
* data-independent.
.SUBCKT ddpl_and2_x1 A A_N B B_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CK:I Y:O Y_N:O VDD:B VSS:B
* half Y (AND)
MPY    XY  CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNYA   XY  A   SY  VSS sg13_lv_nmos W=1.00u L=0.13u
MNYD   XY  VSS SY  VSS sg13_lv_nmos W=1.00u L=0.13u
MNYB   SY  B   VSS VSS sg13_lv_nmos W=1.00u L=0.13u
MPYO   Y   XY  VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYO   Y   XY  VSS VSS sg13_lv_nmos W=0.50u L=0.13u
* half Y_N (NAND)
MPYN   XYN CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNYNA  XYN A_N SYN VSS sg13_lv_nmos W=1.00u L=0.13u
MNYNB  XYN B_N SYN VSS sg13_lv_nmos W=1.00u L=0.13u
MNYND  SYN VDD VSS VSS sg13_lv_nmos W=1.00u L=0.13u
MPYNO  Y_N XYN VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYNO  Y_N XYN VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS ddpl_and2_x1
