* Magic-like extraction of ddpl_buf_x1 whose Y_N label was lost: Y_N is an internal net.
* cellsynth.extract.reorder must refuse it (ports differ from the CDL pins).
.subckt ddpl_buf_x1 A A_N CK Y VDD VSS
X0 VDD a_134_60# Y VDD sg13_lv_pmos w=0.8u l=0.13u
X1 a_438_96# a_438_96# VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 VDD CK a_438_96# VDD sg13_lv_pmos w=0.5u l=0.13u
X3 a_134_60# CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X4 VSS A_N a_438_96# VSS sg13_lv_nmos w=0.5u l=0.13u
X5 a_134_60# A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X7 VSS a_134_60# Y VSS sg13_lv_nmos w=0.5u l=0.13u
C0 Y A 0.0428f
.ends
