ring band sweep of ring_core with replica_bias, loaded as in the loop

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

* ring started on its cycle
* The levels are those of band 8 at vctrl 0.85 V at tt a quarter cycle before a rising s1 crossing, scaled
* with vdd. The ring's drains couple into vbp, so a start off the cycle kicks the swing loop, which then
* rings for some 40 ns and moves the frequency by up to 0.8%. From these levels the counted cycles of
* bands 0, 8 and 15 at tt came within 0.12% of the frequency 25 to 50 ns later.
.ic v(s0p)={vdd*(1-0.1789)} v(s0n)={vdd*(1-0.0157)} v(s1p)={vdd*(1-0.2039)} v(s1n)={vdd*(1-0.0178)}
.ic v(s2p)={vdd*(1-0.1705)} v(s2n)={vdd*(1-0.0540)} v(s3p)={vdd*(1-0.1107)} v(s3n)={vdd*(1-0.1107)}
* divider two clocks before a rising fb edge, its state held while c1p is low
.ic v(xdiv.q0)={vdd} v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)={vdd}

* Newton tolerances as in the loop deck
.option method=trap abstol=1e-10 vntol=1e-5
.option klu
* With the ring held at its start levels, gmin stepping took 300 to 550 Newton iterations for the operating
* point and source stepping alone about 250. Source stepping in 20 steps failed at ff, and ngspice's
* transient operating point that follows it ran for minutes.
.option noopiter gminsteps=0

.control
let levels = vector(2)
let levels[0] = 0.45
let levels[1] = 1.25
let freqs = unitvec(48) * 0
let vholds = unitvec(16) * 0
let swings = unitvec(16) * 0
let iring = unitvec(16) * 0
let tfbs = unitvec(16) * 0
* band 0 at tt, then the frequencies of the two bands below
let fnominal = vector(3)
let fnominal[0] = 362
let fnominal[1] = 437
let fnominal[2] = 373
let fprev = unitvec(3) * 0
let fprev2 = unitvec(3) * 0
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

  * 0.45 V, 1.25 V, then the band's vhold
  let j = 0
  while j < 3
    if j < 2
      let v = levels[j]
    else
      let v = vholds[b]
    end
    alter vc = $&v

    * 50 points a cycle of the estimate, over the first cycle, which is left out, and the second, which is
    * counted. Band 0 is stepped for a corner 30% fast and run for one 30% slow. Later bands extrapolate
    * from the two below, within about 2%, and band 1 takes band 0 plus 12%.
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
    let freqs[b * 3 + j] = f

    if j = 0
      let vh = 0
      meas tran vh avg v(vhold) from=$&ta to=$&tb
      let vholds[b] = vh
    end

    * at vhold, the swing, the ring's current and the feedback delay, from the s1 crossing through the s1
    * converter and the divider to fb's rising edge
    if j = 2
      let hi = 0
      let lo = 0
      let ir = 0
      meas tran hi max v(s1p) from=$&ta to=$&tb
      meas tran lo min v(s1p) from=$&ta to=$&tb
      meas tran ir avg i(Vring) from=$&ta to=$&tb
      let swings[b] = hi - lo
      let iring[b] = -ir * 1e3

      * the divider's clock edge is the c1p edge in the 0.9 periods before fb, and the crossing the one before
      let delay = 0
      if f > 0
        let half = v(vdd)[0] / 2
        let period = 1e-6 / f
        let tfb = 0
        let tclk = 0
        let tx = 0
        meas tran tfb when v(fb)=$&half rise=1
        let clock_from = tfb - 0.9 * period
        meas tran tclk when v(c1p)=$&half rise=1 td=$&clock_from
        let cross_from = tclk - 0.9 * period
        meas tran tx when v(s1p)=v(s1n) rise=1 td=$&cross_from
        if tx > 0
          let delay = 1e12 * (tfb - tx)
        end
      end
      if delay = 0
        let failed = failed + 1
      end
      let tfbs[b] = delay
    end
    * Drop the run's vectors, because every vector lookup slows down as the runs pile up (12 s of 60 at tt).
    destroy all
    let j = j + 1
  end
  let b = b + 1
end

* band table and the count of runs that gave no figure
echo "failed_runs = $&failed"
foreach n 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let b = $n
  let flow = freqs[b * 3]
  let fhigh = freqs[b * 3 + 1]
  let fh = freqs[b * 3 + 2]
  let kv = (fhigh - flow) / 0.8
  let vh = vholds[b]
  let tf = tfbs[b]
  let sw = swings[b]
  let ir = iring[b]
  echo "f_mhz_b{$n}_v045 = $&flow"
  echo "f_mhz_b{$n}_v125 = $&fhigh"
  echo "f_hold_mhz_b{$n} = $&fh"
  echo "kvco_b{$n} = $&kv"
  echo "vhold_v_b{$n} = $&vh"
  echo "t_fb_ps_b{$n} = $&tf"
  echo "swing_v_b{$n} = $&sw"
  echo "iring_ma_b{$n} = $&ir"
end
rusage time
.endc
.end
