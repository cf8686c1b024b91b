* Magic-like extraction of ddpl_buf_x1 written without `ext2spice cthresh 0`: no capacitors.
* cellsynth.extract.reorder must refuse it (the netlist must carry parasitics).
.subckt ddpl_buf_x1 CK A A_N Y Y_N VDD VSS
X0 VDD a_134_60# Y VDD sg13_lv_pmos w=0.8u l=0.13u
X1 Y_N a_438_96# VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 VDD CK a_438_96# VDD sg13_lv_pmos w=0.5u l=0.13u
X3 a_134_60# CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X4 VSS A_N a_438_96# VSS sg13_lv_nmos w=0.5u l=0.13u
X5 a_134_60# A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X6 Y_N a_438_96# VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X7 VSS a_134_60# Y VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
