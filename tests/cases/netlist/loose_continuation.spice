* Test input: the continuation on line 2 has no card before it
+ ad=2.516e-13
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
