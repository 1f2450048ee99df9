.subckt charge_pump vdd vss up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vctrl
* enable decode
* hold also idles the units, so the pump never works against the hold switch
XMIholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAenpa enb pump_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAenpb enb holdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAenna enb pump_en naen vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAennb naen holdb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIenp en enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIenn en enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOselpa nosel n_sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOselpb sel5 n_sel0 nosel vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOselna sel5 n_sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOselnb sel5 n_sel0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIselp sel6 sel5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIseln sel6 sel5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAen6pa en6b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAen6pb en6b sel6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAen6na en6b en naen6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAen6nb naen6 sel6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIen6p en6 en6b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIen6n en6 en6b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAen7pa en7b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAen7pb en7b n_sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAen7na en7b en naen7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAen7nb naen7 n_sel1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIen7p en7 en7b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIen7n en7 en7b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost decode
XMAbstpa en_boostb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbstpb en_boostb boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbstna en_boostb en nabst vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbstnb nabst boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbstp en_boost en_boostb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbstn en_boost en_boostb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAbst6pa en_boost6b en_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbst6pb en_boost6b sel6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbst6na en_boost6b en_boost nabst6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbst6nb nabst6 sel6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbst6p en_boost6 en_boost6b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbst6n en_boost6 en_boost6b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAbst7pa en_boost7b en_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbst7pb en_boost7b n_sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbst7na en_boost7b en_boost nabst7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAbst7nb nabst7 n_sel1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbst7p en_boost7 en_boost7b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIbst7n en_boost7 en_boost7b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch drives
* every group takes up and dn through gates of its own, so an idle unit keeps its dummy switch on and never reaches vctrl
* the drives are sized so that the vctrl switch of a unit closes about as its dummy switch opens
XMDupa up_onb up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDupb up_onb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDuna up_onb up nu vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the up switch gates down fast
XMDunb nu en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDxpa px enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDxpb up_on upb px vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so the dummy switch opens as the up switch closes
XMDxna up_on upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDxnb up_on enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDdpa pd enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDdpb dn_on dnb pd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDdna dn_on dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDdnb dn_on enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDypa dn_onb dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDypb dn_onb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDyna dn_onb dn ny vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDynb ny en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMDu6pa up_on6b up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu6pb up_on6b en6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu6na up_on6b up nu6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDu6nb nu6 en6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx6pa px6 en6b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx6pb up_on6 upb px6 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx6na up_on6 upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx6nb up_on6 en6b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd6pa pd6 en6b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd6pb dn_on6 dnb pd6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd6na dn_on6 dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDd6nb dn_on6 en6b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDy6pa dn_on6b dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy6pb dn_on6b en6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy6na dn_on6b dn ny6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy6nb ny6 en6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMDu7pa up_on7b up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu7pb up_on7b en7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu7na up_on7b up nu7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDu7nb nu7 en7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx7pa px7 en7b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx7pb up_on7 upb px7 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx7na up_on7 upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx7nb up_on7 en7b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd7pa pd7 en7b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd7pb dn_on7 dnb pd7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd7na dn_on7 dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDd7nb dn_on7 en7b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDy7pa dn_on7b dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy7pb dn_on7b en7 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy7na dn_on7b dn ny7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy7nb ny7 en7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMDu_boostpa up_on_boostb up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu_boostpb up_on_boostb en_boost vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu_boostna up_on_boostb up nu_boost vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDu_boostnb nu_boost en_boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx_boostpa px_boost en_boostb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx_boostpb up_on_boost upb px_boost vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx_boostna up_on_boost upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx_boostnb up_on_boost en_boostb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boostpa pd_boost en_boostb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boostpb dn_on_boost dnb pd_boost vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boostna dn_on_boost dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDd_boostnb dn_on_boost en_boostb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDy_boostpa dn_on_boostb dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boostpb dn_on_boostb en_boost vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boostna dn_on_boostb dn ny_boost vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boostnb ny_boost en_boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMDu_boost6pa up_on_boost6b up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu_boost6pb up_on_boost6b en_boost6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu_boost6na up_on_boost6b up nu_boost6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDu_boost6nb nu_boost6 en_boost6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx_boost6pa px_boost6 en_boost6b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx_boost6pb up_on_boost6 upb px_boost6 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx_boost6na up_on_boost6 upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx_boost6nb up_on_boost6 en_boost6b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boost6pa pd_boost6 en_boost6b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boost6pb dn_on_boost6 dnb pd_boost6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boost6na dn_on_boost6 dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDd_boost6nb dn_on_boost6 en_boost6b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDy_boost6pa dn_on_boost6b dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boost6pb dn_on_boost6b en_boost6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boost6na dn_on_boost6b dn ny_boost6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boost6nb ny_boost6 en_boost6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMDu_boost7pa up_on_boost7b up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu_boost7pb up_on_boost7b en_boost7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDu_boost7na up_on_boost7b up nu_boost7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDu_boost7nb nu_boost7 en_boost7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx_boost7pa px_boost7 en_boost7b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx_boost7pb up_on_boost7 upb px_boost7 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDx_boost7na up_on_boost7 upb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDx_boost7nb up_on_boost7 en_boost7b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boost7pa pd_boost7 en_boost7b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boost7pb dn_on_boost7 dnb pd_boost7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDd_boost7na dn_on_boost7 dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDd_boost7nb dn_on_boost7 en_boost7b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDy_boost7pa dn_on_boost7b dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boost7pb dn_on_boost7b en_boost7 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boost7na dn_on_boost7b dn ny_boost7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDy_boost7nb ny_boost7 en_boost7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier tail bias
* the tails take their current from a resistor of their own, so the reference loop cannot start in its off state
XRT0 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=75 $ about 300 kohm in all
XRT1 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=75
XRT2 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=75
XRT3 rt3 vbtn vss sky130_fd_pr__res_high_po w=0.35 l=75
XMT0 vbtn vbtn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 4 uA
XMT1 vbtp vbtn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 vbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference voltage, 0.4 vdd
XRD0 vdd rd1 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRD1 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRD2 rd2 vref vss sky130_fd_pr__res_high_po w=0.35 l=80
XRD3 vref rd4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRD4 rd4 vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* reference current, vref over 200 kohm
XMR0 vfb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 3.6 uA, which the base and boost sources mirror at 0.6 and 1.21
XRA0 vfb ra1 vss sky130_fd_pr__res_high_po w=1 l=60.4 $ 20 kohm unit, as in loop_filter
XRA1 ra1 ra2 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA2 ra2 ra3 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA3 ra3 ra4 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA4 ra4 ra5 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA5 ra5 ra6 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA6 ra6 ra7 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA7 ra7 ra8 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA8 ra8 ra9 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRA9 ra9 vss vss sky130_fd_pr__res_high_po w=1 l=60.4

