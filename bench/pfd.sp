pfd: up and dn pulse widths and the lock window at nine offsets of fb against ref_pfd

Vdd vdd 0 {vdd}
Vss vss 0 0

* ref_pfd and fb through 1 kohm, 100 ps edges
* fb runs two cycles at each offset and the second one is measured. the warm-up cycle lags
* by 2.5 ns, so agree changes state at every case.
Vref refsrc 0 PULSE(0 {vdd} 3n 100p 100p 4.9n 10n)
Rref refsrc ref_pfd 1k
Vfb fbsrc 0 PWL(
+ 0 0 5.5n 0 5.6n {vdd} 8.5n {vdd} 8.6n 0 12.95n 0 13.05n {vdd} 15.95n {vdd}
+ 16.05n 0 22.95n 0 23.05n {vdd} 25.95n {vdd} 26.05n 0 35.5n 0 35.6n {vdd} 38.5n {vdd}
+ 38.6n 0 45.5n 0 45.6n {vdd} 48.5n {vdd} 48.6n 0 53n 0 53.1n {vdd} 56n {vdd}
+ 56.1n 0 63n 0 63.1n {vdd} 66n {vdd} 66.1n 0 70.5n 0 70.6n {vdd} 73.5n {vdd}
+ 73.6n 0 80.5n 0 80.6n {vdd} 83.5n {vdd} 83.6n 0 93.5n 0 93.6n {vdd} 96.5n {vdd}
+ 96.6n 0 103.5n 0 103.6n {vdd} 106.5n {vdd} 106.6n 0 114.5n 0 114.6n {vdd} 117.5n {vdd}
+ 117.6n 0 124.5n 0 124.6n {vdd} 127.5n {vdd} 127.6n 0 132.5n 0 132.6n {vdd} 135.5n {vdd}
+ 135.6n 0 142.5n 0 142.6n {vdd} 145.5n {vdd} 145.6n 0 151.5n 0 151.6n {vdd} 154.5n {vdd}
+ 154.6n 0 161.5n 0 161.6n {vdd} 164.5n {vdd} 164.6n 0 173.05n 0 173.15n {vdd} 176.05n {vdd}
+ 176.15n 0 183.05n 0 183.15n {vdd} 186.05n {vdd} 186.15n 0
+ )
Rfb fbsrc fb 1k

* the pfd has its own supply, so that its power leaves out the pump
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
.tran 2p 193n 0 10p

