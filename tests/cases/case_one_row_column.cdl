* case_one_row_column -- a PMOS with no NMOS partner (a pull-up keeper gated by EN_N): a column
* with a device in one row only, which failed Act.b in the old engine.
.SUBCKT case_one_row_column A EN_N Y VDD VSS
*.PININFO A:I EN_N:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPK Y EN_N VDD VDD sg13_lv_pmos W=0.40u L=0.13u
.ENDS case_one_row_column