* reference amplifier
XMR1 ro1 vfb rtail vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for vref near 0.7 V
XMR2 vbp vref rtail vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 ro1 ro1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 vbp ro1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5 rtail vbtp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the reference loop

* sink bias, wide-swing cascode
XMB0 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB1 vbn vcn nbs vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 nbs vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets about 0.3 V across the sinks under the narrow cascodes
* bypass both gate lines, because a long single pulse drives the dummy node to a rail and the idle sinks kick their gates
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* units
* each unit has a base and a boost source and sink, both biased all the time, and pump_en, hold, n_sel and boost
* only choose which of them the drives above may switch onto vctrl

* unit 1
* a base unit carries 0.6 of the reference, which centres the injection-mode bandwidth over the corners
* W and L both scale, by 0.75 and 1.31, because narrow fingers alone raise the pfet current well above the nfet's
XMU1p sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 2.1 uA and never switched, two fingers halve the drain on sp
XMU1u vctrl up_onb sp1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ runs saturated over most of the range, so sp barely follows vctrl
XMU1x dummy up_on sp1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1d vctrl dn_on sn1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt, least charge on sn
XMU1y dummy dn_onb sn1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1c sn1 vcn sc1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode keeps the sink flat over vctrl, narrow for a light sn
XMU1n sc1 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8 $ 3.7% above the pfet's ratio, so that dn matches up

* unit 1 boost
* a boost unit carries 1.21 of the reference, so that base and boost together centre the fallback bandwidth over
* Kvco's corner spread, and W and L both change, by 1.1 and 0.9, for the same reason as in the base unit
XMU1bp sq1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU1bu vctrl up_on_boostb sq1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1bx dummy up_on_boost sq1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1bd vctrl dn_on_boost sm1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1by dummy dn_on_boostb sm1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1bc sm1 vcn sc1b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1bn sc1b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35 $ 0.8% below the pfet's ratio, the net sink of the idle boost units that centres the equal-pulse offsets

