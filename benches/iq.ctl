.control
* operating point as in the regulation bench (page "Regulator schematic", Testbenches)
set supply_low = 0
set supply_high = 1m
set vout_low = 0
set gate_headroom = 100m

* The current that the transient operating point reports can be off by a microampere or so, so iq is
* read at the end of a further 5 ms at no load, and only where VOUT has moved by under 10 uV in its
* last millisecond (10 nA into 1 uF)
* A measure keeps about 7 digits, too few for microvolts at 3.3 V, so the waveform is put on a 10 us grid
* and read by index.
set tran_args = ( 10u 5m 0 100u )
.include $ROOT/benches/first_point.ctl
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
