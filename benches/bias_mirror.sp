mirror_n8 output current against 8 times its input, output drain held at the diode voltage
* 10 uA goes into the diode, and the output current is read as the current that Edp delivers.

Vin vin 0 {vdd}
Iref vin g 10u
Edp dp 0 g 0 1
Xdut g 0 dp mirror_n8

.control
op
let ratio = -i(Edp) / 10e-6
let ratio_err_pct = (ratio / 8 - 1) * 100
let gate_v = v(g)
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
echo "gate_v = $&gate_v"
.endc
.end
