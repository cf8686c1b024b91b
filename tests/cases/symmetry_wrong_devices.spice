* symmetry_wrong_devices: hand-written, Magic-style extracted ddpl_buf_x1 whose evaluation
* NMOS of rail A (X6) is gated by A_N instead of A: no assignment of the internal nodes
* matches the schematic, and the measurement must say so rather than guess.
.subckt ddpl_buf_x1 A A_N CK Y Y_N VDD VSS
X0 VDD CK a_438_96# VDD sg13_lv_pmos w=0.5u l=0.13u
X1 VDD a_134_60# Y VDD sg13_lv_pmos w=0.8u l=0.13u
X2 VSS A_N a_438_96# VSS sg13_lv_nmos w=0.5u l=0.13u
X3 VSS a_134_60# Y VSS sg13_lv_nmos w=0.5u l=0.13u
X4 Y_N a_438_96# VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X5 Y_N a_438_96# VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X6 a_134_60# A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X7 a_134_60# CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C0 Y Y_N 0.001f
.ends
