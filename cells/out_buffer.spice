.subckt out_buffer vdd vss in out

* input inverter
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38

* output inverter
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 nf=2 ad=0.35 as=0.7 pd=2.98 ps=5.96
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 nf=2 ad=0.7 as=1.4 pd=5.38 ps=10.76
cw_mid mid vss 1f
cw_out out vss 3f
.ends
