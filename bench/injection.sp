injection switch on s1 driven by pulse_gen: strength, aligned shift and terminal voltages at one band and vctrl

Vdd vdd 0 {vdd}
Vc vc 0 {vc}
Rc vc vctrl 10k

* band 7 at 0.85 V unless the blocks bench sets the band and vctrl that the fitted search reaches
.param vc=0.85 code0=1 code1=1 code2=1 code3=0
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

* reference from 50 ohm with 100 ps edges: an edge at 2 ns, alike in every run, and the edge at tedge whose pulse
* is placed against the s1 crossing
.param tedge=31n
Vref refsrc 0 PWL(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 {tedge-50e-12} 0 {tedge+50e-12} {vdd} {tedge+4.95e-9} {vdd} {tedge+5.05e-9} 0)
Rref refsrc ref_in 50
Xrefbuf vdd 0 ref_in ref ref_buffer

* pulse_gen at code 8 with injection enabled, loaded as in the loop
Vtrim3 trimsrc3 0 {vdd}
Rtrim3 trimsrc3 trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Ven ensrc 0 {vdd}
Ren ensrc inj_en 1k
Xpg vdd 0 ref inj_en trim3 trim2 trim1 trim0 inj strobe ref_pfd pulse_gen
Xlate vdd 0 c1n strobe late retime_ff
Xpfd vdd 0 ref_pfd fb up upb dn dnb agree pfd
Rfb fb 0 1k
cw_inj inj 0 6f
cw_ref ref 0 12f
cw_strobe strobe 0 5f
cw_ref_pfd ref_pfd 0 4f

Ikick s0n 0 pulse(0 50u 0.2n 50p 50p 300p 1)

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
.save v(vdd) v(s1p) v(s1n) v(inj) v(xring.pwell) v(xring.dnw) v(vctrl) v(band0) v(band1) v(band2) v(band3)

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
let lead = 0
let pulse_delay_ps = 0
let vctrl_v = 0
let band_code = 0
let k = 0

* free-running reference run; its own pulse comes after the crossings that it times, and gives the delay from
* the reference edge to the pulse centre (the midpoint of inj above vdd + 0.3 V, as in the pulse_gen bench)
* the crossing after 27 ns comes by 29 ns at the slowest corner
reset
tran 20p 34n
let vth = v(vdd)[0] + 0.3
let tc = 0
let tref1 = 0
let t_on = 0
let t_off = 0
meas tran tc when v(s1p)=v(s1n) rise=1 td=19n
meas tran tref1 when v(s1p)=v(s1n) rise=1 td=27n
meas tran t_on when v(inj)=$&vth rise=1 td=30.5n
meas tran t_off when v(inj)=$&vth fall=1 td=30.5n
if tc = 0 | tref1 = 0 | t_on = 0 | t_off = 0
  let failures = failures + 1
end
let crossing = tc
let reference = tref1
let lead = (t_on + t_off)/2 - 31e-9
let pulse_delay_ps = lead*1e12
let vctrl_v = v(vctrl)[0]
let band_code = v(band0)[0]/v(vdd)[0] + 2*v(band1)[0]/v(vdd)[0] + 4*v(band2)[0]/v(vdd)[0] + 8*v(band3)[0]/v(vdd)[0]

* pulses centred on the crossing at tc, then 50 ps late and 50 ps early
let k = 0
while k < 3
  let start = crossing + shifts[k] - lead
  alterparam tedge = $&start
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
echo "pulse_delay_ps = $&pulse_delay_ps"
echo "vctrl_v = $&vctrl_v"
echo "band_code = $&band_code"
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
