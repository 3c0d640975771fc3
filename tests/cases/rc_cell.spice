* hand-written test case: a resistor from A to X and a capacitor from X to VSS, for the characteriser
.subckt rc_cell A X VDD VSS
R1 A X 10k
C1 X VSS 20f
.ends
