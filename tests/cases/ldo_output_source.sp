* Behavioural ldo whose output is a source of level volts less (1 + code) Ohm times the load, and whose VIN
* draws iq, so that its operating point can put VOUT anywhere
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
Rbias IBIAS GND 20k
Bquiet VIN GND I = {iq}
Bout out GND V = {level} - (1 + (V(TRIM0, GND) + 2 * V(TRIM1, GND) + 4 * V(TRIM2, GND)) / V(VIN, GND)) * I(Vsense)
Vsense out VOUT 0
Rgate gate GND 1k
Rlow REFGND GND 1k
* the lift filter's two nodes, pm at pm_level and pmf pmf_offset above it
Vpm pm GND {pm_level}
Vpmf pmf pm {pmf_offset}
.ends ldo
