* transient whose first point is checked, set by the including control section
* Its operating point comes from a transient in 200 us steps, and where the first point is false, from
* one in 50 us and then 10 us steps. Newton's method is not tried first: it fails at some corners and
* mismatch samples, and the errors that ngspice then prints void the run (page "Regulator layout", section
* "Fast forms of the DC benches").
set sane = 0
foreach op_step 200u 50u 10u
  if $sane eq 0
    optran 0 0 0 $op_step 50m 0
    tran $tran_args

    * supply current, VOUT, the lift filter's nodes and the gate at the first point
    let ivin0 = -i(Vsupply)[0]
    let vin0 = v(vin)[0]
    let vout0 = v(vout)[0]
    let pm0 = v(xdut.pm)[0]
    let pmf0 = v(xdut.pmf)[0]
    let filter_low = (pm0 + pmf0 - abs(pm0 - pmf0)) / 2
    let filter_high = (pm0 + pmf0 + abs(pm0 - pmf0)) / 2
    * Each part starts false, so that a bound that cannot be read leaves the point false. In let, < and >
    * would redirect the output, so the comparisons are written lt and gt.
    let supply_ok = 0
    let vout_ok = 0
    let gate_ok = 0
    if $?supply_high
      let supply_ok = ivin0 gt $supply_low and ivin0 lt $supply_high
    else
      let supply_ok = ivin0 gt $supply_low
    end
    let vout_ok = vout0 gt $vout_low and vout0 lt vin0
    if $?gate_headroom
      let gate_ok = v(xdut.gate)[0] lt vin0 - $gate_headroom
    else
      let gate_ok = 1
    end
    if supply_ok & vout_ok & gate_ok & filter_low > -1m & filter_high < vin0 + 1m
      set sane = 1
    end
  end
end
