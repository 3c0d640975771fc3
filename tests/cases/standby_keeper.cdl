* hand-written test case: an inverter with a PMOS keeper from its output back to its input
.SUBCKT standby_keeper A X VDD VSS
MN_X X A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_X X A VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MP_K A X VDD VDD sg13_lv_pmos w=0.22u l=0.13u
.ENDS
