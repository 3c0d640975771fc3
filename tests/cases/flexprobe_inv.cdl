* the PDKMaster stack's own inv_x1 as drawn on the 3.78 um row

.SUBCKT inv_x1 I NQ VDD VSS
*.PININFO I:I NQ:O VDD:B VSS:B
MN0 NQ I VSS VSS sg13_lv_nmos m=1 w=1.23u l=130.00n ng=1
MP0 NQ I VDD VDD sg13_lv_pmos m=1 w=1.51u l=130.00n ng=1
.ENDS
