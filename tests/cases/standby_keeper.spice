* hand-written test case: standby_keeper as an extraction gives it, devices renumbered and terminals swapped
.subckt standby_keeper A X VDD VSS
X0 VSS A X VSS sg13_lv_nmos w=0.3u l=0.13u
X1 VDD A X VDD sg13_lv_pmos w=0.45u l=0.13u
X2 A X VDD VDD sg13_lv_pmos w=0.22u l=0.13u
Cw0 A X 1e-16
.ends
