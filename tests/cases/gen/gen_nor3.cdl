* gen_nor3 -- static CMOS 3-input NOR, Y = NOT(A+B+C) (layout-engine test input)
* Three PMOS in series (1.12u, A at the output end), three NMOS in parallel (0.74u);
* widths comparable to sg13g2_nor3_1.
.SUBCKT gen_nor3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPUA  Y   A   TAB VDD sg13_lv_pmos W=1.12u L=0.13u
MPUB  TAB B   TBC VDD sg13_lv_pmos W=1.12u L=0.13u
MPUC  TBC C   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPDA  Y   A   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPDB  Y   B   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPDC  Y   C   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_nor3
