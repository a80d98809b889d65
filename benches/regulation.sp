ldo regulation over 0 to 20 mA, with the trim code chosen at 27 C and 5.0 V
* Each TRIM pin is an E source of gain 0 or 1 on VIN, so that alter sets the code.
* The load is swept as a ramp of 1 mA per ms in a transient, from the operating point at no load,
* and held for 300 us at 20 mA: Newton's method fails in a dc sweep of the regulator at most steps
* in ngspice's HSPICE compatibility mode, and its fall-back steps land on false solutions.
.param ibias=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Etrim0 trim0 0 vin 0 0
Etrim1 trim1 0 vin 0 0
Etrim2 trim2 0 vin 0 0
Cout vout esr 1u
Resr esr 0 5m
Iload vout 0 pwl(0 0 20m 20m 20.3m 20m)
Btemp temperature 0 V = temper
* Newton's method starts from the output's target and REFGND at ground; without it, its first steps at a mismatch
* sample can take the divider to voltages where the kit resistor's expression overflows.
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vout vref refgnd ibias trim0 trim1 trim2 ldo

.control
* Every operating point is found by a 50 ms transient in 50 us steps, without Newton's method from
* the start, gmin stepping or source stepping: at some mismatch samples those take the divider to
* voltages where the kit resistor's expression overflows, and ngspice reports an error.
optran 0 0 0 50u 50m 0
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
      tran 20u 20.3m 0 50u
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

* load sweep at the corner with the chosen code
alter Etrim2 gain=$best2
alter Etrim1 gain=$best1
alter Etrim0 gain=$best0
option temp=$corner_temp
alter Vsupply dc=$corner_supply
tran 20u 20.3m 0 50u

let last = length(v(vout)) - 1
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
let load_reg_pct = abs(v(vout)[last] - v(vout)[0]) / 3.3 * 100
let bow_pct = (vout_max_v - vout_min_v) / 3.3 * 100
let trim_code = 4 * $best2 + 2 * $best1 + $best0
let ignd_fl_ua = (-i(Vsupply)[last] - 20m) * 1e6
let temp_c = v(temperature)[0]
print vout_min_v
print vout_max_v
print load_reg_pct
print bow_pct
print trim_code
print ignd_fl_ua
print temp_c
.endc
.end
