* Project cells used by ota_five: mirror_n8 with the ports and devices wadrel.layout.mirror gives it
.subckt mirror_n8 G S DP
Xpass DP G S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=16
Xsense G G S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2
Xdummy S S S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=6
.ends mirror_n8
