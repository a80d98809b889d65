v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ldo loop gain, probed at the pass gates, at VSNS and at the lift filter's output} -440 -300 0 0 0.5 0.5 {}
T {The loop bench (python3 -m wadrel.loop) includes the corner's header and the cut netlist, sets the
trim code, and appends the control section of each run. Three probes are in place, each a series
source into its forward side and a current source into its return side. Every AC source is zero
but the one a run injects, so at DC and in every other run the probes are shorts and opens.
The probe at VSNS is drawn here, with the divider's input on its forward side and the output on
its return side. The loop bench puts the other two into the cut netlist.} -440 -250 0 0 0.3 0.3 {}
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
C {vcvs.sym} 120 0 0 0 {name=Etrim0 value=\{bit0\}}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=trim0}
C {gnd.sym} 120 30 0 0 {name=l10 lab=0}
C {lab_pin.sym} 80 -20 0 0 {name=l11 lab=vin}
C {gnd.sym} 80 20 0 0 {name=l12 lab=0}
C {vcvs.sym} 260 0 0 0 {name=Etrim1 value=\{bit1\}}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=trim1}
C {gnd.sym} 260 30 0 0 {name=l14 lab=0}
C {lab_pin.sym} 220 -20 0 0 {name=l15 lab=vin}
C {gnd.sym} 220 20 0 0 {name=l16 lab=0}
C {vcvs.sym} 400 0 0 0 {name=Etrim2 value=\{bit2\}}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=trim2}
C {gnd.sym} 400 30 0 0 {name=l18 lab=0}
C {lab_pin.sym} 360 -20 0 0 {name=l19 lab=vin}
C {gnd.sym} 360 20 0 0 {name=l20 lab=0}
C {capa.sym} 240 180 0 0 {name=Cout value=\{cload\} m=1}
C {lab_pin.sym} 240 150 0 0 {name=l21 lab=vout}
C {lab_pin.sym} 240 210 0 0 {name=l22 lab=esr}
C {res.sym} 240 280 0 0 {name=Resr value=\{esr\} m=1}
C {lab_pin.sym} 240 250 0 0 {name=l23 lab=esr}
C {gnd.sym} 240 310 0 0 {name=l24 lab=0}
C {isource.sym} 360 180 0 0 {name=Iload value=\{iload\}}
C {lab_pin.sym} 360 150 0 0 {name=l25 lab=vout}
C {gnd.sym} 360 210 0 0 {name=l26 lab=0}
C {vsource.sym} 600 180 0 0 {name=Vprobe_vsns value="0 ac 0" savecurrent=false}
C {lab_pin.sym} 600 150 0 0 {name=l39 lab=vsns}
C {lab_pin.sym} 600 210 0 0 {name=l40 lab=vout}
C {isource.sym} 720 180 0 0 {name=Iprobe_vsns value="0 ac 0"}
C {gnd.sym} 720 150 2 0 {name=l41 lab=0}
C {lab_pin.sym} 720 210 0 0 {name=l42 lab=vout}
C {ldo.sym} -160 200 0 0 {name=Xdut}
C {lab_pin.sym} -240 160 0 0 {name=l29 lab=vin}
C {lab_pin.sym} -240 180 0 0 {name=l30 lab=0}
C {lab_pin.sym} -240 200 0 0 {name=l31 lab=vout}
C {lab_pin.sym} -240 220 0 0 {name=l32 lab=vsns}
C {lab_pin.sym} -240 240 0 0 {name=l33 lab=vref}
C {lab_pin.sym} -80 160 0 1 {name=l34 lab=refgnd}
C {lab_pin.sym} -80 180 0 1 {name=l35 lab=ibias}
C {lab_pin.sym} -80 200 0 1 {name=l36 lab=trim0}
C {lab_pin.sym} -80 220 0 1 {name=l37 lab=trim1}
C {lab_pin.sym} -80 240 0 1 {name=l38 lab=trim2}
C {code_shown.sym} -440 380 0 0 {name=setup only_toplevel=false value=".param ibias=1u
.param iref_max=1u
* the benches' start for the transient operating point
.nodeset v(vout)=3.3 v(refgnd)=0"}
