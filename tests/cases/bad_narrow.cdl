* bad_narrow -- a device below the kit's minimum Activ width (Act.a 0.15 um): the engine
* cannot draw it and stops with the file, the line and the device, writing nothing.
.SUBCKT bad_narrow A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.10u L=0.13u
.ENDS bad_narrow
