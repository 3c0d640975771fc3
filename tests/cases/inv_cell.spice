* hand-written test case: an inverter with equal device widths, so X rises slower than it falls
.subckt inv_cell A X VDD VSS
XMN X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP X A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
