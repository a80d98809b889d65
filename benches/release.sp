ldo release of a shorted output, no load, 1 uF
* A 0.1 Ohm switch holds VOUT at ground from the operating point until 1 ms and then opens.
* The trim code is 7, the largest R_low, and the reference returns its most ground current into REFGND.
* At the end, an operating point with the output shorted and IBIAS off reads REFGND.
.param ibias=1u
* the most ground current that the reference may return into REFGND
.param iref_max=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Iref vin refgnd {iref_max}
Etrim0 trim0 0 vin 0 1
Etrim1 trim1 0 vin 0 1
Etrim2 trim2 0 vin 0 1
Cout vout esr 1u
Resr esr 0 5m
Vshort vout shorted 0
Sshort shorted 0 hold 0 short_switch
Vhold hold 0 pwl(0 1 1m 1 1.001m 0)
.model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
.nodeset v(vout)=0 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.include $ROOT/benches/release.ctl
.end
