* ddpl_xor2_x1 -- DDPL XOR/XNOR, drive 1 (hand-written schematic, LVS reference)
* DDPL dynamic style as ddpl_buf_x1 (Bugalho/Bellizia et al., section II): each output rail
* has a dynamic node precharged to VDD by a PMOS gated by CK and discharged by an NMOS
* network of the input rails (no footer: DDPL inputs are low during precharge), then an
* output stage whose pull-down is gated by the inverted clock (below).  Y = A xor B: node XY discharged by (A series B_N) parallel
* (A_N series B).  Y_N = A xnor B: node XYN discharged by (A series B) parallel (A_N series
* B_N).  CK low: Y = Y_N = 0.  CK high: the rail whose network closes first rises first;
* both are high once all four input rails are high.  XNOR: swap the output rails.
*
* Balance: the two halves are the same circuit under the swap B<->B_N, Y<->Y_N, XY<->XYN,
* PY_A<->PYN_A, PY_AN<->PYN_AN (A and A_N unchanged), with identical device sizes, so the
* layout can mirror one half onto the other.  No dummy devices are needed: every input rail
* drives two NMOS gates of W=0.96u (A and A_N at the top of a stack in each half, B and B_N
* at the foot of a stack in each half); XY and XYN each carry two NMOS drains + one
* precharge PMOS drain; each of the four stack nodes carries two junctions; every discharge
* path is two devices in series (W=0.96u each, the NMOS row band unfolded, ~ ddpl_buf_x1's single 0.50u).
* Left unbalanced: A/A_N (top) and B/B_N (foot) sit in different stack positions, so the
* A pair and the B pair differ in Miller charge and in which rail order causes charge sharing
* -- but within each pair the two rails are identical, and whichever A rail rises first it
* turns on one top device in each half, so the charge sharing is the same for every datum.
*
* Output stage (the redesign of issue 6 item 6): the pull-down of each output is an NMOS gated
* by CKN, the clock inverted inside the cell (MPCK/MNCK, slow on purpose: W 0.30u, L 0.26u),
* instead of the static inverter's NMOS gated by the dynamic node.  The events are the same
* for every datum, but not on the same half: the rail that rises first falls its node through
* one stack whose two devices switch together, the other (delta later) through two stacks at
* once after charge sharing.  Which rail is first depends on the datum, and the two rails
* carry different loads (MF): with the static inverter the short-circuit energy of each event
* depended on the load of the half it happened on, and the schematic read E = 35.92 fJ for
* one class of words and 35.88 fJ for the other (NED 1.1e-3 at 27 C MF 3, above the limit).
* In evaluation CKN is low: an output stays at 0 on its load until its node falls and the
* PMOS charges it, with no path to VSS, so it draws exactly C_out * VDD however its node
* falls; at the CK fall the nodes are high (output PMOS off) before CKN turns the pull-downs
* on.  Left unbalanced besides the above: the outputs are held low only by their load during
* evaluation until they rise (a dynamic low, as the dynamic nodes are a dynamic high); CKN is
* shared by both halves and does not take part in the mirror swap.
.SUBCKT ddpl_xor2_x1 A A_N B B_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CK:I Y:O Y_N:O VDD:B VSS:B
* the clock inverted inside the cell (slow on purpose, see above)
MPCK    CKN    CK  VDD    VDD sg13_lv_pmos W=0.30u L=0.26u
MNCK    CKN    CK  VSS    VSS sg13_lv_nmos W=0.30u L=0.26u
* half Y (XOR)
MPY     XY     CK  VDD    VDD sg13_lv_pmos W=0.50u L=0.13u
MNYA    XY     A   PY_A   VSS sg13_lv_nmos W=0.96u L=0.13u
MNYBN   PY_A   B_N VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MNYAN   XY     A_N PY_AN  VSS sg13_lv_nmos W=0.96u L=0.13u
MNYB    PY_AN  B   VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MPYO    Y      XY  VDD    VDD sg13_lv_pmos W=0.80u L=0.13u
MNYO    Y      CKN VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
* half Y_N (XNOR)
MPYN    XYN    CK  VDD    VDD sg13_lv_pmos W=0.50u L=0.13u
MNYNA   XYN    A   PYN_A  VSS sg13_lv_nmos W=0.96u L=0.13u
MNYNB   PYN_A  B   VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MNYNAN  XYN    A_N PYN_AN VSS sg13_lv_nmos W=0.96u L=0.13u
MNYNBN  PYN_AN B_N VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MPYNO   Y_N    XYN VDD    VDD sg13_lv_pmos W=0.80u L=0.13u
MNYNO   Y_N    CKN VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS ddpl_xor2_x1
