cml2cmos_spread: rising-edge delay of eight converters on ideal 700 MHz ring outputs, for mismatch runs

Vdd vdd 0 {vdd}

* ring output, 800 ohm into the next stage, the injection switch and wiring (40 fF)
.subckt ring_node vdd vss p n
Vp sp vss SIN({vdd-0.2} 0.2 700meg 0 0 0)
Vn sn vss SIN({vdd-0.2} 0.2 700meg 0 0 180)
Rp sp p 800
Rn sn n 800
Cp p vss 40f
Cn n vss 40f
.ends

.subckt phase_load vdd vss in
Xbuf vdd vss in pad out_buffer
Cphy pad vss 20f
.ends

* two converters on each node, as on the ring
Xnode0 vdd 0 p0 n0 ring_node
Xconv0p vdd 0 p0 n0 o0p cml2cmos
Xconv0n vdd 0 n0 p0 o0n cml2cmos
Xload0p vdd 0 o0p phase_load
Xload0n vdd 0 o0n phase_load
Xnode1 vdd 0 p1 n1 ring_node
Xconv1p vdd 0 p1 n1 o1p cml2cmos
Xconv1n vdd 0 n1 p1 o1n cml2cmos
Xload1p vdd 0 o1p phase_load
Xload1n vdd 0 o1n phase_load
Xnode2 vdd 0 p2 n2 ring_node
Xconv2p vdd 0 p2 n2 o2p cml2cmos
Xconv2n vdd 0 n2 p2 o2n cml2cmos
Xload2p vdd 0 o2p phase_load
Xload2n vdd 0 o2n phase_load
Xnode3 vdd 0 p3 n3 ring_node
Xconv3p vdd 0 p3 n3 o3p cml2cmos
Xconv3n vdd 0 n3 p3 o3n cml2cmos
Xload3p vdd 0 o3p phase_load
Xload3n vdd 0 o3n phase_load

.option method=trap
.tran 2p 8n 0 2p

