* case_fold -- a 3-input NOR whose PMOS stack is 2 um wide (above the 1.24 um PMOS band):
* the old engine refused it; the new one folds every device wider than its row band.
.SUBCKT case_fold A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPA P1 A VDD VDD sg13_lv_pmos W=2.00u L=0.13u
MPB P2 B P1 VDD sg13_lv_pmos W=2.00u L=0.13u
MPC Y C P2 VDD sg13_lv_pmos W=2.00u L=0.13u
MNA Y A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MNB Y B VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MNC Y C VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS case_fold
