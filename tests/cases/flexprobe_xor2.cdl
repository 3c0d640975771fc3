* or_xor2_x1 with the widths asked of the PDKMaster stack on the 3.78 um row: min, and max for the output inverter, as in flexprobe_maj3.cdl

.SUBCKT or_xor2_x1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* input inverters
MN_A AN A VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_A AN A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_B BN B VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_B BN B VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* second inverter for true data
MN_BT BT BN VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_BT BT BN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* rail Y
MN_Y1 Y A BT VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y0 Y AN BN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
* rail YN
MN_Z1 YN A BN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z0 YN AN BT VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
* cross-coupled restorers
MP_RY Y YN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_RYN YN Y VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* output inverter
MN_X X Y VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_X X Y VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
