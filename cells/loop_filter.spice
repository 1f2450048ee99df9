.subckt loop_filter vctrl vss
* zero resistor, two 20 kohm units
XR1 vctrl rmid vss sky130_fd_pr__res_high_po w=1 l=60.4 $ same unit as the pump reference resistor
XR2 rmid vz vss sky130_fd_pr__res_high_po w=1 l=60.4

* integrating and ripple capacitors, bottom plate on vss
XC1A vz vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ two plates of 1.25 pF
XC1B vz vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=8.35 l=8.35 $ 0.145 pF, the pump output and the v-to-i gate bring the rest of 0.2 pF
.ends
