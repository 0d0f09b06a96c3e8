* kuriv_cla1_4: Ruiz's CLA-I (Fig. 3), four bits. Hand-written schematic.
* The chain carries not C: X0 = not C0; Xk = Nk + Pk * X(k-1) with Nk = not NBk; Ck = not Xk.
* Per stage: PMOS pull-up gated by NBk, NMOS pull-down gated by Gk, NMOS pass transistor gated by Pk,
* a restoring inverter Xk -> Ck (PMOS 0.30 um, NMOS 0.66 um) and a weak PMOS level restorer
* (0.15/0.50 um) from VDD to Xk gated by Ck, which lifts the pass chain's weak high to VDD.
.subckt kuriv_cla1_4 C0 P1 G1 NB1 P2 G2 NB2 P3 G3 NB3 P4 G4 NB4 C1 C2 C3 C4 VDD VSS
* input inverter C0 -> X0
XNI X0 C0 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPI X0 C0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* stage 1
XNP1 X0 P1 X1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND1 X1 G1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU1 X1 NB1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNO1 C1 X1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO1 C1 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR1 X1 C1 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
* stage 2
XNP2 X1 P2 X2 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND2 X2 G2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU2 X2 NB2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNO2 C2 X2 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO2 C2 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR2 X2 C2 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
* stage 3
XNP3 X2 P3 X3 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND3 X3 G3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU3 X3 NB3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNO3 C3 X3 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO3 C3 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR3 X3 C3 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
* stage 4
XNP4 X3 P4 X4 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND4 X4 G4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU4 X4 NB4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNO4 C4 X4 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO4 C4 X4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR4 X4 C4 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
.ends kuriv_cla1_4
