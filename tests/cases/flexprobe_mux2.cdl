* or_mux2_x1 with the sizes the PDKMaster stack drew on the 3.78 um row

.SUBCKT or_mux2_x1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN0 SN S VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP0 SN S VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* data inverters
MN1 A0N A0 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP1 A0N A0 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN2 A1N A1 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP2 A1N A1 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* TG0 passes A0N while S is low
MN3 A0N SN Y VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP3 A0N S Y VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* TG1 passes A1N while S is high
MN4 A1N S Y VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP4 A1N SN Y VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* output inverter
MN5 X Y VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP5 X Y VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
