figil_ctrl's gates: the kit's flop and buffer that set the logic bridges in the loop decks
* the loop decks run figil_ctrl under Icarus through d_cosim, whose bridges take these figures: the input threshold
* of an inv_1, and the clock-to-output delay and edge of a dfrtp_1 driving a control pin through a buf_2
.option method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}

* threshold
Vin a 0 pwl(0 0 40n {vdd})
Xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1

* output path into a control pin's wire and gate load
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Vd d 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Xflop clk d vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xbuf q 0 0 vdd vdd x sky130_fd_sc_hd__buf_2
Cx x 0 20f

.tran 2p 40n
.meas tran threshold_v find v(a) when v(y)=v(a)
.meas tran clk_to_out_rise_s trig v(clk) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran clk_to_out_fall_s trig v(clk) val={vdd/2} rise=2 targ v(x) val={vdd/2} fall=1
.meas tran out_rise_s trig v(x) val={0.1*vdd} rise=1 targ v(x) val={0.9*vdd} rise=1
.meas tran out_fall_s trig v(x) val={0.9*vdd} fall=1 targ v(x) val={0.1*vdd} fall=1
.option num_threads=1
.end
