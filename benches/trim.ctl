.control
* operating point as in the regulation bench (page "Regulator schematic", Testbenches)
* Gear integration, because trapezoidal integration rings after the step for milliseconds at 100 us steps.
* Every tran makes a new plot, whose name is kept to read its droop at the end
set false_points = 0
set supply_low = 0
set supply_high = 1m
set vout_low = 0
set gate_headroom = 100m
option method=gear
set tran_args = ( 10u 1.5m 0 100u )
foreach code 0 1 2 4
  alter Etrim0 gain=0
  alter Etrim1 gain=0
  alter Etrim2 gain=0
  if $code eq 1
    alter Etrim0 gain=1
  end
  if $code eq 2
    alter Etrim1 gain=1
  end
  if $code eq 4
    alter Etrim2 gain=1
  end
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
