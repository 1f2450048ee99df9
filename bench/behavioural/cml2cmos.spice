* fitted stand-in: comparator with a 20 ps output pole
.subckt cml2cmos vdd vss inp inn out
Bcmp raw 0 V = V(vdd)*0.5*(1 + tanh((V(inp)-V(inn))/0.02))
Rout raw out 1k
Cout out 0 20f
.ends
