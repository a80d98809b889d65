ldo trim steps, the 20 mA droop at codes 0, 1, 2 and 4
* Each TRIM pin is an E source of gain 0 or 1 on VIN, so that alter sets the code.
* As in the regulation bench's search, the load steps from no load to 20 mA 1 ms after the operating point,
* and each droop is VOUT at 1 ms less VOUT 1.5 ms after the step.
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
Iload vout 0 pwl(0 0 1m 0 1.01m 20m)
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.include $ROOT/benches/trim.ctl
.end
