mirror_p150 sense ratio at 20 mA with both drains at 3.3 V
* The gate is swept and the figures are read where the pass array carries 20 mA.

Vin vin 0 {vdd}
Vdp dp 0 3.3
Vds ds 0 3.3
Vg g 0 3
Xdut g vin dp ds mirror_p150

.control
dc Vg 2.5 4.6 0.01
meas dc vgate when i(Vdp)=20m cross=last
meas dc ipass find i(Vdp) when i(Vdp)=20m cross=last
meas dc isense find i(Vds) when i(Vdp)=20m cross=last
let ratio = ipass / isense
let error = (ratio / 150 - 1) * 100
echo "ratio = $&ratio"
echo "ratio_err_pct = $&error"
let isense_ua = isense * 1e6
echo "isense_ua = $&isense_ua"
echo "vgate_v = $&vgate"
.endc
.end
