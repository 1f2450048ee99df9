retime_ff comparator on s1: balance against the ring's crossing, sampling delay and kickback charge
.option method=trap
.option klu

Vdd vdd 0 {vdd}

* s1 stand-in: 700 MHz, 0.18 V a side around vdd - 0.2 V (1.58 V/ns across the pair), 800 ohm into
* 40 fF of stage load. The comparator is wired as in figil_analog, dp on s1n and dn on s1p, so q is
* high (late) when the rising s1 crossing comes after the decision.
Vs1p src_p 0 SIN({vdd-0.2} 0.18 700meg 0 0 0)
Vs1n src_n 0 SIN({vdd-0.2} 0.18 700meg 0 0 180)
Rs1p src_p s1p 800
Rs1n src_n s1n 800
Cs1p s1p 0 40f
Cs1n s1n 0 40f
Xff vdd 0 s1n s1p clk late retime_ff

* strobe every 1.5 ring periods plus 1 ps, so that strobes alternate between rising and falling
* crossings and each kind of crossing moves 2 ps earlier against its strobe per reading: the first
* rising crossing comes 110 ps after its strobe's mid-point, the first falling one 109 ps. With the
* input network's lag that scans about 40 to 150 ps at the pins, past the balance at every corner.
Vclk clk 0 PULSE(0 {vdd} 2722.143p 50p 50p 900p 2143.857p)

* kickback: a second comparator on ideal sources at the common mode, on the same strobe
Vkp kick_p 0 {vdd-0.2}
Vkn kick_n 0 {vdd-0.2}
Xkick vdd 0 kick_n kick_p clk kick_q retime_ff

.control
set num_threads=1
tran 2p 240n 0 5p

let half = v(vdd)[0]/2
let period = 2143.857e-12
let first = 2722.143e-12 + 25e-12
let readings = 110

* the crossing at the pins lags the sources' by the input network, timed before the first strobe
meas tran t_src when v(src_p)=v(src_n) rise=1 td=1.2n
meas tran t_pin when v(s1p)=v(s1n) rise=1 td=1.2n
let pin_lag_ps = 1e12*(t_pin - t_src)

* one reading a strobe, 1 ns after it
let k = 0
let early_rising = 0
let late_falling = 0
while k < readings
  let at = first + k*period + 1e-9
  meas tran q_k find v(late) at=$&at
  let odd = k - 2*floor(k/2)
  if odd < 0.5
    if q_k < half
      let early_rising = early_rising + 1
    end
  else
    if q_k > half
      let late_falling = late_falling + 1
    end
  end
  let k = k + 1
end

* offsets are crossing less strobe mid-point at the pins: rising 110 - 2j ps, falling 109 - 2j ps,
* plus the pin lag. A reading is early below its balance for a rising crossing and late below it for
* a falling one, so each balance is the lowest offset plus the count on that side.
let balance_rise_ps = 2 - 1 + 2*early_rising + pin_lag_ps
let balance_fall_ps = 1 - 1 + 2*late_falling + pin_lag_ps
let sample_delay_ps = (balance_rise_ps + balance_fall_ps)/2
let balance_offset_ps = (balance_rise_ps - balance_fall_ps)/2

* charge drawn from each input by the evaluation that starts at the fifth strobe, and given back
let kick_from = first + 4*period - 20e-12
let kick_to = first + 4*period + 500e-12
let back_to = first + 5*period - 20e-12
meas tran kick_p_c integ i(vkp) from=$&kick_from to=$&kick_to
meas tran kick_n_c integ i(vkn) from=$&kick_from to=$&kick_to
meas tran cycle_p_c integ i(vkp) from=$&kick_from to=$&back_to
let kick_p_fc = 1e15*kick_p_c
let kick_n_fc = 1e15*kick_n_c
let kick_mismatch_fc = kick_p_fc - kick_n_fc
let cycle_p_fc = 1e15*cycle_p_c

* supply of both comparators over the strobes
meas tran i_avg avg i(vdd) from=10n to=240n
let power_uw = -1e6*v(vdd)[0]*i_avg/2

print pin_lag_ps balance_rise_ps balance_fall_ps sample_delay_ps balance_offset_ps
print kick_p_fc kick_n_fc kick_mismatch_fc cycle_p_fc power_uw
rusage time
.endc
.end
