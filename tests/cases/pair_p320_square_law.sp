* Behavioural pair_p320 with a known input offset
* gain (A/V^2) and offset (V, added to GA) are set by the testbench with .param.

.subckt pair_p320 GA GB DA DB S B
Ba S DA I = {gain} * max(V(S, GA) - {offset} - 1, 0)^2
Bb S DB I = {gain} * max(V(S, GB) - 1, 0)^2
.ends pair_p320
