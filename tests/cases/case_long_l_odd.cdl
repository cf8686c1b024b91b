* case_long_l_odd -- an inverter whose L is an odd multiple of the 5 nm grid (0.135 um) and a
* long-L inverter (1.005 um): the old engine put contacts off grid for such L.
.SUBCKT case_long_l_odd A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos W=0.80u L=0.135u
MN1 Y A VSS VSS sg13_lv_nmos W=0.50u L=0.135u
MP2 Z Y VDD VDD sg13_lv_pmos W=0.80u L=1.005u
MN2 Z Y VSS VSS sg13_lv_nmos W=0.50u L=1.005u
.ENDS case_long_l_odd
