cml2cmos converter on a ring output at 500, 700 and 1100 MHz, into out_buffer and into the divider
.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

Vdd vdd 0 {vdd}

* ring output, 800 ohm into the next stage, the injection switch and wiring (40 fF)
.subckt ring_node vdd vss p n freq=700meg
Vp sp vss SIN({vdd-0.2} 0.2 {freq} 0 0 0)
Vn sn vss SIN({vdd-0.2} 0.2 {freq} 0 0 180)
Rp sp p 800
Rn sn n 800
Cp p vss 40f
Cn n vss 40f
.ends

* the s0 and s2 converters drive out_buffer into the 20 fF PHY load
.subckt phase_load vdd vss in
Xbuf vdd vss in pad out_buffer
Cphy pad vss 20f
.ends

* s1p clocks the divider at N = 7 and s1n feeds retime_ff d with its strobe held low
.subckt divider_load vdd vss in
Rsel1 vdd n_sel1 1k
Rsel0 vss n_sel0 1k
Xdiv vdd vss in n_sel1 n_sel0 fb divider
.ends
.subckt flop_load vdd vss in
Rstrobe vss strobe 1k
Xff vdd vss in strobe q retime_ff
.ends

* one pair of converters on each node; only the first one's supply is measured
X500 vdd 0 p500 n500 ring_node freq=500meg
Vbuf500 vdd vbuf500 0
Xbuf500 vbuf500 0 p500 n500 obuf500 cml2cmos
Xbufb500 vdd 0 n500 p500 obufb500 cml2cmos
Xphase500 vdd 0 obuf500 phase_load
Xphaseb500 vdd 0 obufb500 phase_load
X500d vdd 0 q500 m500 ring_node freq=500meg
Vdiv500 vdd vdiv500 0
Xdiv500 vdiv500 0 q500 m500 odiv500 cml2cmos
Xdivb500 vdd 0 m500 q500 odivb500 cml2cmos
Xclock500 vdd 0 odiv500 divider_load
Xdata500 vdd 0 odivb500 flop_load

X700 vdd 0 p700 n700 ring_node freq=700meg
Vbuf700 vdd vbuf700 0
Xbuf700 vbuf700 0 p700 n700 obuf700 cml2cmos
Xbufb700 vdd 0 n700 p700 obufb700 cml2cmos
Xphase700 vdd 0 obuf700 phase_load
Xphaseb700 vdd 0 obufb700 phase_load
X700d vdd 0 q700 m700 ring_node freq=700meg
Vdiv700 vdd vdiv700 0
Xdiv700 vdiv700 0 q700 m700 odiv700 cml2cmos
Xdivb700 vdd 0 m700 q700 odivb700 cml2cmos
Xclock700 vdd 0 odiv700 divider_load
Xdata700 vdd 0 odivb700 flop_load

X1100 vdd 0 p1100 n1100 ring_node freq=1100meg
Vbuf1100 vdd vbuf1100 0
Xbuf1100 vbuf1100 0 p1100 n1100 obuf1100 cml2cmos
Xbufb1100 vdd 0 n1100 p1100 obufb1100 cml2cmos
Xphase1100 vdd 0 obuf1100 phase_load
Xphaseb1100 vdd 0 obufb1100 phase_load
X1100d vdd 0 q1100 m1100 ring_node freq=1100meg
Vdiv1100 vdd vdiv1100 0
Xdiv1100 vdiv1100 0 q1100 m1100 odiv1100 cml2cmos
Xdivb1100 vdd 0 m1100 q1100 odivb1100 cml2cmos
Xclock1100 vdd 0 odiv1100 divider_load
Xdata1100 vdd 0 odivb1100 flop_load

* a copy in pulse_gen holds each level for 10 ns, so one converter sees 50 MHz with 100 ps edges
Vhold sh 0 PULSE({vdd-0.4} {vdd} 0.95n 100p 100p 9.9n 20n)
Vholdb shb 0 PULSE({vdd} {vdd-0.4} 0.95n 100p 100p 9.9n 20n)
Rhold sh h 800
Rholdb shb hb 800
Chold h 0 40f
Choldb hb 0 40f
Xslow vdd 0 h hb oslow cml2cmos
Xslowb vdd 0 hb h oslowb cml2cmos
Xphaseslow vdd 0 oslow phase_load
Xphaseslowb vdd 0 oslowb phase_load

.tran 2p 34n 0 2p

