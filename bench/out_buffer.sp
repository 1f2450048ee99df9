out_buffer into the 20 fF PHY load, driven by cml2cmos from a ring output
.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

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

X700 vdd 0 p700 n700 ring_node freq=700meg
Xconv700 vdd 0 p700 n700 in700 cml2cmos
Xconv700b vdd 0 n700 p700 in700b cml2cmos
Vi700 vdd vdd700 0
Xbuf700 vdd700 0 in700 out700 out_buffer
Xbuf700b vdd 0 in700b out700b out_buffer
Cphy700 out700 0 20f
Cphy700b out700b 0 20f

X500 vdd 0 p500 n500 ring_node freq=500meg
Xconv500 vdd 0 p500 n500 in500 cml2cmos
Xconv500b vdd 0 n500 p500 in500b cml2cmos
Vi500 vdd vdd500 0
Xbuf500 vdd500 0 in500 out500 out_buffer
Xbuf500b vdd 0 in500b out500b out_buffer
Cphy500 out500 0 20f
Cphy500b out500b 0 20f

.tran 2p 16n 0 5p

.meas tran in_rise700 when v(in700)='vdd/2' rise=1 td=10n
.meas tran in_fall700 when v(in700)='vdd/2' fall=1 td=10n
.meas tran in_next700 when v(in700)='vdd/2' rise=2 td=10n
.meas tran out_rise700 when v(out700)='vdd/2' rise=1 td=10n
.meas tran out_fall700 when v(out700)='vdd/2' fall=1 td=10n
.meas tran out_next700 when v(out700)='vdd/2' rise=2 td=10n
* an output edge can fall before the window, so each delay is taken modulo the period
.meas tran t_buf_ps_700 param='0.5e12*(out_rise700-in_rise700-1.4286n*floor((out_rise700-in_rise700)/1.4286n)+out_fall700-in_fall700-1.4286n*floor((out_fall700-in_fall700)/1.4286n))'
.meas tran duty_in_pct_700 param='100*(in_fall700-in_rise700-1.4286n*floor((in_fall700-in_rise700)/1.4286n))/(in_next700-in_rise700)'
.meas tran duty_pct_700 param='100*(out_fall700-out_rise700-1.4286n*floor((out_fall700-out_rise700)/1.4286n))/(out_next700-out_rise700)'
.meas tran duty_shift_pct_700 param='duty_pct_700-duty_in_pct_700'
.meas tran rise_time700 trig v(out700) val='0.2*vdd' rise=1 td=10n targ v(out700) val='0.8*vdd' rise=1 td=10n
.meas tran fall_time700 trig v(out700) val='0.8*vdd' fall=1 td=10n targ v(out700) val='0.2*vdd' fall=1 td=10n
.meas tran t_rise_ps_700 param='1e12*rise_time700'
.meas tran t_fall_ps_700 param='1e12*fall_time700'
.meas tran out_high_700 max v(out700) from=10n to=14.2857n
.meas tran out_low_700 min v(out700) from=10n to=14.2857n
.meas tran swing_pct_700 param='100*(out_high_700-out_low_700)/vdd'
.meas tran supply700 avg i(Vi700) from=10n to=14.2857n
.meas tran power_uw_700 param='1e6*vdd*supply700'

.meas tran in_rise500 when v(in500)='vdd/2' rise=1 td=10n
.meas tran in_fall500 when v(in500)='vdd/2' fall=1 td=10n
.meas tran in_next500 when v(in500)='vdd/2' rise=2 td=10n
.meas tran out_rise500 when v(out500)='vdd/2' rise=1 td=10n
.meas tran out_fall500 when v(out500)='vdd/2' fall=1 td=10n
.meas tran out_next500 when v(out500)='vdd/2' rise=2 td=10n
* an output edge can fall before the window, so each delay is taken modulo the period
.meas tran t_buf_ps_500 param='0.5e12*(out_rise500-in_rise500-2n*floor((out_rise500-in_rise500)/2n)+out_fall500-in_fall500-2n*floor((out_fall500-in_fall500)/2n))'
.meas tran duty_pct_500 param='100*(out_fall500-out_rise500-2n*floor((out_fall500-out_rise500)/2n))/(out_next500-out_rise500)'
.meas tran duty_shift_pct_500 param='duty_pct_500-100*(in_fall500-in_rise500-2n*floor((in_fall500-in_rise500)/2n))/(in_next500-in_rise500)'
.meas tran supply500 avg i(Vi500) from=10n to=14n
.meas tran power_uw_500 param='1e6*vdd*supply500'
.end
