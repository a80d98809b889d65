* Floating-reference LDO, schematic netlist
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
* bias from IBIAS
XB0 IBIAS IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
XB1 pb IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
XBP pb pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1
XB2 veq IBIAS GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
* error amplifier
XT tail pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=20
Xea fb VREF ea db tail VIN pair_p320
XLA ea db GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4
XLB db db GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4
* driver into the diode unit that the pass array mirrors
XD gate ea GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2
XDIO gate gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2
* current limit: above about 100 mA the divided sense copy outruns 13 uA from the bias line, and lim
* falls and pulls the gate toward VIN
XNL lim nd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1
XPL lim pb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=13
XLIM gate lim VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=4
* standing current of the driver: a long PMOS, on in triode, from VIN to the gate carries a few uA past
* the diode unit, so XD never runs near zero. Its gate then travels less from no load to 20 mA, and the
* droop that the lift cancels is smaller and rises less with temperature. A resistance and not a current
* source, so that the gate node keeps a low impedance and its pole stays high at no load.
XRB gate GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 m=1
* pass array with its sense unit
Xpass gate VIN VOUT sd mirror_p191
* sense drain equaliser: a cascode whose gate follows VOUT through a replica
XPR veq veq VOUT VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.4 m=1
XEQ nd veq sd VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=2
* divide-down by 40 into a PMOS mirror with the lift filter on its gate
XND nd nd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=40
XNO pm nd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1
XPM1 pm pm VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1
Xrf pm pmf GND rfilter_750
Xcf pmf VIN mim_10p
XPM2 pc pmf VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1
* clamp: a current source in series at 1.5 times the 20 mA lift current
XPC REFGND pb pc VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=4
* R_low: triode NMOS gated from VOUT, binary segments shunted by switches (BOT TOP TRIM0 TRIM1 TRIM2 GND G)
Xrlow GND REFGND t0n t1n t2n GND VOUT rlow_triode
* R_low's return while VOUT is low: a long NMOS gated from VIN, about 20 times R_low, so that REFGND
* stays below (clamp + reference current) times 70 kOhm, about 0.35 V, with VOUT shorted and without IBIAS
XRP REFGND VIN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=20 m=1
* trim inverters: a high TRIM opens the switch and adds its segment
XI0P t0n TRIM0 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1
XI0N t0n TRIM0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
XI1P t1n TRIM1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1
XI1N t1n TRIM1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
XI2P t2n TRIM2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1
XI2N t2n TRIM2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
* divider, with a feed-forward capacitor across its upper section that cancels the pole of the
* pair's Miller-multiplied input capacitance at fb; its bottom plate is on the low-impedance side
Xdiv VSNS fb GND GND divider_11
Xff fb VSNS mim_5p
.ends ldo
