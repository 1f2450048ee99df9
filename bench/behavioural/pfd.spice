* fitted stand-in: tri-state detector with a 150 ps reset and a 1 ns lock window
.subckt pfd vdd vss ref_pfd fb up upb dn dnb agree
Ain [ref_pfd fb] [dref dfb] level
Ahigh one high
Aup one dref NULL reset qup nqup flop
Adn one dfb NULL reset qdn nqdn flop
Aand [qup qdn] rawreset both
Adelay rawreset reset settle
Aor [qup qdn] either any
Awindow either late window
Aflag either late NULL NULL sampled nsampled flop
Aout [qup nqup qdn nqdn nsampled] [up upb dn dnb agree] drive
.model level adc_bridge(in_low=0.8 in_high=1.0)
.model high d_pullup
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12)
.model both d_and(rise_delay=10e-12 fall_delay=10e-12)
.model settle d_buffer(rise_delay=150e-12 fall_delay=10e-12)
.model any d_or(rise_delay=10e-12 fall_delay=10e-12)
.model window d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends
