* or_tfilt_x1: X = A, with glitches on A up to 150 ps blocked
* A delay line of four inverters makes AD. A guard gate, the mirror majority ZN = !maj(A, AD, XH),
* is a C-element that holds its state while A and AD disagree. XH = !ZN comes from an inverter of
* its own, so the hold does not wait on the load at X, and the output inverter gives X = !ZN.
.SUBCKT or_tfilt_x1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* delay line
MN_D0 D0 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_D0 D0 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_D1 D1 D0 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
MP_D1 D1 D0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_D2 D2 D1 VSS VSS sg13_lv_nmos w=0.22u l=0.13u
MP_D2 D2 D1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN_D3 AD D2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
MP_D3 AD D2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* guard gate: A and AD in series, and either of them in series with XH
MN_G1 G1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN_G2 ZN AD G1 VSS sg13_lv_nmos w=0.30u l=0.13u
MN_G3 G3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN_G4 G3 AD VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN_G5 ZN XH G3 VSS sg13_lv_nmos w=0.30u l=0.13u
MP_G1 H1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP_G2 ZN AD H1 VDD sg13_lv_pmos w=0.42u l=0.13u
MP_G3 H3 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP_G4 H3 AD VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP_G5 ZN XH H3 VDD sg13_lv_pmos w=0.42u l=0.13u
* hold inverter
MN_XH XH ZN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MP_XH XH ZN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverter
MN_X X ZN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_X X ZN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ENDS