* widths and agree, one cycle a case
.meas tran up_lead0p05 trig v(up) val='vdd/2' rise=1 td=19.5n targ v(up) val='vdd/2' fall=1 td=19.5n
.meas tran dn_lead0p05 trig v(dn) val='vdd/2' rise=1 td=19.5n targ v(dn) val='vdd/2' fall=1 td=19.5n
.meas tran agree_lead0p05_v find v(agree) at=28n
.meas tran up_lag2p5 trig v(up) val='vdd/2' rise=1 td=39.5n targ v(up) val='vdd/2' fall=1 td=39.5n
.meas tran dn_lag2p5 trig v(dn) val='vdd/2' rise=1 td=39.5n targ v(dn) val='vdd/2' fall=1 td=39.5n
.meas tran agree_lag2p5_v find v(agree) at=48n
.meas tran up_align trig v(up) val='vdd/2' rise=1 td=59.5n targ v(up) val='vdd/2' fall=1 td=59.5n
.meas tran dn_align trig v(dn) val='vdd/2' rise=1 td=59.5n targ v(dn) val='vdd/2' fall=1 td=59.5n
.meas tran agree_align_v find v(agree) at=68n
.meas tran up_lead2p5 trig v(up) val='vdd/2' rise=1 td=79.5n targ v(up) val='vdd/2' fall=1 td=79.5n
.meas tran dn_lead2p5 trig v(dn) val='vdd/2' rise=1 td=79.5n targ v(dn) val='vdd/2' fall=1 td=79.5n
.meas tran agree_lead2p5_v find v(agree) at=88n
.meas tran up_lag0p5 trig v(up) val='vdd/2' rise=1 td=99.5n targ v(up) val='vdd/2' fall=1 td=99.5n
.meas tran dn_lag0p5 trig v(dn) val='vdd/2' rise=1 td=99.5n targ v(dn) val='vdd/2' fall=1 td=99.5n
.meas tran agree_lag0p5_v find v(agree) at=108n
.meas tran up_lag1p5 trig v(up) val='vdd/2' rise=1 td=119.5n targ v(up) val='vdd/2' fall=1 td=119.5n
.meas tran dn_lag1p5 trig v(dn) val='vdd/2' rise=1 td=119.5n targ v(dn) val='vdd/2' fall=1 td=119.5n
.meas tran agree_lag1p5_v find v(agree) at=128n
.meas tran up_lead0p5 trig v(up) val='vdd/2' rise=1 td=139.5n targ v(up) val='vdd/2' fall=1 td=139.5n
.meas tran dn_lead0p5 trig v(dn) val='vdd/2' rise=1 td=139.5n targ v(dn) val='vdd/2' fall=1 td=139.5n
.meas tran agree_lead0p5_v find v(agree) at=148n
.meas tran up_lead1p5 trig v(up) val='vdd/2' rise=1 td=159.5n targ v(up) val='vdd/2' fall=1 td=159.5n
.meas tran dn_lead1p5 trig v(dn) val='vdd/2' rise=1 td=159.5n targ v(dn) val='vdd/2' fall=1 td=159.5n
.meas tran agree_lead1p5_v find v(agree) at=168n
.meas tran up_lag0p05 trig v(up) val='vdd/2' rise=1 td=179.5n targ v(up) val='vdd/2' fall=1 td=179.5n
.meas tran dn_lag0p05 trig v(dn) val='vdd/2' rise=1 td=179.5n targ v(dn) val='vdd/2' fall=1 td=179.5n
.meas tran agree_lag0p05_v find v(agree) at=188n
.meas tran up_lead0p05_ps param='up_lead0p05*1e12'
.meas tran dn_lead0p05_ps param='dn_lead0p05*1e12'
.meas tran up_lag2p5_ps param='up_lag2p5*1e12'
.meas tran dn_lag2p5_ps param='dn_lag2p5*1e12'
.meas tran up_align_ps param='up_align*1e12'
.meas tran dn_align_ps param='dn_align*1e12'
.meas tran up_lead2p5_ps param='up_lead2p5*1e12'
.meas tran dn_lead2p5_ps param='dn_lead2p5*1e12'
.meas tran up_lag0p5_ps param='up_lag0p5*1e12'
.meas tran dn_lag0p5_ps param='dn_lag0p5*1e12'
.meas tran up_lag1p5_ps param='up_lag1p5*1e12'
.meas tran dn_lag1p5_ps param='dn_lag1p5*1e12'
.meas tran up_lead0p5_ps param='up_lead0p5*1e12'
.meas tran dn_lead0p5_ps param='dn_lead0p5*1e12'
.meas tran up_lead1p5_ps param='up_lead1p5*1e12'
.meas tran dn_lead1p5_ps param='dn_lead1p5*1e12'
.meas tran up_lag0p05_ps param='up_lag0p05*1e12'
.meas tran dn_lag0p05_ps param='dn_lag0p05*1e12'

* reset in lock, window delay, agree change after the first edge, complement skew
.meas tran reset_width trig v(xpfd.rst) val='vdd/2' rise=1 td=59.5n targ v(xpfd.rst) val='vdd/2' fall=1 td=59.5n
.meas tran window_delay trig v(xpfd.active) val='vdd/2' rise=1 td=39.5n targ v(xpfd.window) val='vdd/2' rise=1 td=39.5n
.meas tran up_on_skew trig v(up) val='vdd/2' rise=1 td=39.5n targ v(upb) val='vdd/2' fall=1 td=39.5n
.meas tran up_off_skew trig v(up) val='vdd/2' fall=1 td=39.5n targ v(upb) val='vdd/2' rise=1 td=39.5n
.meas tran dn_on_skew trig v(dn) val='vdd/2' rise=1 td=79.5n targ v(dnb) val='vdd/2' fall=1 td=79.5n
.meas tran dn_off_skew trig v(dn) val='vdd/2' fall=1 td=79.5n targ v(dnb) val='vdd/2' rise=1 td=79.5n
.meas tran agree_delay trig v(ref_pfd) val='vdd/2' rise=1 td=29.5n targ v(agree) val='vdd/2' fall=1 td=29.5n
.meas tran idd avg i(Vpfd) from=13n to=193n
.meas tran reset_ps param='reset_width*1e12'
.meas tran window_delay_ps param='window_delay*1e12'
.meas tran agree_delay_ps param='agree_delay*1e12'
.meas tran up_on_skew_ps param='up_on_skew*1e12'
.meas tran up_off_skew_ps param='up_off_skew*1e12'
.meas tran dn_on_skew_ps param='dn_on_skew*1e12'
.meas tran dn_off_skew_ps param='dn_off_skew*1e12'
.meas tran power_uw param='-idd*vdd*1e6'
.end
