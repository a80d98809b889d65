.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches)
set supply_low = 0
set supply_high = 1m
set vout_low = 0
set gate_headroom = 100m

* codes 0, 1, 2 and 4 in one transient
* The transient stops at the end of each code's hold and the next code is set. At no load code 0 is held
* for 1 ms and each further code for 0.3 ms; then the load steps to 20 mA, code 4 is held for 1.5 ms and
* each code below it for 1 ms. VOUT is read at the end of every hold. Gear integration, because
* trapezoidal integration rings after the load step for milliseconds at 100 us steps.
option method=gear
foreach hold 1m 1.3m 1.6m 1.9m 3.4m 4.4m 5.4m
  stop when time = $hold
end
set tran_args = ( 10u 6.4m 0 100u )
foreach code 0 1 2 4
  let gain = $code eq 1
  alter Etrim0 gain=$&gain
  let gain = $code eq 2
  alter Etrim1 gain=$&gain
  let gain = $code eq 4
  alter Etrim2 gain=$&gain
  if $code eq 0
    .include $ROOT/benches/first_point.ctl
  else
    resume
  end
  let no_load$code = v(vout)[length(v(vout)) - 1]
end
foreach code 4 2 1 0
  let gain = $code eq 1
  alter Etrim0 gain=$&gain
  let gain = $code eq 2
  alter Etrim1 gain=$&gain
  let gain = $code eq 4
  alter Etrim2 gain=$&gain
  resume
  let loaded$code = v(vout)[length(v(vout)) - 1]
end
delete all

let droop0 = no_load0 - loaded0
let droop1 = no_load1 - loaded1
let droop2 = no_load2 - loaded2
let droop4 = no_load4 - loaded4
let lsb_mv = abs(droop1 - droop0) * 1000
let bit1_weight = (droop2 - droop0) / (droop1 - droop0)
let bit2_weight = (droop4 - droop0) / (droop1 - droop0)
if $sane eq 1
  print lsb_mv
  print bit1_weight
  print bit2_weight
else
  echo "trim: the transient started from a false operating point, so no figure is given"
end
.endc
