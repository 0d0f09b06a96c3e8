* a netlist of another cell only
.subckt tbuf A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ends tbuf