* rising delay of each converter against its own input crossing
.meas tran rise_in_0p when v(p0)=v(n0) rise=1 td=5n
.meas tran rise_out_0p when v(o0p)='vdd/2' rise=1 td=5n
.meas tran fall_out_0p when v(o0p)='vdd/2' fall=1 td=5n
.meas tran next_out_0p when v(o0p)='vdd/2' rise=2 td=5n
.meas tran rise_ps_0p param='1e12*(rise_out_0p-rise_in_0p)'
.meas tran duty_pct_0p param='fall_out_0p>rise_out_0p ? 100*(fall_out_0p-rise_out_0p)/(next_out_0p-rise_out_0p) : 100-100*(rise_out_0p-fall_out_0p)/(next_out_0p-rise_out_0p)'
.meas tran rise_in_0n when v(n0)=v(p0) rise=1 td=5n
.meas tran rise_out_0n when v(o0n)='vdd/2' rise=1 td=5n
.meas tran fall_out_0n when v(o0n)='vdd/2' fall=1 td=5n
.meas tran next_out_0n when v(o0n)='vdd/2' rise=2 td=5n
.meas tran rise_ps_0n param='1e12*(rise_out_0n-rise_in_0n)'
.meas tran duty_pct_0n param='fall_out_0n>rise_out_0n ? 100*(fall_out_0n-rise_out_0n)/(next_out_0n-rise_out_0n) : 100-100*(rise_out_0n-fall_out_0n)/(next_out_0n-rise_out_0n)'
.meas tran rise_in_1p when v(p1)=v(n1) rise=1 td=5n
.meas tran rise_out_1p when v(o1p)='vdd/2' rise=1 td=5n
.meas tran fall_out_1p when v(o1p)='vdd/2' fall=1 td=5n
.meas tran next_out_1p when v(o1p)='vdd/2' rise=2 td=5n
.meas tran rise_ps_1p param='1e12*(rise_out_1p-rise_in_1p)'
.meas tran duty_pct_1p param='fall_out_1p>rise_out_1p ? 100*(fall_out_1p-rise_out_1p)/(next_out_1p-rise_out_1p) : 100-100*(rise_out_1p-fall_out_1p)/(next_out_1p-rise_out_1p)'
.meas tran rise_in_1n when v(n1)=v(p1) rise=1 td=5n
.meas tran rise_out_1n when v(o1n)='vdd/2' rise=1 td=5n
.meas tran fall_out_1n when v(o1n)='vdd/2' fall=1 td=5n
.meas tran next_out_1n when v(o1n)='vdd/2' rise=2 td=5n
.meas tran rise_ps_1n param='1e12*(rise_out_1n-rise_in_1n)'
.meas tran duty_pct_1n param='fall_out_1n>rise_out_1n ? 100*(fall_out_1n-rise_out_1n)/(next_out_1n-rise_out_1n) : 100-100*(rise_out_1n-fall_out_1n)/(next_out_1n-rise_out_1n)'
.meas tran rise_in_2p when v(p2)=v(n2) rise=1 td=5n
.meas tran rise_out_2p when v(o2p)='vdd/2' rise=1 td=5n
.meas tran fall_out_2p when v(o2p)='vdd/2' fall=1 td=5n
.meas tran next_out_2p when v(o2p)='vdd/2' rise=2 td=5n
.meas tran rise_ps_2p param='1e12*(rise_out_2p-rise_in_2p)'
.meas tran duty_pct_2p param='fall_out_2p>rise_out_2p ? 100*(fall_out_2p-rise_out_2p)/(next_out_2p-rise_out_2p) : 100-100*(rise_out_2p-fall_out_2p)/(next_out_2p-rise_out_2p)'
.meas tran rise_in_2n when v(n2)=v(p2) rise=1 td=5n
.meas tran rise_out_2n when v(o2n)='vdd/2' rise=1 td=5n
.meas tran fall_out_2n when v(o2n)='vdd/2' fall=1 td=5n
.meas tran next_out_2n when v(o2n)='vdd/2' rise=2 td=5n
.meas tran rise_ps_2n param='1e12*(rise_out_2n-rise_in_2n)'
.meas tran duty_pct_2n param='fall_out_2n>rise_out_2n ? 100*(fall_out_2n-rise_out_2n)/(next_out_2n-rise_out_2n) : 100-100*(rise_out_2n-fall_out_2n)/(next_out_2n-rise_out_2n)'
.meas tran rise_in_3p when v(p3)=v(n3) rise=1 td=5n
.meas tran rise_out_3p when v(o3p)='vdd/2' rise=1 td=5n
.meas tran fall_out_3p when v(o3p)='vdd/2' fall=1 td=5n
.meas tran next_out_3p when v(o3p)='vdd/2' rise=2 td=5n
.meas tran rise_ps_3p param='1e12*(rise_out_3p-rise_in_3p)'
.meas tran duty_pct_3p param='fall_out_3p>rise_out_3p ? 100*(fall_out_3p-rise_out_3p)/(next_out_3p-rise_out_3p) : 100-100*(rise_out_3p-fall_out_3p)/(next_out_3p-rise_out_3p)'
.meas tran rise_in_3n when v(n3)=v(p3) rise=1 td=5n
.meas tran rise_out_3n when v(o3n)='vdd/2' rise=1 td=5n
.meas tran fall_out_3n when v(o3n)='vdd/2' fall=1 td=5n
.meas tran next_out_3n when v(o3n)='vdd/2' rise=2 td=5n
.meas tran rise_ps_3n param='1e12*(rise_out_3n-rise_in_3n)'
.meas tran duty_pct_3n param='fall_out_3n>rise_out_3n ? 100*(fall_out_3n-rise_out_3n)/(next_out_3n-rise_out_3n) : 100-100*(rise_out_3n-fall_out_3n)/(next_out_3n-rise_out_3n)'

* levels inside the first converter
.meas tran high_da max v(xconv0p.da) from=5n to=7n
.meas tran low_da min v(xconv0p.da) from=5n to=7n
.meas tran high_ea max v(xconv0p.ea) from=5n to=7n
.meas tran low_ea min v(xconv0p.ea) from=5n to=7n
.meas tran high_eb max v(xconv0p.eb) from=5n to=7n
.meas tran low_eb min v(xconv0p.eb) from=5n to=7n
.meas tran high_ga max v(xconv0p.ga) from=5n to=7n
.meas tran low_ga min v(xconv0p.ga) from=5n to=7n
.meas tran high_gb max v(xconv0p.gb) from=5n to=7n
.meas tran low_gb min v(xconv0p.gb) from=5n to=7n
.meas tran high_ha max v(xconv0p.ha) from=5n to=7n
.meas tran low_ha min v(xconv0p.ha) from=5n to=7n
.meas tran high_hb max v(xconv0p.hb) from=5n to=7n
.meas tran low_hb min v(xconv0p.hb) from=5n to=7n

* crossing times inside the first converter
.meas tran cross_d when v(xconv0p.da)=v(xconv0p.db) fall=1 td=5n
.meas tran cross_e when v(xconv0p.ea)=v(xconv0p.eb) rise=1 td=5n
.meas tran cross_h when v(xconv0p.ha)=v(xconv0p.hb) fall=1 td=5n
.meas tran stage1_ps param='1e12*(cross_d-rise_in_0p)'
.meas tran stage2_ps param='1e12*(cross_e-rise_in_0p)'
.meas tran inverter_ps param='1e12*(cross_h-rise_in_0p)'

.end
