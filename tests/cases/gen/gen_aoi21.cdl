* gen_aoi21 -- static CMOS AND-OR-INVERT, Y = NOT(A1.A2 + B1) (layout-engine test input)
* Pull-down: (A1 series A2) parallel B1, NMOS 0.74u.  Pull-up: (A1 parallel A2) series B1,
* PMOS 1.12u, B1 at the output end.  Widths comparable to sg13g2_a21oi_1.
.SUBCKT gen_aoi21 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MPUA1 TA  A1  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUA2 TA  A2  VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUB1 Y   B1  TA  VDD sg13_lv_pmos W=1.12u L=0.13u
MPDA1 Y   A1  SA  VSS sg13_lv_nmos W=0.74u L=0.13u
MPDA2 SA  A2  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPDB1 Y   B1  VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_aoi21
