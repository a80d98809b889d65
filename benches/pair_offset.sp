pair_p320 input offset with 20 uA of tail current and both drains at 1 V
* GB is held at 2 V and GA is swept; the offset is GA - GB where the drain currents are equal.

Vin vin 0 {vdd}
Itail vin s 20u
Vda da 0 1
Vdb db 0 1
Vgb gb 0 2
Vga ga 0 2
Xdut ga gb da db s vin pair_p320

.control
dc Vga 1.94 2.06 0.0002
let difference = i(Vda) - i(Vdb)
meas dc vcross when difference=0
let offset_mv = (vcross - 2) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
