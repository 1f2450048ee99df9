retime_ff early/late decision against the d-to-clk offset
.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

Vdd vdd 0 {vdd}

* d is s1 at 700 MHz, an 800 ohm source into the ring node capacitance, through cml2cmos
* clk is strobe through its own cml2cmos
* offset is clk minus d at the sources. d crosses upward every 1428.6 ps, and clk samples at
* the second and fourth crossing, first off by 100 ps against the sign of the offset so that
* the measured sample must flip q.
* clk rests high and dips for one sine cycle before each sampling edge, so its converter sees
* the same waveform as d for one and a half ring periods; offset_ps is taken at the flop pins
.subckt flop_case vdd vss q dpin cpin offset=0 first=0
Vdp sdp vss SIN({vdd-0.2} 0.2 700meg 0 0 0)
Vdn sdn vss SIN({vdd-0.2} 0.2 700meg 0 0 180)
Rdp sdp dp 800
Rdn sdn dn 800
Cdp dp vss 40f
Cdn dn vss 40f
Xdconv vdd vss dp dn dpin cml2cmos
Xdconvb vdd vss dn dp dpinb cml2cmos
Vcp scp vss PWL(0 {vdd-0.2+0.2} {2857.143p+first-1071.4p} {vdd-0.2+0.2000} {2857.143p+first-1011.9p} {vdd-0.2+0.1932} {2857.143p+first-952.4p} {vdd-0.2+0.1732} {2857.143p+first-892.9p} {vdd-0.2+0.1414} {2857.143p+first-833.3p} {vdd-0.2+0.1000}
+ {2857.143p+first-773.8p} {vdd-0.2+0.0518} {2857.143p+first-714.3p} {vdd-0.2+0.0000} {2857.143p+first-654.8p} {vdd-0.2-0.0518} {2857.143p+first-595.2p} {vdd-0.2-0.1000} {2857.143p+first-535.7p} {vdd-0.2-0.1414} {2857.143p+first-476.2p} {vdd-0.2-0.1732}
+ {2857.143p+first-416.7p} {vdd-0.2-0.1932} {2857.143p+first-357.1p} {vdd-0.2-0.2000} {2857.143p+first-297.6p} {vdd-0.2-0.1932} {2857.143p+first-238.1p} {vdd-0.2-0.1732} {2857.143p+first-178.6p} {vdd-0.2-0.1414} {2857.143p+first-119.0p} {vdd-0.2-0.1000}
+ {2857.143p+first-59.5p} {vdd-0.2-0.0518} {2857.143p+first+0.0p} {vdd-0.2+0.0000} {2857.143p+first+59.5p} {vdd-0.2+0.0518} {2857.143p+first+119.0p} {vdd-0.2+0.1000} {2857.143p+first+178.6p} {vdd-0.2+0.1414} {2857.143p+first+238.1p} {vdd-0.2+0.1732}
+ {2857.143p+first+297.6p} {vdd-0.2+0.1932} {2857.143p+first+357.1p} {vdd-0.2+0.2000} {5714.286p+offset-1071.4p} {vdd-0.2+0.2000} {5714.286p+offset-1011.9p} {vdd-0.2+0.1932} {5714.286p+offset-952.4p} {vdd-0.2+0.1732} {5714.286p+offset-892.9p} {vdd-0.2+0.1414}
+ {5714.286p+offset-833.3p} {vdd-0.2+0.1000} {5714.286p+offset-773.8p} {vdd-0.2+0.0518} {5714.286p+offset-714.3p} {vdd-0.2+0.0000} {5714.286p+offset-654.8p} {vdd-0.2-0.0518} {5714.286p+offset-595.2p} {vdd-0.2-0.1000} {5714.286p+offset-535.7p} {vdd-0.2-0.1414}
+ {5714.286p+offset-476.2p} {vdd-0.2-0.1732} {5714.286p+offset-416.7p} {vdd-0.2-0.1932} {5714.286p+offset-357.1p} {vdd-0.2-0.2000} {5714.286p+offset-297.6p} {vdd-0.2-0.1932} {5714.286p+offset-238.1p} {vdd-0.2-0.1732} {5714.286p+offset-178.6p} {vdd-0.2-0.1414}
+ {5714.286p+offset-119.0p} {vdd-0.2-0.1000} {5714.286p+offset-59.5p} {vdd-0.2-0.0518} {5714.286p+offset+0.0p} {vdd-0.2+0.0000} {5714.286p+offset+59.5p} {vdd-0.2+0.0518} {5714.286p+offset+119.0p} {vdd-0.2+0.1000} {5714.286p+offset+178.6p} {vdd-0.2+0.1414}
+ {5714.286p+offset+238.1p} {vdd-0.2+0.1732} {5714.286p+offset+297.6p} {vdd-0.2+0.1932} {5714.286p+offset+357.1p} {vdd-0.2+0.2000})
Vcn scn vss PWL(0 {vdd-0.2-0.2} {2857.143p+first-1071.4p} {vdd-0.2-0.2000} {2857.143p+first-1011.9p} {vdd-0.2-0.1932} {2857.143p+first-952.4p} {vdd-0.2-0.1732} {2857.143p+first-892.9p} {vdd-0.2-0.1414} {2857.143p+first-833.3p} {vdd-0.2-0.1000}
+ {2857.143p+first-773.8p} {vdd-0.2-0.0518} {2857.143p+first-714.3p} {vdd-0.2+0.0000} {2857.143p+first-654.8p} {vdd-0.2+0.0518} {2857.143p+first-595.2p} {vdd-0.2+0.1000} {2857.143p+first-535.7p} {vdd-0.2+0.1414} {2857.143p+first-476.2p} {vdd-0.2+0.1732}
+ {2857.143p+first-416.7p} {vdd-0.2+0.1932} {2857.143p+first-357.1p} {vdd-0.2+0.2000} {2857.143p+first-297.6p} {vdd-0.2+0.1932} {2857.143p+first-238.1p} {vdd-0.2+0.1732} {2857.143p+first-178.6p} {vdd-0.2+0.1414} {2857.143p+first-119.0p} {vdd-0.2+0.1000}
+ {2857.143p+first-59.5p} {vdd-0.2+0.0518} {2857.143p+first+0.0p} {vdd-0.2+0.0000} {2857.143p+first+59.5p} {vdd-0.2-0.0518} {2857.143p+first+119.0p} {vdd-0.2-0.1000} {2857.143p+first+178.6p} {vdd-0.2-0.1414} {2857.143p+first+238.1p} {vdd-0.2-0.1732}
+ {2857.143p+first+297.6p} {vdd-0.2-0.1932} {2857.143p+first+357.1p} {vdd-0.2-0.2000} {5714.286p+offset-1071.4p} {vdd-0.2-0.2000} {5714.286p+offset-1011.9p} {vdd-0.2-0.1932} {5714.286p+offset-952.4p} {vdd-0.2-0.1732} {5714.286p+offset-892.9p} {vdd-0.2-0.1414}
+ {5714.286p+offset-833.3p} {vdd-0.2-0.1000} {5714.286p+offset-773.8p} {vdd-0.2-0.0518} {5714.286p+offset-714.3p} {vdd-0.2+0.0000} {5714.286p+offset-654.8p} {vdd-0.2+0.0518} {5714.286p+offset-595.2p} {vdd-0.2+0.1000} {5714.286p+offset-535.7p} {vdd-0.2+0.1414}
+ {5714.286p+offset-476.2p} {vdd-0.2+0.1732} {5714.286p+offset-416.7p} {vdd-0.2+0.1932} {5714.286p+offset-357.1p} {vdd-0.2+0.2000} {5714.286p+offset-297.6p} {vdd-0.2+0.1932} {5714.286p+offset-238.1p} {vdd-0.2+0.1732} {5714.286p+offset-178.6p} {vdd-0.2+0.1414}
+ {5714.286p+offset-119.0p} {vdd-0.2+0.1000} {5714.286p+offset-59.5p} {vdd-0.2+0.0518} {5714.286p+offset+0.0p} {vdd-0.2+0.0000} {5714.286p+offset+59.5p} {vdd-0.2-0.0518} {5714.286p+offset+119.0p} {vdd-0.2-0.1000} {5714.286p+offset+178.6p} {vdd-0.2-0.1414}
+ {5714.286p+offset+238.1p} {vdd-0.2-0.1732} {5714.286p+offset+297.6p} {vdd-0.2-0.1932} {5714.286p+offset+357.1p} {vdd-0.2-0.2000})
Rcp scp cp 800
Rcn scn cn 800
Ccp cp vss 40f
Ccn cn vss 40f
Xcconv vdd vss cp cn cpin cml2cmos
Xcconvb vdd vss cn cp cpinb cml2cmos
Xff vdd vss dpin cpin q retime_ff
* divider clock input on d, two kit inverters of its TSPC clock gate area, and the same
* dummy on clk, which pulse_gen must place beside its strobe converter
XMl1n l1 dpin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl1p l1 dpin vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2n l2 dpin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2p l2 dpin vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1n k1 cpin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1p k1 cpin vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2n k2 cpin vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2p k2 cpin vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* 1 ps steps from -5 to -1 ps, where the threshold falls at tt, ss and ff
Xm20 vdd 0 qout_m20 d_m20 c_m20 flop_case offset=-20p first=100p
Xm5 vdd 0 qout_m5 d_m5 c_m5 flop_case offset=-5p first=100p
Xm4 vdd 0 qout_m4 d_m4 c_m4 flop_case offset=-4p first=100p
Xm3 vdd 0 qout_m3 d_m3 c_m3 flop_case offset=-3p first=100p
Xm2 vdd 0 qout_m2 d_m2 c_m2 flop_case offset=-2p first=100p
Xm1 vdd 0 qout_m1 d_m1 c_m1 flop_case offset=-1p first=100p
Xp5 vdd 0 qout_p5 d_p5 c_p5 flop_case offset=5p first=-100p
Xp20 vdd 0 qout_p20 d_p20 c_p20 flop_case offset=20p first=-100p

