ring_core with replica_bias at the bottom, middle and top band

Vdd vdd 0 {vdd}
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

* injection held at the pulse generator rest level
Vrest rest 0 {vdd*2/3}
Rrest rest inj 20k

Xbias vdd 0 vctrl band3 band2 band1 band0 vbn vbp vhold replica_bias
Xring vddr 0 vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n ring_core

* converters, one per polarity on every output
Xc0p vdd 0 s0p s0n c0p cml2cmos
Xc0n vdd 0 s0n s0p c0n cml2cmos
Xc1p vdd 0 s1p s1n c1p cml2cmos
Xc1n vdd 0 s1n s1p c1n cml2cmos
Xc2p vdd 0 s2p s2n c2p cml2cmos
Xc2n vdd 0 s2n s2p c2n cml2cmos
Xc3p vdd 0 s3p s3n c3p cml2cmos
Xc3n vdd 0 s3n s3p c3n cml2cmos

* start-up kick, gone before the counted cycles
Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

.option method=trap

.control
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
let bands = vector(3)
let bands[0] = 0
let bands[1] = 7
let bands[2] = 15
let fbot = vector(3)
let fmid = vector(3)
let ftop = vector(3)
let swings = vector(3)
let iring = vector(3)
let fprev = vector(3)
let failed = 0

let i = 0
while i < 3
  let b = bands[i]
  let c0 = b % 2
  let c1 = floor(b / 2) % 2
  let c2 = floor(b / 4) % 2
  let c3 = floor(b / 8)
  alterparam code0 = $&c0
  alterparam code1 = $&c1
  alterparam code2 = $&c2
  alterparam code3 = $&c3

  let j = 0
  while j < 3
    let v = levels[j]
    alterparam vc = $&v
    reset

    * run length from the lower band before, and for band 0 from a corner 30% slow
    if i = 0
      let fest = 0.7 * (370e6 + 100e6 * (v - 0.45))
    else
      let fest = 1e6 * fprev[j]
    end
    let tstep = 1 / (50 * fest)
    let tstop = 3e-9 + 15 / fest
    tran $&tstep $&tstop

    let ta = 0
    let tb = 0
    meas tran ta when v(s1p)=v(s1n) rise=1 td=3n
    meas tran tb when v(s1p)=v(s1n) rise=3 td=3n
    let p0 = (tb - ta) / 2
    let tw = tstop - 11.2 * p0
    let ta = 0
    let tb = 0
    meas tran ta when v(s1p)=v(s1n) rise=1 td=$&tw
    meas tran tb when v(s1p)=v(s1n) rise=11 td=$&tw
    if tb > ta
      let f = 10 / (tb - ta) / 1e6
    else
      let f = 0
      let failed = failed + 1
    end
    if f > 0
      let fprev[j] = f
    end
    if j = 0
      let fbot[i] = f
    end
    if j = 1
      let fmid[i] = f
      meas tran hi max v(s1p) from=$&tw to=$&tstop
      meas tran lo min v(s1p) from=$&tw to=$&tstop
      meas tran ir avg i(Vring) from=$&tw to=$&tstop
      let swings[i] = hi - lo
      let iring[i] = -ir * 1e3
    end
    if j = 2
      let ftop[i] = f
    end
    let j = j + 1
  end
  let i = i + 1
end

let kvco = (ftop - fbot) / 0.8
let kvco_lo = (fmid - fbot) / 0.4
let kvco_hi = (ftop - fmid) / 0.4
let kvco_min = vecmin(kvco)
let kvco_max = vecmax(kvco)
let linearity_min = vecmin(kvco_hi / kvco_lo)
let linearity_max = vecmax(kvco_hi / kvco_lo)
let swing_min_v = vecmin(swings)
let swing_max_v = vecmax(swings)
let iring_max_ma = vecmax(iring)
let step = (fmid[2] - fmid[0]) / 15
let iring7 = iring[1]
echo "kvco_min = $&kvco_min"
echo "kvco_max = $&kvco_max"
echo "kvco_slope_ratio_min = $&linearity_min"
echo "kvco_slope_ratio_max = $&linearity_max"
echo "band_step_mhz = $&step"
echo "swing_min_v = $&swing_min_v"
echo "swing_max_v = $&swing_max_v"
echo "iring_band7_ma = $&iring7"
echo "iring_max_ma = $&iring_max_ma"
echo "failed_runs = $&failed"
let i = 0
foreach n 0 7 15
  let fb = fbot[i]
  let fm = fmid[i]
  let ft = ftop[i]
  let kv = kvco[i]
  let sw = swings[i]
  let ir = iring[i]
  echo "f045_mhz_band$n = $&fb"
  echo "f085_mhz_band$n = $&fm"
  echo "f125_mhz_band$n = $&ft"
  echo "kvco_band$n = $&kv"
  echo "swing_v_band$n = $&sw"
  echo "iring_ma_band$n = $&ir"
  let i = i + 1
end
print fbot fmid ftop
.endc
