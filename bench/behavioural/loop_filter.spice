* fitted stand-in: ideal R and C of the first-cut filter
.subckt loop_filter vctrl vss
Rzero vctrl zero 40k
Cone zero vss 2.5p
Ctwo vctrl vss 0.2p
.ends
