quad: ring_core, replica_bias, converters and output buffers at 700 MHz, spacing of the four phases

Vdd vdd 0 {vdd}
Vc vc 0 0.78
Rc vc vctrl 10k

* band 9 and vctrl 0.78 V for 700 MHz at tt on the drawn ring, where band search lands
Vhigh high 0 {vdd}
Rb0 high band0 1k
Rb1 0 band1 1k
Rb2 0 band2 1k
Rb3 high band3 1k

* injection held at the pulse generator rest level
Vrest rest 0 {vdd*2/3}
Rrest rest inj 20k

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

* phases into the 20 fF PHY load, and the matched dummies on s3
Xout0 vdd 0 c0p clk0 out_buffer
Xout180 vdd 0 c0n clk180 out_buffer
Xout90 vdd 0 c2p clk90 out_buffer
Xout270 vdd 0 c2n clk270 out_buffer
Cphy0 clk0 0 20f
Cphy90 clk90 0 20f
Cphy180 clk180 0 20f
Cphy270 clk270 0 20f
Xdummy3p vdd 0 c3p d3p out_buffer
Xdummy3n vdd 0 c3n d3n out_buffer

* divider at N = 7 on s1p, and the early/late flop on s1n with its strobe held low
Rsel1 vdd n_sel1 1k
Rsel0 0 n_sel0 1k
Xdiv vdd 0 c1p n_sel1 n_sel0 fb divider
Rstrobe 0 strobe 1k
Xlate vdd 0 c1n strobe late retime_ff

* start-up kick, gone before the measured cycles
Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
* source stepping failed after gmin stepping on one mismatch sample of the drawn ring and took 35 processor
* minutes before the transient operating point found the start (tt sample 27, clean-clone CI run of 950ab75)
.option srcsteps=0

.control
set wr_singlescale
set wr_vecnames
* A 10 ps step limit: at 4 ps ngspice took 1.3 ps steps at 23 Newton iterations a point, at 10 ps it needs a
* fifth of the points and iterations, and the nominal tt and first mismatch sample's spacing errors moved by
* 0.02 degree at most (0.08 ps), the converter delay by 0.13 ps
* four cycles from 6 ns need 16 ns at the slowest corner, about 540 MHz at ss
tran 10p 17n 0 10p
wrdata quad.txt v(s0p) v(s0n) v(s2p) v(s2n) v(c0p) v(c0n) v(c2p) v(c2n) v(clk0) v(clk90) v(clk180) v(clk270)
meas tran ta when v(s0p)=v(s0n) rise=1 td=6n
meas tran tb when v(s0p)=v(s0n) rise=5 td=6n
let freq_mhz = 4e-6 / (tb - ta)
echo "freq_mhz = $&freq_mhz"
rusage time tranpoints
.endc
.end
