ldo trim steps, the 20 mA droop at codes 0, 1, 2 and 4
* Each TRIM pin is an E source of gain 0 or 1 on VIN, so that alter sets the code.
.param ibias=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Etrim0 trim0 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim2 trim2 0 vin 0 0
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.control
* Every dc makes a new plot, whose name is kept to read its droop at the end
dc Iload 0 20m 20m
set code0 = $curplot

alter Etrim0 gain=1
dc Iload 0 20m 20m
set code1 = $curplot

alter Etrim0 gain=0
alter Etrim1 gain=1
dc Iload 0 20m 20m
set code2 = $curplot

alter Etrim1 gain=0
alter Etrim2 gain=1
dc Iload 0 20m 20m
set code4 = $curplot

let droop0 = {$code0}.v(vout)[0] - {$code0}.v(vout)[1]
let droop1 = {$code1}.v(vout)[0] - {$code1}.v(vout)[1]
let droop2 = {$code2}.v(vout)[0] - {$code2}.v(vout)[1]
let droop4 = {$code4}.v(vout)[0] - {$code4}.v(vout)[1]
let lsb_mv = abs(droop1 - droop0) * 1000
let bit1_weight = (droop2 - droop0) / (droop1 - droop0)
let bit2_weight = (droop4 - droop0) / (droop1 - droop0)
print lsb_mv
print bit1_weight
print bit2_weight
.endc
.end