.control
tran 2p 11.6n 0 5p

let half = v(vdd)[0]/2

* offset at the flop pins and q after the decision
* the ripple on q repeats with d, so three d cycles show all of it
meas tran td_m20 when v(d_m20)=$&half rise=1 td=5.314n
meas tran tc_m20 when v(c_m20)=$&half rise=1 td=5.314n
meas tran qavg_m20 avg v(qout_m20) from=7.214n to=11.500n
meas tran qmin_m20 min v(qout_m20) from=7.214n to=11.500n
meas tran qmax_m20 max v(qout_m20) from=7.214n to=11.500n
let offset_ps_m20 = 1e12*(tc_m20 - td_m20)
let q_m20 = qavg_m20/v(vdd)[0]
let q_ripple_m20 = (qmax_m20 - qmin_m20)/v(vdd)[0]

meas tran td_m5 when v(d_m5)=$&half rise=1 td=5.314n
meas tran tc_m5 when v(c_m5)=$&half rise=1 td=5.314n
meas tran qavg_m5 avg v(qout_m5) from=7.214n to=11.500n
meas tran qmin_m5 min v(qout_m5) from=7.214n to=11.500n
meas tran qmax_m5 max v(qout_m5) from=7.214n to=11.500n
let offset_ps_m5 = 1e12*(tc_m5 - td_m5)
let q_m5 = qavg_m5/v(vdd)[0]
let q_ripple_m5 = (qmax_m5 - qmin_m5)/v(vdd)[0]

