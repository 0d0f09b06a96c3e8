* the inverter with a separate n-well pin, and a parameter after its pins
.subckt tinv A Y VDD VSS VNW wn=0.5u
XN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XP1 Y A VDD VNW sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ends tinv
