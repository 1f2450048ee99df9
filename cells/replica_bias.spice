.subckt replica_bias vdd vss vctrl band3 band2 band1 band0 vbn vbp vhold

* band code complements
XMbp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* master current
XMm pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units of 3 uA
XRm pb vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* band current units
XMu vbn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.5 L=2 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ sets band 0 near 370 MHz
XMu0 vbn pb us0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus0 us0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu1 vbn pb us1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMus1 us1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2 vbn pb us2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMus2 us2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu3 vbn pb us3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMus3 us3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fine v-to-i
XMf1 df vctrl xf vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low vgs, knee below 0.45 V
XMfb df pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.6 uA
XRf xf vss vss sky130_fd_pr__res_high_po w=0.35 l=35 $ sets kvco near 100 MHz/V
XMf2 xf df vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, so the 2:1 ratio holds as xf moves
XMf3 vbn df vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold level
XMh1 hr hr xh vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMf1
XMhb hr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRh xh vss vss sky130_fd_pr__res_high_po w=0.35 l=42
XMhu xh pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one count above the bottom of the fine range

* hold buffer
* Two stages, because the filter's zero resistor draws up to 20 uA while its capacitor settles,
* and a single-stage buffer would leave tens of millivolts of error on vctrl.
XMt bt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa ba vhold bt vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb bo hr bt vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc ba ba vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd bo ba vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo vhold bo vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the filter charge
XMs vhold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCc bo vhold sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* tail reference
XMn vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn0 vbn vbn ns0 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMns0 ns0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1 vbn vbn ns1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMns1 ns1 band1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 vbn vbn ns2 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMns2 ns2 band2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3 vbn vbn ns3 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMns3 ns3 band3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica half stage
XMrl rd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.04 L=0.5 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMrl0 rd vbp rl0 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrls0 rl0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrl1 rd vbp rl1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrls1 rl1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrl2 rd vbp rl2 vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrls2 rl2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrl3 rd vbp rl3 vdd sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.5 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMrls3 rl3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMra rd vdd rt vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrb vdd sref rt vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrt rt vbn vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMrt0 rt vbn rs0 vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrs0 rs0 band0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrt1 rt vbn rs1 vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrs1 rs1 band1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrt2 rt vbn rs2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrs2 rs2 band2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrt3 rt vbn rs3 vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrs3 rs3 band3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* swing reference
* The ring pair never steers fully, so the ring swing is about 0.42 of the replica drop.
* The drop is set to 0.98 V at tt (0.456 vdd below vdd) to give the ring 0.40 V.
XRs1 vdd sref vss sky130_fd_pr__res_high_po w=0.35 l=107.8
XRs2 sref vss vss sky130_fd_pr__res_high_po w=0.35 l=90.2

* swing amplifier
XMe nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMen nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMet et nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1 e1 rd et vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe2 e2 sref et vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 e2 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 vbp e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 e4 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 e4 e4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5 vbp e4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp vbp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the swing loop
XCr rd vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ keeps the servo second pole clean

cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_vhold vhold vss 10f
.ends
