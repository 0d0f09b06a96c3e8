* sg13g2_inv_1 without its input pin; never simulated
.subckt sg13g2_inv_1 Y VDD VSS
.ends sg13g2_inv_1
