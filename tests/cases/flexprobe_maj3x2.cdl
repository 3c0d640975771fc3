* or_maj3_x2 with the sizes the PDKMaster stack drew on the 3.78 um row, each output inverter in two fingers

.SUBCKT or_maj3_x2 A B C X XN VDD VSS
*.PININFO A:I B:I C:I X:O XN:O VDD:B VSS:B
* input inverters
MN_A AN A VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_A AN A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_B BN B VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_B BN B VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_C CN C VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_C CN C VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* second inverters for true data
MN_AT AT AN VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_AT AT AN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_BT BT BN VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_BT BT BN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* rail Y
MN_Y1R Y B Y1 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y1D Y1 C BT VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y2R Y B Y2 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y2D Y2 CN AT VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y3R Y BN Y3 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y3D Y3 C AT VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y4R Y BN Y4 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Y4D Y4 CN BT VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
* rail YN
MN_Z1R YN B Z1 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z1D Z1 C BN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z2R YN B Z2 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z2D Z2 CN AN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z3R YN BN Z3 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z3D Z3 C AN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z4R YN BN Z4 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_Z4D Z4 CN BN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
* cross-coupled restorers
MP_RY Y YN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_RYN YN Y VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* output inverters
MN_X_1 X YN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_X_2 X YN VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_X_1 X YN VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP_X_2 X YN VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MN_XN_1 XN Y VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_XN_2 XN Y VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_XN_1 XN Y VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP_XN_2 XN Y VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
