charge_pump sweep bench: pump currents and up/dn mismatch at N = 7 over the vctrl range, with and without boost, and pump power
.param boost_level=0
.param level_code=85

Vdd vdd 0 {vdd}

* device under test into the real loop filter, vctrl held through 10 ohm
Xpump vdd 0 up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vctrl charge_pump
Xfilter vctrl 0 loop_filter
Vset vset 0 {level_code/100}
Rset vset vctrl 10

* vhold from a 0.56 V source through 5 kohm, the output resistance allowed for replica_bias
Vhold vholdsrc 0 0.56
Rhold vholdsrc vhold 5k

* pfd-like drive through 1 kohm, 50 ps edges, a 10 ns up pulse at 30 ns and a 10 ns dn pulse at 160 ns
Vdrive_up up_src 0 PWL(0n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
Rdrive_up up_src up 1k
Vdrive_upb upb_src 0 PWL(0n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
Rdrive_upb upb_src upb 1k
Vdrive_dn dn_src 0 PWL(0n 0 160n 0 160.05n {vdd} 170n {vdd} 170.05n 0)
Rdrive_dn dn_src dn 1k
Vdrive_dnb dnb_src 0 PWL(0n {vdd} 160n {vdd} 160.05n 0 170n 0 170.05n {vdd})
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
let mismatch_max_pct = 0

* every setting starts from its own operating point
* a current is its pulse window less the baseline interpolated between 20 ns windows before and after the pulse
foreach boost 0 1
  foreach level 045 085 125
    alterparam boost_level = $boost
    alterparam level_code = $level
    reset
    tran 20p 300n 0 1n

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
    let mismatch = 200*(i_up - i_dn)/(i_up + i_dn)
    echo "i_up_ua_n7_b{$boost}_v{$level} = $&i_up"
    echo "i_dn_ua_n7_b{$boost}_v{$level} = $&i_dn"
    echo "mismatch_pct_n7_b{$boost}_v{$level} = $&mismatch"
    if abs(mismatch) > mismatch_max_pct
      let mismatch_max_pct = abs(mismatch)
    end

    * supply of the idle pump
    if $level = 085
      let supply = 0
      meas tran supply avg i(Vdd) from=10n to=30n
      let power = -supply*v(vdd)[0]*1e6
      echo "power_uw_b{$boost} = $&power"
    end
  end
end
echo "mismatch_max_pct = $&mismatch_max_pct"

rusage time
.endc
.end
