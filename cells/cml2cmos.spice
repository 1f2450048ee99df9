.subckt cml2cmos vdd vss inp inn out

* bias
XRbias vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 11 uA
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
XM1 da inp t1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 8 um2, standard vt matches better than lvt
XM2 db inn t1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt1 t1 nb vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 88 uA
XRa vdd da vss sky130_fd_pr__res_high_po w=0.7 l=7.5 $ 3.5 k, 0.3 V and about 100 ps to the crossing
XRb vdd db vss sky130_fd_pr__res_high_po w=0.7 l=7.5

* second pair
XM3 ea da t2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, a larger gate slows the first stage
XM4 eb db t2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 88 uA
XRc vdd ea vss sky130_fd_pr__res_high_po w=0.7 l=16 $ 7.5 k, 0.65 V on each side
XRd vdd eb vss sky130_fd_pr__res_high_po w=0.7 l=16

* coupling
XCa ea ga sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, a larger plate loads the second stage more than it gains in swing
XCb eb gb sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* self-biased inverters
* About 1 Mohm from each output holds its input at that inverter's own threshold. With the coupling
* capacitor this gives about 50 ns, so a level held for 10 ns in pulse_gen stays across the threshold.
XM5 ha ga vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide, so ha slews fast past the output inverter
XM6 ha ga vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM7 hb gb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM8 hb gb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRfa ha ga vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
XRfb hb gb vss sky130_fd_pr__res_xhigh_po w=0.35 l=175

* weak cross-coupled pair
* The latch is kept at L = 0.5 because at minimum length it fights the inverters and the
* edge spread grows by half.
XM9 hb ha vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 hb ha vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 ha hb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 ha hb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter
XM13 out ha vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 out ha vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 hbload hb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on hb as on ha
XM16 hbload hb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out vss 3f
.ends
