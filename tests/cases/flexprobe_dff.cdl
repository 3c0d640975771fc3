* the PDKMaster stack's own dff_x1 as drawn on the 3.78 um row

.SUBCKT dff_x1 I CLK Q VDD VSS
*.PININFO I:I CLK:I Q:O VDD:B VSS:B
* clock inverter pair
MN0 CLK_N CLK VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP0 CLK_N CLK VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN1 CLK_BUF CLK_N VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP1 CLK_BUF CLK_N VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* input inverter
MN2 U I VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP2 U I VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* master: clocked inverter from U, clocked feedback inverter from Y, inverter to Y
MN3 NET0 U VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN4 DFF_M CLK_N NET0 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP3 NET1 U VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP4 DFF_M CLK_BUF NET1 VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN5 DFF_M CLK_BUF NET2 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN6 NET2 Y VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP5 DFF_M CLK_N NET3 VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP6 NET3 Y VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN7 Y DFF_M VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP7 Y DFF_M VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* slave: TG from Y, clocked feedback inverter from Q, output inverter
MN8 Y CLK_BUF DFF_S VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP8 Y CLK_N DFF_S VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN9 DFF_S CLK_N NET4 VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN10 NET4 Q VSS VSS sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MP9 DFF_S CLK_BUF NET5 VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP10 NET5 Q VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN11 Q DFF_S VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP11 Q DFF_S VDD VDD sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
.ENDS
