.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches)
set supply_low = 0
set supply_high = 1m
set vout_low = 0
set gate_headroom = 100m

* codes 0, 1, 2 and 4
* Each code's transient holds no load for 1 ms after its operating point, steps the load to 20 mA and
* ends 1.5 ms after the step; its droop is read between its two ends. Gear integration, because
* trapezoidal integration rings after the step for milliseconds at 100 us steps.
* Every tran makes a new plot, whose name is kept to read its droop at the end
set false_points = 0
option method=gear
set tran_args = ( 10u 2.5m 1m 100u )
foreach code 0 1 2 4
  let gain = $code eq 1
  alter Etrim0 gain=$&gain
  let gain = $code eq 2
  alter Etrim1 gain=$&gain
  let gain = $code eq 4
  alter Etrim2 gain=$&gain
  .include $ROOT/benches/first_point.ctl
  if $sane eq 0
    let false_points = $false_points + 1
    set false_points = "$&false_points"
  end
  set code$code = $curplot
end

let droop0 = {$code0}.v(vout)[0] - {$code0}.v(vout)[length({$code0}.v(vout)) - 1]
let droop1 = {$code1}.v(vout)[0] - {$code1}.v(vout)[length({$code1}.v(vout)) - 1]
let droop2 = {$code2}.v(vout)[0] - {$code2}.v(vout)[length({$code2}.v(vout)) - 1]
let droop4 = {$code4}.v(vout)[0] - {$code4}.v(vout)[length({$code4}.v(vout)) - 1]
let lsb_mv = abs(droop1 - droop0) * 1000
let bit1_weight = (droop2 - droop0) / (droop1 - droop0)
let bit2_weight = (droop4 - droop0) / (droop1 - droop0)
if $false_points eq 0
  print lsb_mv
  print bit1_weight
  print bit2_weight
else
  echo "trim: $false_points transients started from a false operating point, so no figure is given"
end
.endc
