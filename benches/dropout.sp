ldo dropout at 20 mA, VIN swept down from the corner's supply to 3.0 V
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
Iload vout 0 20m
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.control
let reading = @vsupply[dc]
set corner_supply = "$&reading"
dc Vsupply $corner_supply 3.0 -5m

* the point where VOUT first falls 1 % below its value at the corner's VIN
* A measure keeps about 7 digits, so the headroom is measured whole rather than as VIN less VOUT.
let vout_fallen = 0.99 * v(vout)[0]
let headroom = v(vin) - v(vout)
meas dc headroom_drop find headroom when v(vout)=vout_fallen fall=1
meas dc gate_drop find v(xdut.gate) when v(vout)=vout_fallen fall=1
let dropout_mv = headroom_drop * 1000
let vgate_floor_v = gate_drop
print dropout_mv
print vgate_floor_v
.endc
.end
