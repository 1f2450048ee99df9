.subckt figil_analog vdd vss ref_in band3 band2 band1 band0 trim3 trim2 trim1 trim0 n_sel1 n_sel0
+ inj_en boost pump_en hold clk0 clk90 clk180 clk270 ref ref_pfd fb agree late vctrl

* reference and injection pulse
Xref vdd vss ref_in ref ref_buffer
Xpulse vdd vss ref inj_en trim3 trim2 trim1 trim0 inj strobe ref_pfd pulse_gen

* oscillator
Xbias vdd vss vctrl band3 band2 band1 band0 vbn vbp vhold replica_bias
Xring vdd vss vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n ring_core

* two converters on every stage output
Xconv0p vdd vss s0p s0n c0p cml2cmos
Xconv0n vdd vss s0n s0p c0n cml2cmos
Xconv1p vdd vss s1p s1n c1p cml2cmos
Xconv1n vdd vss s1n s1p c1n cml2cmos
Xconv2p vdd vss s2p s2n c2p cml2cmos
Xconv2n vdd vss s2n s2p c2n cml2cmos
Xconv3p vdd vss s3p s3n c3p cml2cmos
Xconv3n vdd vss s3n s3p c3n cml2cmos

* phases to the PHY; s3 converters drive matched dummies
Xout0 vdd vss c0p clk0 out_buffer
Xout180 vdd vss c0n clk180 out_buffer
Xout90 vdd vss c2p clk90 out_buffer
Xout270 vdd vss c2n clk270 out_buffer
Xdummy3p vdd vss c3p d3p out_buffer
Xdummy3n vdd vss c3n d3n out_buffer

* feedback, early/late sample and pump
Xdiv vdd vss c1p n_sel1 n_sel0 fb divider
Xlate vdd vss c1n strobe late retime_ff
Xpfd vdd vss ref_pfd fb up upb dn dnb agree pfd
Xpump vdd vss up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vctrl charge_pump
Xfilter vctrl vss loop_filter

* wires between blocks
* floorplan: ring_core in the middle with its eight converters along two sides, replica_bias and pulse_gen
* beside it, out_buffers at the PHY edge, divider, pfd and retime_ff next to the s1 converters, pump and
* filter across from the ring; 0.15 fF/um on met2 and met3
cw_s0p s0p vss 4f
cw_s0n s0n vss 4f
cw_s1p s1p vss 4f
cw_s1n s1n vss 4f
cw_s2p s2p vss 4f
cw_s2n s2n vss 4f
cw_s3p s3p vss 4f
cw_s3n s3n vss 4f
cw_vbn vbn vss 8f
cw_vbp vbp vss 8f
cw_inj inj vss 6f
cw_vctrl vctrl vss 10f
cw_ref ref vss 12f
cw_ref_pfd ref_pfd vss 4f
cw_strobe strobe vss 5f
cw_fb fb vss 5f
cw_c0p c0p vss 4f
cw_c0n c0n vss 4f
cw_c1p c1p vss 4f
cw_c1n c1n vss 4f
cw_c2p c2p vss 4f
cw_c2n c2n vss 4f
cw_c3p c3p vss 4f
cw_c3n c3n vss 4f
cw_clk0 clk0 vss 8f
cw_clk90 clk90 vss 8f
cw_clk180 clk180 vss 8f
cw_clk270 clk270 vss 8f
cw_d3p d3p vss 8f
cw_d3n d3n vss 8f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
.ends
