* gen_stack4 -- static CMOS 4-input NAND, Y = NOT(A.B.C.D) (layout-engine test input)
* A 4-high NMOS series stack (0.74u, A at the output end) and four PMOS in parallel (1.12u).
.SUBCKT gen_stack4 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MPUA  Y   A   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUB  Y   B   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUC  Y   C   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPUD  Y   D   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNDA  Y   A   S1  VSS sg13_lv_nmos W=0.74u L=0.13u
MNDB  S1  B   S2  VSS sg13_lv_nmos W=0.74u L=0.13u
MNDC  S2  C   S3  VSS sg13_lv_nmos W=0.74u L=0.13u
MNDD  S3  D   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_stack4
