* Behavioural ldo: VOUT is gain * VREF less a droop, lifted by a sense copy of 1/1000 of the pass current in R_low
* Every parameter is set by the testbench with .param.

.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2

* bias and quiescent current
Rbias IBIAS GND 20k
Bquiet VIN GND I = {iq}

* pass element, or VIN less ron * I in dropout
Vpass VIN pass 0
Bpass pass VOUT V = V(pass, GND) - min({gain} * V(VREF, GND) - ({droop} * (1 + {droop_tc} * (temper - 27)) * (1 + {droop_vc} * (V(VIN, GND) - 5)) * I(Vpass) + {droop_sqrt} * (sqrt(I(Vpass) + 1e-12) - 1e-6)), V(pass, GND) - {ron} * I(Vpass))
Bgate gate GND V = V(VIN, GND) - {vsg}

* sense copy, clamped, into R_low with its trim
Bsense VIN REFGND I = min(I(Vpass), {clamp}) / 1000
Blow REFGND GND I = V(REFGND, GND) / ({rlow} + {step} * ({weight0} * V(TRIM0, GND) + {weight1} * V(TRIM1, GND) + {weight2} * V(TRIM2, GND)) / V(VIN, GND))
.ends ldo
