* gen_nand3 -- static CMOS 3-input NAND, Y = NOT(A.B.C) (layout-engine test input)
* Three PMOS in parallel (1.12u), three NMOS in series (0.74u, A at the output end);
* widths comparable to sg13g2_nand3_1.
.SUBCKT gen_nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPUA  Y   A   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUB  Y   B   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUC  Y   C   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPDA  Y   A   SAB VSS sg13_lv_nmos W=0.74u L=0.13u
MPDB  SAB B   SBC VSS sg13_lv_nmos W=0.74u L=0.13u
MPDC  SBC C   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_nand3
