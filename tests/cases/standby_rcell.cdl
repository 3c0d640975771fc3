* hand-written test case: resistors from VDD and from A to VSS, whose standby power is V^2 / R
.SUBCKT standby_rcell A X VDD VSS
R1 VDD VSS 1Meg
R2 A VSS 2Meg
R3 X VSS 1Meg
.ENDS