* every source crosses upward at 10 ns, and an output edge never precedes its input crossing
.meas tran rise_in_buf_500 when v(p500)=v(n500) rise=1 td=9.9n
.meas tran rise_out_buf_500 when v(obuf500)='vdd/2' rise=1 td=10n
.meas tran fall_in_buf_500 when v(p500)=v(n500) fall=1 td=10.9000n
.meas tran fall_out_buf_500 when v(obuf500)='vdd/2' fall=1 td=11.0000n
.meas tran next_out_buf_500 when v(obuf500)='vdd/2' rise=1 td=11.9500n
.meas tran t_conv_ps_buf_500 param='0.5e12*(rise_out_buf_500-rise_in_buf_500+fall_out_buf_500-fall_in_buf_500)'
.meas tran skew_ps_buf_500 param='1e12*(rise_out_buf_500-rise_in_buf_500-fall_out_buf_500+fall_in_buf_500)'
.meas tran duty_pct_buf_500 param='100*(fall_out_buf_500-rise_out_buf_500)/(next_out_buf_500-rise_out_buf_500)'
.meas tran supply_buf_500 avg i(Vbuf500) from=10n to=14.0000n
.meas tran power_uw_buf_500 param='1e6*vdd*supply_buf_500'
.meas tran out_high_buf_500 max v(obuf500) from=10n to=14n
.meas tran out_low_buf_500 min v(obuf500) from=10n to=14n
.meas tran swing_pct_buf_500 param='100*(out_high_buf_500-out_low_buf_500)/vdd'

.meas tran rise_in_div_500 when v(q500)=v(m500) rise=1 td=9.9n
.meas tran rise_out_div_500 when v(odiv500)='vdd/2' rise=1 td=10n
.meas tran fall_in_div_500 when v(q500)=v(m500) fall=1 td=10.9000n
.meas tran fall_out_div_500 when v(odiv500)='vdd/2' fall=1 td=11.0000n
.meas tran next_out_div_500 when v(odiv500)='vdd/2' rise=1 td=11.9500n
.meas tran t_conv_ps_div_500 param='0.5e12*(rise_out_div_500-rise_in_div_500+fall_out_div_500-fall_in_div_500)'
.meas tran skew_ps_div_500 param='1e12*(rise_out_div_500-rise_in_div_500-fall_out_div_500+fall_in_div_500)'
.meas tran duty_pct_div_500 param='100*(fall_out_div_500-rise_out_div_500)/(next_out_div_500-rise_out_div_500)'
.meas tran supply_div_500 avg i(Vdiv500) from=10n to=14.0000n
.meas tran power_uw_div_500 param='1e6*vdd*supply_div_500'
.meas tran out_high_div_500 max v(odiv500) from=10n to=14n
.meas tran out_low_div_500 min v(odiv500) from=10n to=14n
.meas tran swing_pct_div_500 param='100*(out_high_div_500-out_low_div_500)/vdd'

.meas tran rise_in_buf_700 when v(p700)=v(n700) rise=1 td=9.9n
.meas tran rise_out_buf_700 when v(obuf700)='vdd/2' rise=1 td=10n
.meas tran fall_in_buf_700 when v(p700)=v(n700) fall=1 td=10.6143n
.meas tran fall_out_buf_700 when v(obuf700)='vdd/2' fall=1 td=10.7143n
.meas tran next_out_buf_700 when v(obuf700)='vdd/2' rise=1 td=11.3786n
.meas tran t_conv_ps_buf_700 param='0.5e12*(rise_out_buf_700-rise_in_buf_700+fall_out_buf_700-fall_in_buf_700)'
.meas tran skew_ps_buf_700 param='1e12*(rise_out_buf_700-rise_in_buf_700-fall_out_buf_700+fall_in_buf_700)'
.meas tran duty_pct_buf_700 param='100*(fall_out_buf_700-rise_out_buf_700)/(next_out_buf_700-rise_out_buf_700)'
.meas tran supply_buf_700 avg i(Vbuf700) from=10n to=14.2857n
.meas tran power_uw_buf_700 param='1e6*vdd*supply_buf_700'
.meas tran out_high_buf_700 max v(obuf700) from=10n to=14n
.meas tran out_low_buf_700 min v(obuf700) from=10n to=14n
.meas tran swing_pct_buf_700 param='100*(out_high_buf_700-out_low_buf_700)/vdd'

