charge_pump bench: currents at three vctrl levels, matching, leakage, hold and lock-like pulse pairs
Vdd vdd 0 {vdd}

* device under test into the real loop filter
Xpump vdd 0 up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vpump charge_pump
Vpump vpump vctrl 0 $ pump current read at its own pin
Xfilter vctrl 0 loop_filter

* vctrl held through 10 ohm while measuring, released for the leakage, hold and lock-like runs
Vset vset 0 PWL(0n 0.45 870n 0.45 871n 0.85 1740n 0.85 1741n 1.25 2610n 1.25 2611n 0.85 3480n 0.85
+ 3481n 0.85 4350n 0.85 4351n 1.25 5220n 1.25 5221n 0.85 6090n 0.85 6091n 0.45 6960n 0.45
+ 6961n 0.85 7830n 0.85 7831n 0.85 8700n 0.85 8701n 0.85 10360n 0.85 10361n 1.2
+ 12400n 1.2 12400.05n 0.6 13290n 0.6 13290.05n 1 13780n 1 13780.05n 0.6 14670n 0.6 14670.05n 1
+ 15160n 1 15160.05n 0.6 15815n 0.6 15815.05n 1)
Sset vset vctrl connect 0 release_switch
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
Vconnect connect 0 PWL(0n 1 9310n 1 9310.05n 0 10360n 0 10360.05n 1 11360n 1 11360.05n 0
+ 12400n 0 12400.05n 1 13000n 1 13000.05n 0 13045n 0 13045.05n 1 13245n 1 13245.05n 0 13290n 0
+ 13290.05n 1 13490n 1 13490.05n 0 13535n 0 13535.05n 1 13735n 1 13735.05n 0 13780n 0 13780.05n 1
+ 14380n 1 14380.05n 0 14425n 0 14425.05n 1 14625n 1 14625.05n 0 14670n 0 14670.05n 1 14870n 1
+ 14870.05n 0 14915n 0 14915.05n 1 15115n 1 15115.05n 0 15160n 0 15160.05n 1 15760n 1 15760.05n 0
+ 15815n 0 15815.05n 1 16015n 1 16015.05n 0)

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
+ 9215.2n 0
+ 13010n 0 13010.05n {vdd} 13010.45n {vdd} 13010.5n 0 13020n 0 13020.05n {vdd} 13020.45n {vdd}
+ 13020.5n 0 13030n 0 13030.05n {vdd} 13030.45n {vdd} 13030.5n 0 13255.2n 0 13255.25n {vdd}
+ 13255.45n {vdd} 13255.5n 0 13265.2n 0 13265.25n {vdd} 13265.45n {vdd} 13265.5n 0 13275.2n 0
+ 13275.25n {vdd} 13275.45n {vdd} 13275.5n 0 13500n 0 13500.05n {vdd} 13500.45n {vdd} 13500.5n 0
+ 13510n 0 13510.05n {vdd} 13510.45n {vdd} 13510.5n 0 13520n 0 13520.05n {vdd} 13520.45n {vdd}
+ 13520.5n 0 13745.2n 0 13745.25n {vdd} 13745.45n {vdd} 13745.5n 0 13755.2n 0 13755.25n {vdd}
+ 13755.45n {vdd} 13755.5n 0 13765.2n 0 13765.25n {vdd} 13765.45n {vdd} 13765.5n 0 14390n 0
+ 14390.05n {vdd} 14390.45n {vdd} 14390.5n 0 14400n 0 14400.05n {vdd} 14400.45n {vdd} 14400.5n 0
+ 14410n 0 14410.05n {vdd} 14410.45n {vdd} 14410.5n 0 14635.2n 0 14635.25n {vdd} 14635.45n {vdd}
+ 14635.5n 0 14645.2n 0 14645.25n {vdd} 14645.45n {vdd} 14645.5n 0 14655.2n 0 14655.25n {vdd}
+ 14655.45n {vdd} 14655.5n 0 14880n 0 14880.05n {vdd} 14880.45n {vdd} 14880.5n 0 14890n 0
+ 14890.05n {vdd} 14890.45n {vdd} 14890.5n 0 14900n 0 14900.05n {vdd} 14900.45n {vdd} 14900.5n 0
+ 15125.2n 0 15125.25n {vdd} 15125.45n {vdd} 15125.5n 0 15135.2n 0 15135.25n {vdd} 15135.45n {vdd}
+ 15135.5n 0 15145.2n 0 15145.25n {vdd} 15145.45n {vdd} 15145.5n 0 15770n 0 15770.05n {vdd}
+ 15772.5n {vdd} 15772.55n 0)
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
+ 9215.2n {vdd}
+ 13010n {vdd} 13010.05n 0 13010.45n 0 13010.5n {vdd} 13020n {vdd} 13020.05n 0 13020.45n 0
+ 13020.5n {vdd} 13030n {vdd} 13030.05n 0 13030.45n 0 13030.5n {vdd} 13255.2n {vdd} 13255.25n 0
+ 13255.45n 0 13255.5n {vdd} 13265.2n {vdd} 13265.25n 0 13265.45n 0 13265.5n {vdd} 13275.2n {vdd}
+ 13275.25n 0 13275.45n 0 13275.5n {vdd} 13500n {vdd} 13500.05n 0 13500.45n 0 13500.5n {vdd}
+ 13510n {vdd} 13510.05n 0 13510.45n 0 13510.5n {vdd} 13520n {vdd} 13520.05n 0 13520.45n 0
+ 13520.5n {vdd} 13745.2n {vdd} 13745.25n 0 13745.45n 0 13745.5n {vdd} 13755.2n {vdd} 13755.25n 0
+ 13755.45n 0 13755.5n {vdd} 13765.2n {vdd} 13765.25n 0 13765.45n 0 13765.5n {vdd} 14390n {vdd}
+ 14390.05n 0 14390.45n 0 14390.5n {vdd} 14400n {vdd} 14400.05n 0 14400.45n 0 14400.5n {vdd}
+ 14410n {vdd} 14410.05n 0 14410.45n 0 14410.5n {vdd} 14635.2n {vdd} 14635.25n 0 14635.45n 0
+ 14635.5n {vdd} 14645.2n {vdd} 14645.25n 0 14645.45n 0 14645.5n {vdd} 14655.2n {vdd} 14655.25n 0
+ 14655.45n 0 14655.5n {vdd} 14880n {vdd} 14880.05n 0 14880.45n 0 14880.5n {vdd} 14890n {vdd}
+ 14890.05n 0 14890.45n 0 14890.5n {vdd} 14900n {vdd} 14900.05n 0 14900.45n 0 14900.5n {vdd}
+ 15125.2n {vdd} 15125.25n 0 15125.45n 0 15125.5n {vdd} 15135.2n {vdd} 15135.25n 0 15135.45n 0
+ 15135.5n {vdd} 15145.2n {vdd} 15145.25n 0 15145.45n 0 15145.5n {vdd} 15770n {vdd} 15770.05n 0
+ 15772.5n 0 15772.55n {vdd})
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
+ 9215.2n 0 9270n 0 9270.05n {vdd} 10360n {vdd} 10360.05n 0
+ 13010.2n 0 13010.25n {vdd} 13010.45n {vdd} 13010.5n 0 13020.2n 0 13020.25n {vdd} 13020.45n {vdd}
+ 13020.5n 0 13030.2n 0 13030.25n {vdd} 13030.45n {vdd} 13030.5n 0 13255n 0 13255.05n {vdd}
+ 13255.45n {vdd} 13255.5n 0 13265n 0 13265.05n {vdd} 13265.45n {vdd} 13265.5n 0 13275n 0
+ 13275.05n {vdd} 13275.45n {vdd} 13275.5n 0 13500.2n 0 13500.25n {vdd} 13500.45n {vdd} 13500.5n 0
+ 13510.2n 0 13510.25n {vdd} 13510.45n {vdd} 13510.5n 0 13520.2n 0 13520.25n {vdd} 13520.45n {vdd}
+ 13520.5n 0 13745n 0 13745.05n {vdd} 13745.45n {vdd} 13745.5n 0 13755n 0 13755.05n {vdd}
+ 13755.45n {vdd} 13755.5n 0 13765n 0 13765.05n {vdd} 13765.45n {vdd} 13765.5n 0 14390.2n 0
+ 14390.25n {vdd} 14390.45n {vdd} 14390.5n 0 14400.2n 0 14400.25n {vdd} 14400.45n {vdd} 14400.5n 0
+ 14410.2n 0 14410.25n {vdd} 14410.45n {vdd} 14410.5n 0 14635n 0 14635.05n {vdd} 14635.45n {vdd}
+ 14635.5n 0 14645n 0 14645.05n {vdd} 14645.45n {vdd} 14645.5n 0 14655n 0 14655.05n {vdd}
+ 14655.45n {vdd} 14655.5n 0 14880.2n 0 14880.25n {vdd} 14880.45n {vdd} 14880.5n 0 14890.2n 0
+ 14890.25n {vdd} 14890.45n {vdd} 14890.5n 0 14900.2n 0 14900.25n {vdd} 14900.45n {vdd} 14900.5n 0
+ 15125n 0 15125.05n {vdd} 15125.45n {vdd} 15125.5n 0 15135n 0 15135.05n {vdd} 15135.45n {vdd}
+ 15135.5n 0 15145n 0 15145.05n {vdd} 15145.45n {vdd} 15145.5n 0 16025n 0 16025.05n {vdd}
+ 16027.5n {vdd} 16027.55n 0)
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
+ 9215.2n {vdd} 9270n {vdd} 9270.05n 0 10360n 0 10360.05n {vdd}
+ 13010.2n {vdd} 13010.25n 0 13010.45n 0 13010.5n {vdd} 13020.2n {vdd} 13020.25n 0 13020.45n 0
+ 13020.5n {vdd} 13030.2n {vdd} 13030.25n 0 13030.45n 0 13030.5n {vdd} 13255n {vdd} 13255.05n 0
+ 13255.45n 0 13255.5n {vdd} 13265n {vdd} 13265.05n 0 13265.45n 0 13265.5n {vdd} 13275n {vdd}
+ 13275.05n 0 13275.45n 0 13275.5n {vdd} 13500.2n {vdd} 13500.25n 0 13500.45n 0 13500.5n {vdd}
+ 13510.2n {vdd} 13510.25n 0 13510.45n 0 13510.5n {vdd} 13520.2n {vdd} 13520.25n 0 13520.45n 0
+ 13520.5n {vdd} 13745n {vdd} 13745.05n 0 13745.45n 0 13745.5n {vdd} 13755n {vdd} 13755.05n 0
+ 13755.45n 0 13755.5n {vdd} 13765n {vdd} 13765.05n 0 13765.45n 0 13765.5n {vdd} 14390.2n {vdd}
+ 14390.25n 0 14390.45n 0 14390.5n {vdd} 14400.2n {vdd} 14400.25n 0 14400.45n 0 14400.5n {vdd}
+ 14410.2n {vdd} 14410.25n 0 14410.45n 0 14410.5n {vdd} 14635n {vdd} 14635.05n 0 14635.45n 0
+ 14635.5n {vdd} 14645n {vdd} 14645.05n 0 14645.45n 0 14645.5n {vdd} 14655n {vdd} 14655.05n 0
+ 14655.45n 0 14655.5n {vdd} 14880.2n {vdd} 14880.25n 0 14880.45n 0 14880.5n {vdd} 14890.2n {vdd}
+ 14890.25n 0 14890.45n 0 14890.5n {vdd} 14900.2n {vdd} 14900.25n 0 14900.45n 0 14900.5n {vdd}
+ 15125n {vdd} 15125.05n 0 15125.45n 0 15125.5n {vdd} 15135n {vdd} 15135.05n 0 15135.45n 0
+ 15135.5n {vdd} 15145n {vdd} 15145.05n 0 15145.45n 0 15145.5n {vdd} 16025n {vdd} 16025.05n 0
+ 16027.5n 0 16027.55n {vdd})
Rdrive_dnb dnb_src dnb 1k

