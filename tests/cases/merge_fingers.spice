* a flat extraction as Magic writes it, for layout/merge_fingers.py
.subckt cell vdd vss a b out
X0 out a tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.4 ps=3 w=5 l=0.3
X1 tail a out vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.725 ps=5.29 w=5 l=0.3
X2 out a tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.4 ps=3 w=5 l=0.3
X3 out b tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.4 ps=3 w=5 l=0.3
X4 out a tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.3
X5 out a tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.4 ps=3 w=5 l=0.5
X6 tail a vss vss sky130_fd_pr__res_high_po w=0.5 l=20
X7 vdd a out vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 out a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
.ends cell
Cw0 out a 1.5e-15
Cw1 out vss 2e-15
