* kuriv_cla2f_4: Ruiz's CLA-II (Fig. 4) with the fast carry-propagate circuit (Fig. 5), four bits.
* Hand-written schematic. The chain carries C: X0 is C0 through an inverter pair; Xk = X(k-1) through an
* NMOS pass transistor gated by Pk, pulled up by a PMOS gated by GBk and down by an NMOS gated by Nk.
* Each Xk is restored by an inverter (Yk), a weak PMOS keeper gated by Yk and a driver to Ck.
* The bypass NMOS passes X0B to X4 when PA = P1 & P2 & P3 & P4; X0B is C0B through a second inverter
* beside the bypass. PA ends an AND chain: E1 = P1, Ek = E(k-1) & Pk (NAND to EkB, inverter), PA = E4.
.subckt kuriv_cla2f_4 C0 P1 GB1 N1 P2 GB2 N2 P3 GB3 N3 P4 GB4 N4 C1 C2 C3 C4 VDD VSS
* C0 buffer
XNB1 C0B C0 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XPB1 C0B C0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XNB2 X0 C0B VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPB2 X0 C0B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* stage 1
XNP1 X0 P1 X1 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND1 X1 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU1 X1 GB1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPK1 X1 Y1 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNI1 Y1 X1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPI1 Y1 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNC1 C1 Y1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XPC1 C1 Y1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
* stage 2
XNP2 X1 P2 X2 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND2 X2 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU2 X2 GB2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPK2 X2 Y2 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNI2 Y2 X2 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPI2 Y2 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNC2 C2 Y2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XPC2 C2 Y2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNE2A E2B P2 ES2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNE2B ES2 P1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPE2A E2B P2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPE2B E2B P1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNE2I E2 E2B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPE2I E2 E2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* stage 3
XNP3 X2 P3 X3 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND3 X3 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU3 X3 GB3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPK3 X3 Y3 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNI3 Y3 X3 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPI3 Y3 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNC3 C3 Y3 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XPC3 C3 Y3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNE3A E3B P3 ES3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNE3B ES3 E2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPE3A E3B P3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPE3B E3B E2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNE3I E3 E3B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPE3I E3 E3B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* stage 4
XNP4 X3 P4 X4 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XND4 X4 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU4 X4 GB4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPK4 X4 Y4 VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XNI4 Y4 X4 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPI4 Y4 X4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNC4 C4 Y4 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XPC4 C4 Y4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNE4A E4B P4 ES4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XNE4B ES4 E3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPE4A E4B P4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XPE4B E4B E3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XNE4I PA E4B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XPE4I PA E4B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* the bypass buffer and the bypass
XNB3 X0B C0B VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
XPB3 X0B C0B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XNBY X0B PA X4 VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
.ends kuriv_cla2f_4
