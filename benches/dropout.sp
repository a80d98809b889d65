ldo dropout at 20 mA, VIN swept down from the corner's supply to 3.0 V
* VIN is swept as a ramp in a transient, from the operating point at the corner's supply, at
* 15 to 25 V/s. In dropout VOUT falls with VIN, and 1 uF gives 15 to 25 uA back to the load, so the
* pass device carries 0.1 % less than 20 mA. A dc sweep of VIN fails to converge in ngspice's HSPICE
* compatibility mode at the slow and hot corner.
* Each TRIM pin follows VIN or GND through an E source, and the code is held at 4, mid range.
.param ibias=1u
* the most ground current that the reference may return into REFGND
.param iref_max=1u

Vsupply vin 0 pwl(0 {vdd} 1m {vdd} 101m 3.0)
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Iref vin refgnd {iref_max}
Etrim0 trim0 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim2 trim2 0 vin 0 1
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 20m
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.include $ROOT/benches/dropout.ctl
.end
