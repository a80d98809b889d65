* Behavioural ldo for the release bench: VOUT is a source of 3.3 V, even into the short, that jumps by bump at 1.001 ms
* and then decays, or rises, with a 1 ms time constant. R_low halves when IBIAS is off.
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
Rbias IBIAS GND 20k
Bout VOUT GND V = 3.3 + (time >= 1.001m ? {bump} * ({rising} + (1 - 2 * {rising}) * exp(-(time - 1.001m) / 1m)) : 0)
Blow REFGND GND I = V(REFGND, GND) / ({rlow} * (1 + V(IBIAS, GND) / 0.02))
* the lift filter's two nodes, at VIN
Rpm VIN pm 1k
Rpmf pm pmf 1k
.ends ldo
