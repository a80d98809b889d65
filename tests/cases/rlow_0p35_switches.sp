* Behavioural rlow_0p35: a base and segments of 1, 2 and 4 kOhm, each shunted by a switch
* ron0, ron1 and ron2 (Ohm) are set by the testbench with .param.

.subckt rlow_0p35 BOT TOP TRIM0 TRIM1 TRIM2 GND
Rbase BOT n1 10k
Rbit0 n1 n2 1k
Rbit1 n2 n3 2k
Rbit2 n3 TOP 4k
S0 n1 n2 TRIM0 GND bit0
S1 n2 n3 TRIM1 GND bit1
S2 n3 TOP TRIM2 GND bit2
.model bit0 sw vt=2.5 vh=0.1 ron={ron0} roff=1e15
.model bit1 sw vt=2.5 vh=0.1 ron={ron1} roff=1e15
.model bit2 sw vt=2.5 vh=0.1 ron={ron2} roff=1e15
.ends rlow_0p35
