* symmetry_parser: hand-written, Magic-style extracted ddpl_buf_x1 with what the parser must
* take: '+' continuation lines, Magic's ' $ ...' annotations, devices out of order, a PMOS
* drawn as two fingers (w=0.4u each, drain and source swapped between them; the schematic's
* MPYA is one W=0.80u device), an internal node named like a schematic net but being another
* (Magic's name XA on the node that is XAN), values in f, p, a and plain SI, a zero capacitor,
* and a floating piece of metal (a_9_9#) that touches no device.
* Totals: Y = 0.1f + 80a + 0.12f + 1e-17 (a_9_9#) = 310 aF; Y_N = 0.1f + 8e-17 + 120a = 300 aF.
.subckt ddpl_buf_x1 A A_N CK Y Y_N VDD VSS
X7 a_134_60# CK VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.1415p ps=1.18u
+ w=0.5u l=0.13u $ **FLOATING
X0 VDD CK XA VDD sg13_lv_pmos ad=0.1415p pd=1.18u as=0.17p ps=1.68u w=0.5u l=0.13u
X1a VDD a_134_60# Y VDD sg13_lv_pmos w=0.4u l=0.13u
X1b Y a_134_60#
+ VDD VDD sg13_lv_pmos w=0.4u l=0.13u
X2 VSS A_N XA VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 VSS a_134_60# Y VSS sg13_lv_nmos w=0.5u l=0.13u
X4 Y_N XA VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X5 Y_N XA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X6 a_134_60# A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 VDD Y 0.1f
C1 VDD Y_N 0.0001p
C2 Y VSS 80a $ Magic annotation
C3 VSS Y_N 8e-17
C4 Y a_134_60# 0.12f
C5 Y_N XA 120a
C6 a_134_60# XA 0.004f
C7 A XA 0
C8 Y a_9_9# 1e-17
.ends
