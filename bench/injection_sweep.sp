injection switch on s1: ring frequency, on-resistance, inj pin capacitance and pulse peak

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
Vpulse drive 0 dc 0 ac 0 pulse(0 {amp*vdd} {tpulse} 50p 50p 150p 10n)
.param tpulse=20n
XCc drive injd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRrest injd rest 0 sky130_fd_pr__res_high_po w=0.35 l=110
Vrest rest 0 {vdd*2/3}
cw_inj injd 0 2f
Vpin injd inj 0

* The extraction renumbers the switch, so it is measured from outside: a differential test current across s1 for
* its conductance and the current into inj for its gate, both small-signal at the ring's balanced point.
Itest s1n s1p dc 0 ac 0

Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
.save v(s1p) v(s1n) v(inj) i(vpin)

.control
let crossing = 0
let f_ring_mhz = 0
let inj_peak = 0
let g_s1 = vector(2)
let c_pin = vector(2)
let k = 0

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
meas tran vinj_peak max v(inj)
let inj_peak = vinj_peak

* switch conductance at 1 MHz, inj pin capacitance at 100 MHz; at rest, then with inj held at the pulse's peak
while k < 2
  if k = 1
    alter @vrest[dc] = $&inj_peak
  end
  alter @itest[acmag] = 1
  alter @vpulse[acmag] = 0
  ac lin 1 1meg 1meg
  let g_s1[k] = real(1 / (v(s1p) - v(s1n)))
  alter @itest[acmag] = 0
  alter @vpulse[acmag] = 1
  ac lin 1 100meg 100meg
  let c_pin[k] = imag(i(vpin) / v(inj)) / (2 * pi * 100e6)
  let k = k + 1
end
let r_switch_ohm = 1 / (g_s1[1] - g_s1[0])
let c_inj_rest_ff = c_pin[0] * 1e15
let c_inj_on_ff = c_pin[1] * 1e15
echo "f_ring_mhz = $&f_ring_mhz"
echo "inj_peak_v = $&inj_peak"
echo "r_switch_ohm = $&r_switch_ohm"
echo "c_inj_rest_ff = $&c_inj_rest_ff"
echo "c_inj_on_ff = $&c_inj_on_ff"
rusage time
.endc
