* Behavioural ldo whose output is a source of level volts less (1 + code) Ohm times the load, and whose VIN
* draws iq, so that its operating point can put VOUT anywhere. With IBIAS off (under 10 mV on its 20 kOhm)
* the source is at unbiased_level, and pm and pmf at unbiased_pm_level and unbiased_pmf_offset.
.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2
Rbias IBIAS GND 20k
Bquiet VIN GND I = {iq}
Bout out GND V = (V(IBIAS, GND) > 10m ? {level} : {unbiased_level}) - (1 + (V(TRIM0, GND) + 2 * V(TRIM1, GND) + 4 * V(TRIM2, GND)) / V(VIN, GND)) * I(Vsense)
Vsense out VOUT 0
Rgate gate GND 1k
Rlow REFGND GND 1k
* the lift filter's two nodes, pm at pm_level and pmf pmf_offset above it
Bpm pm GND V = V(IBIAS, GND) > 10m ? {pm_level} : {unbiased_pm_level}
Bpmf pmf pm V = V(IBIAS, GND) > 10m ? {pmf_offset} : {unbiased_pmf_offset}
.ends ldo
