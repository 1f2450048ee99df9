replica_bias against vctrl at bands 0, 7 and 15, and the held vctrl and filter state after hold

Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vpump vddp 0 {vdd}
Vc vc 0 {vc}
Rc vc vctrl {rc}
.ic v(vctrl)={vc} v(xfilter.vz)={vc} v(xfilter.rmid)={vc}

.param vc=0.85 rc=10k hold_start=0 hold_on=0 code0=0 code1=0 code2=0 code3=0
Vb0 b0 0 {code0*vdd}
Vb1 b1 0 {code1*vdd}
Vb2 b2 0 {code2*vdd}
Vb3 b3 0 {code3*vdd}
Rb0 b0 band0 1k
Rb1 b1 band1 1k
Rb2 b2 band2 1k
Rb3 b3 band3 1k

Xbias vdd 0 vctrl band3 band2 band1 band0 vbn vbp vhold replica_bias
Xring vddr 0 vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n ring_core
Vrest rest 0 {vdd*2/3}
Rrest rest inj 20k

* pump idle with both sources off, hold asserted at 10 ns when enabled
Xpump vddp 0 up upb dn dnb boost nsel1 nsel0 enable hold vhold vctrl charge_pump
Xfilter vctrl 0 loop_filter
Vlow low 0 0
Vhigh high 0 {vdd}
Rup low up 1k
Rupb high upb 1k
Rdn low dn 1k
Rdnb high dnb 1k
Rboost low boost 1k
Rsel1 high nsel1 1k
Rsel0 low nsel0 1k
Renable low enable 1k
Vhold hold_drive 0 pulse({hold_start*vdd} {hold_on*vdd} 10n 100p 100p 1u 2u)
Rhold hold_drive hold 1k

.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu
.save v(vdd) v(vctrl) v(vhold) v(vbn) v(vbp) v(xbias.rd) v(xfilter.vz) i(Vdd) @m.xbias.xmf3.msky130_fd_pr__pfet_01v8_lvt[id]

.control
foreach n 0 7 15
  let b = $n
  let c0 = b % 2
  let c1 = floor(b / 2) % 2
  let c2 = floor(b / 4) % 2
  let c3 = floor(b / 8)
  alterparam code0 = $&c0
  alterparam code1 = $&c1
  alterparam code2 = $&c2
  alterparam code3 = $&c3
  reset
  dc Vc 0.3 1.4 0.05
  let ifine = @m.xbias.xmf3.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let drop = v(vdd) - v(xbias.rd)

  * cleared, so that a failed measure cannot pass on the previous band's value
  let i045 = 0
  let i085 = 0
  let i125 = 0
  let vbn045 = 0
  let vbn125 = 0
  let vbp045 = 0
  let vbp125 = 0
  let drop045 = 0
  let drop125 = 0
  let vh = 0
  let idd = 0
  meas dc i045 find ifine at=0.45
  meas dc i085 find ifine at=0.85
  meas dc i125 find ifine at=1.25
  meas dc vbn045 find v(vbn) at=0.45
  meas dc vbn125 find v(vbn) at=1.25
  meas dc vbp045 find v(vbp) at=0.45
  meas dc vbp125 find v(vbp) at=1.25
  meas dc drop045 find drop at=0.45
  meas dc drop125 find drop at=1.25
  meas dc vh find v(vhold) at=0.85
  meas dc idd find i(Vdd) at=0.85

  let power_uw = -idd * 1e6 * v(vdd)[0]
  let gain_ua_per_v = (i125 - i045) / 0.8
  let slope_ratio = ((i125 - i085) / 0.4) / ((i085 - i045) / 0.4)
  echo "i_fine_045_ua_band$n = $&i045"
  echo "i_fine_085_ua_band$n = $&i085"
  echo "i_fine_125_ua_band$n = $&i125"
  echo "vi_gain_ua_per_v_band$n = $&gain_ua_per_v"
  echo "vi_slope_ratio_band$n = $&slope_ratio"
  echo "vbn_045_v_band$n = $&vbn045"
  echo "vbn_125_v_band$n = $&vbn125"
  echo "vbp_045_v_band$n = $&vbp045"
  echo "vbp_125_v_band$n = $&vbp125"
  echo "drop_045_v_band$n = $&drop045"
  echo "drop_125_v_band$n = $&drop125"
  echo "vhold_v_band$n = $&vh"
  echo "bias_power_085_uw_band$n = $&power_uw"
end

* held vctrl at band 7
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 1
alterparam code3 = 0
alterparam rc = 1e12
alterparam hold_start = 1
alterparam hold_on = 1
reset
op
let vheld = v(vctrl)
set held = $&vheld
echo "vhold_held_v = $&vheld"

* filter state 100 ns after hold, from the top and from the bottom
alterparam hold_start = 0
foreach start 1.25 0.3
  alterparam vc = $start
  reset
  tran 1n 120n
  let vstart = 0
  let vzend = 0
  meas tran vstart find v(vctrl) at=9n
  meas tran vzend find v(xfilter.vz) at=110n
  let vz_error_mv = (vzend - $held) * 1e3
  if $start > 1
    echo "hold_start_v_from_top = $&vstart"
    echo "filter_vz_error_mv_at_100ns_from_top = $&vz_error_mv"
  else
    echo "hold_start_v_from_bottom = $&vstart"
    echo "filter_vz_error_mv_at_100ns_from_bottom = $&vz_error_mv"
  end
end
rusage time
.endc