meas tran td_m4 when v(d_m4)=$&half rise=1 td=5.314n
meas tran tc_m4 when v(c_m4)=$&half rise=1 td=5.314n
meas tran qavg_m4 avg v(qout_m4) from=7.214n to=11.500n
meas tran qmin_m4 min v(qout_m4) from=7.214n to=11.500n
meas tran qmax_m4 max v(qout_m4) from=7.214n to=11.500n
let offset_ps_m4 = 1e12*(tc_m4 - td_m4)
let q_m4 = qavg_m4/v(vdd)[0]
let q_ripple_m4 = (qmax_m4 - qmin_m4)/v(vdd)[0]

meas tran td_m3 when v(d_m3)=$&half rise=1 td=5.314n
meas tran tc_m3 when v(c_m3)=$&half rise=1 td=5.314n
meas tran qavg_m3 avg v(qout_m3) from=7.214n to=11.500n
meas tran qmin_m3 min v(qout_m3) from=7.214n to=11.500n
meas tran qmax_m3 max v(qout_m3) from=7.214n to=11.500n
let offset_ps_m3 = 1e12*(tc_m3 - td_m3)
let q_m3 = qavg_m3/v(vdd)[0]
let q_ripple_m3 = (qmax_m3 - qmin_m3)/v(vdd)[0]

