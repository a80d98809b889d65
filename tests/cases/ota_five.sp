* Five-transistor OTA with an output snubber and a bias mirror, for the schematic round trip
.subckt ota_five VDD GND INP INN OUT BIAS ISINK
XTAIL TAIL BIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=4
XINP X INP TAIL GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2
XINN OUT INN TAIL GND sky130_fd_pr__nfet_g5v0d10v5
+ w=4 l=1 m=2
XLOADA X X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2
XLOADB OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2
* Output snubber
XRS OUT MID GND sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XCS MID GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
XMIR BIAS GND ISINK mirror_n8
.ends ota_five
