ldo regulation over 0 to 20 mA, with the trim code chosen at 27 C and 5.0 V
* Each TRIM pin is an E source of gain 0 or 1 on VIN, so that alter sets the code.
* The load is swept as a ramp of 1 mA per ms in a transient and held for 300 us at 20 mA: Newton's
* method fails in a dc sweep of the regulator at most steps in ngspice's HSPICE compatibility mode,
* and its fall-back steps land on false solutions. The ramp starts after 2 ms at no load, which are
* not saved, because VOUT moves by up to 0.2 mV from the operating point before it settles.
.param ibias=1u
* The reference may return up to 1 uA of its own ground current into REFGND. It is drawn from VIN in the
* trim search, and the corner's sweep is run without it and with it.
.param iref_max=1u
.csparam iref_max={iref_max}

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
Btemp temperature 0 V = temper
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.include $ROOT/benches/regulation.ctl
.end
