* Behavioural ldo that stays off after its output is shorted: VOUT has only 100 kOhm to GND, and R_low is as in ldo_release_step.sp
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
Rbias IBIAS GND 20k
Rleak VOUT GND 100k
Blow REFGND GND I = V(REFGND, GND) / ({rlow} * (1 + V(IBIAS, GND) / 0.02))
* the lift filter's two nodes, at VIN
Rpm VIN pm 1k
Rpmf pm pmf 1k
.ends ldo
