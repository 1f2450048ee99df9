pfd: supply power over the nine offsets of fb against ref_pfd, and the agree delay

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
* tight truncation error control keeps every edge within 1 ps of a run at 10 ps steps,
* while the quiet part of each cycle is taken at 50 ps steps
.option trtol=1 reltol=3e-4

.control
tran 2p 103n 0 50p
let half = v(vdd)[0]/2

* agree falls in the first cycle that lags by 2.5 ns
meas tran agree_delay trig v(ref_pfd) val=$&half rise=1 td=19.5n targ v(agree) val=$&half fall=1 td=19.5n
let agree_delay_ps = 1e12*agree_delay

* nine whole cycles, one a case
meas tran idd avg i(Vpfd) from=13n to=103n
let power_uw = -1e6*v(vdd)[0]*idd

print agree_delay_ps power_uw
rusage time
.endc
.end
