ring band sweep of ring_core with replica_bias, loaded as in the loop

Vdd vdd 0 {vdd}
* the ring's own supply, for its current
Vring vddr 0 {vdd}
Vc vc 0 {vc}
Rc vc vctrl 10k

.param vc=0.85 code0=0 code1=0 code2=0 code3=0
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
Cw_clk0 clk0 0 8f
Cw_clk90 clk90 0 8f
Cw_clk180 clk180 0 8f
Cw_clk270 clk270 0 8f

* start-up kick, gone before the counted cycles
Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

* Newton tolerances as in the loop deck
.option method=trap abstol=1e-10 vntol=1e-5
.option klu

.control
* the bands this run sweeps: all 16 here; the blocks bench runs the sweep as four runs of four bands side by
* side, and computes the range, overlap and gain from their band tables (bench/blocks.py, ring_summary)
let band_first = 0
let band_last = 16
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
let freqs = unitvec(48) * 0
let fhold = unitvec(16) * 0
let swings = unitvec(16) * 0
let iring = unitvec(16) * 0
let vholds = unitvec(16) * 0
let tfbs = unitvec(16) * 0
* lowest frequency expected at each level, first for a corner 30% slow (bands about 40 MHz apart), then from
* the band below
let fprev = 0.7 * (370 + 40 * band_first + 100 * (levels - 0.45))
let failed = 0

let b = band_first
while b < band_last
  let c0 = b % 2
  let c1 = floor(b / 2) % 2
  let c2 = floor(b / 4) % 2
  let c3 = floor(b / 8)
  alterparam code0 = $&c0
  alterparam code1 = $&c1
  alterparam code2 = $&c2
  alterparam code3 = $&c3

  * the last pass runs at the vhold of this band
  let j = 0
  while j < 4
    if j < 3
      let v = levels[j]
    else
      let v = vholds[b]
    end
    alterparam vc = $&v
    reset

    if j < 3
      let fest = 1e6 * fprev[j]
    else
      let fest = 1e6 * fprev[0]
    end

    * The bias network rings for about 20 ns after the ring starts from its operating point,
    * moving the frequency by up to 1%, so the count skips 8 ns and then spans at least 12 ns.
    let tstep = 1 / (50 * fest)
    let tcount = 12e-9
    if 10 / fest > tcount
      let tcount = 10 / fest
    end
    let tstop = 8e-9 + tcount + 1 / fest
    * the vhold pass also times a divider edge after 15 ns, when the divider's first, irregular count is over
    if j = 3
      if tstop < 15e-9 + 8 / fest
        let tstop = 15e-9 + 8 / fest
      end
    end
    tran $&tstep $&tstop

    let ta = 0
    let tb = 0
    meas tran ta when v(s1p)=v(s1n) rise=1 td=8n
    meas tran tb when v(s1p)=v(s1n) rise=3 td=8n
    let f = 0
    if tb > ta
      let cycles = floor(0.95 * (tstop - ta) / ((tb - ta) / 2) - 0.5)
      let last = cycles + 1
      let tb = 0
      meas tran tb when v(s1p)=v(s1n) rise=$&last td=8n
      if tb > ta
        let f = cycles / (tb - ta) / 1e6
      end
    end
    if f = 0
      let failed = failed + 1
    end
    if j < 3
      if f > 0
        let fprev[j] = f
      end
      let freqs[b * 3 + j] = f
    else
      let fhold[b] = f
    end
    * The feedback delay, from the s1 crossing to the divider's rising edge through the s1 converter and the
    * divider as the loop loads them, at vhold, which the model's calibration takes in place of the sum of the
    * converter and divider benches' delays (those drive ideal edges into other loads). The divider's clock
    * edge is the c1p edge in the 0.9 periods before fb, and the crossing the one before that. Timed at
    * 0.85 V as well, it moved by about 1 ps at tt and ss.
    if j = 3
      let delay = 0
      if f > 0
        let half = v(vdd)[0] / 2
        let period = 1e-6 / f
        let tfb = 0
        let tclk = 0
        let tx = 0
        meas tran tfb when v(fb)=$&half rise=1 td=15n
        if tfb > 0
          let clock_from = tfb - 0.9 * period
          meas tran tclk when v(c1p)=$&half rise=1 td=$&clock_from
          if tclk > 0
            let cross_from = tclk - 0.9 * period
            meas tran tx when v(s1p)=v(s1n) rise=1 td=$&cross_from
            if tx > 0
              let delay = 1e12 * (tfb - tx)
            end
          end
        end
      end
      if delay = 0
        let failed = failed + 1
      end
      let tfbs[b] = delay
    end
    if j = 0
      meas tran vh avg v(vhold) from=8n to=$&tstop
      let vholds[b] = vh
    end
    * swing of one output and the ring's current at the middle of the fine range
    if j = 1
      meas tran hi max v(s1p) from=8n to=$&tstop
      meas tran lo min v(s1p) from=8n to=$&tstop
      meas tran ir avg i(Vring) from=8n to=$&tstop
      let swings[b] = hi - lo
      let iring[b] = -ir * 1e3
    end
    let j = j + 1
  end
  let b = b + 1
end

* band table of the bands swept, and the count of runs that gave no frequency
echo "failed_runs = $&failed"
foreach n 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let b = $n
  if b >= band_first
    if b < band_last
      let flow = freqs[b * 3]
      let fmiddle = freqs[b * 3 + 1]
      let fhigh = freqs[b * 3 + 2]
      let fh = fhold[b]
      let kv = (fhigh - flow) / 0.8
      let vh = vholds[b]
      let sw = swings[b]
      let ir = iring[b]
      echo "f_mhz_b{$n}_v045 = $&flow"
      echo "f_mhz_b{$n}_v085 = $&fmiddle"
      echo "f_mhz_b{$n}_v125 = $&fhigh"
      echo "f_hold_mhz_b{$n} = $&fh"
      echo "kvco_b{$n} = $&kv"
      echo "vhold_v_b{$n} = $&vh"
      let tf = tfbs[b]
      echo "t_fb_ps_b{$n} = $&tf"
      echo "swing_v_b{$n} = $&sw"
      echo "iring_ma_b{$n} = $&ir"
    end
  end
end
.endc
.end