* controls
Vdrive_boost boost_src 0 PWL(0n 0 4350n 0 4350.05n {vdd} 8700n {vdd} 8700.05n 0
+ 13780n 0 13780.05n {vdd} 15160n {vdd} 15160.05n 0)
Rdrive_boost boost_src boost 1k
Vdrive_nsel1 n_sel1_src 0 PWL(0n {vdd} 2610n {vdd} 2610.05n 0 4350n 0 4350.05n {vdd} 6960n {vdd} 6960.05n 0 8700n 0
+ 8700.05n {vdd})
Rdrive_nsel1 n_sel1_src n_sel1 1k
Vdrive_nsel0 n_sel0_src 0 PWL(0n 0 2610n 0 2610.05n {vdd} 3480n {vdd} 3480.05n 0 6960n 0 6960.05n {vdd} 7830n {vdd}
+ 7830.05n 0)
Rdrive_nsel0 n_sel0_src n_sel0 1k
Vdrive_pumpen pump_en_src 0 PWL(0n {vdd} 9260n {vdd} 9260.05n 0 10360n 0 10360.05n {vdd})
Rdrive_pumpen pump_en_src pump_en 1k
Vdrive_hold hold_src 0 PWL(0n 0 11370n 0 11370.05n {vdd} 12400n {vdd} 12400.05n 0)
Rdrive_hold hold_src hold 1k

