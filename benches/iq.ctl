.control
* operating point by a transient, for the reasons given in the page "Regulator schematic" (Testbenches),
* in 200 us steps; a false point is found again in 50 us and then 10 us steps, and then no figure is printed
* At no load the pass array's gate must lie at least 100 mV below VIN: a start-up in long steps can leave
* the loop held off with VOUT high, which a point at no load then discharges only slowly

* The current that the transient operating point reports can be off by a microampere or so, so iq is
* read at the end of a further 5 ms at no load, and only where VOUT has moved by under 10 uV in its
* last millisecond (10 nA into 1 uF)
* A measure keeps about 7 digits, too few for microvolts at 3.3 V, so the waveform is put on a 10 us grid
* and read by index.
set sane = 0
foreach step 200u 50u 10u
  if $sane eq 0
    optran 0 0 0 $step 50m 0
    tran 10u 5m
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
linearize v(vout) i(Vsupply) v(xdut.gate)
let drift_uv = abs(v(vout)[500] - v(vout)[400]) * 1e6
print drift_uv
if $sane eq 0
  echo "iq: the transient started from a false operating point, so no iq is given"
else
  if drift_uv < 10
    let iq_ua = -i(Vsupply)[500] * 1e6
    let vgate_v = v(xdut.gate)[500]
    print iq_ua
    print vgate_v
  else
    echo "iq: VOUT still moves in the last millisecond, so no iq is given"
  end
end
.endc
