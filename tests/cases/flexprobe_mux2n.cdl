* or_mux2n_x1 with the sizes the PDKMaster stack drew on the 3.78 um row, MP_R at its one gate length

.SUBCKT or_mux2n_x1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN_S SN S VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_S SN S VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* data inverters
MN_A0 A0N A0 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_A0 A0N A0 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_A1 A1N A1 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_A1 A1N A1 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* NMOS-only pass gates
MN_T0 Y SN A0N VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_T1 Y S A1N VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
* level restorer
MP_R Y X VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* output inverter
MN_X X Y VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_X X Y VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
.ENDS
