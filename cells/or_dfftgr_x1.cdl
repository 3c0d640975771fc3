* or_dfftgr_x1: Q = D at CK rise, Q = 0 while RN = 0, a master-slave flip-flop of transmission gates
* As or_dfftg_x1, with the master's forward inverter a NOR2 on R and the slave's a NAND2 on RB.
* R = !RN and RB = !R come from the reset inverter pair, so RN drives gates only.
.SUBCKT or_dfftgr_x1 CK D RN Q VDD VSS
*.PININFO CK:I D:I RN:I Q:O VDD:B VSS:B
* D inverter
MN_D DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_D DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* clock inverter pair
MN_CKN CKN CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_CKN CKN CK VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_CKP CKP CKN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_CKP CKP CKN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* reset inverter pair
MN_R R RN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_R R RN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_RB RB R VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_RB RB R VDD VDD sg13_lv_pmos w=0.45u l=0.13u
* master: forward TG open while CK = 0, NOR2 MB = !(M + R), feedback inverter, feedback TG open while CK = 1
MN_MT M CKN DN VSS sg13_lv_nmos w=0.30u l=0.13u
MP_MT M CKP DN VDD sg13_lv_pmos w=0.45u l=0.13u
MN_MI MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN_MR MB R VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP_MI MX M VDD VDD sg13_lv_pmos w=0.70u l=0.13u
MP_MR MB R MX VDD sg13_lv_pmos w=0.70u l=0.13u
MN_MF MF MB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
MP_MF MF MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN_MFT M CKP MF VSS sg13_lv_nmos w=0.22u l=0.13u
MP_MFT M CKN MF VDD sg13_lv_pmos w=0.30u l=0.13u
* slave: forward TG open while CK = 1, NAND2 SB = !(S * RB), feedback inverter, feedback TG open while CK = 0
MN_ST S CKP MB VSS sg13_lv_nmos w=0.30u l=0.13u
MP_ST S CKN MB VDD sg13_lv_pmos w=0.45u l=0.13u
MN_SI SX S VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN_SR SB RB SX VSS sg13_lv_nmos w=0.60u l=0.13u
MP_SI SB S VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MP_SR SB RB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN_SF SF SB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
MP_SF SF SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN_SFT S CKN SF VSS sg13_lv_nmos w=0.22u l=0.13u
MP_SFT S CKP SF VDD sg13_lv_pmos w=0.30u l=0.13u
* S cleared while R = 1
MN_SC S R VSS VSS sg13_lv_nmos w=0.22u l=0.13u
* output inverter
MN_Q Q SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP_Q Q SB VDD VDD sg13_lv_pmos w=0.80u l=0.13u
.ENDS
