* Behavioural mirror_n8: a diode of 1 V plus 10 kOhm, and an output that sinks gain times the diode current
* gain is set by the testbench with .param.

.subckt mirror_n8 G S DP
Vdiode G x 1
Rdiode x S 10k
Fout DP S Vdiode {gain}
.ends mirror_n8
