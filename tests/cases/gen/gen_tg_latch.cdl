* gen_tg_latch -- static transmission-gate D latch, transparent while EN is high
* (layout-engine test input).  EN_N from an inverter.  Input TG (on for EN = 1) passes D to
* the storage node M; M -> inverter -> MB -> output inverter -> Q (Q = M).  Feedback: MB ->
* weak inverter -> F -> feedback TG (on for EN = 0) -> M, so M holds while EN is low.
* EN high: Q follows D.  EN low: Q holds the value D had when EN fell.
.SUBCKT gen_tg_latch D EN Q VDD VSS
*.PININFO D:I EN:I Q:O VDD:B VSS:B
* enable inverter
MPE   EN_N EN   VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNE   EN_N EN   VSS VSS sg13_lv_nmos W=0.55u L=0.13u
* input transmission gate
MNTI  M    EN   D   VSS sg13_lv_nmos W=0.55u L=0.13u
MPTI  M    EN_N D   VDD sg13_lv_pmos W=0.84u L=0.13u
* storage inverter
MPM   MB   M    VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNM   MB   M    VSS VSS sg13_lv_nmos W=0.55u L=0.13u
* output inverter
MPQ   Q    MB   VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNQ   Q    MB   VSS VSS sg13_lv_nmos W=0.74u L=0.13u
* weak feedback inverter and feedback transmission gate
MPF   F    MB   VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNF   F    MB   VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MNTF  M    EN_N F   VSS sg13_lv_nmos W=0.42u L=0.13u
MPTF  M    EN   F   VDD sg13_lv_pmos W=0.42u L=0.13u
.ENDS gen_tg_latch
