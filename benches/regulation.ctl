.control
* operating points by transients, for the reasons given in the page "Regulator schematic" (Testbenches)
set false_points = 0
set supply_low = 0
set supply_high = 1m
set vout_low = 0
set gate_headroom = 100m
* The load's ramp is read before the first analysis, so that it lies in the constants plot that every
* later plot sees.
let ramp = @iload[pwl]

* corner temperature and supply, restored after the search
* ngspice keeps the deck's .temp in the variable temp, so no operating point is needed to read it.
set corner_temp = "$temp"
let reading = @vsupply[dc]
set corner_supply = "$&reading"

* trim search, codes 0 to 7
* Each code's transient holds no load for 1 ms after its operating point, steps the load to 20 mA and
* ends 1.5 ms after the step, when VOUT has settled within a few microvolts. The droop is read between its
* two ends. Gear integration, because trapezoidal integration rings after the step for milliseconds at
* 100 us steps. The circuit's ramp is put back for the sweeps.
* Each droop is compared as the 6 digits that a variable holds, so that equal droops tie and the lowest code wins.
option temp=27
alter Vsupply dc=5.0
alter @iload[pwl] = [ 0 0 1m 0 1.01m 20m ]
option method=gear
set tran_args = ( 10u 2.5m 1m 100u )
set best_droop = 1e9
foreach bit2 0 1
  alter Etrim2 gain=$bit2
  foreach bit1 0 1
    alter Etrim1 gain=$bit1
    foreach bit0 0 1
      alter Etrim0 gain=$bit0
      .include $ROOT/benches/first_point.ctl
      if $sane eq 0
        let false_points = $false_points + 1
        set false_points = "$&false_points"
      end
      let droop = abs(v(vout)[length(v(vout)) - 1] - v(vout)[0])
      set rounded = "$&droop"
      if $rounded lt $best_droop
        set best_droop = $rounded
        set best2 = $bit2
        set best1 = $bit1
        set best0 = $bit0
      end
    end
  end
end
option method=trap
alter @iload[pwl] = ramp

* load sweep at the corner with the chosen code, without and with the reference's ground current
alter Etrim2 gain=$best2
alter Etrim1 gain=$best1
alter Etrim0 gain=$best0
option temp=$corner_temp
alter Vsupply dc=$corner_supply
set tran_args = ( 20u 22.3m 2m 200u )
foreach reference 0 $&iref_max
  alter Iref dc=$reference
  .include $ROOT/benches/first_point.ctl
  if $sane eq 0
    let false_points = $false_points + 1
    set false_points = "$&false_points"
  end
  if $reference eq 0
    set without = $curplot
  else
    set with = $curplot
  end
end

* each figure is the worse of the two sweeps; min(a, b) is (a + b - |a - b|) / 2
let last = length({$without}.v(vout)) - 1
let low_without = vecmin({$without}.v(vout))
let low_with = vecmin({$with}.v(vout))
let high_without = vecmax({$without}.v(vout))
let high_with = vecmax({$with}.v(vout))
let reg_without = abs({$without}.v(vout)[last] - {$without}.v(vout)[0]) / 3.3 * 100
let reg_with = abs({$with}.v(vout)[length({$with}.v(vout)) - 1] - {$with}.v(vout)[0]) / 3.3 * 100
let bow_without = (high_without - low_without) / 3.3 * 100
let bow_with = (high_with - low_with) / 3.3 * 100
let vout_min_v = (low_without + low_with - abs(low_without - low_with)) / 2
let vout_max_v = (high_without + high_with + abs(high_without - high_with)) / 2
let load_reg_pct = (reg_without + reg_with + abs(reg_without - reg_with)) / 2
let bow_pct = (bow_without + bow_with + abs(bow_without - bow_with)) / 2
let trim_code = 4 * $best2 + 2 * $best1 + $best0
* the regulator's own ground current, without the reference's
let ignd_fl_ua = (-{$without}.i(Vsupply)[last] - 20m) * 1e6
let temp_c = {$without}.v(temperature)[0]
if $false_points eq 0
  print vout_min_v
  print vout_max_v
  print load_reg_pct
  print bow_pct
  print trim_code
  print ignd_fl_ua
  print temp_c
else
  echo "regulation: $false_points transients started from a false operating point, so no figure is given"
end
.endc
