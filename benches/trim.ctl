.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches),
* in 200 us steps; a false point is found again in 50 us and then 10 us steps, and then no figure is printed
* At no load the pass array's gate must lie at least 100 mV below VIN: a start-up in long steps can leave
* the loop held off with VOUT high, which a point at no load then discharges only slowly
* Every tran makes a new plot, whose name is kept to read its droop at the end
set false_points = 0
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
