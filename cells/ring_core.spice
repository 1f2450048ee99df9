.subckt ring_core vdd vss vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n

* band code complements
XMbp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 0
XMa0 s0n s3n tail0 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 2x min length, wide so the pair steers at 0.4 V
XMb0 s0p s3p tail0 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMt0 tail0 vbn vss vss sky130_fd_pr__nfet_01v8 W=52 L=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ 13 units, one over the replica's 12 to lift the bands at ss; long for flicker noise
XMt0_0 tail0 vbn tf0_0 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMts0_0 tf0_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt0_1 tail0 vbn tf0_1 vss sky130_fd_pr__nfet_01v8 W=8.32 L=1 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22 $ 4% over binary, as band 2 in the same row
XMts0_1 tf0_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=8.32 L=0.15 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMt0_2 tail0 vbn tf0_2 vss sky130_fd_pr__nfet_01v8 W=16.64 L=1 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86 $ 4% over binary: at 16 um band 2 fell short and left the band 7 to 8 step wide
XMts0_2 tf0_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=16.64 L=0.15 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMt0_3 tail0 vbn tf0_3 vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMts0_3 tf0_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl0p s0p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26 $ triode load, lvt for headroom at ss; 13 units as the tail
XMl0p_0 s0p vbp lf0p_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls0p_0 lf0p_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl0p_1 s0p vbp lf0p_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 0.42 of its tail finger, as every load
XMls0p_1 lf0p_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl0p_2 s0p vbp lf0p_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.42 of its tail finger, as every load
XMls0p_2 lf0p_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl0p_3 s0p vbp lf0p_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls0p_3 lf0p_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMl0n s0n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl0n_0 s0n vbp lf0n_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls0n_0 lf0n_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl0n_1 s0n vbp lf0n_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls0n_1 lf0n_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl0n_2 s0n vbp lf0n_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls0n_2 lf0n_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl0n_3 s0n vbp lf0n_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls0n_3 lf0n_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stage 1
XMa1 s1n s0p tail1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMb1 s1p s0n tail1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMt1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=52 L=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
XMt1_0 tail1 vbn tf1_0 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMts1_0 tf1_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_1 tail1 vbn tf1_1 vss sky130_fd_pr__nfet_01v8 W=8.32 L=1 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMts1_1 tf1_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=8.32 L=0.15 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMt1_2 tail1 vbn tf1_2 vss sky130_fd_pr__nfet_01v8 W=16.64 L=1 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMts1_2 tf1_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=16.64 L=0.15 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMt1_3 tail1 vbn tf1_3 vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMts1_3 tf1_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl1p s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl1p_0 s1p vbp lf1p_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls1p_0 lf1p_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1p_1 s1p vbp lf1p_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls1p_1 lf1p_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1p_2 s1p vbp lf1p_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls1p_2 lf1p_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl1p_3 s1p vbp lf1p_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls1p_3 lf1p_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMl1n s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl1n_0 s1n vbp lf1n_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls1n_0 lf1n_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1n_1 s1n vbp lf1n_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls1n_1 lf1n_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1n_2 s1n vbp lf1n_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls1n_2 lf1n_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl1n_3 s1n vbp lf1n_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls1n_3 lf1n_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stage 2
XMa2 s2n s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMb2 s2p s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMt2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=52 L=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
XMt2_0 tail2 vbn tf2_0 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMts2_0 tf2_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_1 tail2 vbn tf2_1 vss sky130_fd_pr__nfet_01v8 W=8.32 L=1 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMts2_1 tf2_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=8.32 L=0.15 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMt2_2 tail2 vbn tf2_2 vss sky130_fd_pr__nfet_01v8 W=16.64 L=1 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMts2_2 tf2_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=16.64 L=0.15 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMt2_3 tail2 vbn tf2_3 vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMts2_3 tf2_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl2p s2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl2p_0 s2p vbp lf2p_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls2p_0 lf2p_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2p_1 s2p vbp lf2p_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls2p_1 lf2p_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2p_2 s2p vbp lf2p_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls2p_2 lf2p_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl2p_3 s2p vbp lf2p_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls2p_3 lf2p_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMl2n s2n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl2n_0 s2n vbp lf2n_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls2n_0 lf2n_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2n_1 s2n vbp lf2n_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls2n_1 lf2n_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2n_2 s2n vbp lf2n_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls2n_2 lf2n_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl2n_3 s2n vbp lf2n_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls2n_3 lf2n_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stage 3
XMa3 s3n s2p tail3 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMb3 s3p s2n tail3 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMt3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=52 L=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
XMt3_0 tail3 vbn tf3_0 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMts3_0 tf3_0 band0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3_1 tail3 vbn tf3_1 vss sky130_fd_pr__nfet_01v8 W=8.32 L=1 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMts3_1 tf3_1 band1 vss vss sky130_fd_pr__nfet_01v8 W=8.32 L=0.15 nf=1 ad=2.4128 as=2.4128 pd=17.22 ps=17.22
XMt3_2 tail3 vbn tf3_2 vss sky130_fd_pr__nfet_01v8 W=16.64 L=1 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMts3_2 tf3_2 band2 vss vss sky130_fd_pr__nfet_01v8 W=16.64 L=0.15 nf=1 ad=4.8256 as=4.8256 pd=33.86 ps=33.86
XMt3_3 tail3 vbn tf3_3 vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMts3_3 tf3_3 band3 vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMl3p s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl3p_0 s3p vbp lf3p_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls3p_0 lf3p_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3p_1 s3p vbp lf3p_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls3p_1 lf3p_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3p_2 s3p vbp lf3p_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls3p_2 lf3p_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl3p_3 s3p vbp lf3p_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls3p_3 lf3p_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMl3n s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.84 L=0.5 nf=1 ad=6.3336 as=6.3336 pd=44.26 ps=44.26
XMl3n_0 s3n vbp lf3n_0 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMls3n_0 lf3n_0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3n_1 s3n vbp lf3n_1 vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMls3n_1 lf3n_1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl3n_2 s3n vbp lf3n_2 vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMls3n_2 lf3n_2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl3n_3 s3n vbp lf3n_3 vdd sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.5 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMls3n_3 lf3n_3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* injection switch and dummies in isolated p-well
XMi0 s0p rest s0n pwell sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, held off at the rest level
XMi1 s1p inj s1n pwell sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets beta, about 0.1 at tt with pulse_gen's 63 fF coupling
XMi2 s2p rest s2n pwell sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, held off at the rest level
XMi3 s3p rest s3n pwell sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, held off at the rest level
* The isolated p-well's junction to the deep n-well, 40 um2 and 26 um, about 10 fF at the 0.8 V of reverse bias
* it sits at (the pw2dn model's cj and cjsw at tt), is left out: LVS takes no ideal capacitor, and Magic extracts
* no junction from the wells as drawn. The kit's pw2dn diode in its place, with next to no series resistance on
* this high-ohmic node, took ngspice 21 to 26 Newton iterations a point in the injection and quad decks (injection
* deck: 7183 points, 1646 rejected, in 209 s against 2033 points and none rejected in 10 s for the free-running
* run; beta 0.195 against 0.191).
* The deep n-well is tied to vdd through a short res_high_po. Its junction to the substrate (ps2dn, 88 um2) is
* left out too: Magic extracts that diode only under the photodiode marker, which merges the island into vss.
XRd dnw vdd vss sky130_fd_pr__res_high_po w=2 l=2

* rest level and p-well bias
XRr1 vdd rest vss sky130_fd_pr__res_high_po w=0.5 l=60 $ rest level 2/3 vdd, about 16 uA
XRr2 rest pwell vss sky130_fd_pr__res_high_po w=0.5 l=20
XRr3 pwell vss vss sky130_fd_pr__res_high_po w=0.5 l=100 $ p-well at 5/9 vdd, 1.0 V
XCr rest vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCw pwell vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
