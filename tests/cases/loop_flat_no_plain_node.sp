* Flat extracted ldo whose nets gate and pmf have pieces but no node of their own name
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
X0 VOUT__label2xt0 gate__label13xt1 VIN__label0xt0 VIN__label0xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 VIN__label0xt2 gate__label13xn2 VOUT__label2xt1 VIN__label0xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 sd__label20xt3 gate__label13xt12 VIN__label0xt3 VIN__label0xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 gate__label13xt3 gate__label13xt4 VIN__label0xt4 VIN__label0xt5 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X4 VIN__label0xt6 gate__label13xt5 gate__label13xn6 VIN__label0xt5 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X5 VOUT__label2xt2 gate__label13xt7 VIN__label0xt7 gate__label13xt8 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X6 gate__label13xt9 lim__label14xt0 VIN__label0xt8 VIN__label0xt9 sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X7 gate__label13xt10 GND__label1xt0 VIN__label0xt10 VIN__label0xt11 sky130_fd_pr__pfet_g5v0d10v5 ad='0.42 * 0.29' w=0.42 l=6
X8 gate__label13xt11 ea__label11xt0 GND__label1xt1 GND__label1xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X9 pc__label17xt0 gated__label21xt0 VIN__label0xt12 VIN__label0xt13 sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X10 pc__label17xt1 pmf__label19xt0 VIN__label0xt14 VIN__label0xt15 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X11 pmf__label19xt1 VIN__label0xt16 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X12 pmf__label19xt2 net_1_2_n3_4 GND__label1xt3 sky130_fd_pr__res_xhigh_po_0p35 l=75
Rw0 gate__label13xn0 gate__label13xt1 12.5
Rw1 gate__label13xt1 gate__label13xn2 8.25
Rw2 gate__label13xn0 gate__label13xt3 40.1
Rw3 gate__label13xt3 gate__label13xt4 3.5
Rw4 gate__label13xn0 gate__label13xt5 40.1
Rw5 gate__label13xt5 gate__label13xn6 3.5
Rw6 gate__label13xn0 gate__label13xt7 22.0
Rw7 gate__label13xt7 gate__label13xt8 5.0
Rw8 gate__label13xn0 gate__label13xt9 162.77
Rw9 gate__label13xn0 gate__label13xt10 162.77
Rw10 gate__label13xn0 gate__label13xt11 49.5
Rw11 pmf__label19xn0 pmf__label19xt0 150.5
Rw12 pmf__label19xn0 pmf__label19xt1 32.7
Rw13 pmf__label19xn0 pmf__label19xt2 76.7
Cw0 gate__label13xt1 GND 2.1e-15
Cw1 gate__label13xn2 VOUT__label2xt1 0.8e-15
Cw2 pmf__label19xt0 GND 1.3e-15
.ends ldo
