.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches),
* in 200 us steps; a false point is found again in 50 us and then 10 us steps, and then no figure is printed
set sane = 0
foreach step 200u 50u 10u
  if $sane eq 0
    optran 0 0 0 $step 50m 0
    tran 50u 101m 1m 100u
    let ivin0 = -i(Vsupply)[0]
    let vout0 = v(vout)[0]
    let pm0 = v(xdut.pm)[0]
    let pmf0 = v(xdut.pmf)[0]
    let filter_low = (pm0 + pmf0 - abs(pm0 - pmf0)) / 2
    let filter_high = (pm0 + pmf0 + abs(pm0 - pmf0)) / 2
    if ivin0 > 20m & ivin0 < 21m & vout0 > 0 & vout0 < v(vin)[0] & filter_low > -1m & filter_high < v(vin)[0] + 1m
      set sane = 1
    end
  end
end

* the point where VOUT first falls 1 % below its value at the corner's VIN, read after VIN has
* been held there for 1 ms
* A measure keeps about 7 digits, so the headroom is measured whole rather than as VIN less VOUT.
let vout_fallen = 0.99 * v(vout)[0]
let headroom = v(vin) - v(vout)
meas tran headroom_drop find headroom when v(vout)=vout_fallen fall=1
meas tran gate_drop find v(xdut.gate) when v(vout)=vout_fallen fall=1
let dropout_mv = headroom_drop * 1000
let vgate_floor_v = gate_drop
if $sane eq 1
  print dropout_mv
  print vgate_floor_v
else
  echo "dropout: the transient started from a false operating point, so no figure is given"
end
.endc
