res_xhigh_po_0p35 resistance at -40, 27 and 125 C
* One 0.35 um by 50 um unit with 0.1 V across it and its substrate at ground.
* The drive is a fixed voltage, so the voltage coefficients are the same at every temperature.

.lib {PDK_ROOT}/sky130A/libs.tech/{LIBRARY}/sky130.lib.spice tt

Vdrive top 0 0.1
Xunit top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50

.control
set numdgt=10

option temp=-40
op
let r_m40_ohm = -v(top) / i(Vdrive)
print r_m40_ohm

option temp=27
op
let r_27_ohm = -v(top) / i(Vdrive)
print r_27_ohm

option temp=125
op
let r_125_ohm = -v(top) / i(Vdrive)
print r_125_ohm
.endc
.end
