* Behavioural ldo: VOUT is gain * VREF less a droop, lifted by a sense copy of 1/1000 of the pass current in R_low
* refgnd_gain of -1 turns the lift and the reference's ground current into a fall, and droop_ref (Ohm/V)
* makes the droop follow REFGND. drift (V/s) makes VOUT rise steadily with time.
* Every parameter is set by the testbench with .param.

.subckt ldo VIN GND VOUT VSNS VREF REFGND IBIAS TRIM0 TRIM1 TRIM2

* bias and quiescent current
Rbias IBIAS GND 20k
Bquiet VIN GND I = {iq}

* pass element, or VIN less ron * I in dropout
* The square-root droop is rounded off within about 10 uA of no load, so that its slope is smooth and finite there.
Vpass VIN pass 0
Bpass pass VOUT V = V(pass, GND) - min({gain} * (V(VREF, REFGND) + {refgnd_gain} * V(REFGND, GND)) + {drift} * time - ({droop} * (1 + {droop_tc} * (temper - 27)) * (1 + {droop_vc} * (V(VIN, GND) - 5)) * I(Vpass) + {droop_ref} * V(REFGND, GND) * I(Vpass) + {droop_sqrt} * (sqrt(sqrt(I(Vpass) * I(Vpass) + 1e-10)) - sqrt(1e-5))), V(pass, GND) - {ron} * I(Vpass))
Bgate gate GND V = V(VIN, GND) - {vsg}

* sense copy, clamped, into R_low with its trim
* The copy passes a 20 us filter, as the lift does in the regulator: unfiltered, an over-cancelled
* stand-in lifts VOUT by its own capacitor current and runs away in a transient.
Bcopy copy GND V = I(Vpass)
Rcopy copy copyf 20k
Ccopy copyf GND 1n
Bsense VIN REFGND I = min(V(copyf, GND), {clamp}) / 1000
Blow REFGND GND I = V(REFGND, GND) / ({rlow} + {step} * ({weight0} * V(TRIM0, GND) + {weight1} * V(TRIM1, GND) + {weight2} * V(TRIM2, GND)) / V(VIN, GND))
* the lift filter's two nodes, pm at pm_level and pmf pmf_offset above it
* B sources place the nodes, because with V sources the optran of a stand-in with droop_sqrt hangs in ngspice.
* With held at 1, pm lies 2 V higher while the latch sits at 0 V.
Bpm pm GND V = {pm_level} + 2 * {held} * (1 - V(latch, GND))
Bpmf pmf pm V = {pmf_offset}

* latch, stable at 0 and 1 V
* Newton's method leaves it at 0 V, where every node starts. A transient operating point starts with all
* capacitors empty, so with kick at 1 its first step puts most of VIN on the latch, which then settles at 1 V.
Blatch latch GND I = V(latch, GND) * (V(latch, GND) - 0.5) * (V(latch, GND) - 1) / 1k
Clatch latch GND 1n
Ckick VIN latch {10n * kick + 1f}
.ends ldo
