v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ldo release of a shorted output, no load, 1 uF} -440 -300 0 0 0.5 0.5 {}
T {A 0.1 Ohm switch holds VOUT at ground from the operating point until 1 ms and then opens.
The trim code is 7, the largest R_low, and the reference returns its most ground current into REFGND.
At the end, an operating point with the output shorted and IBIAS off reads REFGND.} -440 -250 0 0 0.3 0.3 {}
C {vsource.sym} -400 0 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=vin}
C {gnd.sym} -400 30 0 0 {name=l2 lab=0}
C {isource.sym} -280 0 0 0 {name=Ibias value=\{ibias\}}
C {lab_pin.sym} -280 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} -280 30 0 0 {name=l4 lab=ibias}
C {vsource.sym} -160 0 0 0 {name=Vref value=1.2 savecurrent=false}
C {lab_pin.sym} -160 -30 0 0 {name=l5 lab=vref}
C {lab_pin.sym} -160 30 0 0 {name=l6 lab=refgnd}
C {isource.sym} -40 0 0 0 {name=Iref value=\{iref_max\}}
C {lab_pin.sym} -40 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} -40 30 0 0 {name=l8 lab=refgnd}
C {vcvs.sym} 120 0 0 0 {name=Etrim0 value=1}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=trim0}
C {gnd.sym} 120 30 0 0 {name=l10 lab=0}
C {lab_pin.sym} 80 -20 0 0 {name=l11 lab=vin}
C {gnd.sym} 80 20 0 0 {name=l12 lab=0}
C {vcvs.sym} 260 0 0 0 {name=Etrim1 value=1}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=trim1}
C {gnd.sym} 260 30 0 0 {name=l14 lab=0}
C {lab_pin.sym} 220 -20 0 0 {name=l15 lab=vin}
C {gnd.sym} 220 20 0 0 {name=l16 lab=0}
C {vcvs.sym} 400 0 0 0 {name=Etrim2 value=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=trim2}
C {gnd.sym} 400 30 0 0 {name=l18 lab=0}
C {lab_pin.sym} 360 -20 0 0 {name=l19 lab=vin}
C {gnd.sym} 360 20 0 0 {name=l20 lab=0}
C {capa.sym} 240 180 0 0 {name=Cout value=1u m=1}
C {lab_pin.sym} 240 150 0 0 {name=l21 lab=vout}
C {lab_pin.sym} 240 210 0 0 {name=l22 lab=esr}
C {res.sym} 240 280 0 0 {name=Resr value=5m m=1}
C {lab_pin.sym} 240 250 0 0 {name=l23 lab=esr}
C {gnd.sym} 240 310 0 0 {name=l24 lab=0}
C {vsource.sym} 360 180 0 0 {name=Vshort value=0 savecurrent=false}
C {lab_pin.sym} 360 150 0 0 {name=l25 lab=vout}
C {lab_pin.sym} 360 210 0 0 {name=l26 lab=shorted}
C {switch_ngspice.sym} 360 280 0 0 {name=Sshort model=short_switch device_model=""}
C {lab_pin.sym} 360 250 0 0 {name=l27 lab=shorted}
C {gnd.sym} 360 310 0 0 {name=l28 lab=0}
C {lab_pin.sym} 320 280 0 0 {name=l39 lab=hold}
C {gnd.sym} 320 300 0 0 {name=l40 lab=0}
C {vsource.sym} 480 180 0 0 {name=Vhold value="pwl(0 1 1m 1 1.001m 0)" savecurrent=false}
C {lab_pin.sym} 480 150 0 0 {name=l41 lab=hold}
C {gnd.sym} 480 210 0 0 {name=l42 lab=0}
C {ldo.sym} -160 200 0 0 {name=Xdut}
C {lab_pin.sym} -240 160 0 0 {name=l29 lab=vin}
C {lab_pin.sym} -240 180 0 0 {name=l30 lab=0}
C {lab_pin.sym} -240 200 0 0 {name=l31 lab=vout}
C {lab_pin.sym} -240 220 0 0 {name=l32 lab=vout}
C {lab_pin.sym} -240 240 0 0 {name=l33 lab=vref}
C {lab_pin.sym} -80 160 0 1 {name=l34 lab=refgnd}
C {lab_pin.sym} -80 180 0 1 {name=l35 lab=ibias}
C {lab_pin.sym} -80 200 0 1 {name=l36 lab=trim0}
C {lab_pin.sym} -80 220 0 1 {name=l37 lab=trim1}
C {lab_pin.sym} -80 240 0 1 {name=l38 lab=trim2}
C {code_shown.sym} -440 380 0 0 {name=setup only_toplevel=false value=".param ibias=1u
* the most ground current that the reference may return into REFGND
.param iref_max=1u
.model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
.nodeset v(vout)=0 v(refgnd)=0
.include $ROOT/benches/release.ctl"}
