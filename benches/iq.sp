ldo quiescent current at no load
* Each TRIM pin follows VIN or GND through an E source, and the code is held at 4, mid range.
.param ibias=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Etrim0 trim0 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim2 trim2 0 vin 0 1
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.control
op
let iq_ua = -i(Vsupply) * 1e6
let vgate_v = v(xdut.gate)
print iq_ua
print vgate_v
.endc
.end
