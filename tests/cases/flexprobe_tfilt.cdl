* or_tfilt_x1 with the sizes the PDKMaster stack drew on the 3.78 um row

.SUBCKT or_tfilt_x1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* delay line
MN_D0 D0 A VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_D0 D0 A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_D1 D1 D0 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_D1 D1 D0 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_D2 D2 D1 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_D2 D2 D1 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_D3 AD D2 VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_D3 AD D2 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* guard gate
MN_G1 G1 A VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_G2 ZN AD G1 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_G3 G3 A VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_G4 G3 AD VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_G5 ZN X G3 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_G1 H1 A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_G2 ZN AD H1 VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_G3 H3 A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_G4 H3 AD VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_G5 ZN X H3 VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* output inverter
MN_X X ZN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_X X ZN VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
