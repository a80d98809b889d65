v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ldo trim steps, the 20 mA droop at codes 0, 1, 2 and 4} -440 -300 0 0 0.5 0.5 {}
T {Each TRIM pin is an E source of gain 0 or 1 on VIN, so that alter sets the code.
As in the regulation bench's search, the load steps from no load to 20 mA 1 ms after the operating point,
and each droop is VOUT at 1 ms less VOUT 1.5 ms after the step.} -440 -250 0 0 0.3 0.3 {}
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
C {vcvs.sym} 120 0 0 0 {name=Etrim0 value=0}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=trim0}
C {gnd.sym} 120 30 0 0 {name=l10 lab=0}
C {lab_pin.sym} 80 -20 0 0 {name=l11 lab=vin}
C {gnd.sym} 80 20 0 0 {name=l12 lab=0}
C {vcvs.sym} 260 0 0 0 {name=Etrim1 value=0}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=trim1}
C {gnd.sym} 260 30 0 0 {name=l14 lab=0}
C {lab_pin.sym} 220 -20 0 0 {name=l15 lab=vin}
C {gnd.sym} 220 20 0 0 {name=l16 lab=0}
C {vcvs.sym} 400 0 0 0 {name=Etrim2 value=0}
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
C {isource.sym} 360 180 0 0 {name=Iload value="pwl(0 0 1m 0 1.01m 20m)"}
C {lab_pin.sym} 360 150 0 0 {name=l25 lab=vout}
C {gnd.sym} 360 210 0 0 {name=l26 lab=0}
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
.nodeset v(vout)=3.3 v(refgnd)=0
.include $ROOT/benches/trim.ctl"}
