.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches),
* in 200 us steps; a false point is found again in 50 us and then 10 us steps, and then no figure is printed
* At no load the pass array's gate must lie at least 100 mV below VIN: a start-up in long steps can leave
* the loop held off with VOUT high, which a point at no load then discharges only slowly
optran 0 0 0 200u 50m 0
set false_points = 0
* corner temperature and supply, restored after the search
op
let reading = v(temperature)
set corner_temp = "$&reading"
let reading = @vsupply[dc]
set corner_supply = "$&reading"

* trim search, codes 0 to 7
* Each droop is compared as the 6 digits that a variable holds, so that equal droops tie and the lowest code wins.
option temp=27
alter Vsupply dc=5.0
set best_droop = 1e9
foreach bit2 0 1
  alter Etrim2 gain=$bit2
  foreach bit1 0 1
    alter Etrim1 gain=$bit1
    foreach bit0 0 1
      alter Etrim0 gain=$bit0
      set sane = 0
      foreach step 200u 50u 10u
        if $sane eq 0
          optran 0 0 0 $step 50m 0
          tran 20u 22.3m 2m 50u
          let ivin0 = -i(Vsupply)[0]
          let vout0 = v(vout)[0]
          let pm0 = v(xdut.pm)[0]
          let pmf0 = v(xdut.pmf)[0]
          let filter_low = (pm0 + pmf0 - abs(pm0 - pmf0)) / 2
          let filter_high = (pm0 + pmf0 + abs(pm0 - pmf0)) / 2
          if ivin0 > 0 & ivin0 < 1m & vout0 > 0 & vout0 < v(vin)[0] & filter_low > -1m & filter_high < v(vin)[0] + 1m & v(xdut.gate)[0] < v(vin)[0] - 100m
            set sane = 1
          end
        end
      end
      if $sane eq 0
        let false_points = $false_points + 1
        set false_points = "$&false_points"
      end
      let last = length(v(vout)) - 1
      let droop = abs(v(vout)[last] - v(vout)[0])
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

* load sweep at the corner with the chosen code, without and with the reference's ground current
alter Etrim2 gain=$best2
alter Etrim1 gain=$best1
alter Etrim0 gain=$best0
option temp=$corner_temp
alter Vsupply dc=$corner_supply
foreach reference 0 $&iref_max
  alter Iref dc=$reference
  set sane = 0
  foreach step 200u 50u 10u
    if $sane eq 0
      optran 0 0 0 $step 50m 0
      tran 20u 22.3m 2m 50u
      let ivin0 = -i(Vsupply)[0]
      let vout0 = v(vout)[0]
      let pm0 = v(xdut.pm)[0]
      let pmf0 = v(xdut.pmf)[0]
      let filter_low = (pm0 + pmf0 - abs(pm0 - pmf0)) / 2
      let filter_high = (pm0 + pmf0 + abs(pm0 - pmf0)) / 2
      if ivin0 > 0 & ivin0 < 1m & vout0 > 0 & vout0 < v(vin)[0] & filter_low > -1m & filter_high < v(vin)[0] + 1m & v(xdut.gate)[0] < v(vin)[0] - 100m
        set sane = 1
      end
    end
  end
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
