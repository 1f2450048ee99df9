charge_pump bench: currents at three vctrl levels, matching, leakage and hold
Vdd vdd 0 {vdd}

* device under test into the real loop filter
Xpump vdd 0 up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vctrl charge_pump
Xfilter vctrl 0 loop_filter

* vctrl held through 10 ohm while measuring, released for the leakage and hold runs
Vset vset 0 PWL(0n 0.45 870n 0.45 871n 0.85 1740n 0.85 1741n 1.25 2610n 1.25 2611n 0.85 3480n 0.85
+ 3481n 0.85 4350n 0.85 4351n 1.25 5220n 1.25 5221n 0.85 6090n 0.85 6091n 0.45 6960n 0.45
+ 6961n 0.85 7830n 0.85 7831n 0.85 8700n 0.85 8701n 0.85 10360n 0.85 10361n 1.2)
Sset vset vctrl connect 0 release_switch
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
Vconnect connect 0 PWL(0n 1 9310n 1 9310.05n 0 10360n 0 10360.05n 1 11360n 1 11360.05n 0)

* vhold from a 0.56 V source through 5 kohm, the output resistance allowed for replica_bias
Vhold vholdsrc 0 0.56
Rhold vholdsrc vhold 5k

* pfd-like drive through 1 kohm, 50 ps edges
Vdrive_up up_src 0 PWL(0n 0 600n 0 600.05n {vdd} 610n {vdd} 610.05n 0 1470n 0 1470.05n {vdd} 1480n {vdd}
+ 1480.05n 0 2340n 0 2340.05n {vdd} 2350n {vdd} 2350.05n 0 3210n 0 3210.05n {vdd} 3220n {vdd}
+ 3220.05n 0 4080n 0 4080.05n {vdd} 4090n {vdd} 4090.05n 0 4950n 0 4950.05n {vdd} 4960n {vdd}
+ 4960.05n 0 5820n 0 5820.05n {vdd} 5830n {vdd} 5830.05n 0 6690n 0 6690.05n {vdd} 6700n {vdd}
+ 6700.05n 0 7560n 0 7560.05n {vdd} 7570n {vdd} 7570.05n 0 8430n 0 8430.05n {vdd} 8440n {vdd}
+ 8440.05n 0 9025n 0 9025.05n {vdd} 9025.15n {vdd} 9025.2n 0 9035n 0 9035.05n {vdd} 9035.15n {vdd}
+ 9035.2n 0 9045n 0 9045.05n {vdd} 9045.15n {vdd} 9045.2n 0 9055n 0 9055.05n {vdd} 9055.15n {vdd}
+ 9055.2n 0 9065n 0 9065.05n {vdd} 9065.15n {vdd} 9065.2n 0 9075n 0 9075.05n {vdd} 9075.15n {vdd}
+ 9075.2n 0 9085n 0 9085.05n {vdd} 9085.15n {vdd} 9085.2n 0 9095n 0 9095.05n {vdd} 9095.15n {vdd}
+ 9095.2n 0 9105n 0 9105.05n {vdd} 9105.15n {vdd} 9105.2n 0 9115n 0 9115.05n {vdd} 9115.15n {vdd}
+ 9115.2n 0 9125n 0 9125.05n {vdd} 9125.15n {vdd} 9125.2n 0 9135n 0 9135.05n {vdd} 9135.15n {vdd}
+ 9135.2n 0 9145n 0 9145.05n {vdd} 9145.15n {vdd} 9145.2n 0 9155n 0 9155.05n {vdd} 9155.15n {vdd}
+ 9155.2n 0 9165n 0 9165.05n {vdd} 9165.15n {vdd} 9165.2n 0 9175n 0 9175.05n {vdd} 9175.15n {vdd}
+ 9175.2n 0 9185n 0 9185.05n {vdd} 9185.15n {vdd} 9185.2n 0 9195n 0 9195.05n {vdd} 9195.15n {vdd}
+ 9195.2n 0 9205n 0 9205.05n {vdd} 9205.15n {vdd} 9205.2n 0 9215n 0 9215.05n {vdd} 9215.15n {vdd}
+ 9215.2n 0)
Rdrive_up up_src up 1k
Vdrive_upb upb_src 0 PWL(0n {vdd} 600n {vdd} 600.05n 0 610n 0 610.05n {vdd} 1470n {vdd} 1470.05n 0 1480n 0
+ 1480.05n {vdd} 2340n {vdd} 2340.05n 0 2350n 0 2350.05n {vdd} 3210n {vdd} 3210.05n 0 3220n 0
+ 3220.05n {vdd} 4080n {vdd} 4080.05n 0 4090n 0 4090.05n {vdd} 4950n {vdd} 4950.05n 0 4960n 0
+ 4960.05n {vdd} 5820n {vdd} 5820.05n 0 5830n 0 5830.05n {vdd} 6690n {vdd} 6690.05n 0 6700n 0
+ 6700.05n {vdd} 7560n {vdd} 7560.05n 0 7570n 0 7570.05n {vdd} 8430n {vdd} 8430.05n 0 8440n 0
+ 8440.05n {vdd} 9025n {vdd} 9025.05n 0 9025.15n 0 9025.2n {vdd} 9035n {vdd} 9035.05n 0 9035.15n 0
+ 9035.2n {vdd} 9045n {vdd} 9045.05n 0 9045.15n 0 9045.2n {vdd} 9055n {vdd} 9055.05n 0 9055.15n 0
+ 9055.2n {vdd} 9065n {vdd} 9065.05n 0 9065.15n 0 9065.2n {vdd} 9075n {vdd} 9075.05n 0 9075.15n 0
+ 9075.2n {vdd} 9085n {vdd} 9085.05n 0 9085.15n 0 9085.2n {vdd} 9095n {vdd} 9095.05n 0 9095.15n 0
+ 9095.2n {vdd} 9105n {vdd} 9105.05n 0 9105.15n 0 9105.2n {vdd} 9115n {vdd} 9115.05n 0 9115.15n 0
+ 9115.2n {vdd} 9125n {vdd} 9125.05n 0 9125.15n 0 9125.2n {vdd} 9135n {vdd} 9135.05n 0 9135.15n 0
+ 9135.2n {vdd} 9145n {vdd} 9145.05n 0 9145.15n 0 9145.2n {vdd} 9155n {vdd} 9155.05n 0 9155.15n 0
+ 9155.2n {vdd} 9165n {vdd} 9165.05n 0 9165.15n 0 9165.2n {vdd} 9175n {vdd} 9175.05n 0 9175.15n 0
+ 9175.2n {vdd} 9185n {vdd} 9185.05n 0 9185.15n 0 9185.2n {vdd} 9195n {vdd} 9195.05n 0 9195.15n 0
+ 9195.2n {vdd} 9205n {vdd} 9205.05n 0 9205.15n 0 9205.2n {vdd} 9215n {vdd} 9215.05n 0 9215.15n 0
+ 9215.2n {vdd})
Rdrive_upb upb_src upb 1k
Vdrive_dn dn_src 0 PWL(0n 0 730n 0 730.05n {vdd} 740n {vdd} 740.05n 0 1600n 0 1600.05n {vdd} 1610n {vdd}
+ 1610.05n 0 2470n 0 2470.05n {vdd} 2480n {vdd} 2480.05n 0 3340n 0 3340.05n {vdd} 3350n {vdd}
+ 3350.05n 0 4210n 0 4210.05n {vdd} 4220n {vdd} 4220.05n 0 5080n 0 5080.05n {vdd} 5090n {vdd}
+ 5090.05n 0 5950n 0 5950.05n {vdd} 5960n {vdd} 5960.05n 0 6820n 0 6820.05n {vdd} 6830n {vdd}
+ 6830.05n 0 7690n 0 7690.05n {vdd} 7700n {vdd} 7700.05n 0 8560n 0 8560.05n {vdd} 8570n {vdd}
+ 8570.05n 0 9025n 0 9025.05n {vdd} 9025.15n {vdd} 9025.2n 0 9035n 0 9035.05n {vdd} 9035.15n {vdd}
+ 9035.2n 0 9045n 0 9045.05n {vdd} 9045.15n {vdd} 9045.2n 0 9055n 0 9055.05n {vdd} 9055.15n {vdd}
+ 9055.2n 0 9065n 0 9065.05n {vdd} 9065.15n {vdd} 9065.2n 0 9075n 0 9075.05n {vdd} 9075.15n {vdd}
+ 9075.2n 0 9085n 0 9085.05n {vdd} 9085.15n {vdd} 9085.2n 0 9095n 0 9095.05n {vdd} 9095.15n {vdd}
+ 9095.2n 0 9105n 0 9105.05n {vdd} 9105.15n {vdd} 9105.2n 0 9115n 0 9115.05n {vdd} 9115.15n {vdd}
+ 9115.2n 0 9125n 0 9125.05n {vdd} 9125.15n {vdd} 9125.2n 0 9135n 0 9135.05n {vdd} 9135.15n {vdd}
+ 9135.2n 0 9145n 0 9145.05n {vdd} 9145.15n {vdd} 9145.2n 0 9155n 0 9155.05n {vdd} 9155.15n {vdd}
+ 9155.2n 0 9165n 0 9165.05n {vdd} 9165.15n {vdd} 9165.2n 0 9175n 0 9175.05n {vdd} 9175.15n {vdd}
+ 9175.2n 0 9185n 0 9185.05n {vdd} 9185.15n {vdd} 9185.2n 0 9195n 0 9195.05n {vdd} 9195.15n {vdd}
+ 9195.2n 0 9205n 0 9205.05n {vdd} 9205.15n {vdd} 9205.2n 0 9215n 0 9215.05n {vdd} 9215.15n {vdd}
+ 9215.2n 0 9270n 0 9270.05n {vdd} 10360n {vdd} 10360.05n 0)
Rdrive_dn dn_src dn 1k
Vdrive_dnb dnb_src 0 PWL(0n {vdd} 730n {vdd} 730.05n 0 740n 0 740.05n {vdd} 1600n {vdd} 1600.05n 0 1610n 0
+ 1610.05n {vdd} 2470n {vdd} 2470.05n 0 2480n 0 2480.05n {vdd} 3340n {vdd} 3340.05n 0 3350n 0
+ 3350.05n {vdd} 4210n {vdd} 4210.05n 0 4220n 0 4220.05n {vdd} 5080n {vdd} 5080.05n 0 5090n 0
+ 5090.05n {vdd} 5950n {vdd} 5950.05n 0 5960n 0 5960.05n {vdd} 6820n {vdd} 6820.05n 0 6830n 0
+ 6830.05n {vdd} 7690n {vdd} 7690.05n 0 7700n 0 7700.05n {vdd} 8560n {vdd} 8560.05n 0 8570n 0
+ 8570.05n {vdd} 9025n {vdd} 9025.05n 0 9025.15n 0 9025.2n {vdd} 9035n {vdd} 9035.05n 0 9035.15n 0
+ 9035.2n {vdd} 9045n {vdd} 9045.05n 0 9045.15n 0 9045.2n {vdd} 9055n {vdd} 9055.05n 0 9055.15n 0
+ 9055.2n {vdd} 9065n {vdd} 9065.05n 0 9065.15n 0 9065.2n {vdd} 9075n {vdd} 9075.05n 0 9075.15n 0
+ 9075.2n {vdd} 9085n {vdd} 9085.05n 0 9085.15n 0 9085.2n {vdd} 9095n {vdd} 9095.05n 0 9095.15n 0
+ 9095.2n {vdd} 9105n {vdd} 9105.05n 0 9105.15n 0 9105.2n {vdd} 9115n {vdd} 9115.05n 0 9115.15n 0
+ 9115.2n {vdd} 9125n {vdd} 9125.05n 0 9125.15n 0 9125.2n {vdd} 9135n {vdd} 9135.05n 0 9135.15n 0
+ 9135.2n {vdd} 9145n {vdd} 9145.05n 0 9145.15n 0 9145.2n {vdd} 9155n {vdd} 9155.05n 0 9155.15n 0
+ 9155.2n {vdd} 9165n {vdd} 9165.05n 0 9165.15n 0 9165.2n {vdd} 9175n {vdd} 9175.05n 0 9175.15n 0
+ 9175.2n {vdd} 9185n {vdd} 9185.05n 0 9185.15n 0 9185.2n {vdd} 9195n {vdd} 9195.05n 0 9195.15n 0
+ 9195.2n {vdd} 9205n {vdd} 9205.05n 0 9205.15n 0 9205.2n {vdd} 9215n {vdd} 9215.05n 0 9215.15n 0
+ 9215.2n {vdd} 9270n {vdd} 9270.05n 0 10360n 0 10360.05n {vdd})
Rdrive_dnb dnb_src dnb 1k

