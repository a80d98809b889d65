rlow_0p35 trim steps with 1 uA through the string
* Each gate source holds its TRIM pin at 0 V until it is altered to 0 V across it, which puts the pin at vdd.

Iin 0 top 1u
Vsupply vs 0 {vdd}
Vt0 vs t0 {vdd}
Vt1 vs t1 {vdd}
Vt2 vs t2 {vdd}
Xdut 0 top t0 t1 t2 0 rlow_0p35

.control
* Every op makes a new plot, so the readings are kept in variables
op
let reading = v(top)
set open = "$&reading"
let supply = v(vs)
set gate = "$&supply"

alter Vt0 dc=0
op
let reading = v(top)
set code1 = "$&reading"

alter Vt0 dc=$gate
alter Vt1 dc=0
op
let reading = v(top)
set code2 = "$&reading"

alter Vt1 dc=$gate
alter Vt2 dc=0
op
let reading = v(top)
set code4 = "$&reading"

let total_kohm = $open / 1e-6 / 1000
let lsb_kohm = ($open - $code1) / 1e-6 / 1000
let bit1_weight = ($open - $code2) / ($open - $code1)
let bit2_weight = ($open - $code4) / ($open - $code1)
echo "total_kohm = $&total_kohm"
echo "lsb_kohm = $&lsb_kohm"
echo "bit1_weight = $&bit1_weight"
echo "bit2_weight = $&bit2_weight"
.endc
.end
