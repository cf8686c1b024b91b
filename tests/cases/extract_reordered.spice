* Magic-like extraction of ddpl_buf_x1 with its ports in label order (CK first), a '+'
* continuation on the port line and Magic's ' $ **FLOATING' annotation.  reorder() must
* give ports A A_N CK Y Y_N VDD VSS and drop the annotation.
.subckt ddpl_buf_x1 CK A A_N Y
+ Y_N VDD VSS
X0 VDD a_134_60# Y VDD sg13_lv_pmos w=0.8u l=0.13u
X1 Y_N a_438_96# VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 VDD CK a_438_96# VDD sg13_lv_pmos w=0.5u l=0.13u
X3 a_134_60# CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X4 VSS A_N a_438_96# VSS sg13_lv_nmos w=0.5u l=0.13u
X5 a_134_60# A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X6 Y_N a_438_96# VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X7 VSS a_134_60# Y VSS sg13_lv_nmos w=0.5u l=0.13u
C0 Y A 0.0428f
C1 a_134_60# VSS 0.20434f $ **FLOATING
.ends
