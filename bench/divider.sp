divider ratios from two start states, clk-to-fb delay, duty and power
.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* s1 stand-in, 0.4 V swing at vdd - 0.2 V through 800 ohm with 40 fF of stage load, into a real converter
* The sine phases start clk low, so the flops keep their initial state until the first rising edge.
.subckt channel vdd vdiv sel1 sel0 p n clk fb freq=700meg
Vp sp 0 SIN({vdd-0.2} 0.2 {freq} 0 0 270)
Vn sn 0 SIN({vdd-0.2} 0.2 {freq} 0 0 90)
Rp sp p 800
Rn sn n 800
Cp p 0 40f
Cn n 0 40f
Xconv vdd 0 p n conv cml2cmos
Vck conv clk 0
Rsel1 sel1 n_sel1 1k
Rsel0 sel0 n_sel0 1k
Xdiv vdiv 0 clk n_sel1 n_sel0 fb divider
Xpfd vdd 0 0 fb up upb dn dnb agree pfd
.ends

* 1.1 GHz from state 1111, 700 MHz from the state farthest from each count cycle
X5a vdd vdd 0 0 p5a n5a clk5a fb5a channel freq=1100meg
X6a vdd vdd 0 hi p6a n6a clk6a fb6a channel freq=1100meg
X7a vdd vdd hi 0 p7a n7a clk7a fb7a channel freq=1100meg
X5s vdd vdd 0 0 p5s n5s clk5s fb5s channel freq=700meg
X6s vdd vdd 0 hi p6s n6s clk6s fb6s channel freq=700meg
X7s vdd vd7s hi 0 p7s n7s clk7s fb7s channel freq=700meg
Vi7s vdd vd7s 0

* initial q0 q1 q2 q3
.ic v(x5a.xdiv.q0)={vdd} v(x5a.xdiv.q1)={vdd} v(x5a.xdiv.q2)={vdd} v(x5a.xdiv.q3)={vdd}
.ic v(x6a.xdiv.q0)={vdd} v(x6a.xdiv.q1)={vdd} v(x6a.xdiv.q2)={vdd} v(x6a.xdiv.q3)={vdd}
.ic v(x7a.xdiv.q0)={vdd} v(x7a.xdiv.q1)={vdd} v(x7a.xdiv.q2)={vdd} v(x7a.xdiv.q3)={vdd}
.ic v(x5s.xdiv.q0)={vdd} v(x5s.xdiv.q1)={vdd} v(x5s.xdiv.q2)={vdd} v(x5s.xdiv.q3)=0
.ic v(x6s.xdiv.q0)=0 v(x6s.xdiv.q1)=0 v(x6s.xdiv.q2)=0 v(x6s.xdiv.q3)={vdd}
.ic v(x7s.xdiv.q0)={vdd} v(x7s.xdiv.q1)={vdd} v(x7s.xdiv.q2)=0 v(x7s.xdiv.q3)=0

.tran 5p 62n 0 15p

* clock periods over 20 cycles
.meas tran span_fast TRIG v(clk5a) VAL='vdd/2' RISE=1 TD=10n TARG v(clk5a) VAL='vdd/2' RISE=21 TD=10n
.meas tran span_slow TRIG v(clk5s) VAL='vdd/2' RISE=1 TD=10n TARG v(clk5s) VAL='vdd/2' RISE=21 TD=10n
.meas tran period_fast param='span_fast/20'
.meas tran period_slow param='span_slow/20'

* fb rising edges after start-up
.meas tran a5e1 WHEN v(fb5a)='vdd/2' RISE=1 TD=10n
.meas tran a5e2 WHEN v(fb5a)='vdd/2' RISE=2 TD=10n
.meas tran a5e3 WHEN v(fb5a)='vdd/2' RISE=3 TD=10n
.meas tran a5e4 WHEN v(fb5a)='vdd/2' RISE=4 TD=10n
.meas tran a5e5 WHEN v(fb5a)='vdd/2' RISE=5 TD=10n
.meas tran a6e1 WHEN v(fb6a)='vdd/2' RISE=1 TD=10n
.meas tran a6e2 WHEN v(fb6a)='vdd/2' RISE=2 TD=10n
.meas tran a6e3 WHEN v(fb6a)='vdd/2' RISE=3 TD=10n
.meas tran a6e4 WHEN v(fb6a)='vdd/2' RISE=4 TD=10n
.meas tran a6e5 WHEN v(fb6a)='vdd/2' RISE=5 TD=10n
.meas tran a7e1 WHEN v(fb7a)='vdd/2' RISE=1 TD=10n
.meas tran a7e2 WHEN v(fb7a)='vdd/2' RISE=2 TD=10n
.meas tran a7e3 WHEN v(fb7a)='vdd/2' RISE=3 TD=10n
.meas tran a7e4 WHEN v(fb7a)='vdd/2' RISE=4 TD=10n
.meas tran a7e5 WHEN v(fb7a)='vdd/2' RISE=5 TD=10n
.meas tran s5e1 WHEN v(fb5s)='vdd/2' RISE=1 TD=10n
.meas tran s5e2 WHEN v(fb5s)='vdd/2' RISE=2 TD=10n
.meas tran s5e3 WHEN v(fb5s)='vdd/2' RISE=3 TD=10n
.meas tran s5e4 WHEN v(fb5s)='vdd/2' RISE=4 TD=10n
.meas tran s5e5 WHEN v(fb5s)='vdd/2' RISE=5 TD=10n
.meas tran s6e1 WHEN v(fb6s)='vdd/2' RISE=1 TD=10n
.meas tran s6e2 WHEN v(fb6s)='vdd/2' RISE=2 TD=10n
.meas tran s6e3 WHEN v(fb6s)='vdd/2' RISE=3 TD=10n
.meas tran s6e4 WHEN v(fb6s)='vdd/2' RISE=4 TD=10n
.meas tran s6e5 WHEN v(fb6s)='vdd/2' RISE=5 TD=10n
.meas tran s7e1 WHEN v(fb7s)='vdd/2' RISE=1 TD=10n
.meas tran s7e2 WHEN v(fb7s)='vdd/2' RISE=2 TD=10n
.meas tran s7e3 WHEN v(fb7s)='vdd/2' RISE=3 TD=10n
.meas tran s7e4 WHEN v(fb7s)='vdd/2' RISE=4 TD=10n
.meas tran s7e5 WHEN v(fb7s)='vdd/2' RISE=5 TD=10n

