.subckt pulse_gen vdd vss ref inj_en trim3 trim2 trim1 trim0 inj strobe ref_pfd

* base delay
XMb1n ref_b ref vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n base ref_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p base ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim complements
XMt0n trim_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt0p trim_b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1n trim_b1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1p trim_b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2n trim_b2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2p trim_b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt3n trim_b3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt3p trim_b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trimmed delay, switched loads on the falling nodes
XMline1n line1 base vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline1p line1 base vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines0_0 line1 trim_b0 line_load0_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos passes vdd, so the load starts full
XMlinec0_0 vss line_load0_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.48 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 ps
XMlines1_0 line1 trim_b1 line_load1_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec1_0 vss line_load1_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 x 20 ps with its twin
XMlines1_1 line1 trim_b1 line_load1_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec1_1 vss line_load1_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMline2n line2 line1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline2p line2 line1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMline3n line3 line2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline3p line3 line2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines2_0 line3 trim_b2 line_load2_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec2_0 vss line_load2_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 x 20 ps with the other three
XMlines2_1 line3 trim_b2 line_load2_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec2_1 vss line_load2_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines2_2 line3 trim_b2 line_load2_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec2_2 vss line_load2_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines2_3 line3 trim_b2 line_load2_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec2_3 vss line_load2_3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMline4n line4 line3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline4p line4 line3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMline5n line5 line4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline5p line5 line4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_0 line5 trim_b3 line_load3_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_0 vss line_load3_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 x 20 ps with the other seven
XMlines3_1 line5 trim_b3 line_load3_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_1 vss line_load3_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_2 line5 trim_b3 line_load3_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_2 vss line_load3_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_3 line5 trim_b3 line_load3_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_3 vss line_load3_3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_4 line5 trim_b3 line_load3_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_4 vss line_load3_4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_5 line5 trim_b3 line_load3_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_5 vss line_load3_5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_6 line5 trim_b3 line_load3_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_6 vss line_load3_6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlines3_7 line5 trim_b3 line_load3_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinec3_7 vss line_load3_7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMline6n trimmed line5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline6p trimmed line5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica line held at code 8
XMmid1n mid1 base vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmid1p mid1 base vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids0_0 mid1 vdd mid_load0_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc0_0 vss mid_load0_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.48 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids1_0 mid1 vdd mid_load1_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc1_0 vss mid_load1_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids1_1 mid1 vdd mid_load1_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc1_1 vss mid_load1_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid2n mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmid2p mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid3n mid3 mid2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmid3p mid3 mid2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids2_0 mid3 vdd mid_load2_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc2_0 vss mid_load2_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids2_1 mid3 vdd mid_load2_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc2_1 vss mid_load2_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids2_2 mid3 vdd mid_load2_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc2_2 vss mid_load2_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids2_3 mid3 vdd mid_load2_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc2_3 vss mid_load2_3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid4n mid4 mid3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmid4p mid4 mid3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid5n mid5 mid4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmid5p mid5 mid4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_0 mid5 vss mid_load3_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_0 vss mid_load3_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_1 mid5 vss mid_load3_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_1 vss mid_load3_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_2 mid5 vss mid_load3_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_2 vss mid_load3_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_3 mid5 vss mid_load3_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_3 vss mid_load3_3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_4 mid5 vss mid_load3_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_4 vss mid_load3_4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_5 mid5 vss mid_load3_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_5 vss mid_load3_5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_6 mid5 vss mid_load3_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_6 vss mid_load3_6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmids3_7 mid5 vss mid_load3_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmidc3_7 vss mid_load3_7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmid6n middle mid5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmid6p middle mid5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* launch buffer
XMl1n launch_b trimmed vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMl1p launch_b trimmed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2n launch launch_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMl2p launch launch_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse width
* Part of the width is an rc delay, so the pulse centre follows the rc delay of the cml
* stages in the strobe and ref_pfd paths over corners.
XMw1n width1 launch vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw1p width1 launch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRw width1 width_rc vss sky130_fd_pr__res_high_po w=0.35 l=5.0 $ about 5.3 k
XMwc vss width_rc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap like the converter inputs
XMw2n width2 width_rc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw2p width2 width_rc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw3n late_b width2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMw3p late_b width2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable retimed on the falling reference edge
XMf1n inj_en base master1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf1p inj_en ref_b master1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf2n master2 master1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2p master2 master1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf3n master3 master2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3p master3 master2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf4n master3 ref_b master1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf4p master3 base master1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf5n master2 ref_b slave1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf5p master2 base slave1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMf6n enable slave1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf6p enable slave1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf7n slave3 enable vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf7p slave3 enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf8n slave3 base slave1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf8p slave3 ref_b slave1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pulse shaper and plate driver
XMn1 pulse_b launch nand1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack
XMn2 nand1 late_b nand2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn3 nand2 enable vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn4 pulse_b launch vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn5 pulse_b late_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn6 pulse_b enable vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd1n plate pulse_b vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ edges under 50 ps on the plate
XMd1p plate pulse_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* coupling and rest level
* inj rises to about 2.7 V during the pulse. The body of the inj resistor is tied to vdd
* to keep its poly-to-body voltage near 1 V, and only the capacitor and this resistor touch inj.
XCc plate inj sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ 63 fF, about 4 x the drawn switch gate and its wire
XRi inj rest vdd sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 k, 2% droop over the pulse
XRt vdd rest vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 2/3 vdd at 6 uA
XRb rest vss vss sky130_fd_pr__res_high_po w=0.35 l=214
XCr rest vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* strobe at the pulse centre
XMsm1n sm1 trimmed vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsm1p sm1 trimmed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsm2n sm2 sm1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsm2p sm2 sm1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsm3n mark_n sm2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsm3p mark_n sm2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsm4n mark_p mark_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsm4p mark_p mark_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsca cstrobe_n mark_p sc_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair like the ring
XMscb cstrobe_p mark_n sc_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRsca vdd cstrobe_n vss sky130_fd_pr__res_high_po w=0.35 l=2.13 $ 2.2 k, 0.4 V at 180 uA: the old time constant into the converter's 8 um2 pair
XRscb vdd cstrobe_p vss sky130_fd_pr__res_high_po w=0.35 l=2.13
XRsct sc_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=5.6 $ about 180 uA
* The copy is wired like the data converter, so its output falls as the data does. An inverter
* with the input of retime_ff d restores the rising strobe, and the marker leads by its delay.
Xconvs vdd vss cstrobe_n cstrobe_p strobe_b cml2cmos
XMson strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsop strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference for the pfd
XMrm1n rm1 middle vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.22 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrm1p rm1 middle vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.22 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrm2n rm2 rm1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.22 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrm2p rm2 rm1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.22 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrm3n rmark_n rm2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrm3p rmark_n rm2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrm4n rmark_p rmark_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrm4p rmark_p rmark_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrca cref_n rmark_p rc_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair like the ring
XMrcb cref_p rmark_n rc_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRrca vdd cref_n vss sky130_fd_pr__res_high_po w=0.35 l=2.13 $ 2.2 k, 0.4 V at 180 uA: the old time constant into the converter's 8 um2 pair
XRrcb vdd cref_p vss sky130_fd_pr__res_high_po w=0.35 l=2.13
XRrct rc_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=5.6 $ about 180 uA
Xconvr vdd vss cref_p cref_n rclock cml2cmos

