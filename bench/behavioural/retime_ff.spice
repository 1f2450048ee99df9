* fitted stand-in: the early/late flop's input load alone, q held low; the settling run does not read late
.subckt retime_ff vdd vss d clk q
* first inverter of each input chain, 0.5 um n and 1 um p at 0.15 um
Cd d vss 2.5f
Cclk clk vss 2.5f
Rq q vss 1k
.ends
