* fitted stand-in: the comparator's input load alone, q held low; the settling run does not read late
.subckt retime_ff vdd vss dp dn clk q
* gate of a 8/0.5 input device with its tail off, and the first clock inverter
Cdp dp vss 12f
Cdn dn vss 12f
Cclk clk vss 4f
Rq q vss 1k
.ends
