* or_xor2_x1: X = A ^ B, a CPL gate with cross-coupled PMOS restorers
* Rail YN carries A ? !B : B and rail Y its complement. A and AN gate the pass NMOS, which pass
* BT and BN from the B inverter and its second inverter, so no pass transistor reaches a pin.
.SUBCKT or_xor2_x1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* input inverters
MN_A AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_A AN A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_B BN B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_B BN B VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* second inverter for true data
MN_BT BT BN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_BT BT BN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* rail Y: A passes BT, AN passes BN
MN_Y1 Y A BT VSS sg13_lv_nmos w=0.40u l=0.13u
MN_Y0 Y AN BN VSS sg13_lv_nmos w=0.40u l=0.13u
* rail YN: A passes BN, AN passes BT
MN_Z1 YN A BN VSS sg13_lv_nmos w=0.40u l=0.13u
MN_Z0 YN AN BT VSS sg13_lv_nmos w=0.40u l=0.13u
* cross-coupled restorers
MP_RY Y YN VDD VDD sg13_lv_pmos w=0.22u l=0.13u
MP_RYN YN Y VDD VDD sg13_lv_pmos w=0.22u l=0.13u
* output inverter: X from Y
MN_X X Y VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP_X X Y VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ENDS
