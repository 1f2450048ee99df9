pulse_gen sweep: delay at every trim code, its steps and its distance from a line
.option method=trap
* KLU: the quad deck ran in 2.9 against 4.3 minutes with spacing errors within 0.03 degree
.option klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm with 100 ps edges, rising at 1 ns + k x 10 ns
Vref refsrc 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref refsrc ref_in 50
Xrefbuf vdd vss ref_in ref ref_buffer

* trim code k on the pulse of 11 + 10k ns, set at the falling edge before it
Vt3 tsrc3 0 PWL(0 0 86n 0 86.1n {vdd})
Vt2 tsrc2 0 PWL(0 0 46n 0 46.1n {vdd} 86n {vdd} 86.1n 0 126n 0 126.1n {vdd})
Vt1 tsrc1 0 PWL(0 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 66n 0 66.1n {vdd} 86n {vdd} 86.1n 0 106n 0
+ 106.1n {vdd} 126n {vdd} 126.1n 0 146n 0 146.1n {vdd})
Vt0 tsrc0 0 PWL(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0 56n 0
+ 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd} 106n {vdd}
+ 106.1n 0 116n 0 116.1n {vdd} 126n {vdd} 126.1n 0 136n 0 136.1n {vdd} 146n {vdd} 146.1n 0 156n 0
+ 156.1n {vdd})
Rt3 tsrc3 trim3 1k
Rt2 tsrc2 trim2 1k
Rt1 tsrc1 trim1 1k
Rt0 tsrc0 trim0 1k

* enable held high
Ven ensrc 0 {vdd}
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
* 7 ps is 200 steps a cycle of s1, as in bench/pulse_gen.sp
tran 2p 164n 0 7p
let half = v(vdd)[0]/2
let vth = v(vdd)[0] + 0.3

* delay at each code
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let delays = vector(16)
let missing = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_ref_k = 0
  let t_on_k = 0
  let t_off_k = 0
  let from_k = 10.5e-9 + 10e-9*$code
  meas tran t_ref_k when v(ref)=$&half rise=1 td=$&from_k
  meas tran t_on_k when v(inj)=$&vth rise=1 td=$&from_k
  meas tran t_off_k when v(inj)=$&vth fall=1 td=$&from_k
  if t_ref_k = 0 | t_on_k = 0 | t_off_k = 0
    echo "delay_ps_code$code = failed"
    let missing = 1
  else
    let delay_now = 1e12*((t_on_k + t_off_k)/2 - t_ref_k)
    let delays[$code] = delay_now
    echo "delay_ps_code$code = $&delay_now"
  end
end

* steps between codes
let steps = delays[1,15] - delays[0,14]
let step_min_ps = vecmin(steps)
let step_max_ps = vecmax(steps)
let span_ps = delays[15] - delays[0]

* least-squares slope and the largest distance from the line
let code_mean = mean(codes)
let delay_mean = mean(delays)
let step_ps = mean((codes - code_mean)*(delays - delay_mean))/mean((codes - code_mean)^2)
let trim_residual_ps = vecmax(abs(delays - delay_mean - step_ps*(codes - code_mean)))
if missing
  echo "step_min_ps = failed"
  echo "step_max_ps = failed"
  echo "span_ps = failed"
  echo "step_ps = failed"
  echo "trim_residual_ps = failed"
else
  print step_min_ps step_max_ps span_ps step_ps trim_residual_ps
end

rusage time
.endc
.end