.meas tran rise_in_div_700 when v(q700)=v(m700) rise=1 td=9.9n
.meas tran rise_out_div_700 when v(odiv700)='vdd/2' rise=1 td=10n
.meas tran fall_in_div_700 when v(q700)=v(m700) fall=1 td=10.6143n
.meas tran fall_out_div_700 when v(odiv700)='vdd/2' fall=1 td=10.7143n
.meas tran next_out_div_700 when v(odiv700)='vdd/2' rise=1 td=11.3786n
.meas tran t_conv_ps_div_700 param='0.5e12*(rise_out_div_700-rise_in_div_700+fall_out_div_700-fall_in_div_700)'
.meas tran skew_ps_div_700 param='1e12*(rise_out_div_700-rise_in_div_700-fall_out_div_700+fall_in_div_700)'
.meas tran duty_pct_div_700 param='100*(fall_out_div_700-rise_out_div_700)/(next_out_div_700-rise_out_div_700)'
.meas tran supply_div_700 avg i(Vdiv700) from=10n to=14.2857n
.meas tran power_uw_div_700 param='1e6*vdd*supply_div_700'
.meas tran out_high_div_700 max v(odiv700) from=10n to=14n
.meas tran out_low_div_700 min v(odiv700) from=10n to=14n
.meas tran swing_pct_div_700 param='100*(out_high_div_700-out_low_div_700)/vdd'

.meas tran rise_in_buf_1100 when v(p1100)=v(n1100) rise=1 td=9.9n
.meas tran rise_out_buf_1100 when v(obuf1100)='vdd/2' rise=1 td=10n
.meas tran fall_in_buf_1100 when v(p1100)=v(n1100) fall=1 td=10.3545n
.meas tran fall_out_buf_1100 when v(obuf1100)='vdd/2' fall=1 td=10.4545n
.meas tran next_out_buf_1100 when v(obuf1100)='vdd/2' rise=1 td=10.8591n
.meas tran t_conv_ps_buf_1100 param='0.5e12*(rise_out_buf_1100-rise_in_buf_1100+fall_out_buf_1100-fall_in_buf_1100)'
.meas tran skew_ps_buf_1100 param='1e12*(rise_out_buf_1100-rise_in_buf_1100-fall_out_buf_1100+fall_in_buf_1100)'
.meas tran duty_pct_buf_1100 param='100*(fall_out_buf_1100-rise_out_buf_1100)/(next_out_buf_1100-rise_out_buf_1100)'
.meas tran supply_buf_1100 avg i(Vbuf1100) from=10n to=13.6364n
.meas tran power_uw_buf_1100 param='1e6*vdd*supply_buf_1100'
.meas tran out_high_buf_1100 max v(obuf1100) from=10n to=14n
.meas tran out_low_buf_1100 min v(obuf1100) from=10n to=14n
.meas tran swing_pct_buf_1100 param='100*(out_high_buf_1100-out_low_buf_1100)/vdd'

.meas tran rise_in_div_1100 when v(q1100)=v(m1100) rise=1 td=9.9n
.meas tran rise_out_div_1100 when v(odiv1100)='vdd/2' rise=1 td=10n
.meas tran fall_in_div_1100 when v(q1100)=v(m1100) fall=1 td=10.3545n
.meas tran fall_out_div_1100 when v(odiv1100)='vdd/2' fall=1 td=10.4545n
.meas tran next_out_div_1100 when v(odiv1100)='vdd/2' rise=1 td=10.8591n
.meas tran t_conv_ps_div_1100 param='0.5e12*(rise_out_div_1100-rise_in_div_1100+fall_out_div_1100-fall_in_div_1100)'
.meas tran skew_ps_div_1100 param='1e12*(rise_out_div_1100-rise_in_div_1100-fall_out_div_1100+fall_in_div_1100)'
.meas tran duty_pct_div_1100 param='100*(fall_out_div_1100-rise_out_div_1100)/(next_out_div_1100-rise_out_div_1100)'
.meas tran supply_div_1100 avg i(Vdiv1100) from=10n to=13.6364n
.meas tran power_uw_div_1100 param='1e6*vdd*supply_div_1100'
.meas tran out_high_div_1100 max v(odiv1100) from=10n to=14n
.meas tran out_low_div_1100 min v(odiv1100) from=10n to=14n
.meas tran swing_pct_div_1100 param='100*(out_high_div_1100-out_low_div_1100)/vdd'

* level held 10 ns, against the 700 MHz figure
.meas tran rise_in_slow when v(h)=v(hb) rise=1 td=20n
.meas tran rise_out_slow when v(oslow)='vdd/2' rise=1 td=20n
.meas tran fall_in_slow when v(h)=v(hb) fall=1 td=20n
.meas tran fall_out_slow when v(oslow)='vdd/2' fall=1 td=20n
.meas tran t_conv_ps_slow param='0.5e12*(rise_out_slow-rise_in_slow+fall_out_slow-fall_in_slow)'
.meas tran skew_ps_slow param='1e12*(rise_out_slow-rise_in_slow-fall_out_slow+fall_in_slow)'
.meas tran out_high_slow max v(oslow) from=20n to=32n
.meas tran out_low_slow min v(oslow) from=20n to=32n
.meas tran swing_pct_slow param='100*(out_high_slow-out_low_slow)/vdd'

.end
