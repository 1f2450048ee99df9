pfd: up and dn pulse widths, lock window and complement skew at nine offsets of fb against ref_pfd

Vdd vdd 0 {vdd}
Vss vss 0 0

* ref_pfd and fb through 1 kohm, 100 ps edges
* one reference cycle a case, in an order that flips agree on every case. the first cycle
* lags by 2.5 ns, so the first case also starts from agree low.
Vref refsrc 0 PULSE(0 {vdd} 3n 100p 100p 4.9n 10n)
Rref refsrc ref_pfd 1k
Vfb fbsrc 0 PWL(
+ 0 0 5.5n 0 5.6n {vdd} 8.5n {vdd} 8.6n 0 12.95n 0 13.05n {vdd} 15.95n {vdd}
+ 16.05n 0 25.5n 0 25.6n {vdd} 28.5n {vdd} 28.6n 0 33n 0 33.1n {vdd} 36n {vdd}
+ 36.1n 0 40.5n 0 40.6n {vdd} 43.5n {vdd} 43.6n 0 53.5n 0 53.6n {vdd} 56.5n {vdd}
+ 56.6n 0 64.5n 0 64.6n {vdd} 67.5n {vdd} 67.6n 0 72.5n 0 72.6n {vdd} 75.5n {vdd}
+ 75.6n 0 81.5n 0 81.6n {vdd} 84.5n {vdd} 84.6n 0 93.05n 0 93.15n {vdd} 96.05n {vdd}
+ 96.15n 0
+ )
Rfb fbsrc fb 1k

Vpfd vpfd 0 {vdd}
Xpfd vpfd vss ref_pfd fb up upb dn dnb agree pfd

* real charge pump at N = 7 into the real loop filter
Xpump vdd vss up upb dn dnb vss vdd vss vdd vss vhold vctrl charge_pump
Xfilter vctrl vss loop_filter
* vhold through 5 kohm, idle while hold is low
Vhold vholdsrc 0 0.56
Rhold vholdsrc vhold 5k
.ic v(vctrl)=0.85 v(xfilter.vz)=0.85

* logic input on agree
XMagreen vss agree vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMagreep vdd agree vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
* tight truncation error control keeps every edge within 1 ps of a run at 10 ps steps,
* while the quiet part of each cycle is taken at 50 ps steps
.option trtol=1 reltol=3e-4

.control
tran 2p 99n 0 50p
let half = v(vdd)[0]/2

