.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches),
* checked at 1 ms, the first point saved, at 20 mA
set supply_low = 20m
set supply_high = 21m
set vout_low = 0
set tran_args = ( 50u 101m 1m 100u )
.include $ROOT/benches/first_point.ctl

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
