pulse_gen: injection pulse, trim line fit, strobe and ref_pfd timing, enable retiming, terminal voltages and power
.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm with 100 ps edges, rising at 1 ns + k x 10 ns
Vref refsrc 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref refsrc ref_in 50
Xrefbuf vdd vss ref_in ref ref_buffer

* trim codes 0, 7, 8 and 15 on the pulses of 11, 21, 31 and 41 ns, then 1, 2 and 4 on the pulses of 51, 71 and
* 81 ns. Each code is set at the falling reference edge before its pulse, and 7 to 8 toggles every bit.
Vt3 tsrc3 0 PWL(0 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0)
Vt2 tsrc2 0 PWL(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0 76n 0 76.1n {vdd})
Vt1 tsrc1 0 PWL(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0)
Vt0 tsrc0 0 PWL(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 66n {vdd} 66.1n 0)
Rt3 tsrc3 trim3 1k
Rt2 tsrc2 trim2 1k
Rt1 tsrc1 trim1 1k
Rt0 tsrc0 trim0 1k

* inj_en falls during the pulse of 51 ns and rises again during the slot of 61 ns
Ven ensrc 0 PWL(0 {vdd} 51.5n {vdd} 51.6n 0 61.5n 0 61.6n {vdd})
Ren ensrc inj_en 1k

* pulse_gen on its own supply branch
Vpg vdd vdd_pg 0
Xpg vdd_pg vss ref inj_en trim3 trim2 trim1 trim0 inj strobe ref_pfd pulse_gen

* s1 stand-in: 700 MHz, 0.4 V swing at vdd - 0.2 V, 800 ohm into 40 fF of stage load
Vs1p s1src_p 0 SIN({vdd-0.2} 0.2 700meg 0 0 0)
Vs1n s1src_n 0 SIN({vdd-0.2} 0.2 700meg 0 0 180)
Rs1p s1src_p s1p 800
Rs1n s1src_n s1n 800
Cs1p s1p 0 40f
Cs1n s1n 0 40f

* The whole ring_core costs about 8 minutes of CPU here, so its injection switch is copied as the load of inj
* (lvt W=0.5 L=0.15 across s1 in its p-well at 1.0 V), with the wire that figil_analog puts on inj and the
* 3.45 fF that the extraction puts on inj inside the drawn ring.
Vpw pwell 0 1.0
XMsw s1p inj s1n pwell sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_inj inj 0 6f
cw_inj_ring inj 0 3.45f

* s1 converters as in the loop: c1p clocks the divider (N = 7), c1n is the data of retime_ff
Xconv1p vdd vss s1p s1n c1p cml2cmos
Xconv1n vdd vss s1n s1p c1n cml2cmos
Xdiv vdd vss c1p vdd vss fb divider
Xlate vdd vss c1n strobe late retime_ff
Xpfd vdd vss ref_pfd fb up upb dn dnb agree pfd

.control
set num_threads=1
* 7 ps is 200 steps a cycle of s1 and keeps the delays within 0.5 ps of a 5 ps step
tran 2p 84n 0 7p
let half = v(vdd)[0]/2
let vth = v(vdd)[0] + 0.3

* inj levels and edges on the pulse of 31 ns at code 8; the switch threshold is taken as vdd + 0.3 V
meas tran inj_rest_v avg v(inj) from=28n to=30n
meas tran inj_peak_v max v(inj) from=31n to=33n
let mid50 = (inj_rest_v + inj_peak_v)/2
let low20 = inj_rest_v + 0.2*(inj_peak_v - inj_rest_v)
let high80 = inj_rest_v + 0.8*(inj_peak_v - inj_rest_v)
meas tran t_ref when v(ref)=$&half rise=1 td=30.5n
meas tran t_on when v(inj)=$&vth rise=1 td=30.5n
meas tran t_off when v(inj)=$&vth fall=1 td=30.5n
meas tran t_half_on when v(inj)=$&mid50 rise=1 td=30.5n
meas tran t_half_off when v(inj)=$&mid50 fall=1 td=30.5n
meas tran t_low_on when v(inj)=$&low20 rise=1 td=30.5n
meas tran t_high_on when v(inj)=$&high80 rise=1 td=30.5n
meas tran t_high_off when v(inj)=$&high80 fall=1 td=30.5n
meas tran t_low_off when v(inj)=$&low20 fall=1 td=30.5n
meas tran t_strobe when v(strobe)=$&half rise=1 td=30.5n
meas tran t_ref_pfd when v(ref_pfd)=$&half rise=1 td=30.5n
let width_thr_ps = 1e12*(t_off - t_on)
let width_half_ps = 1e12*(t_half_off - t_half_on)
let rise_ps = 1e12*(t_high_on - t_low_on)
let fall_ps = 1e12*(t_low_off - t_high_off)
let t_centre = (t_on + t_off)/2
let delay_ps = 1e12*(t_centre - t_ref)
let strobe_to_centre_ps = 1e12*(t_strobe - t_centre)
let ref_pfd_to_centre_ps = 1e12*(t_ref_pfd - t_centre)

