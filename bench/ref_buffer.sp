ref_buffer: edges, delay, duty, power and thresholds with a 100 MHz reference from 50 ohm

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm, 100 ps edges, then one slow ramp up and down for the thresholds
Vsrc src 0 PWL(
+ 0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd}
+ 17.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd}
+ 37.1n 0 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0 52n 0 52.1n {vdd} 57n {vdd}
+ 57.1n 0 62n 0 62.1n {vdd} 67n {vdd} 67.1n 0 72n 0 92n {vdd} 112n 0)
Rsrc src ref_in 50

* the buffer has its own supply, so that its power leaves out the fan-out
Vbuf vbuf 0 {vdd}
Xbuf vbuf vss ref_in ref ref_buffer

* fan-out: the real pulse_gen, and the logic clock net as 30 fF plus its first kit inverter
Xpulse vdd vss ref vdd vdd vss vss vss inj strobe ref_pfd pulse_gen
Cclock ref vss 30f
XMlogn clkb ref vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlogp clkb ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
.tran 2p 112n 0 10p

.meas tran rise trig v(ref) val='0.1*vdd' rise=4 targ v(ref) val='0.9*vdd' rise=4
.meas tran fall trig v(ref) val='0.9*vdd' fall=4 targ v(ref) val='0.1*vdd' fall=4
.meas tran delay_r trig v(ref_in) val='vdd/2' rise=4 targ v(ref) val='vdd/2' rise=4
.meas tran delay_f trig v(ref_in) val='vdd/2' fall=4 targ v(ref) val='vdd/2' fall=4
.meas tran high trig v(ref) val='vdd/2' rise=4 targ v(ref) val='vdd/2' fall=4
.meas tran period trig v(ref) val='vdd/2' rise=4 targ v(ref) val='vdd/2' rise=5
.meas tran idd avg i(Vbuf) from=32n to=52n
.meas tran vth_rise_v find v(ref_in) when v(ref)='vdd/2' rise=1 td=72n
.meas tran vth_fall_v find v(ref_in) when v(ref)='vdd/2' fall=1 td=92n

.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'
.meas tran delay_rise_ps param='delay_r*1e12'
.meas tran delay_fall_ps param='delay_f*1e12'
.meas tran duty_pct param='100*high/period'
.meas tran power_uw param='-idd*vdd*1e6'
.meas tran hysteresis_mv param='(vth_rise_v-vth_fall_v)*1e3'
.end
