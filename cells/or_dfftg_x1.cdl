* or_dfftg_x1: Q = D at CK rise, a master-slave flip-flop of transmission gates
* The master is open while CK = 0 and the slave while CK = 1; each latch closes its loop through a
* feedback inverter and a clocked TG. CKN = !CK and CKP = CK come from the clock inverter pair.
.SUBCKT or_dfftg_x1 CK D Q VDD VSS
*.PININFO CK:I D:I Q:O VDD:B VSS:B
* D inverter
MN_D DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_D DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* clock inverter pair
MN_CKN CKN CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_CKN CKN CK VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_CKP CKP CKN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_CKP CKP CKN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* master: forward TG open while CK = 0, inverter, feedback inverter, feedback TG open while CK = 1
MN_MT M CKN DN VSS sg13_lv_nmos w=0.30u l=0.13u
MP_MT M CKP DN VDD sg13_lv_pmos w=0.45u l=0.13u
MN_MI MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_MI MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_MF MF MB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
MP_MF MF MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN_MFT M CKP MF VSS sg13_lv_nmos w=0.22u l=0.13u
MP_MFT M CKN MF VDD sg13_lv_pmos w=0.30u l=0.13u
* slave: forward TG open while CK = 1, inverter, feedback inverter, feedback TG open while CK = 0
MN_ST S CKP MB VSS sg13_lv_nmos w=0.30u l=0.13u
MP_ST S CKN MB VDD sg13_lv_pmos w=0.45u l=0.13u
MN_SI SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_SI SB S VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_SF SF SB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
MP_SF SF SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN_SFT S CKN SF VSS sg13_lv_nmos w=0.22u l=0.13u
MP_SFT S CKP SF VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverter
MN_Q Q SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP_Q Q SB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ENDS