* controls
Vdrive_boost boost_src 0 PWL(0n 0 4350n 0 4350.05n {vdd} 8700n {vdd} 8700.05n 0)
Rdrive_boost boost_src boost 1k
Vdrive_nsel1 n_sel1_src 0 PWL(0n {vdd} 2610n {vdd} 2610.05n 0 4350n 0 4350.05n {vdd} 6960n {vdd} 6960.05n 0 8700n 0
+ 8700.05n {vdd})
Rdrive_nsel1 n_sel1_src n_sel1 1k
Vdrive_nsel0 n_sel0_src 0 PWL(0n 0 2610n 0 2610.05n {vdd} 3480n {vdd} 3480.05n 0 6960n 0 6960.05n {vdd} 7830n {vdd}
+ 7830.05n 0)
Rdrive_nsel0 n_sel0_src n_sel0 1k
Vdrive_pumpen pump_en_src 0 PWL(0n {vdd} 9260n {vdd} 9260.05n 0 10360n 0 10360.05n {vdd})
Rdrive_pumpen pump_en_src pump_en 1k
Vdrive_hold hold_src 0 PWL(0n 0 11370n 0 11370.05n {vdd})
Rdrive_hold hold_src hold 1k

.option method=trap
.tran 20p 12360n 0 1n