* widths and agree, one cycle a case
meas tran up_lead0p05 trig v(up) val=$&half rise=1 td=9.5n targ v(up) val=$&half fall=1 td=9.5n
meas tran dn_lead0p05 trig v(dn) val=$&half rise=1 td=9.5n targ v(dn) val=$&half fall=1 td=9.5n
meas tran agree_lead0p05_v find v(agree) at=18n
meas tran up_lag2p5 trig v(up) val=$&half rise=1 td=19.5n targ v(up) val=$&half fall=1 td=19.5n
meas tran dn_lag2p5 trig v(dn) val=$&half rise=1 td=19.5n targ v(dn) val=$&half fall=1 td=19.5n
meas tran agree_lag2p5_v find v(agree) at=28n
meas tran up_align trig v(up) val=$&half rise=1 td=29.5n targ v(up) val=$&half fall=1 td=29.5n
meas tran dn_align trig v(dn) val=$&half rise=1 td=29.5n targ v(dn) val=$&half fall=1 td=29.5n
meas tran agree_align_v find v(agree) at=38n
meas tran up_lead2p5 trig v(up) val=$&half rise=1 td=39.5n targ v(up) val=$&half fall=1 td=39.5n
meas tran dn_lead2p5 trig v(dn) val=$&half rise=1 td=39.5n targ v(dn) val=$&half fall=1 td=39.5n
meas tran agree_lead2p5_v find v(agree) at=48n
meas tran up_lag0p5 trig v(up) val=$&half rise=1 td=49.5n targ v(up) val=$&half fall=1 td=49.5n
meas tran dn_lag0p5 trig v(dn) val=$&half rise=1 td=49.5n targ v(dn) val=$&half fall=1 td=49.5n
meas tran agree_lag0p5_v find v(agree) at=58n
meas tran up_lag1p5 trig v(up) val=$&half rise=1 td=59.5n targ v(up) val=$&half fall=1 td=59.5n
meas tran dn_lag1p5 trig v(dn) val=$&half rise=1 td=59.5n targ v(dn) val=$&half fall=1 td=59.5n
meas tran agree_lag1p5_v find v(agree) at=68n
meas tran up_lead0p5 trig v(up) val=$&half rise=1 td=69.5n targ v(up) val=$&half fall=1 td=69.5n
meas tran dn_lead0p5 trig v(dn) val=$&half rise=1 td=69.5n targ v(dn) val=$&half fall=1 td=69.5n
meas tran agree_lead0p5_v find v(agree) at=78n
meas tran up_lead1p5 trig v(up) val=$&half rise=1 td=79.5n targ v(up) val=$&half fall=1 td=79.5n
meas tran dn_lead1p5 trig v(dn) val=$&half rise=1 td=79.5n targ v(dn) val=$&half fall=1 td=79.5n
meas tran agree_lead1p5_v find v(agree) at=88n
meas tran up_lag0p05 trig v(up) val=$&half rise=1 td=89.5n targ v(up) val=$&half fall=1 td=89.5n
meas tran dn_lag0p05 trig v(dn) val=$&half rise=1 td=89.5n targ v(dn) val=$&half fall=1 td=89.5n
meas tran agree_lag0p05_v find v(agree) at=98n
let up_lead0p05_ps = 1e12*up_lead0p05
let dn_lead0p05_ps = 1e12*dn_lead0p05
let up_lag2p5_ps = 1e12*up_lag2p5
let dn_lag2p5_ps = 1e12*dn_lag2p5
let up_align_ps = 1e12*up_align
let dn_align_ps = 1e12*dn_align
let up_lead2p5_ps = 1e12*up_lead2p5
let dn_lead2p5_ps = 1e12*dn_lead2p5
let up_lag0p5_ps = 1e12*up_lag0p5
let dn_lag0p5_ps = 1e12*dn_lag0p5
let up_lag1p5_ps = 1e12*up_lag1p5
let dn_lag1p5_ps = 1e12*dn_lag1p5
let up_lead0p5_ps = 1e12*up_lead0p5
let dn_lead0p5_ps = 1e12*dn_lead0p5
let up_lead1p5_ps = 1e12*up_lead1p5
let dn_lead1p5_ps = 1e12*dn_lead1p5
let up_lag0p05_ps = 1e12*up_lag0p05
let dn_lag0p05_ps = 1e12*dn_lag0p05

* reset in lock, window delay, complement skew
meas tran reset_width trig v(xpfd.rst) val=$&half rise=1 td=29.5n targ v(xpfd.rst) val=$&half fall=1 td=29.5n
meas tran window_delay trig v(xpfd.active) val=$&half rise=1 td=19.5n targ v(xpfd.window) val=$&half rise=1 td=19.5n
meas tran up_on_skew trig v(up) val=$&half rise=1 td=19.5n targ v(upb) val=$&half fall=1 td=19.5n
meas tran up_off_skew trig v(up) val=$&half fall=1 td=19.5n targ v(upb) val=$&half rise=1 td=19.5n
meas tran dn_on_skew trig v(dn) val=$&half rise=1 td=39.5n targ v(dnb) val=$&half fall=1 td=39.5n
meas tran dn_off_skew trig v(dn) val=$&half fall=1 td=39.5n targ v(dnb) val=$&half rise=1 td=39.5n
let reset_ps = 1e12*reset_width
let window_delay_ps = 1e12*window_delay
let up_on_skew_ps = 1e12*up_on_skew
let up_off_skew_ps = 1e12*up_off_skew
let dn_on_skew_ps = 1e12*dn_on_skew
let dn_off_skew_ps = 1e12*dn_off_skew
* up less dn with aligned inputs, which the pump integrates as a phase offset
let pfd_skew_ps = up_align_ps - dn_align_ps

print agree_lead0p05_v agree_lag2p5_v agree_align_v agree_lead2p5_v agree_lag0p5_v agree_lag1p5_v agree_lead0p5_v agree_lead1p5_v agree_lag0p05_v
print up_lead0p05_ps dn_lead0p05_ps up_lag2p5_ps dn_lag2p5_ps up_align_ps dn_align_ps up_lead2p5_ps dn_lead2p5_ps up_lag0p5_ps dn_lag0p5_ps up_lag1p5_ps dn_lag1p5_ps up_lead0p5_ps dn_lead0p5_ps up_lead1p5_ps dn_lead1p5_ps up_lag0p05_ps dn_lag0p05_ps
print pfd_skew_ps reset_ps window_delay_ps up_on_skew_ps up_off_skew_ps dn_on_skew_ps dn_off_skew_ps
rusage time
.endc
.end
