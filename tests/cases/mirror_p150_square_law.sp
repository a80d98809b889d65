* Behavioural mirror_p150 with an exact sense ratio
* pass_gain (A/V^2) and sense_ratio are set by the testbench with .param.

.subckt mirror_p150 G S DP DS
Bpass S DP I = {pass_gain} * max(V(S, G) - 1, 0)^2
Bsense S DS I = {pass_gain} * max(V(S, G) - 1, 0)^2 / {sense_ratio}
.ends mirror_p150
