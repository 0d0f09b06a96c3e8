* kuriv_pgn_1: P, G, GB, N, NB of one bit from A and B (Ruiz eqns. 2, 3 and 6).
* Hand-written schematic; the layout is checked against it, never the other way round.
* P = NOR2(G, N) is A xor B because exactly one of P, G, N is high (Ruiz eqn. 8).
.subckt kuriv_pgn_1 A B P G GB N NB VDD VSS
* NAND2(A, B) -> GB
XN1 GB B n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP1 GB B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XP2 GB A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* INV GB -> G
XN3 G GB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP3 G GB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* NOR2(A, B) -> N
XN4 N A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN5 N B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP4 n2 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP5 N B n2 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
* INV N -> NB
XN6 NB N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP6 NB N VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* NOR2(G, N) -> P
XN7 P G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XN8 P N VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XP7 n3 N VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XP8 P G n3 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ends kuriv_pgn_1
