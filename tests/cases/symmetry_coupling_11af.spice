* symmetry_coupling_11af: hand-written, Magic-style extracted ddpl_buf_x1 (schematic
* cells/ddpl_buf_x1.cdl; a_134_60# is XA, a_438_96# is XAN).
* XA-XAN coupling 11 aF, 1 aF past the limit: fails the cross-half gate; pairs equal
.subckt ddpl_buf_x1 A A_N CK Y Y_N VDD VSS
X0 VDD CK a_438_96# VDD sg13_lv_pmos ad=0.1415p pd=1.18u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 VDD a_134_60# Y VDD sg13_lv_pmos ad=0.1415p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u
X2 VSS A_N a_438_96# VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 VSS a_134_60# Y VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X4 Y_N a_438_96# VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.1415p ps=1.18u w=0.8u l=0.13u
X5 Y_N a_438_96# VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
X6 a_134_60# A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
X7 a_134_60# CK VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.1415p ps=1.18u w=0.5u l=0.13u
C0 A A_N 0.005f
C1 A VSS 0.1f
C2 A a_134_60# 0.15f
C3 A_N VSS 0.1f
C4 A_N a_438_96# 0.15f
C5 CK a_134_60# 0.1f
C6 CK a_438_96# 0.1f
C7 VDD Y 0.1f
C8 VDD Y_N 0.1f
C9 VSS Y 0.08f
C10 VSS Y_N 0.08f
C11 Y a_134_60# 0.12f
C12 Y_N a_438_96# 0.12f
C13 a_134_60# a_438_96# 0.011f
.ends
