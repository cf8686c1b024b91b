* case_supply_gate -- an inverter with dummy devices whose gates are tied to VDD and VSS (as in
* the fan-in balanced DDPL cells): the old engine left such gates floating.
.SUBCKT case_supply_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPD Y VDD VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MND Y VSS VSS VSS sg13_lv_nmos W=0.40u L=0.13u
.ENDS case_supply_gate
