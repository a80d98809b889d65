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

.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches),
* in 200 us steps; a false point is found again in 50 us and then 10 us steps, and then no figure is printed
set sane = 0
foreach step 200u 50u 10u
  if $sane eq 0
    optran 0 0 0 $step 50m 0
    tran 0.5u 4m 0 1u
    let ivin0 = -i(Vsupply)[0]
    let vout0 = v(vout)[0]
    let pm0 = v(xdut.pm)[0]
    let pmf0 = v(xdut.pmf)[0]
    let filter_low = (pm0 + pmf0 - abs(pm0 - pmf0)) / 2
    let filter_high = (pm0 + pmf0 + abs(pm0 - pmf0)) / 2
    if ivin0 > 0 & vout0 > -1m & vout0 < v(vin)[0] & filter_low > -1m & filter_high < v(vin)[0] + 1m
      set sane = 1
    end
  end
end

* held, then released
meas tran held_a find i(Vshort) at=0.99m
meas tran held_refgnd_v find v(refgnd) at=0.99m
meas tran highest max v(vout) from=1m to=4m
meas tran final find v(vout) at=4m
let short_ma = held_a * 1000
let refgnd_short_mv = held_refgnd_v * 1000
let release_peak_v = highest
let vout_end_v = final
if $sane eq 1
  print release_peak_v
  print vout_end_v
  print short_ma
  print refgnd_short_mv
else
  echo "release: the transient started from a false operating point, so no figure of it is given"
end

* REFGND with the output shorted and no IBIAS, when only the path gated from VIN holds it
alter Ibias dc=0
set held = 0
foreach step 200u 50u 10u
  if $held eq 0
    optran 0 0 0 $step 50m 0
    op
    let ivin0 = -i(Vsupply)
    let vout0 = v(vout)
    let pm0 = v(xdut.pm)
    let pmf0 = v(xdut.pmf)
    let filter_low = (pm0 + pmf0 - abs(pm0 - pmf0)) / 2
    let filter_high = (pm0 + pmf0 + abs(pm0 - pmf0)) / 2
    if ivin0 > 0 & vout0 > -1m & vout0 < v(vin) & filter_low > -1m & filter_high < v(vin) + 1m
      set held = 1
    end
  end
end
let refgnd_unbiased_mv = v(refgnd) * 1000
if $held eq 1
  print refgnd_unbiased_mv
else
  echo "release: the operating point without IBIAS is false, so no REFGND is given"
end
.endc
.end
