* fitted stand-in: buffer with a 20 ps output pole
.subckt out_buffer vdd vss in out
Bbuf raw 0 V = V(vdd)*0.5*(1 + tanh((V(in)-V(vdd)/2)/0.05))
Rout raw out 100
Cout out 0 200f
.ends
