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
