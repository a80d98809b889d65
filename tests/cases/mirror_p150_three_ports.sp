* mirror_p150 with the sense drain missing

.subckt mirror_p150 G S DP
Bpass S DP I = 0.01 * max(V(S, G) - 1, 0)^2
.ends mirror_p150
