* the PDKMaster stack's own nand2_x1 as drawn on the 3.78 um row

.SUBCKT nand2_x1 I0 I1 NQ VDD VSS
*.PININFO I0:I I1:I NQ:O VDD:B VSS:B
MN0 NET0 I0 VSS VSS sg13_lv_nmos m=1 w=1.23u l=130.00n ng=1
MN1 NQ I1 NET0 VSS sg13_lv_nmos m=1 w=1.23u l=130.00n ng=1
MP0 NQ I0 VDD VDD sg13_lv_pmos m=1 w=1.51u l=130.00n ng=1
MP1 NQ I1 VDD VDD sg13_lv_pmos m=1 w=1.51u l=130.00n ng=1
.ENDS