* converter and divider delays on the s1 stand-in
meas tran t_cross when v(s1p)=v(s1n) rise=1 td=10n
meas tran t_c1p when v(c1p)=$&half rise=1 td=10n
meas tran t_c1n when v(c1n)=$&half fall=1 td=10n
let conv_rise_ps = 1e12*(t_c1p - t_cross)
let conv_fall_ps = 1e12*(t_c1n - t_cross)
meas tran t_fb when v(fb)=$&half rise=2 td=10n
let clock_from = t_fb - 1e-9
meas tran t_clock when v(c1p)=$&half rise=1 td=$&clock_from
let div_ps = 1e12*(t_fb - t_clock)

* The flop balances when strobe trails the centre by the data converter delay, and ref_pfd leads
* the s1 crossing by converter and divider, so both errors are zero in an ideal replica.
let sample_error_ps = strobe_to_centre_ps - conv_fall_ps
let pfd_offset_ps = ref_pfd_to_centre_ps - conv_rise_ps - div_ps

* whole pulses only: pulses at 51 and 71 ns, none at 61 ns
meas tran t_last_on when v(inj)=$&vth rise=1 td=50.5n
meas tran t_last_off when v(inj)=$&vth fall=1 td=50.5n
meas tran t_first_on when v(inj)=$&vth rise=1 td=70.5n
meas tran t_first_off when v(inj)=$&vth fall=1 td=70.5n
let last_width_ps = 1e12*(t_last_off - t_last_on)
let first_width_ps = 1e12*(t_first_off - t_first_on)
meas tran idle_peak_v max v(inj) from=60.5n to=70.5n
let idle_rise_v = idle_peak_v - inj_rest_v

* Only the coupling capacitor and the rest resistor see inj, every other device sits between the rails.
let pair_cap_v = vecmax(abs(v(xpg.plate) - v(inj)))
let pair_rest_v = vecmax(abs(v(inj) - v(xpg.rest)))
let pair_body_v = vecmax(abs(v(inj) - v(vdd_pg)))
let pair_rails_v = vecmax(v(vdd_pg) - v(vss))
let max_pair_v = pair_rails_v
if pair_cap_v > max_pair_v
  let max_pair_v = pair_cap_v
end
if pair_rest_v > max_pair_v
  let max_pair_v = pair_rest_v
end
if pair_body_v > max_pair_v
  let max_pair_v = pair_body_v
end

meas tran supply_a avg i(Vpg) from=31n to=41n
let power_uw = 1e6*v(vdd)[0]*supply_a

print inj_rest_v inj_peak_v width_thr_ps width_half_ps rise_ps fall_ps delay_ps
print strobe_to_centre_ps ref_pfd_to_centre_ps conv_rise_ps conv_fall_ps div_ps sample_error_ps pfd_offset_ps
print last_width_ps first_width_ps idle_rise_v pair_cap_v pair_rest_v pair_body_v max_pair_v power_uw

* trim codes, the four of the line first
compose codes values 0 7 8 15
compose slots values 1 2 3 4 5 7 8
let delays = vector(4)
let index = 0
let missing = 0
foreach code 0 7 8 15 1 2 4
  let t_ref_k = 0
  let t_on_k = 0
  let t_off_k = 0
  let from_k = 0.5e-9 + 10e-9*slots[index]
  meas tran t_ref_k when v(ref)=$&half rise=1 td=$&from_k
  meas tran t_on_k when v(inj)=$&vth rise=1 td=$&from_k
  meas tran t_off_k when v(inj)=$&vth fall=1 td=$&from_k
  if t_ref_k = 0 | t_on_k = 0 | t_off_k = 0
    echo "delay_ps_code$code = failed"
    let missing = 1
  else
    let delay_now = 1e12*((t_on_k + t_off_k)/2 - t_ref_k)
    if index < 4
      let delays[index] = delay_now
    end
    echo "delay_ps_code$code = $&delay_now"
  end
  let index = index + 1
end

* least-squares slope and the largest distance from the line
let code_mean = mean(codes)
let delay_mean = mean(delays)
let step_ps = mean((codes - code_mean)*(delays - delay_mean))/mean((codes - code_mean)^2)
let trim_residual_ps = vecmax(abs(delays - delay_mean - step_ps*(codes - code_mean)))
if missing
  echo "step_ps = failed"
  echo "trim_residual_ps = failed"
else
  print step_ps trim_residual_ps
end

rusage time
.endc
.end
