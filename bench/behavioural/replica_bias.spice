* fitted stand-in: vbn carries vctrl, vhold one count above the bottom of the fine range
.subckt replica_bias vdd vss vctrl band3 band2 band1 band0 vbn vbp vhold vhold_level=0.56
Bvbn vbn 0 V = V(vctrl)
Bvbp vbp 0 V = 0.6
Bvhold vhold 0 V = vhold_level
.ends
