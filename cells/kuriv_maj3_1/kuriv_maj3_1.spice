* kuriv_maj3_1: Y = A B + B C + C A, a mirror majority gate (YB) and an inverter.
* Hand-written schematic; the layout is checked against it, never the other way round.
* Pull-down: A and B in series, in parallel with C in series with A or B; the pull-up mirrors it.
.subckt kuriv_maj3_1 A B C Y VDD VSS
* mirror majority -> YB
XN1 n2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN2 n2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN3 YB C n2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN4 YB A n1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XN5 n1 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XP1 p2 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP2 p2 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP3 YB C p2 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP4 YB A p1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP5 p1 B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* INV YB -> Y
XN6 Y YB VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XP6 Y YB VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ends kuriv_maj3_1
