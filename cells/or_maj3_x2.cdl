* or_maj3_x2: X = maj(A,B,C), XN = !X, the or_maj3_x1 voter with twice the output drive
* The circuit is or_maj3_x1's with wider inverters and restorers. The output inverters are
* split into two fingers each.
.SUBCKT or_maj3_x2 A B C X XN VDD VSS
*.PININFO A:I B:I C:I X:O XN:O VDD:B VSS:B
* input inverters
MN_A AN A VSS VSS sg13_lv_nmos w=0.45u l=0.13u
MP_A AN A VDD VDD sg13_lv_pmos w=0.88u l=0.13u
MN_B BN B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
MP_B BN B VDD VDD sg13_lv_pmos w=0.88u l=0.13u
MN_C CN C VSS VSS sg13_lv_nmos w=0.45u l=0.13u
MP_C CN C VDD VDD sg13_lv_pmos w=0.88u l=0.13u
* second inverters for true data
MN_AT AT AN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP_AT AT AN VDD VDD sg13_lv_pmos w=0.68u l=0.13u
MN_BT BT BN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP_BT BT BN VDD VDD sg13_lv_pmos w=0.68u l=0.13u
* rail Y: B C passes BT, B CN passes AT, BN C passes AT, BN CN passes BT
MN_Y1R Y B Y1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y1D Y1 C BT VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y2R Y B Y2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y2D Y2 CN AT VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y3R Y BN Y3 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y3D Y3 C AT VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y4R Y BN Y4 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Y4D Y4 CN BT VSS sg13_lv_nmos w=0.42u l=0.13u
* rail YN: the same gates, passing BN and AN
MN_Z1R YN B Z1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z1D Z1 C BN VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z2R YN B Z2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z2D Z2 CN AN VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z3R YN BN Z3 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z3D Z3 C AN VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z4R YN BN Z4 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_Z4D Z4 CN BN VSS sg13_lv_nmos w=0.42u l=0.13u
* cross-coupled restorers
MP_RY Y YN VDD VDD sg13_lv_pmos w=0.44u l=0.13u
MP_RYN YN Y VDD VDD sg13_lv_pmos w=0.44u l=0.13u
* output inverters in two fingers: X from YN, XN from Y
MN_X_1 X YN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN_X_2 X YN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP_X_1 X YN VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP_X_2 X YN VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN_XN_1 XN Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN_XN_2 XN Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP_XN_1 XN Y VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP_XN_2 XN Y VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ENDS
