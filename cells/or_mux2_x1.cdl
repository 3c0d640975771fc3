* or_mux2_x1: X = S ? A1 : A0, complementary transmission gates into Y, output inverter
.SUBCKT or_mux2_x1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN_S SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_S SN S VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* data inverters
MN_A0 A0N A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_A0 A0N A0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN_A1 A1N A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_A1 A1N A1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* TG0 passes A0N while S = 0, TG1 passes A1N while S = 1
MN_T0 Y SN A0N VSS sg13_lv_nmos w=0.50u l=0.13u
MP_T0 Y S A0N VDD sg13_lv_pmos w=0.80u l=0.13u
MN_T1 Y S A1N VSS sg13_lv_nmos w=0.50u l=0.13u
MP_T1 Y SN A1N VDD sg13_lv_pmos w=0.80u l=0.13u
* output inverter
MN_X X Y VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP_X X Y VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS
