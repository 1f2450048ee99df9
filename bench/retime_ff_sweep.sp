retime_ff comparator balance and sampling delay over the ring's swing and common mode
.option method=trap
.option klu

Vdd vdd 0 {vdd}

* s1 stand-in of swing amp a side around vdd - drop, 800 ohm into 40 fF, comparator wired as in the loop
.subckt sweep_case vdd vss clk late amp=0.18 drop=0.2
Vs1p src_p vss SIN({vdd-drop} {amp} 700meg 0 0 0)
Vs1n src_n vss SIN({vdd-drop} {amp} 700meg 0 0 180)
Rs1p src_p s1p 800
Rs1n src_n s1n 800
Cs1p s1p vss 40f
Cs1n s1n vss 40f
Xff vdd vss s1n s1p clk late retime_ff
.ends

* half and 1.5 times the nominal swing, and the common mode 0.1 V higher and lower
Xa vdd 0 clk late_a sweep_case amp=0.09 drop=0.2
Xb vdd 0 clk late_b sweep_case amp=0.27 drop=0.2
Xc vdd 0 clk late_c sweep_case amp=0.18 drop=0.1
Xd vdd 0 clk late_d sweep_case amp=0.18 drop=0.3
Xe vdd 0 clk late_e sweep_case amp=0.18 drop=0.2

* strobes as in the retime_ff deck: rising crossings 150 - 2j ps and falling ones 149 - 2j ps after them
Vclk clk 0 PULSE(0 {vdd} 2682.143p 50p 50p 900p 2143.857p)

.control
set num_threads=1
tran 2p 367n 0 5p

let half = v(vdd)[0]/2
let period = 2143.857e-12
let first = 2682.143e-12 + 25e-12
let readings = 170

foreach name a b c d e
  meas tran t_src when v(x{$name}.src_p)=v(x{$name}.src_n) rise=1 td=1.2n
  meas tran t_pin when v(x{$name}.s1p)=v(x{$name}.s1n) rise=1 td=1.2n
  let pin_lag_ps = 1e12*(t_pin - t_src)
  let k = 0
  let early_rising = 0
  let late_falling = 0
  while k < readings
    let at = first + k*period + 1e-9
    meas tran q_k find v(late_{$name}) at=$&at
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
  let rise_ps = -18 - 1 + 2*early_rising + pin_lag_ps
  let fall_ps = -19 - 1 + 2*late_falling + pin_lag_ps
  let delay_ps = (rise_ps + fall_ps)/2
  echo "balance_rise_ps_{$name} = $&rise_ps"
  echo "sample_delay_ps_{$name} = $&delay_ps"
end
rusage time
.endc
.end
