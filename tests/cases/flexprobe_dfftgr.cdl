* or_dfftgr_x1 with the sizes the PDKMaster stack drew on the 3.78 um row

.SUBCKT or_dfftgr_x1 CK D RN Q VDD VSS
*.PININFO CK:I D:I RN:I Q:O VDD:B VSS:B
* D inverter
MN_D DN D VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_D DN D VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* clock inverter pair
MN_CKN CKN CK VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_CKN CKN CK VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_CKP CKP CKN VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_CKP CKP CKN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* reset inverter pair
MN_R R RN VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_R R RN VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_RB RB R VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_RB RB R VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* master
MN_MT M CKN DN VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_MT M CKP DN VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_MI MB M VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN_MR MB R VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_MI MX M VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_MR MB R MX VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_MF MF MB VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_MF MF MB VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_MFT M CKP MF VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_MFT M CKN MF VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* slave
MN_ST S CKP MB VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_ST S CKN MB VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_SI SX S VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_SR SB RB SX VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_SI SB S VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP_SR SB RB VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_SF SF SB VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_SF SF SB VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN_SFT S CKN SF VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP_SFT S CKP SF VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* output inverter
MN_Q Q SB VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_Q Q SB VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
