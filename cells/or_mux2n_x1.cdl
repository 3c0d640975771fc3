* or_mux2n_x1: X = S ? A1 : A0, NMOS-only pass gates into Y with a PMOS level restorer from X back to Y
* The output inverter is skewed, so that its trip sits below the level that an NMOS passes.
.SUBCKT or_mux2n_x1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MN_S SN S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_S SN S VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* data inverters
MN_A0 A0N A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_A0 A0N A0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN_A1 A1N A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_A1 A1N A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* NMOS-only pass gates: T0 passes A0N while S = 0, T1 passes A1N while S = 1
MN_T0 Y SN A0N VSS sg13_lv_nmos w=0.96u l=0.13u
MN_T1 Y S A1N VSS sg13_lv_nmos w=0.96u l=0.13u
* level restorer: pulls Y from VDD - Vtn to VDD once X has fallen
MP_R Y X VDD VDD sg13_lv_pmos w=0.30u l=0.26u
* output inverter, skewed low
MN_X X Y VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP_X X Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
