charge_pump fit bench: pump currents at N = 7 with and without boost and the equal-pulse offset, vctrl held at 0.5, 0.65, 0.85 and 1.1 V
.param boost_level=0 vset_level=0.85

Vdd vdd 0 {vdd}

* device under test into the real loop filter, vctrl held through 10 ohm
Xpump vdd 0 up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vctrl charge_pump
Xfilter vctrl 0 loop_filter
Vset vset 0 {vset_level}
Rset vset vctrl 10

* vhold from a 0.56 V source through 5 kohm, the output resistance allowed for replica_bias
Vhold vholdsrc 0 0.56
Rhold vholdsrc vhold 5k

* pfd-like drive through 1 kohm, 50 ps edges
* a 10 ns up pulse at 30 ns, a 10 ns dn pulse at 160 ns, then twenty equal 150 ps pairs every 10 ns from 325 ns
Vdrive_up up_src 0 PWL(0n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0
+ 325n 0 325.05n {vdd} 325.15n {vdd} 325.2n 0 335n 0 335.05n {vdd} 335.15n {vdd} 335.2n 0
+ 345n 0 345.05n {vdd} 345.15n {vdd} 345.2n 0 355n 0 355.05n {vdd} 355.15n {vdd} 355.2n 0
+ 365n 0 365.05n {vdd} 365.15n {vdd} 365.2n 0 375n 0 375.05n {vdd} 375.15n {vdd} 375.2n 0
+ 385n 0 385.05n {vdd} 385.15n {vdd} 385.2n 0 395n 0 395.05n {vdd} 395.15n {vdd} 395.2n 0
+ 405n 0 405.05n {vdd} 405.15n {vdd} 405.2n 0 415n 0 415.05n {vdd} 415.15n {vdd} 415.2n 0
+ 425n 0 425.05n {vdd} 425.15n {vdd} 425.2n 0 435n 0 435.05n {vdd} 435.15n {vdd} 435.2n 0
+ 445n 0 445.05n {vdd} 445.15n {vdd} 445.2n 0 455n 0 455.05n {vdd} 455.15n {vdd} 455.2n 0
+ 465n 0 465.05n {vdd} 465.15n {vdd} 465.2n 0 475n 0 475.05n {vdd} 475.15n {vdd} 475.2n 0
+ 485n 0 485.05n {vdd} 485.15n {vdd} 485.2n 0 495n 0 495.05n {vdd} 495.15n {vdd} 495.2n 0
+ 505n 0 505.05n {vdd} 505.15n {vdd} 505.2n 0 515n 0 515.05n {vdd} 515.15n {vdd} 515.2n 0)
Rdrive_up up_src up 1k
Vdrive_upb upb_src 0 PWL(0n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd}
+ 325n {vdd} 325.05n 0 325.15n 0 325.2n {vdd} 335n {vdd} 335.05n 0 335.15n 0 335.2n {vdd}
+ 345n {vdd} 345.05n 0 345.15n 0 345.2n {vdd} 355n {vdd} 355.05n 0 355.15n 0 355.2n {vdd}
+ 365n {vdd} 365.05n 0 365.15n 0 365.2n {vdd} 375n {vdd} 375.05n 0 375.15n 0 375.2n {vdd}
+ 385n {vdd} 385.05n 0 385.15n 0 385.2n {vdd} 395n {vdd} 395.05n 0 395.15n 0 395.2n {vdd}
+ 405n {vdd} 405.05n 0 405.15n 0 405.2n {vdd} 415n {vdd} 415.05n 0 415.15n 0 415.2n {vdd}
+ 425n {vdd} 425.05n 0 425.15n 0 425.2n {vdd} 435n {vdd} 435.05n 0 435.15n 0 435.2n {vdd}
+ 445n {vdd} 445.05n 0 445.15n 0 445.2n {vdd} 455n {vdd} 455.05n 0 455.15n 0 455.2n {vdd}
+ 465n {vdd} 465.05n 0 465.15n 0 465.2n {vdd} 475n {vdd} 475.05n 0 475.15n 0 475.2n {vdd}
+ 485n {vdd} 485.05n 0 485.15n 0 485.2n {vdd} 495n {vdd} 495.05n 0 495.15n 0 495.2n {vdd}
+ 505n {vdd} 505.05n 0 505.15n 0 505.2n {vdd} 515n {vdd} 515.05n 0 515.15n 0 515.2n {vdd})
Rdrive_upb upb_src upb 1k
Vdrive_dn dn_src 0 PWL(0n 0 160n 0 160.05n {vdd} 170n {vdd} 170.05n 0
+ 325n 0 325.05n {vdd} 325.15n {vdd} 325.2n 0 335n 0 335.05n {vdd} 335.15n {vdd} 335.2n 0
+ 345n 0 345.05n {vdd} 345.15n {vdd} 345.2n 0 355n 0 355.05n {vdd} 355.15n {vdd} 355.2n 0
+ 365n 0 365.05n {vdd} 365.15n {vdd} 365.2n 0 375n 0 375.05n {vdd} 375.15n {vdd} 375.2n 0
+ 385n 0 385.05n {vdd} 385.15n {vdd} 385.2n 0 395n 0 395.05n {vdd} 395.15n {vdd} 395.2n 0
+ 405n 0 405.05n {vdd} 405.15n {vdd} 405.2n 0 415n 0 415.05n {vdd} 415.15n {vdd} 415.2n 0
+ 425n 0 425.05n {vdd} 425.15n {vdd} 425.2n 0 435n 0 435.05n {vdd} 435.15n {vdd} 435.2n 0
+ 445n 0 445.05n {vdd} 445.15n {vdd} 445.2n 0 455n 0 455.05n {vdd} 455.15n {vdd} 455.2n 0
+ 465n 0 465.05n {vdd} 465.15n {vdd} 465.2n 0 475n 0 475.05n {vdd} 475.15n {vdd} 475.2n 0
+ 485n 0 485.05n {vdd} 485.15n {vdd} 485.2n 0 495n 0 495.05n {vdd} 495.15n {vdd} 495.2n 0
+ 505n 0 505.05n {vdd} 505.15n {vdd} 505.2n 0 515n 0 515.05n {vdd} 515.15n {vdd} 515.2n 0)
Rdrive_dn dn_src dn 1k
Vdrive_dnb dnb_src 0 PWL(0n {vdd} 160n {vdd} 160.05n 0 170n 0 170.05n {vdd}
+ 325n {vdd} 325.05n 0 325.15n 0 325.2n {vdd} 335n {vdd} 335.05n 0 335.15n 0 335.2n {vdd}
+ 345n {vdd} 345.05n 0 345.15n 0 345.2n {vdd} 355n {vdd} 355.05n 0 355.15n 0 355.2n {vdd}
+ 365n {vdd} 365.05n 0 365.15n 0 365.2n {vdd} 375n {vdd} 375.05n 0 375.15n 0 375.2n {vdd}
+ 385n {vdd} 385.05n 0 385.15n 0 385.2n {vdd} 395n {vdd} 395.05n 0 395.15n 0 395.2n {vdd}
+ 405n {vdd} 405.05n 0 405.15n 0 405.2n {vdd} 415n {vdd} 415.05n 0 415.15n 0 415.2n {vdd}
+ 425n {vdd} 425.05n 0 425.15n 0 425.2n {vdd} 435n {vdd} 435.05n 0 435.15n 0 435.2n {vdd}
+ 445n {vdd} 445.05n 0 445.15n 0 445.2n {vdd} 455n {vdd} 455.05n 0 455.15n 0 455.2n {vdd}
+ 465n {vdd} 465.05n 0 465.15n 0 465.2n {vdd} 475n {vdd} 475.05n 0 475.15n 0 475.2n {vdd}
+ 485n {vdd} 485.05n 0 485.15n 0 485.2n {vdd} 495n {vdd} 495.05n 0 495.15n 0 495.2n {vdd}
+ 505n {vdd} 505.05n 0 505.15n 0 505.2n {vdd} 515n {vdd} 515.05n 0 515.15n 0 515.2n {vdd})
Rdrive_dnb dnb_src dnb 1k