.option method=trap
.tran 20p 16080n 0 1n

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
* lock-like pulse pairs every 10 ns into the released filter, 450 ps against 250 ps ending together
* the third pair of each case is measured, charge over its whole cycle and delays from the switch edge to the pin current
* for the lagging switch the step runs from full current to zero, so its 90% point is at a tenth of the current
.meas tran q_up_v06_b0_c integ i(vpump) from=13029n to=13039n
.meas tran q_fc_up_v06_b0 param='q_up_v06_b0_c*1e15'
.meas tran t_up_on50_up_v06_b0_s trig v(up) val='vdd/2' rise=1 td=13029.5n targ i(vpump) val=1.25e-05 rise=1 td=13030n
.meas tran t_up_on50_ps_up_v06_b0 param='t_up_on50_up_v06_b0_s*1e12'
.meas tran t_up_on90_up_v06_b0_s trig v(up) val='vdd/2' rise=1 td=13029.5n targ i(vpump) val=2.25e-05 rise=1 td=13030n
.meas tran t_up_on90_ps_up_v06_b0 param='t_up_on90_up_v06_b0_s*1e12'
.meas tran t_dn_on50_up_v06_b0_s trig v(dn) val='vdd/2' rise=1 td=13030.1n targ i(vpump) val=1.25e-05 fall=1 td=13030.2n
.meas tran t_dn_on50_ps_up_v06_b0 param='t_dn_on50_up_v06_b0_s*1e12'
.meas tran t_dn_on90_up_v06_b0_s trig v(dn) val='vdd/2' rise=1 td=13030.1n targ i(vpump) val=2.5e-06 fall=1 td=13030.2n
.meas tran t_dn_on90_ps_up_v06_b0 param='t_dn_on90_up_v06_b0_s*1e12'
.meas tran q_dn_v06_b0_c integ i(vpump) from=13274n to=13284n
.meas tran q_fc_dn_v06_b0 param='q_dn_v06_b0_c*1e15'
.meas tran t_dn_on50_dn_v06_b0_s trig v(dn) val='vdd/2' rise=1 td=13274.5n targ i(vpump) val=-1.25e-05 fall=1 td=13275n
.meas tran t_dn_on50_ps_dn_v06_b0 param='t_dn_on50_dn_v06_b0_s*1e12'
.meas tran t_dn_on90_dn_v06_b0_s trig v(dn) val='vdd/2' rise=1 td=13274.5n targ i(vpump) val=-2.25e-05 fall=1 td=13275n
.meas tran t_dn_on90_ps_dn_v06_b0 param='t_dn_on90_dn_v06_b0_s*1e12'
.meas tran t_up_on50_dn_v06_b0_s trig v(up) val='vdd/2' rise=1 td=13275.1n targ i(vpump) val=-1.25e-05 rise=1 td=13275.2n
.meas tran t_up_on50_ps_dn_v06_b0 param='t_up_on50_dn_v06_b0_s*1e12'
.meas tran t_up_on90_dn_v06_b0_s trig v(up) val='vdd/2' rise=1 td=13275.1n targ i(vpump) val=-2.5e-06 rise=1 td=13275.2n
.meas tran t_up_on90_ps_dn_v06_b0 param='t_up_on90_dn_v06_b0_s*1e12'
.meas tran q_up_v10_b0_c integ i(vpump) from=13519n to=13529n
.meas tran q_fc_up_v10_b0 param='q_up_v10_b0_c*1e15'
.meas tran t_up_on50_up_v10_b0_s trig v(up) val='vdd/2' rise=1 td=13519.5n targ i(vpump) val=1.25e-05 rise=1 td=13520n
.meas tran t_up_on50_ps_up_v10_b0 param='t_up_on50_up_v10_b0_s*1e12'
.meas tran t_up_on90_up_v10_b0_s trig v(up) val='vdd/2' rise=1 td=13519.5n targ i(vpump) val=2.25e-05 rise=1 td=13520n
.meas tran t_up_on90_ps_up_v10_b0 param='t_up_on90_up_v10_b0_s*1e12'
.meas tran t_dn_on50_up_v10_b0_s trig v(dn) val='vdd/2' rise=1 td=13520.1n targ i(vpump) val=1.25e-05 fall=1 td=13520.2n
.meas tran t_dn_on50_ps_up_v10_b0 param='t_dn_on50_up_v10_b0_s*1e12'
.meas tran t_dn_on90_up_v10_b0_s trig v(dn) val='vdd/2' rise=1 td=13520.1n targ i(vpump) val=2.5e-06 fall=1 td=13520.2n
.meas tran t_dn_on90_ps_up_v10_b0 param='t_dn_on90_up_v10_b0_s*1e12'
.meas tran q_dn_v10_b0_c integ i(vpump) from=13764n to=13774n
.meas tran q_fc_dn_v10_b0 param='q_dn_v10_b0_c*1e15'
.meas tran t_dn_on50_dn_v10_b0_s trig v(dn) val='vdd/2' rise=1 td=13764.5n targ i(vpump) val=-1.25e-05 fall=1 td=13765n
.meas tran t_dn_on50_ps_dn_v10_b0 param='t_dn_on50_dn_v10_b0_s*1e12'
.meas tran t_dn_on90_dn_v10_b0_s trig v(dn) val='vdd/2' rise=1 td=13764.5n targ i(vpump) val=-2.25e-05 fall=1 td=13765n
.meas tran t_dn_on90_ps_dn_v10_b0 param='t_dn_on90_dn_v10_b0_s*1e12'
.meas tran t_up_on50_dn_v10_b0_s trig v(up) val='vdd/2' rise=1 td=13765.1n targ i(vpump) val=-1.25e-05 rise=1 td=13765.2n
.meas tran t_up_on50_ps_dn_v10_b0 param='t_up_on50_dn_v10_b0_s*1e12'
.meas tran t_up_on90_dn_v10_b0_s trig v(up) val='vdd/2' rise=1 td=13765.1n targ i(vpump) val=-2.5e-06 rise=1 td=13765.2n
.meas tran t_up_on90_ps_dn_v10_b0 param='t_up_on90_dn_v10_b0_s*1e12'
.meas tran q_up_v06_b1_c integ i(vpump) from=14409n to=14419n
.meas tran q_fc_up_v06_b1 param='q_up_v06_b1_c*1e15'
.meas tran t_up_on50_up_v06_b1_s trig v(up) val='vdd/2' rise=1 td=14409.5n targ i(vpump) val=2.5e-05 rise=1 td=14410n
.meas tran t_up_on50_ps_up_v06_b1 param='t_up_on50_up_v06_b1_s*1e12'
.meas tran t_up_on90_up_v06_b1_s trig v(up) val='vdd/2' rise=1 td=14409.5n targ i(vpump) val=4.5e-05 rise=1 td=14410n
.meas tran t_up_on90_ps_up_v06_b1 param='t_up_on90_up_v06_b1_s*1e12'
.meas tran t_dn_on50_up_v06_b1_s trig v(dn) val='vdd/2' rise=1 td=14410.1n targ i(vpump) val=2.5e-05 fall=1 td=14410.2n
.meas tran t_dn_on50_ps_up_v06_b1 param='t_dn_on50_up_v06_b1_s*1e12'
.meas tran t_dn_on90_up_v06_b1_s trig v(dn) val='vdd/2' rise=1 td=14410.1n targ i(vpump) val=5e-06 fall=1 td=14410.2n
.meas tran t_dn_on90_ps_up_v06_b1 param='t_dn_on90_up_v06_b1_s*1e12'
.meas tran q_dn_v06_b1_c integ i(vpump) from=14654n to=14664n
.meas tran q_fc_dn_v06_b1 param='q_dn_v06_b1_c*1e15'
.meas tran t_dn_on50_dn_v06_b1_s trig v(dn) val='vdd/2' rise=1 td=14654.5n targ i(vpump) val=-2.5e-05 fall=1 td=14655n
.meas tran t_dn_on50_ps_dn_v06_b1 param='t_dn_on50_dn_v06_b1_s*1e12'
.meas tran t_dn_on90_dn_v06_b1_s trig v(dn) val='vdd/2' rise=1 td=14654.5n targ i(vpump) val=-4.5e-05 fall=1 td=14655n
.meas tran t_dn_on90_ps_dn_v06_b1 param='t_dn_on90_dn_v06_b1_s*1e12'
.meas tran t_up_on50_dn_v06_b1_s trig v(up) val='vdd/2' rise=1 td=14655.1n targ i(vpump) val=-2.5e-05 rise=1 td=14655.2n
.meas tran t_up_on50_ps_dn_v06_b1 param='t_up_on50_dn_v06_b1_s*1e12'
.meas tran t_up_on90_dn_v06_b1_s trig v(up) val='vdd/2' rise=1 td=14655.1n targ i(vpump) val=-5e-06 rise=1 td=14655.2n
.meas tran t_up_on90_ps_dn_v06_b1 param='t_up_on90_dn_v06_b1_s*1e12'
.meas tran q_up_v10_b1_c integ i(vpump) from=14899n to=14909n
.meas tran q_fc_up_v10_b1 param='q_up_v10_b1_c*1e15'
.meas tran t_up_on50_up_v10_b1_s trig v(up) val='vdd/2' rise=1 td=14899.5n targ i(vpump) val=2.5e-05 rise=1 td=14900n
.meas tran t_up_on50_ps_up_v10_b1 param='t_up_on50_up_v10_b1_s*1e12'
.meas tran t_up_on90_up_v10_b1_s trig v(up) val='vdd/2' rise=1 td=14899.5n targ i(vpump) val=4.5e-05 rise=1 td=14900n
.meas tran t_up_on90_ps_up_v10_b1 param='t_up_on90_up_v10_b1_s*1e12'
.meas tran t_dn_on50_up_v10_b1_s trig v(dn) val='vdd/2' rise=1 td=14900.1n targ i(vpump) val=2.5e-05 fall=1 td=14900.2n
.meas tran t_dn_on50_ps_up_v10_b1 param='t_dn_on50_up_v10_b1_s*1e12'
.meas tran t_dn_on90_up_v10_b1_s trig v(dn) val='vdd/2' rise=1 td=14900.1n targ i(vpump) val=5e-06 fall=1 td=14900.2n
.meas tran t_dn_on90_ps_up_v10_b1 param='t_dn_on90_up_v10_b1_s*1e12'
.meas tran q_dn_v10_b1_c integ i(vpump) from=15144n to=15154n
.meas tran q_fc_dn_v10_b1 param='q_dn_v10_b1_c*1e15'
.meas tran t_dn_on50_dn_v10_b1_s trig v(dn) val='vdd/2' rise=1 td=15144.5n targ i(vpump) val=-2.5e-05 fall=1 td=15145n
.meas tran t_dn_on50_ps_dn_v10_b1 param='t_dn_on50_dn_v10_b1_s*1e12'
.meas tran t_dn_on90_dn_v10_b1_s trig v(dn) val='vdd/2' rise=1 td=15144.5n targ i(vpump) val=-4.5e-05 fall=1 td=15145n
.meas tran t_dn_on90_ps_dn_v10_b1 param='t_dn_on90_dn_v10_b1_s*1e12'
.meas tran t_up_on50_dn_v10_b1_s trig v(up) val='vdd/2' rise=1 td=15145.1n targ i(vpump) val=-2.5e-05 rise=1 td=15145.2n
.meas tran t_up_on50_ps_dn_v10_b1 param='t_up_on50_dn_v10_b1_s*1e12'
.meas tran t_up_on90_dn_v10_b1_s trig v(up) val='vdd/2' rise=1 td=15145.1n targ i(vpump) val=-5e-06 rise=1 td=15145.2n
.meas tran t_up_on90_ps_dn_v10_b1 param='t_up_on90_dn_v10_b1_s*1e12'
* single 2.5 ns pulses at boost 0, up from 0.6 V and dn from 1.0 V so that the kick stays inside the vctrl range
.meas tran q_single_up_v06_c integ i(vpump) from=15769n to=15809n
.meas tran q_fc_single_up_v06 param='q_single_up_v06_c*1e15'
.meas tran t_up_on50_single_up_v06_s trig v(up) val='vdd/2' rise=1 td=15769.5n targ i(vpump) val=1.25e-05 rise=1 td=15770n
.meas tran t_up_on50_ps_single_up_v06 param='t_up_on50_single_up_v06_s*1e12'
.meas tran t_up_on90_single_up_v06_s trig v(up) val='vdd/2' rise=1 td=15769.5n targ i(vpump) val=2.25e-05 rise=1 td=15770n
.meas tran t_up_on90_ps_single_up_v06 param='t_up_on90_single_up_v06_s*1e12'
.meas tran t_up_off50_single_up_v06_s trig v(up) val='vdd/2' fall=1 td=15772n targ i(vpump) val=1.25e-05 fall=1 td=15772.4n
.meas tran t_up_off50_ps_single_up_v06 param='t_up_off50_single_up_v06_s*1e12'
.meas tran t_up_off90_single_up_v06_s trig v(up) val='vdd/2' fall=1 td=15772n targ i(vpump) val=2.5e-06 fall=1 td=15772.4n
.meas tran t_up_off90_ps_single_up_v06 param='t_up_off90_single_up_v06_s*1e12'
.meas tran q_single_dn_v10_c integ i(vpump) from=16024n to=16064n
.meas tran q_fc_single_dn_v10 param='q_single_dn_v10_c*1e15'
.meas tran t_dn_on50_single_dn_v10_s trig v(dn) val='vdd/2' rise=1 td=16024.5n targ i(vpump) val=-1.25e-05 fall=1 td=16025n
.meas tran t_dn_on50_ps_single_dn_v10 param='t_dn_on50_single_dn_v10_s*1e12'
.meas tran t_dn_on90_single_dn_v10_s trig v(dn) val='vdd/2' rise=1 td=16024.5n targ i(vpump) val=-2.25e-05 fall=1 td=16025n
.meas tran t_dn_on90_ps_single_dn_v10 param='t_dn_on90_single_dn_v10_s*1e12'
.meas tran t_dn_off50_single_dn_v10_s trig v(dn) val='vdd/2' fall=1 td=16027n targ i(vpump) val=-1.25e-05 rise=1 td=16027.4n
.meas tran t_dn_off50_ps_single_dn_v10 param='t_dn_off50_single_dn_v10_s*1e12'
.meas tran t_dn_off90_single_dn_v10_s trig v(dn) val='vdd/2' fall=1 td=16027n targ i(vpump) val=-2.5e-06 rise=1 td=16027.4n
.meas tran t_dn_off90_ps_single_dn_v10 param='t_dn_off90_single_dn_v10_s*1e12'
.end
