ldo quiescent current at no load
* Each TRIM pin follows VIN or GND through an E source, and the code is held at 4, mid range.
* The current from VIN includes IBIAS and the reference's ground current, so both count in iq.
.param ibias=1u
* the most ground current that the reference may return into REFGND
.param iref_max=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Iref vin refgnd {iref_max}
Etrim0 trim0 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim2 trim2 0 vin 0 1
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 0
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.include $ROOT/benches/iq.ctl
.end
