cml2cmos converter driven like a ring output at 500, 700 and 1100 MHz
.option method=trap

Vdd vdd 0 {vdd}

* ring node, an 800 ohm source into the next ring stage, the switch and wiring (40 fF)
.subckt ring_node vdd vss p n freq=700meg
Vp sp vss SIN({vdd-0.2} 0.2 {freq} 0 0 0)
Vn sn vss SIN({vdd-0.2} 0.2 {freq} 0 0 180)
Rp sp p 800
Rn sn n 800
Cp p vss 40f
Cn n vss 40f
.ends

* two converters on each node, one per polarity, as on every ring stage
X500 vdd 0 p500 n500 ring_node freq=500meg
Vi500 vdd vdd500 0
Xconv500 vdd500 0 p500 n500 o500 cml2cmos
Xconv500b vdd 0 n500 p500 o500b cml2cmos
Xbuf500 vdd 0 o500 c500 out_buffer
Xbuf500b vdd 0 o500b c500b out_buffer
Cphy500 c500 0 20f
Cphy500b c500b 0 20f

X700 vdd 0 p700 n700 ring_node freq=700meg
Vi700 vdd vdd700 0
Xconv700 vdd700 0 p700 n700 o700 cml2cmos
Xconv700b vdd 0 n700 p700 o700b cml2cmos
Xbuf700 vdd 0 o700 c700 out_buffer
Xbuf700b vdd 0 o700b c700b out_buffer
Cphy700 c700 0 20f
Cphy700b c700b 0 20f

* s1 at 1.1 GHz drives retime_ff data and the divider clock
* the divider clock input is stood in for by two kit inverters of its TSPC clock gate area
X1100 vdd 0 p1100 n1100 ring_node freq=1100meg
Vi1100 vdd vdd1100 0
Xconv1100 vdd1100 0 p1100 n1100 o1100 cml2cmos
Xconv1100b vdd 0 n1100 p1100 o1100b cml2cmos
Xff1100 vdd 0 o1100 strobe q1100 retime_ff
Vstrobe strobe 0 0
XMdn1 dl1 o1100 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp1 dl1 o1100 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2 dl2 o1100 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2 dl2 o1100 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xff1100b vdd 0 o1100b strobe q1100b retime_ff
XMdn1b dl1b o1100b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp1b dl1b o1100b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2b dl2b o1100b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2b dl2b o1100b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 2p 16n 0 5p

* every source crosses upward at 10 ns, and an output edge never precedes its input crossing
.meas tran rise_in500 when v(p500)=v(n500) rise=1 td=9.9n
.meas tran rise_out500 when v(o500)='vdd/2' rise=1 td=10n
.meas tran fall_in500 when v(p500)=v(n500) fall=1 td=10.9n
.meas tran fall_out500 when v(o500)='vdd/2' fall=1 td=11n
.meas tran next_out500 when v(o500)='vdd/2' rise=1 td=12n
.meas tran t_conv_ps_500 param='0.5e12*(rise_out500-rise_in500+fall_out500-fall_in500)'
.meas tran skew_ps_500 param='1e12*(rise_out500-rise_in500-fall_out500+fall_in500)'
.meas tran duty_pct_500 param='100*(fall_out500-rise_out500)/(next_out500-rise_out500)'
.meas tran supply500 avg i(Vi500) from=10n to=14n
.meas tran power_uw_500 param='1e6*vdd*supply500'
.meas tran out_high_500 max v(o500) from=10n to=14n
.meas tran out_low_500 min v(o500) from=10n to=14n
.meas tran swing_pct_500 param='100*(out_high_500-out_low_500)/vdd'

.meas tran rise_in700 when v(p700)=v(n700) rise=1 td=9.9n
.meas tran rise_out700 when v(o700)='vdd/2' rise=1 td=10n
.meas tran fall_in700 when v(p700)=v(n700) fall=1 td=10.61n
.meas tran fall_out700 when v(o700)='vdd/2' fall=1 td=10.71n
.meas tran next_out700 when v(o700)='vdd/2' rise=1 td=11.43n
.meas tran t_conv_ps_700 param='0.5e12*(rise_out700-rise_in700+fall_out700-fall_in700)'
.meas tran skew_ps_700 param='1e12*(rise_out700-rise_in700-fall_out700+fall_in700)'
.meas tran duty_pct_700 param='100*(fall_out700-rise_out700)/(next_out700-rise_out700)'
.meas tran supply700 avg i(Vi700) from=10n to=14.2857n
.meas tran power_uw_700 param='1e6*vdd*supply700'
.meas tran out_high_700 max v(o700) from=10n to=14n
.meas tran out_low_700 min v(o700) from=10n to=14n
.meas tran swing_pct_700 param='100*(out_high_700-out_low_700)/vdd'

.meas tran rise_in1100 when v(p1100)=v(n1100) rise=1 td=9.9n
.meas tran rise_out1100 when v(o1100)='vdd/2' rise=1 td=10n
.meas tran fall_in1100 when v(p1100)=v(n1100) fall=1 td=10.35n
.meas tran fall_out1100 when v(o1100)='vdd/2' fall=1 td=10.45n
.meas tran next_out1100 when v(o1100)='vdd/2' rise=1 td=10.91n
.meas tran t_conv_ps_1100 param='0.5e12*(rise_out1100-rise_in1100+fall_out1100-fall_in1100)'
.meas tran skew_ps_1100 param='1e12*(rise_out1100-rise_in1100-fall_out1100+fall_in1100)'
.meas tran duty_pct_1100 param='100*(fall_out1100-rise_out1100)/(next_out1100-rise_out1100)'
.meas tran supply1100 avg i(Vi1100) from=10n to=14.5454n
.meas tran power_uw_1100 param='1e6*vdd*supply1100'
.meas tran out_high_1100 max v(o1100) from=10n to=14n
.meas tran out_low_1100 min v(o1100) from=10n to=14n
.meas tran swing_pct_1100 param='100*(out_high_1100-out_low_1100)/vdd'
.end
