* sg13g2_inv_1's pin list as the kit's netlist has it; never simulated
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
