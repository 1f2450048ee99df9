* fitted stand-in: fixed delays from transmission lines; the trim code is the parameter trim
.subckt pulse_gen vdd vss ref inj_en trim3 trim2 trim1 trim0 inj strobe ref_pfd
+ base=300e-12 step=20e-12 trim=8 width=200e-12 replica=250e-12
Ain [ref inj_en] [dref den] level
Anref dref nref invert
Aen den nref NULL NULL enabled nenabled flop
Adelay dref early late_edge
Adelay2 early late stretch
Aand [early nlate enabled] pulse gate
Anot late nlate invert
Acentre dref centre half
Aref dref refd refpath
Aout [pulse centre refd] [pulse_a strobe ref_pfd] drive
Binj inj 0 V = V(vdd)*2/3 + 1.5*V(pulse_a)/1.8
.model level adc_bridge(in_low=0.8 in_high=1.0)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12)
.model late_edge d_buffer(rise_delay={base+step*trim} fall_delay={base+step*trim})
.model stretch d_buffer(rise_delay={width} fall_delay={width})
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model half d_buffer(rise_delay={base+step*trim+width/2} fall_delay={base+step*trim+width/2})
.model refpath d_buffer(rise_delay={base+step*8+width/2+replica} fall_delay={base+step*8+width/2+replica})
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends
