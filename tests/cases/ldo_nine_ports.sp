* ldo with the VSNS port missing

.subckt ldo VIN GND VOUT VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
Rbias IBIAS GND 20k
Vpass VIN pass 0
Bpass pass VOUT V = V(pass, GND) - 2.75 * V(VREF, GND)
Bgate gate GND V = V(VIN, GND) - 1.5
.ends ldo