meas tran td_m2 when v(d_m2)=$&half rise=1 td=5.314n
meas tran tc_m2 when v(c_m2)=$&half rise=1 td=5.314n
meas tran qavg_m2 avg v(qout_m2) from=7.214n to=11.500n
meas tran qmin_m2 min v(qout_m2) from=7.214n to=11.500n
meas tran qmax_m2 max v(qout_m2) from=7.214n to=11.500n
let offset_ps_m2 = 1e12*(tc_m2 - td_m2)
let q_m2 = qavg_m2/v(vdd)[0]
let q_ripple_m2 = (qmax_m2 - qmin_m2)/v(vdd)[0]

meas tran td_m1 when v(d_m1)=$&half rise=1 td=5.314n
meas tran tc_m1 when v(c_m1)=$&half rise=1 td=5.314n
meas tran qavg_m1 avg v(qout_m1) from=7.214n to=11.500n
meas tran qmin_m1 min v(qout_m1) from=7.214n to=11.500n
meas tran qmax_m1 max v(qout_m1) from=7.214n to=11.500n
let offset_ps_m1 = 1e12*(tc_m1 - td_m1)
let q_m1 = qavg_m1/v(vdd)[0]
let q_ripple_m1 = (qmax_m1 - qmin_m1)/v(vdd)[0]

meas tran td_p5 when v(d_p5)=$&half rise=1 td=5.314n
meas tran tc_p5 when v(c_p5)=$&half rise=1 td=5.314n
meas tran qavg_p5 avg v(qout_p5) from=7.214n to=11.500n
meas tran qmin_p5 min v(qout_p5) from=7.214n to=11.500n
meas tran qmax_p5 max v(qout_p5) from=7.214n to=11.500n
let offset_ps_p5 = 1e12*(tc_p5 - td_p5)
let q_p5 = qavg_p5/v(vdd)[0]
let q_ripple_p5 = (qmax_p5 - qmin_p5)/v(vdd)[0]

meas tran td_p20 when v(d_p20)=$&half rise=1 td=5.314n
meas tran tc_p20 when v(c_p20)=$&half rise=1 td=5.314n
meas tran qavg_p20 avg v(qout_p20) from=7.214n to=11.500n
meas tran qmin_p20 min v(qout_p20) from=7.214n to=11.500n
meas tran qmax_p20 max v(qout_p20) from=7.214n to=11.500n
let offset_ps_p20 = 1e12*(tc_p20 - td_p20)
let q_p20 = qavg_p20/v(vdd)[0]
let q_ripple_p20 = (qmax_p20 - qmin_p20)/v(vdd)[0]

print offset_ps_m20 q_m20 q_ripple_m20
print offset_ps_m5 q_m5 q_ripple_m5
print offset_ps_m4 q_m4 q_ripple_m4
print offset_ps_m3 q_m3 q_ripple_m3
print offset_ps_m2 q_m2 q_ripple_m2
print offset_ps_m1 q_m1 q_ripple_m1
print offset_ps_p5 q_p5 q_ripple_p5
print offset_ps_p20 q_p20 q_ripple_p20
rusage time
.endc
.end
