* ddpl_xor2_x1 -- DDPL XOR/XNOR, drive 1 (hand-written schematic, LVS reference)
* DDPL dynamic style as ddpl_buf_x1 (Bugalho/Bellizia et al., section II): each output rail
* has a dynamic node precharged to VDD by a PMOS gated by CK and discharged by an NMOS
* network of the input rails (no footer: DDPL inputs are low during precharge), then an
* output stage whose pull-down is gated by the inverted clock CKN.  Y = A xor B: node XY
* discharged by (A series B_N) parallel (A_N series B).  Y_N = A xnor B: node XYN discharged
* by (A series B) parallel (A_N series B_N).  CK low: Y = Y_N = 0.  CK high: the rail whose
* network closes first rises first; both are high once all four input rails are high.
* XNOR: swap the output rails.
*
* Output stage (issue 6 item 6): the pull-down of each output is an NMOS gated by CKN (W 0.50u)
* instead of a static inverter's NMOS gated by the dynamic node.  In evaluation CKN is low: an
* output stays at 0 on its load until its node falls and the PMOS charges it, with no path to
* VSS, so the energy no longer depends on how the node falls (with the static inverter the
* short-circuit energy of each event depended on the load of the half it happened on: the
* schematic read 35.92 fJ for one class of words and 35.88 fJ for the other, NED 1.1e-3 at
* 27 C MF 3).  At the CK fall the nodes rise (output PMOS off) before CKN turns the
* pull-downs on: the clock inverters are slow on purpose (W 0.30u, L 0.26u).
*
* Balance between the load cases: the two halves are the same circuit under the swap
* A<->A_N, Y<->Y_N, XY<->XYN, PY_A<->PYN_AN, PY_AN<->PYN_A (B, B_N, CK, CKN fixed), device for
* device, with identical sizes; each half has its own inverter of the clock (MPCKY/MNCKY,
* MPCKYN/MNCKYN), the two in parallel on CKN, so that no device maps onto itself.  The engine
* then places the halves as mirror images and routes every net as mirror images except A and
* A_N, the cross nets that feed both halves (routed whole).  Why it matters: each output draws
* C_L*VDD plus a small excess that depends on its load, at the clock edges, where the output
* is kicked while the device holding it turns off: at the CK rise CKN falls while MNYO turns
* off (the output, left floating low for the evaluation, goes below 0 through MNYO's
* gate-drain capacitance and any wire coupling to CKN); at the CK fall XY rises while MPYO
* turns off (the output goes above VDD; how much of the kick MPYO returns to VDD depends on
* the load).  With identical halves the two load cases draw the same; with one shared
* inverter (the previous version: CKN mapped onto itself, the cell drawn as one piece) the
* layout put Y beside CKN and XY (Y-CKN 454 aF, Y-XY 231 aF against Y_N-CKN 50 aF, Y_N-XYN
* 43 aF, Magic): measured per device (a 0 V source on the VDD terminals of every PMOS),
* Y's output PMOS drew 5.20 fC more for 4 fF more load, Y_N's 5.06 fC, and the load cases
* differed by 0.18 fJ (NED 3.8e-3, NSD 1.9e-3 at 27 C MF 3).  On the schematic that excess
* moves by +0.25 fC per fF of Y-CKN coupling, -0.26 per fF of Y-CK, +0.18 per fF of Y-XY.
* Mirrored, every coupling of Y, XY, CKN and CK has its image within a few aF: the two output
* PMOS draw the same 5.09 fC more for 4 fF more load (within 0.2 aC), and the extracted cell
* reads E 55.21 fJ, NED 1.2e-5, NSD 4.1e-6 at 27 C MF 3 (reports/balance_gates.md; the
* limits are 1e-3 and 4e-4).  The price: 11.52 um wide (was 6.72), E 55.2 fJ (was 46.9).
*
* Left unbalanced: A and A_N are routed whole, so their couplings differ (Magic: A-CKN 520 aF,
* A_N-CKN 212 aF; A-CK 169 aF, A_N-CK 318 aF); an input rail moves no supply charge of this
* cell by itself (a dynamic node it kicks is discharged in every evaluation and precharged
* from 0; an output it kicks while floating keeps its charge), but it loads the driving
* cell's rails unequally, as do B and B_N, each routed symmetric in itself but not like the
* other (B about 2.9 fF of wire, B_N about 0.6 fF).  A / A_N (top of the stacks) and B / B_N
* (foot) differ in Miller charge and in which rail order causes charge sharing; within each
* pair the two rails are identical, and whichever A rail rises first turns on one top device
* in each half.  The outputs are held low only by their load during evaluation until they
* rise (a dynamic low, as the dynamic nodes are a dynamic high).
.SUBCKT ddpl_xor2_x1 A A_N B B_N CK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CK:I Y:O Y_N:O VDD:B VSS:B
* half Y (XOR)
* its inverter of the clock (slow on purpose, see above), in parallel with half Y_N's onto CKN
MPCKY   CKN    CK  VDD    VDD sg13_lv_pmos W=0.30u L=0.26u
MNCKY   CKN    CK  VSS    VSS sg13_lv_nmos W=0.30u L=0.26u
MPY     XY     CK  VDD    VDD sg13_lv_pmos W=0.50u L=0.13u
MNYA    XY     A   PY_A   VSS sg13_lv_nmos W=0.96u L=0.13u
MNYBN   PY_A   B_N VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MNYAN   XY     A_N PY_AN  VSS sg13_lv_nmos W=0.96u L=0.13u
MNYB    PY_AN  B   VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MPYO    Y      XY  VDD    VDD sg13_lv_pmos W=0.80u L=0.13u
MNYO    Y      CKN VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
* half Y_N (XNOR)
MPCKYN  CKN    CK  VDD    VDD sg13_lv_pmos W=0.30u L=0.26u
MNCKYN  CKN    CK  VSS    VSS sg13_lv_nmos W=0.30u L=0.26u
MPYN    XYN    CK  VDD    VDD sg13_lv_pmos W=0.50u L=0.13u
MNYNA   XYN    A   PYN_A  VSS sg13_lv_nmos W=0.96u L=0.13u
MNYNB   PYN_A  B   VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MNYNAN  XYN    A_N PYN_AN VSS sg13_lv_nmos W=0.96u L=0.13u
MNYNBN  PYN_AN B_N VSS    VSS sg13_lv_nmos W=0.96u L=0.13u
MPYNO   Y_N    XYN VDD    VDD sg13_lv_pmos W=0.80u L=0.13u
MNYNO   Y_N    CKN VSS    VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS ddpl_xor2_x1
