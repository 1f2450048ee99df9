* fitted stand-in: ideal flop on the rising clock
.subckt retime_ff vdd vss d clk q
Ain [d clk] [dd dclk] level
Aff dd dclk NULL NULL dq ndq flop
Aout [dq] [q] drive
.model level adc_bridge(in_low=0.8 in_high=1.0)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends
