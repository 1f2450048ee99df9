ring tuning curves of every band at five vctrl levels, loaded as in the loop

Vdd vdd 0 {vdd}
* the ring's own supply, for its current
Vring vddr 0 {vdd}
Vc vc 0 0.45
Rc vc vctrl 10k

* band code, switched from the control section
Eb0 b0 0 vdd 0 0
Eb1 b1 0 vdd 0 0
Eb2 b2 0 vdd 0 0
Eb3 b3 0 vdd 0 0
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
Xring vddr 0 vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n ring_core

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
Cw_clk0 clk0 0 8f
Cw_clk90 clk90 0 8f
Cw_clk180 clk180 0 8f
Cw_clk270 clk270 0 8f

* divider at N = 7 and the early/late flop with its strobe low
Rsel1 vdd n_sel1 1k
Rsel0 0 n_sel0 1k
Rstrobe 0 strobe 1k
Xdiv vdd 0 c1p n_sel1 n_sel0 fb divider
* fb into the pfd's input inverter (its XM24 and XM25, with about 2 fF on its output) and figil_analog's fb
* wire, so that the divider's edge is loaded as in the loop
XMfbn fbb fb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfbp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cfbb fbb 0 2f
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
Cw_fb fb 0 5f
Cw_c1n c1n 0 4f
Cw_c2p c2p 0 4f
Cw_c2n c2n 0 4f
Cw_c3p c3p 0 4f
Cw_c3n c3n 0 4f

* ring started on its cycle and the divider in its count, as in bench/ring.sp
.ic v(s0p)={vdd*(1-0.1789)} v(s0n)={vdd*(1-0.0157)} v(s1p)={vdd*(1-0.2039)} v(s1n)={vdd*(1-0.0178)}
.ic v(s2p)={vdd*(1-0.1705)} v(s2n)={vdd*(1-0.0540)} v(s3p)={vdd*(1-0.1107)} v(s3n)={vdd*(1-0.1107)}
.ic v(xdiv.q0)={vdd} v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)={vdd}

* Newton tolerances as in the loop deck
.option method=trap abstol=1e-10 vntol=1e-5
.option klu
* operating point by source stepping alone, as in bench/ring.sp
.option noopiter gminsteps=0

.control
let levels = vector(5)
let levels[0] = 0.45
let levels[1] = 0.65
let levels[2] = 0.85
let levels[3] = 1.05
let levels[4] = 1.25
let freqs = unitvec(80) * 0
let swings = unitvec(16) * 0
let iring = unitvec(16) * 0
* band 0 at tt, then the frequencies of the two bands below
let fnominal = 362 + 94 * (levels - 0.45)
let fprev = unitvec(5) * 0
let fprev2 = unitvec(5) * 0
let failed = 0

let b = 0
while b < 16
  let c0 = b % 2
  let c1 = floor(b / 2) % 2
  let c2 = floor(b / 4) % 2
  let c3 = floor(b / 8)
  alter eb0 gain = $&c0
  alter eb1 gain = $&c1
  alter eb2 gain = $&c2
  alter eb3 gain = $&c3

  let j = 0
  while j < 5
    let v = levels[j]
    alter vc = $&v

    * steps and stop times as in bench/ring.sp
    if b = 0
      let tstep = 1 / (50 * 1.3e6 * fnominal[j])
      let tstop = 2.5 / (0.7e6 * fnominal[j])
    else
      if b = 1
        let fest = 1.12e6 * fprev[j]
      else
        let fest = 1e6 * (2 * fprev[j] - fprev2[j])
      end
      let tstep = 1 / (50 * fest)
      let tstop = 2.4 / fest
    end
    tran $&tstep $&tstop

    let ta = 0
    let tb = 0
    meas tran ta when v(s1p)=v(s1n) rise=2
    meas tran tb when v(s1p)=v(s1n) rise=3
    let f = 0
    if tb > ta
      let f = 1 / (tb - ta) / 1e6
    end
    if f > 0
      let fprev2[j] = fprev[j]
      let fprev[j] = f
    else
      let failed = failed + 1
    end
    let freqs[b * 5 + j] = f

    * swing and the ring's current at the middle of the fine range
    if j = 2
      let hi = 0
      let lo = 0
      let ir = 0
      meas tran hi max v(s1p) from=$&ta to=$&tb
      meas tran lo min v(s1p) from=$&ta to=$&tb
      meas tran ir avg i(Vring) from=$&ta to=$&tb
      let swings[b] = hi - lo
      let iring[b] = -ir * 1e3
    end
    * drop the run's vectors, as in bench/ring.sp
    destroy all
    let j = j + 1
  end
  let b = b + 1
end

echo "failed_runs = $&failed"
foreach n 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let b = $n
  let j = 0
  foreach level 045 065 085 105 125
    let fl = freqs[b * 5 + j]
    echo "f_mhz_b{$n}_v{$level} = $&fl"
    let j = j + 1
  end
  let sw = swings[b]
  let ir = iring[b]
  echo "swing_v_b{$n}_v085 = $&sw"
  echo "iring_ma_b{$n}_v085 = $&ir"
end
rusage time
.endc
.end
