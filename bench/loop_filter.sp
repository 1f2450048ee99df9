loop_filter bench: zero, pole and impedance at vctrl from an AC analysis
Vdd vdd 0 {vdd}

* voltage drive, the zero is the corner of the R-C1 branch
Vdrive vctrl_v 0 dc 0.85 ac 1
Xfilter_v vctrl_v 0 loop_filter

* current drive with the real pump and v-to-i on vctrl, pump idle at N = 7
Idrive 0 vctrl_i dc 0 ac 1
Vbias vbias 0 0.85
Rbias vbias vctrl_i 100meg
Xfilter_i vctrl_i 0 loop_filter
Xpump vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vhold vctrl_i charge_pump
Vhold vhold 0 0.56
Xbias vdd 0 vctrl_i vdd 0 0 0 vbn vbp vhold_unused replica_bias
* vbn and vbp are left without the ring, which only changes the bias cell's own nodes

.save all
.ac dec 100 10k 1g

.meas ac fz_hz when vdb(xfilter_v.vz)=-3.0103
.meas ac fz_mhz param='fz_hz*1e-6'
.meas ac z_10khz find vm(vctrl_i) at=10e3
.meas ac c_total_pf param='1e12/(2*3.14159265*10e3*z_10khz)'
.meas ac zr_100mhz find vr(vctrl_i) at=100e6
.meas ac zi_100mhz find vi(vctrl_i) at=100e6
.meas ac c2_pf param='-zi_100mhz/(zr_100mhz*zr_100mhz + zi_100mhz*zi_100mhz)/(2*3.14159265*100e6)*1e12'
.meas ac fp_mhz param='fz_mhz*c_total_pf/c2_pf'
.meas ac z_1mhz find vm(vctrl_i) at=1e6
.meas ac z_1mhz_kohm param='z_1mhz*1e-3'
.meas ac z_1mhz_rad find vp(vctrl_i) at=1e6
.meas ac z_1mhz_deg param='z_1mhz_rad*180/3.14159265'
.meas ac z_4mhz find vm(vctrl_i) at=4e6
.meas ac z_4mhz_kohm param='z_4mhz*1e-3'
.meas ac z_4mhz_rad find vp(vctrl_i) at=4e6
.meas ac z_4mhz_deg param='z_4mhz_rad*180/3.14159265'
