* kuriv_pgn_1 with A and B swapped in its pin list; never simulated
.subckt kuriv_pgn_1 B A P G GB N NB VDD VSS
.ends kuriv_pgn_1
