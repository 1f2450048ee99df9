.subckt ref_buffer vdd vss ref_in ref
* schmitt receiver
XMn1 xn ref_in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 sch ref_in xn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 vdd sch xn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, for about 0.3 V of hysteresis
XMp1 xp ref_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 sch ref_in xp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 vss sch xp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ likewise for the lower threshold

* tapered drivers
XMa1 a1 sch vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 a1 sch vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMb2 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc1 ref b1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ edges under 60 ps into about 45 fF at ss
XMc2 ref b1 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_ref ref vss 5f
.ends