* each case changes the setting, waits 600 ns, then gives a 10 ns up pulse and a 10 ns dn pulse 130 ns apart
* a current is its pulse window less the baseline interpolated between 20 ns windows before and after the pulse
.meas tran qa_n7_b0_v045 avg i(vset) from=580n to=600n
.meas tran qu_n7_b0_v045 avg i(vset) from=603n to=610n
.meas tran qb_n7_b0_v045 avg i(vset) from=710n to=730n
.meas tran qd_n7_b0_v045 avg i(vset) from=733n to=740n
.meas tran qc_n7_b0_v045 avg i(vset) from=840n to=860n
.meas tran i_up_ua_n7_b0_v045 param='(qu_n7_b0_v045 - qa_n7_b0_v045 - (qb_n7_b0_v045 - qa_n7_b0_v045)*0.1269)*1e6'
.meas tran i_dn_ua_n7_b0_v045 param='(qb_n7_b0_v045 + (qc_n7_b0_v045 - qb_n7_b0_v045)*0.1269 - qd_n7_b0_v045)*1e6'
.meas tran mismatch_pct_n7_b0_v045 param='200*(i_up_ua_n7_b0_v045 - i_dn_ua_n7_b0_v045)/(i_up_ua_n7_b0_v045 + i_dn_ua_n7_b0_v045)'
.meas tran qa_n7_b0_v085 avg i(vset) from=1450n to=1470n
.meas tran qu_n7_b0_v085 avg i(vset) from=1473n to=1480n
.meas tran qb_n7_b0_v085 avg i(vset) from=1580n to=1600n
.meas tran qd_n7_b0_v085 avg i(vset) from=1603n to=1610n
.meas tran qc_n7_b0_v085 avg i(vset) from=1710n to=1730n
.meas tran supply_n7_b0_v085 avg i(Vdd) from=1450n to=1470n
.meas tran power_uw_b0 param='-supply_n7_b0_v085*vdd*1e6'
.meas tran i_up_ua_n7_b0_v085 param='(qu_n7_b0_v085 - qa_n7_b0_v085 - (qb_n7_b0_v085 - qa_n7_b0_v085)*0.1269)*1e6'
.meas tran i_dn_ua_n7_b0_v085 param='(qb_n7_b0_v085 + (qc_n7_b0_v085 - qb_n7_b0_v085)*0.1269 - qd_n7_b0_v085)*1e6'
.meas tran mismatch_pct_n7_b0_v085 param='200*(i_up_ua_n7_b0_v085 - i_dn_ua_n7_b0_v085)/(i_up_ua_n7_b0_v085 + i_dn_ua_n7_b0_v085)'
.meas tran qa_n7_b0_v125 avg i(vset) from=2320n to=2340n
.meas tran qu_n7_b0_v125 avg i(vset) from=2343n to=2350n
.meas tran qb_n7_b0_v125 avg i(vset) from=2450n to=2470n
.meas tran qd_n7_b0_v125 avg i(vset) from=2473n to=2480n
.meas tran qc_n7_b0_v125 avg i(vset) from=2580n to=2600n
.meas tran i_up_ua_n7_b0_v125 param='(qu_n7_b0_v125 - qa_n7_b0_v125 - (qb_n7_b0_v125 - qa_n7_b0_v125)*0.1269)*1e6'
.meas tran i_dn_ua_n7_b0_v125 param='(qb_n7_b0_v125 + (qc_n7_b0_v125 - qb_n7_b0_v125)*0.1269 - qd_n7_b0_v125)*1e6'
.meas tran mismatch_pct_n7_b0_v125 param='200*(i_up_ua_n7_b0_v125 - i_dn_ua_n7_b0_v125)/(i_up_ua_n7_b0_v125 + i_dn_ua_n7_b0_v125)'
.meas tran qa_n6_b0_v085 avg i(vset) from=3190n to=3210n
.meas tran qu_n6_b0_v085 avg i(vset) from=3213n to=3220n
.meas tran qb_n6_b0_v085 avg i(vset) from=3320n to=3340n
.meas tran qd_n6_b0_v085 avg i(vset) from=3343n to=3350n
.meas tran qc_n6_b0_v085 avg i(vset) from=3450n to=3470n
.meas tran i_up_ua_n6_b0_v085 param='(qu_n6_b0_v085 - qa_n6_b0_v085 - (qb_n6_b0_v085 - qa_n6_b0_v085)*0.1269)*1e6'
.meas tran i_dn_ua_n6_b0_v085 param='(qb_n6_b0_v085 + (qc_n6_b0_v085 - qb_n6_b0_v085)*0.1269 - qd_n6_b0_v085)*1e6'
.meas tran mismatch_pct_n6_b0_v085 param='200*(i_up_ua_n6_b0_v085 - i_dn_ua_n6_b0_v085)/(i_up_ua_n6_b0_v085 + i_dn_ua_n6_b0_v085)'
.meas tran qa_n5_b0_v085 avg i(vset) from=4060n to=4080n
.meas tran qu_n5_b0_v085 avg i(vset) from=4083n to=4090n
.meas tran qb_n5_b0_v085 avg i(vset) from=4190n to=4210n
.meas tran qd_n5_b0_v085 avg i(vset) from=4213n to=4220n
.meas tran qc_n5_b0_v085 avg i(vset) from=4320n to=4340n
.meas tran i_up_ua_n5_b0_v085 param='(qu_n5_b0_v085 - qa_n5_b0_v085 - (qb_n5_b0_v085 - qa_n5_b0_v085)*0.1269)*1e6'
.meas tran i_dn_ua_n5_b0_v085 param='(qb_n5_b0_v085 + (qc_n5_b0_v085 - qb_n5_b0_v085)*0.1269 - qd_n5_b0_v085)*1e6'
.meas tran mismatch_pct_n5_b0_v085 param='200*(i_up_ua_n5_b0_v085 - i_dn_ua_n5_b0_v085)/(i_up_ua_n5_b0_v085 + i_dn_ua_n5_b0_v085)'
.meas tran qa_n7_b1_v125 avg i(vset) from=4930n to=4950n
.meas tran qu_n7_b1_v125 avg i(vset) from=4953n to=4960n
.meas tran qb_n7_b1_v125 avg i(vset) from=5060n to=5080n
.meas tran qd_n7_b1_v125 avg i(vset) from=5083n to=5090n
.meas tran qc_n7_b1_v125 avg i(vset) from=5190n to=5210n
.meas tran i_up_ua_n7_b1_v125 param='(qu_n7_b1_v125 - qa_n7_b1_v125 - (qb_n7_b1_v125 - qa_n7_b1_v125)*0.1269)*1e6'
.meas tran i_dn_ua_n7_b1_v125 param='(qb_n7_b1_v125 + (qc_n7_b1_v125 - qb_n7_b1_v125)*0.1269 - qd_n7_b1_v125)*1e6'
.meas tran mismatch_pct_n7_b1_v125 param='200*(i_up_ua_n7_b1_v125 - i_dn_ua_n7_b1_v125)/(i_up_ua_n7_b1_v125 + i_dn_ua_n7_b1_v125)'
.meas tran qa_n7_b1_v085 avg i(vset) from=5800n to=5820n
.meas tran qu_n7_b1_v085 avg i(vset) from=5823n to=5830n
.meas tran qb_n7_b1_v085 avg i(vset) from=5930n to=5950n
.meas tran qd_n7_b1_v085 avg i(vset) from=5953n to=5960n
.meas tran qc_n7_b1_v085 avg i(vset) from=6060n to=6080n
.meas tran supply_n7_b1_v085 avg i(Vdd) from=5800n to=5820n
.meas tran power_uw_b1 param='-supply_n7_b1_v085*vdd*1e6'
.meas tran i_up_ua_n7_b1_v085 param='(qu_n7_b1_v085 - qa_n7_b1_v085 - (qb_n7_b1_v085 - qa_n7_b1_v085)*0.1269)*1e6'
.meas tran i_dn_ua_n7_b1_v085 param='(qb_n7_b1_v085 + (qc_n7_b1_v085 - qb_n7_b1_v085)*0.1269 - qd_n7_b1_v085)*1e6'
.meas tran mismatch_pct_n7_b1_v085 param='200*(i_up_ua_n7_b1_v085 - i_dn_ua_n7_b1_v085)/(i_up_ua_n7_b1_v085 + i_dn_ua_n7_b1_v085)'
.meas tran qa_n7_b1_v045 avg i(vset) from=6670n to=6690n
.meas tran qu_n7_b1_v045 avg i(vset) from=6693n to=6700n
.meas tran qb_n7_b1_v045 avg i(vset) from=6800n to=6820n
.meas tran qd_n7_b1_v045 avg i(vset) from=6823n to=6830n
.meas tran qc_n7_b1_v045 avg i(vset) from=6930n to=6950n
.meas tran i_up_ua_n7_b1_v045 param='(qu_n7_b1_v045 - qa_n7_b1_v045 - (qb_n7_b1_v045 - qa_n7_b1_v045)*0.1269)*1e6'
.meas tran i_dn_ua_n7_b1_v045 param='(qb_n7_b1_v045 + (qc_n7_b1_v045 - qb_n7_b1_v045)*0.1269 - qd_n7_b1_v045)*1e6'
.meas tran mismatch_pct_n7_b1_v045 param='200*(i_up_ua_n7_b1_v045 - i_dn_ua_n7_b1_v045)/(i_up_ua_n7_b1_v045 + i_dn_ua_n7_b1_v045)'
.meas tran qa_n6_b1_v085 avg i(vset) from=7540n to=7560n
.meas tran qu_n6_b1_v085 avg i(vset) from=7563n to=7570n
.meas tran qb_n6_b1_v085 avg i(vset) from=7670n to=7690n
.meas tran qd_n6_b1_v085 avg i(vset) from=7693n to=7700n
.meas tran qc_n6_b1_v085 avg i(vset) from=7800n to=7820n
.meas tran i_up_ua_n6_b1_v085 param='(qu_n6_b1_v085 - qa_n6_b1_v085 - (qb_n6_b1_v085 - qa_n6_b1_v085)*0.1269)*1e6'
.meas tran i_dn_ua_n6_b1_v085 param='(qb_n6_b1_v085 + (qc_n6_b1_v085 - qb_n6_b1_v085)*0.1269 - qd_n6_b1_v085)*1e6'
.meas tran mismatch_pct_n6_b1_v085 param='200*(i_up_ua_n6_b1_v085 - i_dn_ua_n6_b1_v085)/(i_up_ua_n6_b1_v085 + i_dn_ua_n6_b1_v085)'
.meas tran qa_n5_b1_v085 avg i(vset) from=8410n to=8430n
.meas tran qu_n5_b1_v085 avg i(vset) from=8433n to=8440n
.meas tran qb_n5_b1_v085 avg i(vset) from=8540n to=8560n
.meas tran qd_n5_b1_v085 avg i(vset) from=8563n to=8570n
.meas tran qc_n5_b1_v085 avg i(vset) from=8670n to=8690n
.meas tran i_up_ua_n5_b1_v085 param='(qu_n5_b1_v085 - qa_n5_b1_v085 - (qb_n5_b1_v085 - qa_n5_b1_v085)*0.1269)*1e6'
.meas tran i_dn_ua_n5_b1_v085 param='(qb_n5_b1_v085 + (qc_n5_b1_v085 - qb_n5_b1_v085)*0.1269 - qd_n5_b1_v085)*1e6'
.meas tran mismatch_pct_n5_b1_v085 param='200*(i_up_ua_n5_b1_v085 - i_dn_ua_n5_b1_v085)/(i_up_ua_n5_b1_v085 + i_dn_ua_n5_b1_v085)'
* twenty equal 150 ps pulse pairs at 100 MHz, net charge as a time offset at the N = 7 current
.meas tran qe_a avg i(vset) from=9000n to=9020n
.meas tran qe_p avg i(vset) from=9025n to=9225n
.meas tran qe_b avg i(vset) from=9230n to=9250n
.meas tran t_offset_ps param='(qe_p - (qe_a + qe_b)/2)*10e-9/(i_up_ua_n7_b0_v085*1e-6)*1e12'
* pump off with dn stuck high and vctrl released
.meas tran vl_0 find v(vctrl) at=9320n
.meas tran vl_1 find v(vctrl) at=10320n
.meas tran drift_mv param='(vl_1 - vl_0)*1e3'
* hold from 1.2 V into the filter, time to within 10 mV of 0.56 V
.meas tran t_hold_s trig v(hold) val='vdd/2' rise=1 targ v(vctrl) val=0.57 td=11360n fall=1
.meas tran t_hold_ns param='t_hold_s*1e9'
.meas tran mismatch_max_pct param='max(max(max(max(max(max(max(max(max(abs(mismatch_pct_n7_b0_v045), abs(mismatch_pct_n7_b0_v085)), abs(mismatch_pct_n7_b0_v125)), abs(mismatch_pct_n6_b0_v085)), abs(mismatch_pct_n5_b0_v085)), abs(mismatch_pct_n7_b1_v125)), abs(mismatch_pct_n7_b1_v085)), abs(mismatch_pct_n7_b1_v045)), abs(mismatch_pct_n6_b1_v085)), abs(mismatch_pct_n5_b1_v085))'
.end