* unit 2
XMU2p sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMU2u vctrl up_onb sp2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2x dummy up_on sp2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2d vctrl dn_on sn2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2y dummy dn_onb sn2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2c sn2 vcn sc2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2n sc2 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* unit 2 boost
XMU2bp sq2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU2bu vctrl up_on_boostb sq2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2bx dummy up_on_boost sq2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2bd vctrl dn_on_boost sm2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2by dummy dn_on_boostb sm2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2bc sm2 vcn sc2b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2bn sc2b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35

* unit 3
XMU3p sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMU3u vctrl up_onb sp3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3x dummy up_on sp3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3d vctrl dn_on sn3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3y dummy dn_onb sn3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3c sn3 vcn sc3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3n sc3 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* unit 3 boost
XMU3bp sq3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU3bu vctrl up_on_boostb sq3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3bx dummy up_on_boost sq3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3bd vctrl dn_on_boost sm3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3by dummy dn_on_boostb sm3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3bc sm3 vcn sc3b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3bn sc3b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35

* unit 4
XMU4p sp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMU4u vctrl up_onb sp4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4x dummy up_on sp4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4d vctrl dn_on sn4 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4y dummy dn_onb sn4 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4c sn4 vcn sc4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4n sc4 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* unit 4 boost
XMU4bp sq4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU4bu vctrl up_on_boostb sq4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4bx dummy up_on_boost sq4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4bd vctrl dn_on_boost sm4 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4by dummy dn_on_boostb sm4 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4bc sm4 vcn sc4b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4bn sc4b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35

* unit 5
XMU5p sp5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMU5u vctrl up_onb sp5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5x dummy up_on sp5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5d vctrl dn_on sn5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU5y dummy dn_onb sn5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU5c sn5 vcn sc5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5n sc5 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* unit 5 boost
XMU5bp sq5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU5bu vctrl up_on_boostb sq5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5bx dummy up_on_boost sq5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5bd vctrl dn_on_boost sm5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU5by dummy dn_on_boostb sm5 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU5bc sm5 vcn sc5b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU5bn sc5b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35

* unit 6
XMU6p sp6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMU6u vctrl up_on6b sp6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU6x dummy up_on6 sp6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU6d vctrl dn_on6 sn6 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU6y dummy dn_on6b sn6 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU6c sn6 vcn sc6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU6n sc6 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* unit 6 boost
XMU6bp sq6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU6bu vctrl up_on_boost6b sq6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU6bx dummy up_on_boost6 sq6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU6bd vctrl dn_on_boost6 sm6 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU6by dummy dn_on_boost6b sm6 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU6bc sm6 vcn sc6b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU6bn sc6b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35

* unit 7
XMU7p sp7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=5.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMU7u vctrl up_on7b sp7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7x dummy up_on7 sp7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7d vctrl dn_on7 sn7 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU7y dummy dn_on7b sn7 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU7c sn7 vcn sc7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU7n sc7 vbn vss vss sky130_fd_pr__nfet_01v8 W=3.11 L=5.25 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* unit 7 boost
XMU7bp sq7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.84 L=3.6 nf=2 ad=1.2818 as=2.5636 pd=9.42 ps=18.84
XMU7bu vctrl up_on_boost7b sq7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7bx dummy up_on_boost7 sq7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7bd vctrl dn_on_boost7 sm7 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU7by dummy dn_on_boost7b sm7 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU7bc sm7 vcn sc7b vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU7bn sc7b vbn vss vss sky130_fd_pr__nfet_01v8 W=4.385 L=3.6 nf=1 ad=1.2716 as=1.2716 pd=9.35 ps=9.35

* dummy node follower, n input
XMF1 fn1 vctrl fntail vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, little load on vctrl
XMF2 dummy dummy fntail vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3 fn1 fn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF4 dummy fn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF5 fntail vbtn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 8 uA

* dummy node follower, p input
* the two followers share the dummy node so that one of them covers each end of the vctrl range
XMF6 fp1 vctrl fptail vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF7 dummy dummy fptail vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF8 fp1 fp1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF9 dummy fp1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF10 fptail vbtp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 8 uA
XCDM dummy vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF holds the dummy node during long pulses

* hold switch
XMH0 vctrl hold vhold vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 vctrl holdb vhold vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_vctrl vctrl vss 5f
.ends
