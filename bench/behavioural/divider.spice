* fitted stand-in: divide by the parameter ndiv (the run fixes N)
.subckt divider vdd vss clk n_sel1 n_sel0 fb ndiv=7
Aclk [clk] [dclk] toggle_in
Adiv dclk dfb divide
Afb [dfb] [fb] toggle_out
.model toggle_in adc_bridge(in_low=0.8 in_high=1.0)
.model divide d_fdiv(div_factor={ndiv} high_cycles=3 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model toggle_out dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends
