* gen_conv_half -- one rail of the SC-DDPL CMOS-to-TEL converter (Bellizia et al., SC-DDPL,
* section III-C, Fig. 6), single-rail static CMOS (layout-engine test input).
* The converter has two 2:1 multiplexers of CK/CKD, cross-coupled and selected by the data
* bit, each followed by an AND2 with CK; this cell is one of the two halves: one multiplexer
* and one AND2.  Y = CK . (D ? CK : CKD): D = 1 -> Y rises with CK; D = 0 -> Y rises with CKD
* (CKD = CK delayed by Delta); Y falls with CK.  The other rail is the same cell with D
* inverted (or CK/CKD swapped at the multiplexer).
*   D_N   = NOT D                                  (inverter)
*   MXN   = NOT(D.CK + D_N.CKD)                    (AOI22 multiplexer core)
*   MX    = NOT MXN                                (inverter)
*   YB    = NOT(MX.CK)                             (NAND2)
*   Y     = NOT YB                                 (inverter)
.SUBCKT gen_conv_half D CK CKD Y VDD VSS
*.PININFO D:I CK:I CKD:I Y:O VDD:B VSS:B
* select inverter
MPD   D_N  D    VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MND   D_N  D    VSS VSS sg13_lv_nmos W=0.55u L=0.13u
* AOI22 multiplexer core
MPMC  TM   CK   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPMD  TM   D    VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPMK  MXN  CKD  TM  VDD sg13_lv_pmos W=1.12u L=0.13u
MPMN  MXN  D_N  TM  VDD sg13_lv_pmos W=1.12u L=0.13u
MNMD  MXN  D    SMC VSS sg13_lv_nmos W=0.74u L=0.13u
MNMC  SMC  CK   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNMN  MXN  D_N  SMK VSS sg13_lv_nmos W=0.74u L=0.13u
MNMK  SMK  CKD  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* multiplexer output inverter
MPX   MX   MXN  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNX   MX   MXN  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* AND2 with CK: NAND2 + inverter
MPAM  YB   MX   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPAC  YB   CK   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNAM  YB   MX   SA  VSS sg13_lv_nmos W=0.74u L=0.13u
MNAC  SA   CK   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPY   Y    YB   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNY   Y    YB   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_conv_half
