* kuriv_cla2f_4: Ruiz's CLA-II (Fig. 4) with the fast carry-propagate circuit (Fig. 5), four bits.
* Hand-written schematic. The chain carries C: X0 is C0 through an inverter pair, Xk = Gk + Pk * X(k-1).
* Per stage: NMOS pass transistor gated by Pk, PMOS pull-up gated by GBk, NMOS pull-down gated by Nk, a
* restoring inverter Xk -> Yk (PMOS 0.30 um, NMOS 0.66 um) with a weak PMOS level restorer (0.15/0.50 um)
* from VDD to Xk gated by Yk, and a driver Yk -> Ck. The bypass passes X0 to X4 when P1..P4 are all high.
.subckt kuriv_cla2f_4 C0 P1 GB1 N1 P2 GB2 N2 P3 GB3 N3 P4 GB4 N4 C1 C2 C3 C4 VDD VSS
* C0 buffer
XNB0 C0B C0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPB0 C0B C0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNX0 X0 C0B VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPX0 X0 C0B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* bypass, gated by P1 & P2 & P3 & P4
XNA1 PAB P1 na1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XNA2 na1 P2 na2 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XNA3 na2 P3 na3 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XNA4 na3 P4 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPA1 PAB P1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPA2 PAB P2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPA3 PAB P3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPA4 PAB P4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNPA PA PAB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPPA PA PAB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XNBY X0 PA X4 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
* stage 1
XNP1 X0 P1 X1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPU1 X1 GB1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XND1 X1 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNO1 Y1 X1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO1 Y1 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR1 X1 Y1 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNC1 C1 Y1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC1 C1 Y1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 2
XNP2 X1 P2 X2 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPU2 X2 GB2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XND2 X2 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNO2 Y2 X2 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO2 Y2 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR2 X2 Y2 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNC2 C2 Y2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC2 C2 Y2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 3
XNP3 X2 P3 X3 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPU3 X3 GB3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XND3 X3 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNO3 Y3 X3 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO3 Y3 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR3 X3 Y3 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNC3 C3 Y3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC3 C3 Y3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 4
XNP4 X3 P4 X4 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPU4 X4 GB4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XND4 X4 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNO4 Y4 X4 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPO4 Y4 X4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPR4 X4 Y4 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNC4 C4 Y4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPC4 C4 Y4 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ends kuriv_cla2f_4
