ldo loop gain, probed at the pass gates, at VSNS and at the lift filter's output
* The loop bench (python3 -m wadrel.loop) includes the corner's header and the cut netlist, sets the
* trim code, and appends the control section of each run. Three probes are in place, each a series
* source into its forward side and a current source into its return side. Every AC source is zero
* but the one a run injects, so at DC and in every other run the probes are shorts and opens.
.param ibias=1u
.param iref_max=1u

Vsupply vin 0 {vdd}
Ibias vin ibias {ibias}
Vref vref refgnd 1.2
Iref vin refgnd {iref_max}
Etrim0 trim0 0 vin 0 {bit0}
Etrim1 trim1 0 vin 0 {bit1}
Etrim2 trim2 0 vin 0 {bit2}
Cout vout esr {cload}
Resr esr 0 {esr}
Iload vout 0 {iload}

* probe at VSNS: the divider's input is the forward side and the output the return side
Vprobe_vsns vsns vout 0 ac 0
Iprobe_vsns 0 vout 0 ac 0

* the benches' start for the transient operating point
.nodeset v(vout)=3.3 v(refgnd)=0
Xdut vin 0 vout vsns vref refgnd ibias trim0 trim1 trim2 ldo
.end
