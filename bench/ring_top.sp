ring_core's highest frequency: the fastest band at the top of the fine range, loaded as in the loop
* The ring_core configuration's one row needs only the fastest band at 1.25 V: band 15, with every band finger
* switched in (f_max_mhz is its frequency, never above the largest of the 16 bands). bench/ring.sp is the whole
* band sweep that the range rows of figil read, and its quick check holds the bands' order; the circuit below
* is that bench's. Sweeping all 16 bands here took 13 to 20 minutes a corner under CI's load.

Vdd vdd 0 {vdd}
Vc vc 0 {vc}
Rc vc vctrl 10k

.param vc=1.25 code0=1 code1=1 code2=1 code3=1
Vb0 b0 0 {code0*vdd}
Vb1 b1 0 {code1*vdd}
Vb2 b2 0 {code2*vdd}
Vb3 b3 0 {code3*vdd}
Rb0 b0 band0 1k
Rb1 b1 band1 1k
Rb2 b2 band2 1k
Rb3 b3 band3 1k

* injection input at the pulse generator's rest
* The rest level is fed as pulse_gen does, through its 100 k resistor, with its coupling capacitor
* to a driver that idles low.
Vrest rest 0 {vdd*2/3}
XRi inj rest vdd sky130_fd_pr__res_high_po w=0.35 l=107
XCc inj 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

Xbias vdd 0 vctrl band3 band2 band1 band0 vbn vbp vhold replica_bias
Xring vdd 0 vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n ring_core

* two converters on every stage output
Xconv0p vdd 0 s0p s0n c0p cml2cmos
Xconv0n vdd 0 s0n s0p c0n cml2cmos
Xconv1p vdd 0 s1p s1n c1p cml2cmos
Xconv1n vdd 0 s1n s1p c1n cml2cmos
Xconv2p vdd 0 s2p s2n c2p cml2cmos
Xconv2n vdd 0 s2n s2p c2n cml2cmos
Xconv3p vdd 0 s3p s3n c3p cml2cmos
Xconv3n vdd 0 s3n s3p c3n cml2cmos

* phase outputs into the PHY load, s3 into the dummies
Xout0 vdd 0 c0p clk0 out_buffer
Xout180 vdd 0 c0n clk180 out_buffer
Xout90 vdd 0 c2p clk90 out_buffer
Xout270 vdd 0 c2n clk270 out_buffer
Xdummy3p vdd 0 c3p d3p out_buffer
Xdummy3n vdd 0 c3n d3n out_buffer
Cload0 clk0 0 20f
Cload90 clk90 0 20f
Cload180 clk180 0 20f
Cload270 clk270 0 20f

* divider at N = 7 and the early/late flop with its strobe low
Rsel1 vdd n_sel1 1k
Rsel0 0 n_sel0 1k
Rstrobe 0 strobe 1k
Xdiv vdd 0 c1p n_sel1 n_sel0 fb divider
Xlate vdd 0 c1n strobe late retime_ff

* wires between the blocks, the estimates of figil_analog
Cw_s0p s0p 0 4f
Cw_s0n s0n 0 4f
Cw_s1p s1p 0 4f
Cw_s1n s1n 0 4f
Cw_s2p s2p 0 4f
Cw_s2n s2n 0 4f
Cw_s3p s3p 0 4f
Cw_s3n s3n 0 4f
Cw_vbn vbn 0 8f
Cw_vbp vbp 0 8f
Cw_inj inj 0 6f
Cw_c0p c0p 0 4f
Cw_c0n c0n 0 4f
Cw_c1p c1p 0 4f
Cw_c1n c1n 0 4f
Cw_c2p c2p 0 4f
Cw_c2n c2n 0 4f
Cw_c3p c3p 0 4f
Cw_c3n c3n 0 4f
Cw_clk0 clk0 0 8f
Cw_clk90 clk90 0 8f
Cw_clk180 clk180 0 8f
Cw_clk270 clk270 0 8f

* start-up kick, gone before the counted cycles
Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

* Newton tolerances as in the loop deck
.option method=trap abstol=1e-10 vntol=1e-5
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

.control
* as in bench/ring.sp: skip the bias network's 20 ns of ringing by 8 ns, count over 12 ns; the step is 50 a
* cycle at 1300 MHz, above the fastest corner's 1276 MHz
let fest = 1300e6
let tstep = 1 / (50 * fest)
let tstop = 8e-9 + 12e-9 + 1 / fest
tran $&tstep $&tstop

let ta = 0
let tb = 0
meas tran ta when v(s1p)=v(s1n) rise=1 td=8n
meas tran tb when v(s1p)=v(s1n) rise=3 td=8n
let f = 0
let failed = 1
if tb > ta
  let cycles = floor(0.95 * (tstop - ta) / ((tb - ta) / 2) - 0.5)
  let last = cycles + 1
  let tb = 0
  meas tran tb when v(s1p)=v(s1n) rise=$&last td=8n
  if tb > ta
    let f = cycles / (tb - ta) / 1e6
    let failed = 0
  end
end
echo "f_max_mhz = $&f"
echo "f_mhz_b15_v125 = $&f"
echo "failed_runs = $&failed"
.endc
.end
