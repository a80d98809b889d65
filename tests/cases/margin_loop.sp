* Behavioural loop cut at the driver's output by the double-injection probe, node a on the driver's side
.subckt loop
Vprobe b a 0 ac 1
Iprobe 0 a 0 ac 0

* load on the forward side
Rl b 0 {rl}
Cl b 0 {cl}

* forward gain of two poles
G1 0 n1 b 0 {g1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 n2 n1 0 {g2}
R2 n2 0 {r2}
C2 n2 0 {c2}

* inverting driver behind its output resistance
Ed d 0 n2 0 -1
Rd d a {rd}
.ends loop

xdut loop

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10 10meg
wrdata voltage.txt v(xdut.a) v(xdut.b) i(v.xdut.vprobe)
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 100 10 10meg
wrdata current.txt v(xdut.a) v(xdut.b) i(v.xdut.vprobe)
.endc
.end
