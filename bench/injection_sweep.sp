injection switch on s1: ring frequency, on-resistance, gate capacitance and pulse peak

Vdd vdd 0 {vdd}
Vc vc 0 {vc}
Rc vc vctrl 10k

.param vc=0.85 amp=0 code0=1 code1=1 code2=1 code3=0
Vb0 b0 0 {code0*vdd}
Vb1 b1 0 {code1*vdd}
Vb2 b2 0 {code2*vdd}
Vb3 b3 0 {code3*vdd}
Rb0 b0 band0 1k
Rb1 b1 band1 1k
Rb2 b2 band2 1k
Rb3 b3 band3 1k

Xbias vdd 0 vctrl band3 band2 band1 band0 vbn vbp vhold replica_bias
Xring vdd 0 vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n ring_core

* converters, one per polarity on every output
Xc0p vdd 0 s0p s0n c0p cml2cmos
Xc0n vdd 0 s0n s0p c0n cml2cmos
Xc1p vdd 0 s1p s1n c1p cml2cmos
Xc1n vdd 0 s1n s1p c1n cml2cmos
Xc2p vdd 0 s2p s2n c2p cml2cmos
Xc2n vdd 0 s2n s2p c2n cml2cmos
Xc3p vdd 0 s3p s3n c3p cml2cmos
Xc3n vdd 0 s3n s3p c3n cml2cmos

* this source stands in for pulse_gen, with a CMOS-level pulse coupled onto the rest level
Vpulse drive 0 pulse(0 {amp*vdd} {tpulse} 50p 50p 150p 10n)
.param tpulse=20n
XCc drive inj sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRrest inj rest 0 sky130_fd_pr__res_high_po w=0.35 l=110
Vrest rest 0 {vdd*2/3}
cw_inj inj 0 2f

Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
.save v(s1p) v(s1n) v(inj) @m.xring.xmi1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xring.xmi1.msky130_fd_pr__nfet_01v8_lvt[cgg]

.control
let crossing = 0
let f_ring_mhz = 0

* free-running run
alterparam amp = 0
reset
tran 20p 40n
meas tran tc when v(s1p)=v(s1n) rise=1 td=19n
meas tran tten when v(s1p)=v(s1n) rise=11 td=19n
let f_ring_mhz = 10e-6 / (tten - tc)
let crossing = tc

* pulse centred on the crossing at tc
let start = crossing - 125e-12
alterparam amp = 1
alterparam tpulse = $&start
reset
tran 20p 30n
meas tran gon find @m.xring.xmi1.msky130_fd_pr__nfet_01v8_lvt[gds] at=$&crossing
meas tran vinj_peak max v(inj)
meas tran cgg_on max @m.xring.xmi1.msky130_fd_pr__nfet_01v8_lvt[cgg]
meas tran cgg_rest find @m.xring.xmi1.msky130_fd_pr__nfet_01v8_lvt[cgg] at=15n
let r_switch_ohm = 1 / gon
let cgg_rest_ff = cgg_rest * 1e15
let cgg_on_ff = cgg_on * 1e15
echo "f_ring_mhz = $&f_ring_mhz"
echo "inj_peak_v = $&vinj_peak"
echo "r_switch_ohm = $&r_switch_ohm"
echo "cgg_rest_ff = $&cgg_rest_ff"
echo "cgg_on_ff = $&cgg_on_ff"
rusage time
.endc
