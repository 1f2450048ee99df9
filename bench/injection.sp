injection switch on s1: strength, aligned shift and terminal voltages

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
.save v(s1p) v(s1n) v(inj) v(xring.pwell) v(xring.dnw)

.control
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = 50e-12
let shifts[2] = -50e-12
let moved = vector(3)
let vmax = vector(7) * 0
let failures = 0
let start = 0
let crossing = 0
let reference = 0
let k = 0

* free-running reference run
* the crossing after 27 ns comes by 29 ns at the slowest corner
alterparam amp = 0
reset
tran 20p 30n
meas tran tc when v(s1p)=v(s1n) rise=1 td=19n
meas tran tref1 when v(s1p)=v(s1n) rise=1 td=27n
let crossing = tc
let reference = tref1

* pulses centred on the crossing at tc, then 50 ps late and 50 ps early
let k = 0
while k < 3
  let start = crossing + shifts[k] - 125e-12
  alterparam amp = 1
  alterparam tpulse = $&start
  reset
  tran 20p 30n
  let tafter = 0
  meas tran tafter when v(s1p)=v(s1n) rise=1 td=27n
  if tafter = 0
    let failures = failures + 1
  end
  let moved[k] = tafter - reference

  let pw = v(xring.pwell)
  let vgs = abs(v(inj) - v(s1n))
  let vgd = abs(v(inj) - v(s1p))
  let vgb = abs(v(inj) - pw)
  let vdb = abs(v(s1p) - pw)
  let vsb = abs(v(s1n) - pw)
  let vds = abs(v(s1p) - v(s1n))
  let vwell = abs(v(xring.dnw) - pw)
  if vecmax(vgs) > vmax[0]
    let vmax[0] = vecmax(vgs)
  end
  if vecmax(vgd) > vmax[1]
    let vmax[1] = vecmax(vgd)
  end
  if vecmax(vgb) > vmax[2]
    let vmax[2] = vecmax(vgb)
  end
  if vecmax(vdb) > vmax[3]
    let vmax[3] = vecmax(vdb)
  end
  if vecmax(vsb) > vmax[4]
    let vmax[4] = vecmax(vsb)
  end
  if vecmax(vds) > vmax[5]
    let vmax[5] = vecmax(vds)
  end
  if vecmax(vwell) > vmax[6]
    let vmax[6] = vecmax(vwell)
  end
  let k = k + 1
end

let beta_late = (moved[1] - moved[0]) / shifts[1]
let beta_early = (moved[2] - moved[0]) / shifts[2]
let beta = (beta_late + beta_early) / 2
let offset_ps = moved[0] * 1e12
let v_gs_max = vmax[0]
let v_gd_max = vmax[1]
let v_gb_max = vmax[2]
let v_db_max = vmax[3]
let v_sb_max = vmax[4]
let v_ds_max = vmax[5]
let v_well_max = vmax[6]
let v_terminal_max = vecmax(vmax)
if failures > 0
  echo "beta = failed"
  echo "beta_late = failed"
  echo "beta_early = failed"
  echo "aligned_shift_ps = failed"
else
  echo "beta = $&beta"
  echo "beta_late = $&beta_late"
  echo "beta_early = $&beta_early"
  echo "aligned_shift_ps = $&offset_ps"
end
echo "v_gs_max = $&v_gs_max"
echo "v_gd_max = $&v_gd_max"
echo "v_gb_max = $&v_gb_max"
echo "v_db_max = $&v_db_max"
echo "v_sb_max = $&v_sb_max"
echo "v_ds_max = $&v_ds_max"
echo "v_well_max = $&v_well_max"
echo "v_terminal_max = $&v_terminal_max"
rusage time
.endc
