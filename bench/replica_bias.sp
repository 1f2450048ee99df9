replica_bias at band 7, and vctrl settling through the charge pump hold switch

Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vpump vddp 0 {vdd}
Vc vc 0 {vc}
Rc vc vctrl {rc}
.ic v(vctrl)={vc} v(xfilter.vz)={vc} v(xfilter.rmid)={vc}

.param vc=0.85 rc=10k hold_start=0 hold_on=0 code0=1 code1=1 code2=1 code3=0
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
.save v(vctrl) v(vhold) @m.xbias.xmf3.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* v-to-i ends and hold level
dc Vc 0.45 1.25 0.4
let ifine = @m.xbias.xmf3.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
meas dc i045 find ifine at=0.45
meas dc i125 find ifine at=1.25
meas dc vh find v(vhold) at=0.85
echo "i_fine_045_ua_band7 = $&i045"
echo "i_fine_125_ua_band7 = $&i125"
echo "vhold_v_band7 = $&vh"

* held vctrl
* Take the settled value from an operating point with hold asserted, because the filter's 100 ns
* zero time constant still leaves millivolts on vctrl at the end of any affordable transient.
alterparam rc = 1e12
alterparam hold_start = 1
alterparam hold_on = 1
reset
op
let vheld = v(vctrl)
set held = $&vheld

* hold from the top and from the bottom of the control range
alterparam hold_start = 0
foreach start 1.25 0.3
  alterparam vc = $start
  reset
  * The top start ends on the filter's 100 ns tail and settles last (163 ns after hold at ss),
  * so it runs longer on a coarser step. The bottom start slews in a few ns and takes the finer step.
  if $start > 1
    tran 2n 250n
    set side = top
  else
    tran 1n 150n
    set side = bottom
  end
  let error = abs(v(vctrl) - $held)
  let tin = 0
  meas tran tin when error=0.01 fall=last
  if tin > 0
    let settle_ns = (tin - 10e-9) * 1e9
    echo "hold_settle_ns_from_$side = $&settle_ns"
  else
    echo "hold_settle_ns_from_$side = failed"
  end
end
rusage time
.endc
