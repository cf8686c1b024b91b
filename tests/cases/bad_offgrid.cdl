* a CDL with a width off the 5 nm grid on line 5
.SUBCKT ddpl_buf_x1 A A_N CK Y Y_N VDD VSS
MPA   XA  CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNA   XA  A   VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPYA  Y   XA  VDD VDD sg13_lv_pmos W=0.803u L=0.13u
MNYA  Y   XA  VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPAN  XAN CK  VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MNAN  XAN A_N VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPYAN Y_N XAN VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MNYAN Y_N XAN VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS ddpl_buf_x1