* ratio is the mean of four fb periods in clk periods, spread the largest minus the smallest of them
.meas tran ratio_5 param='(a5e5-a5e1)/(4*period_fast)'
.meas tran ratio_6 param='(a6e5-a6e1)/(4*period_fast)'
.meas tran ratio_7 param='(a7e5-a7e1)/(4*period_fast)'
.meas tran ratio_5_700 param='(s5e5-s5e1)/(4*period_slow)'
.meas tran ratio_6_700 param='(s6e5-s6e1)/(4*period_slow)'
.meas tran ratio_7_700 param='(s7e5-s7e1)/(4*period_slow)'
.meas tran spread_5 param='(max(max(a5e2-a5e1,a5e3-a5e2),max(a5e4-a5e3,a5e5-a5e4))-min(min(a5e2-a5e1,a5e3-a5e2),min(a5e4-a5e3,a5e5-a5e4)))/period_fast'
.meas tran spread_6 param='(max(max(a6e2-a6e1,a6e3-a6e2),max(a6e4-a6e3,a6e5-a6e4))-min(min(a6e2-a6e1,a6e3-a6e2),min(a6e4-a6e3,a6e5-a6e4)))/period_fast'
.meas tran spread_7 param='(max(max(a7e2-a7e1,a7e3-a7e2),max(a7e4-a7e3,a7e5-a7e4))-min(min(a7e2-a7e1,a7e3-a7e2),min(a7e4-a7e3,a7e5-a7e4)))/period_fast'
.meas tran spread_5_700 param='(max(max(s5e2-s5e1,s5e3-s5e2),max(s5e4-s5e3,s5e5-s5e4))-min(min(s5e2-s5e1,s5e3-s5e2),min(s5e4-s5e3,s5e5-s5e4)))/period_slow'
.meas tran spread_6_700 param='(max(max(s6e2-s6e1,s6e3-s6e2),max(s6e4-s6e3,s6e5-s6e4))-min(min(s6e2-s6e1,s6e3-s6e2),min(s6e4-s6e3,s6e5-s6e4)))/period_slow'
.meas tran spread_7_700 param='(max(max(s7e2-s7e1,s7e3-s7e2),max(s7e4-s7e3,s7e5-s7e4))-min(min(s7e2-s7e1,s7e3-s7e2),min(s7e4-s7e3,s7e5-s7e4)))/period_slow'

* delay from the clk edge before an fb edge, and from the s1 crossing for the replica in pulse_gen
.meas tran c7s WHEN v(clk7s)='vdd/2' RISE=1 TD=10n
.meas tran x7s WHEN v(p7s)=v(n7s) RISE=1 TD=10n
.meas tran c7a WHEN v(clk7a)='vdd/2' RISE=1 TD=10n
.meas tran t_clk_fb_ps param='1e12*(s7e1-c7s-period_slow*floor((s7e1-c7s)/period_slow))'
.meas tran t_s1_fb_ps param='1e12*(s7e1-x7s-period_slow*floor((s7e1-x7s)/period_slow))'
.meas tran t_clk_fb_ps_1100 param='1e12*(a7e1-c7a-period_fast*floor((a7e1-c7a)/period_fast))'

* duty of fb at 700 MHz
.meas tran s5f WHEN v(fb5s)='vdd/2' FALL=1 TD=10n
.meas tran s6f WHEN v(fb6s)='vdd/2' FALL=1 TD=10n
.meas tran s7f WHEN v(fb7s)='vdd/2' FALL=1 TD=10n
.meas tran duty_pct_5 param='100*((s5f-s5e1)/(s5e2-s5e1)-floor((s5f-s5e1)/(s5e2-s5e1)))'
.meas tran duty_pct_6 param='100*((s6f-s6e1)/(s6e2-s6e1)-floor((s6f-s6e1)/(s6e2-s6e1)))'
.meas tran duty_pct_7 param='100*((s7f-s7e1)/(s7e2-s7e1)-floor((s7f-s7e1)/(s7e2-s7e1)))'

* power at 700 MHz and N = 7 over two fb periods, and the clk input load that the converter drives
.meas tran i_div avg i(Vi7s) FROM=20n TO=40n
.meas tran i_clk avg par('abs(i(v.x7s.vck))') FROM=20n TO=40n
.meas tran power_uw param='1e6*vdd*i_div'
.meas tran c_clk_ff param='1e15*i_clk/(2*vdd)*period_slow'
.meas tran clk_drive_uw param='1e6*vdd*i_clk/2'
.end
