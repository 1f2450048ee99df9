* fitted stand-in: comparator at half the supply
.subckt ref_buffer vdd vss ref_in ref
Bbuf raw 0 V = V(vdd)*0.5*(1 + tanh((V(ref_in)-V(vdd)/2)/0.05))
Rout raw ref 1k
Cout ref 0 20f
.ends
