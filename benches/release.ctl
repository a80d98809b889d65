.control
* operating point as in the regulation bench (page "Regulator schematic", Testbenches), with the output
* shorted, so VOUT may lie 1 mV below GND and the gate is not bounded
set supply_low = 0
set vout_low = -1m
set tran_args = ( 0.5u 4m 0 1u )
.include $ROOT/benches/first_point.ctl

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
* Its operating point is the first point of a transient of 2 us, checked as the first one.
alter Ibias dc=0
set tran_args = ( 1u 2u )
.include $ROOT/benches/first_point.ctl
let refgnd_unbiased_mv = v(refgnd)[0] * 1000
if $sane eq 1
  print refgnd_unbiased_mv
else
  echo "release: the operating point without IBIAS is false, so no REFGND is given"
end
.endc
