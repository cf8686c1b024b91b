* gen_wide -- static CMOS buffer with wide output devices, X = A (layout-engine test input)
* Small first inverter (PMOS 0.84u, NMOS 0.55u), output inverter PMOS W=4.00u and NMOS
* W=2.00u, each a single device here (the engine folds it to fit its row band).
.SUBCKT gen_wide A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MPI   AB  A   VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNI   AB  A   VSS VSS sg13_lv_nmos W=0.55u L=0.13u
MPO   X   AB  VDD VDD sg13_lv_pmos W=4.00u L=0.13u
MNO   X   AB  VSS VSS sg13_lv_nmos W=2.00u L=0.13u
.ENDS gen_wide
