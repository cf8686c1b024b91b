* gen_delta_stage -- static delay element (Bugalho/Bellizia et al., section III-D, Fig. 16)
* (layout-engine test input).  Three stages: inverter, current-starved inverter, inverter.
* The starved stage has a long-L PMOS (gate tied to VSS) above and a long-L NMOS (gate tied
* to VDD) below its switching pair (the "Vbias = 0, non-minimum L" variant of the paper,
* starving both edges), so no bias line is routed.  Sized for about 500 ps (library.yaml
* delta_ps) on both edges at tt, 1.2 V, 27 C, 5 fF on CKD, schematic level: CK rise -> CKD
* fall 492 ps, CK fall -> CKD rise 503 ps (PMOS 0.28u/1.00u, NMOS 0.15u/2.60u).  The
* starving devices sit on the supply side of the switching pair, so their channel charge
* stays small (wide long devices there dump charge into C2 and shorten the delay).
* CK -> C1 (inverter) -> C2 (current-starved inverter) -> CKD (inverter).
* Three inversions: CKD is the complement of CK, delayed (as in the paper's Fig. 16); a
* non-inverted replica needs one more inverter.
.SUBCKT gen_delta_stage CK CKD VDD VSS
*.PININFO CK:I CKD:O VDD:B VSS:B
* stage 1: inverter
MP1   C1   CK   VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MN1   C1   CK   VSS VSS sg13_lv_nmos W=0.55u L=0.13u
* stage 2: current-starved inverter
MPS   TS   VSS  VDD VDD sg13_lv_pmos W=0.28u L=1.00u
MP2   C2   C1   TS  VDD sg13_lv_pmos W=0.50u L=0.13u
MN2   C2   C1   SS  VSS sg13_lv_nmos W=0.50u L=0.13u
MNS   SS   VDD  VSS VSS sg13_lv_nmos W=0.15u L=2.60u
* stage 3: inverter
MP3   CKD  C2   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN3   CKD  C2   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS gen_delta_stage
