* ddpl_and2_x1 -- DDPL AND/NAND, drive 1 (hand-written schematic, LVS reference)
* DDPL dynamic style (Bugalho/Bellizia et al., section II): each output rail has a dynamic
* node precharged to VDD by a PMOS gated by CK and discharged by an NMOS network of the input
* rails (no footer: DDPL inputs are low during precharge), then an output stage.  CK low:
* Y = Y_N = 0.  CK high: the rail whose network closes first rises first; both are high once
* all four input rails are high.  OR/NOR is the same cell with the rails swapped
* (A<->A_N, B<->B_N, Y<->Y_N).
*
*   half Y  (AND):  XY  -[A   | B_N]- SY  -[B | B  ]- VSS      (A + B_N) . B
*   half Y_N(NAND): XYN -[A_N | B_N]- SYN -[B | B_N]- VSS      (A_N + B_N) . (B + B_N)
* In a DDPL cycle each pair raises one rail at t1 and the other delta later, so B.B_N and
* (B + B_N) are timing terms, not logic: (A + B_N).B closes at t1 only for A = B = 1 (A and B
* first) and otherwise when the second rails rise; (A_N + B_N).(B + B_N) closes when A_N or
* B_N rises with a B rail up, i.e. at t1 unless A = B = 1.  Y = A.B, Y_N = NAND(A, B).
*
* Output stage (the redesign of issue 6 item 6): the pull-down of each output is an NMOS gated
* by CKN, the clock inverted inside the cell (MPCK/MNCK), instead of the static inverter's
* NMOS gated by the dynamic node.  In evaluation CKN is low: the output stays at 0 on its load
* until its node falls and the PMOS charges it, with no path to VSS, so the output draws
* exactly C_out * VDD from VDD whatever the shape of the node's fall.  With the static inverter
* (the first version of this cell) the short-circuit current of each output inverter depended
* on how its node fell: two series devices switching together (words 00, 11), one device
* switching beside one already on (01, 10), charge sharing with SY first (10), one or two
* parallel devices in the NAND half; the extracted cell read E(00) = E(11) 0.1 fJ above
* E(01), E(10) (NED 3.4e-3 at 27 C MF 3, above the 1e-3 limit).  The CKN inverter is slow on
* purpose (W 0.30u, L 0.26u): at the CK fall the dynamic nodes are high (output PMOS off)
* before CKN turns the pull-downs on, so the precharge draws little short-circuit current and
* the same every cycle.
*
* Fan-in balancing (cf. Bellizia et al., SC-DDPL, section III-B, Fig. 5a): both halves have
* the same network graph -- two devices in parallel from the dynamic node to a stack node,
* two in parallel from the stack node to VSS -- all W=1.00u L=0.13u, no dummy gate on a
* supply: XY and XYN each carry two NMOS drains, one precharge PMOS drain and one output
* PMOS gate; SY and SYN each carry four junctions; every discharge path is two devices in
* series; each rail of a pair drives the same gate width (A and A_N one device each, at the
* top of a stack; B and B_N three each), so the cell loads the rails of a driving DDPL cell
* equally.  Every input rail switches every cycle, every node is discharged at the end of each
* evaluation (all rails high) and charged again in the precharge: the state at the start of
* a cycle does not depend on the data.
* Left unbalanced: B sits only at the foot of stacks and B_N at the top of two and the foot
* of one, and A / A_N only at the top, so the pairs differ in Miller charge and in where
* charge sharing happens (A or B_N rising while the foot is off shares XY with SY): the fall of
* the dynamic nodes still depends on the datum, but with the CKN pull-down it no longer moves
* the supply energy (extracted: per-word spread about 1e-5 of E; what is left is the
* difference between the halves' output nodes under the two load cases).  The outputs are
* held low only by their load during evaluation until they rise (a dynamic low, as the
* dynamic nodes are a dynamic high).
.SUBCKT ddpl_and2_x1 A A_N B B_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CK:I Y:O Y_N:O VDD:B VSS:B
* the clock inverted inside the cell (slow on purpose, see above)
MPCK   CKN CK  VDD VDD sg13_lv_pmos W=0.30u L=0.26u
MNCK   CKN CK  VSS VSS sg13_lv_nmos W=0.30u L=0.26u
* half Y (AND)
MPY    XY  CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNYA   XY  A   SY  VSS sg13_lv_nmos W=1.00u L=0.13u
MNYBN  XY  B_N SY  VSS sg13_lv_nmos W=1.00u L=0.13u
MNYB   SY  B   VSS VSS sg13_lv_nmos W=1.00u L=0.13u
MNYB2  SY  B   VSS VSS sg13_lv_nmos W=1.00u L=0.13u
MPYO   Y   XY  VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYO   Y   CKN VSS VSS sg13_lv_nmos W=0.50u L=0.13u
* half Y_N (NAND)
MPYN   XYN CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNYNA  XYN A_N SYN VSS sg13_lv_nmos W=1.00u L=0.13u
MNYNBN XYN B_N SYN VSS sg13_lv_nmos W=1.00u L=0.13u
MNYNB  SYN B   VSS VSS sg13_lv_nmos W=1.00u L=0.13u
MNYNF  SYN B_N VSS VSS sg13_lv_nmos W=1.00u L=0.13u
MPYNO  Y_N XYN VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYNO  Y_N CKN VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS ddpl_and2_x1
