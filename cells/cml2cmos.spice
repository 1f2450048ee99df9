.subckt cml2cmos vdd vss inp inn out

* input pair
XM1 da inp tail vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 2.5 um2 for offset
XM2 db inn tail vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 2.5 um2 for offset
XRtail tail vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 40 uA at the ring common mode
XRa vdd da vss sky130_fd_pr__res_high_po w=0.35 l=5
XRb vdd db vss sky130_fd_pr__res_high_po w=0.35 l=5

* level shift
XM3 vdd da fa vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 vdd db fb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRfa fa vss vss sky130_fd_pr__res_high_po w=0.35 l=60
XRfb fb vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* push-pull gain stage
XM5 y fa vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 w fb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7 w w vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 y w vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
XM9 z y vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 z y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 out z vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 out z vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_y y vss 1f
cw_out out vss 3f
.ends
