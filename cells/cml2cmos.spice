.subckt cml2cmos vdd vss inp inn out

* bias
XRbias vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 11 uA
XMb nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
XM1 da inp tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 8 um2, standard vt matches better than lvt
XM2 db inn tail vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 55 uA
XRa vdd da vss sky130_fd_pr__res_high_po w=0.7 l=8 $ wide for matching
XRb vdd db vss sky130_fd_pr__res_high_po w=0.7 l=8

* level shift
XM3 vdd da fa vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the second tail its headroom at ss
XM4 vdd db fb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfa fa nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb fb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second pair with mirror load
XM5 w fa t2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the followers can pull it down
XM6 y fb t2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 t2 nb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* The mirror stays at minimum length because the standard pfet's threshold passes 1 V at L = 0.5,
* which leaves no headroom at 1.71 V.
XM7 w w vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 y w vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transimpedance inverter
* Rf holds y at the inverter's own threshold, so y never slews across the rails and the inverter's
* threshold does not set the edge.
XM9 z y vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 z y vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRf z y vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 29 kohm

* output inverters
XM11 x z vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM12 x z vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 out x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 out x vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_y y vss 1f
cw_out out vss 3f
.ends
