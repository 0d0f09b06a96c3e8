* the inverter without its ground pin
.subckt tinv A Y VDD
XN1 Y A 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ends tinv