* controls, N = 7
Vdrive_boost boost_src 0 {boost_level*vdd}
Rdrive_boost boost_src boost 1k
Vdrive_nsel1 n_sel1_src 0 {vdd}
Rdrive_nsel1 n_sel1_src n_sel1 1k
Vdrive_nsel0 n_sel0_src 0 0
Rdrive_nsel0 n_sel0_src n_sel0 1k
Vdrive_pumpen pump_en_src 0 {vdd}
Rdrive_pumpen pump_en_src pump_en 1k
Vdrive_hold hold_src 0 0
Rdrive_hold hold_src hold 1k

* charge counter, 1 V a picocoulomb
* the counter integrates under the simulator's own step control, because trap leaves a point-to-point zigzag on
* the current through a zero-volt source and a measured integral then depends on where its window starts
Fcharge_set 0 charge_set Vset 1
Ccharge_set charge_set 0 1p
Rcharge_set charge_set 0 1e12

.option method=trap
.option klu

.control
set num_threads=1

* each boost setting and vctrl level starts from its own operating point
* a current is its pulse window less the baseline interpolated between 20 ns windows before and after the pulse
compose levels values 0.5 0.65 0.85 1.1
foreach boost 0 1
  alterparam boost_level = $boost
  let index = 0
  foreach tag 050 065 085 110
    let level_now = levels[index]
    alterparam vset_level = $&level_now
    reset
    tran 20p 550n 0 1n

    let qa_from = 0
    let qa_to = 0
    let qu_from = 0
    let qu_to = 0
    let qb_from = 0
    let qb_to = 0
    let qd_from = 0
    let qd_to = 0
    let qc_from = 0
    let qc_to = 0
    meas tran qa_from find v(charge_set) at=10n
    meas tran qa_to find v(charge_set) at=30n
    meas tran qu_from find v(charge_set) at=33n
    meas tran qu_to find v(charge_set) at=40n
    meas tran qb_from find v(charge_set) at=140n
    meas tran qb_to find v(charge_set) at=160n
    meas tran qd_from find v(charge_set) at=163n
    meas tran qd_to find v(charge_set) at=170n
    meas tran qc_from find v(charge_set) at=270n
    meas tran qc_to find v(charge_set) at=290n
    let qa = (qa_to - qa_from)*1e-12/20e-9
    let qu = (qu_to - qu_from)*1e-12/7e-9
    let qb = (qb_to - qb_from)*1e-12/20e-9
    let qd = (qd_to - qd_from)*1e-12/7e-9
    let qc = (qc_to - qc_from)*1e-12/20e-9
    let i_up = (qu - qa - (qb - qa)*0.1269)*1e6
    let i_dn = (qb + (qc - qb)*0.1269 - qd)*1e6
    echo "i_up_ua_n7_b{$boost}_v{$tag} = $&i_up"
    echo "i_dn_ua_n7_b{$boost}_v{$tag} = $&i_dn"

    * net charge of the equal pairs as a time offset at this setting's up current
    let qe_a_from = 0
    let qe_a_to = 0
    let qe_p_from = 0
    let qe_p_to = 0
    let qe_b_from = 0
    let qe_b_to = 0
    meas tran qe_a_from find v(charge_set) at=300n
    meas tran qe_a_to find v(charge_set) at=320n
    meas tran qe_p_from find v(charge_set) at=325n
    meas tran qe_p_to find v(charge_set) at=525n
    meas tran qe_b_from find v(charge_set) at=530n
    meas tran qe_b_to find v(charge_set) at=550n
    let qe_a = (qe_a_to - qe_a_from)*1e-12/20e-9
    let qe_p = (qe_p_to - qe_p_from)*1e-12/200e-9
    let qe_b = (qe_b_to - qe_b_from)*1e-12/20e-9
    let offset_now = (qe_p - (qe_a + qe_b)/2)*10e-9/(i_up*1e-6)*1e12
    echo "t_offset_ps_b{$boost}_v{$tag} = $&offset_now"
    if $boost = 0
      if index = 2
        echo "t_offset_ps = $&offset_now"
      end
    end
    let index = index + 1
  end
end

rusage time
.endc
.end