* divider output flop replica
* Last TSPC flop of the divider with its data held so that q falls on every clock, as q3 does
* when fb rises. The reset pmos is in series with a clock pmos, so it never fights the pull-down.
XMr1 tspc1 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr2 tspc_x rclock tspc1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr3 tspc_x vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4 tspc_y rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr5 tspc_y tspc_x tspc2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr6 tspc2 rclock vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr7 tspc_q tspc_y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr8 tspc_q rclock tspc3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr9 tspc3 tspc_y vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr10 tspc4 rclock vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr11 tspc_q base tspc4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr12 ref_pfd tspc_q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr13 ref_pfd tspc_q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr14 vss tspc_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr15 vdd tspc_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock load of the other three divider flops
XMq0a vdd rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq0b vdd rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq0c vss rclock vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq0d vss rclock vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1a vdd rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq1b vdd rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1c vss rclock vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq1d vss rclock vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2a vdd rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq2b vdd rclock vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2c vss rclock vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMq2d vss rclock vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_inj inj vss 5f
cw_plate plate vss 3f
cw_strobe strobe vss 3f
cw_ref_pfd ref_pfd vss 2f
cw_rclock rclock vss 3f
cw_cstrobe_p cstrobe_p vss 2f
cw_cstrobe_n cstrobe_n vss 2f
cw_cref_p cref_p vss 2f
cw_cref_n cref_n vss 2f
.ends
