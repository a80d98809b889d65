ldo trim steps, the 20 mA droop at codes 0, 1, 2 and 4
* Each TRIM pin is an E source of gain 0 or 1 on VIN, so that alter sets the code.
* As in the regulation bench, the load is a ramp of 1 mA per ms in a transient, after 2 ms at no load
* that are not saved, held for 300 us at 20 mA, and each droop is read at the two ends.
.param ibias=1u
* the most ground current that the reference may return into REFGND
.param iref_max=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Iref vin refgnd {iref_max}
Etrim0 trim0 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim2 trim2 0 vin 0 0
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 pwl(0 0 2m 0 22m 20m 22.3m 20m)
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.include $ROOT/benches/trim.ctl
.end
