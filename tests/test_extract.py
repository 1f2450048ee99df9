import math
from pathlib import Path

import pytest

from model import extract
from model.fit import FitError

TABLE = (Path(__file__).parent / "cases" / "ring_band_table.txt").read_text()


def figures():
    return {
        "corner": {"vdd": 1.8},
        "replica_bias": {"vhold_v_band7": 0.55, "hold_settle_ns_from_top": 89.2},
        "charge_pump": {"i_up_ua_n7_b0_v085": 24.0, "i_dn_ua_n7_b0_v085": 26.0, "i_up_ua_n7_b1_v085": 49.0,
                        "i_dn_ua_n7_b1_v085": 51.0, "t_offset_ps": -10.0},
        "loop_filter": {"c_total_pf": 2.7, "c2_pf": 0.2, "fz_mhz": 1 / (2 * math.pi * 40e3 * 2.5e-12) / 1e6},
        "injection": {"beta_late": 0.17, "beta_early": 0.24, "aligned_shift_ps": -4.0},
        "pulse_gen": {"step_ps": 20.0, "delay_ps_code0": 630.0, "delay_ps_code8": 790.0, "ref_pfd_to_centre_ps": 490.0,
                      "strobe_to_centre_ps": 330.0, "conv_fall_ps": 280.0},
        "ring": {f"t_fb_ps_b{band:02d}": 500.0 + band for band in range(16)},
        "retime_ff": {"offset_ps_m5": -5.0, "q_m5": 0.0, "offset_ps_m1": -1.0, "q_m1": 0.0,
                      "offset_ps_p1": 1.0, "q_p1": 1.0, "offset_ps_p5": 5.0, "q_p5": 1.0},
        "pfd": {"window_delay_ps": 1150.0},
    }


def test_fit_from_block_figures():
    fit = extract.fit_from_figures("tt", figures(), TABLE)
    assert fit.band_kvco_hz_per_v[0] == pytest.approx(100e6, rel=1e-6, abs=0)
    assert fit.band_f_hold_hz[0] == pytest.approx(380e6 + 100e6 * 0.1, rel=1e-6, abs=0)
    assert fit.band_f_hold_hz[15] == pytest.approx((380 + 42 * 15) * 1e6 + 10e6, rel=1e-6, abs=0)
    assert fit.r_ohm == pytest.approx(40e3, rel=1e-6, abs=0)
    assert fit.c1_f == pytest.approx(2.5e-12, rel=1e-6, abs=0) and fit.c2_f == pytest.approx(0.2e-12, rel=1e-6, abs=0)
    assert fit.i_pump_a == pytest.approx(25e-6, rel=1e-6, abs=0) and fit.i_pump_boost_a == pytest.approx(50e-6, rel=1e-6, abs=0)
    assert fit.injection_share(-50e-12) == pytest.approx(0.17, rel=1e-6, abs=0)
    assert fit.injection_share(50e-12) == pytest.approx(0.24, rel=1e-6, abs=0)
    assert fit.ref_pfd_delay_s == pytest.approx(1280e-12, rel=1e-6, abs=0)
    assert fit.feedback_delay_s(3) == pytest.approx(503e-12, rel=1e-6, abs=0)
    assert fit.flop_offset_s == pytest.approx((330 - 280 + 0) * 1e-12, rel=1e-6, abs=0)
    values = figures()
    values["retime_ff"]["offset_ps_p5"] = 7.0
    values["retime_ff"]["q_p1"] = 0.0
    assert extract.fit_from_figures("tt", values, TABLE).flop_offset_s == pytest.approx((330 - 280 + 4) * 1e-12, rel=1e-6, abs=0)
    assert fit.pump_offset_s == pytest.approx(-10e-12, rel=1e-6, abs=0)
    # 89.2 ns to within 10 mV from 1.25 V down to 0.55 V is 4.25 time constants
    assert fit.hold_tau_s == pytest.approx(89.2e-9 / math.log(0.70 / 0.01), rel=1e-6, abs=0)


def test_flop_threshold_either_way_round_and_across_a_dead_band():
    values = figures()
    assert extract.flop_threshold_s(values) == pytest.approx(0.0, abs=1e-15)
    values["retime_ff"].update({"q_m5": 1.0, "q_m1": 1.0, "q_p1": 0.0, "q_p5": 0.0})
    assert extract.flop_threshold_s(values) == pytest.approx(0.0, abs=1e-15)
    # inside its dead band the flop keeps the level of the cycle before
    values["retime_ff"].update({"q_m5": 0.0, "q_m1": 1.0, "q_p1": 0.0, "q_p5": 1.0})
    assert extract.flop_threshold_s(values) == pytest.approx(0.0, abs=1e-15)
    values["retime_ff"].update({"offset_ps_p5": 7.0})
    assert extract.flop_threshold_s(values) == pytest.approx(1e-12, rel=1e-6, abs=0)
    values["retime_ff"].update({"q_p5": 0.0, "q_m1": 0.0})
    with pytest.raises(FitError, match="same level"):
        extract.flop_threshold_s(values)


def test_ring_deck_band_figures_are_preferred():
    values = figures()
    for band in range(16):
        values["ring"][f"f_hold_mhz_b{band:02d}"] = 400.0 + 40 * band
        values["ring"][f"kvco_b{band:02d}"] = 90.0
    fit = extract.fit_from_figures("tt", values, "")
    assert fit.band_f_hold_hz[3] == pytest.approx(520e6, rel=1e-6, abs=0)
    assert fit.band_kvco_hz_per_v[3] == pytest.approx(90e6, rel=1e-6, abs=0)
    del values["ring"]["kvco_b07"]
    with pytest.raises(FitError, match="kvco_b07"):
        extract.fit_from_figures("tt", values, "")


@pytest.mark.parametrize("name, value", [("f_hold_mhz_b05", 0.0), ("f_hold_mhz_b05", -410.0), ("kvco_b05", 0.0),
                                         ("kvco_b05", -90.0)])
def test_ring_deck_band_figure_not_above_zero_fails(name, value):
    values = figures()
    for band in range(16):
        values["ring"][f"f_hold_mhz_b{band:02d}"] = 400.0 + 40 * band
        values["ring"][f"kvco_b{band:02d}"] = 90.0
    values["ring"][name] = value
    with pytest.raises(FitError, match="band 5"):
        extract.fit_from_figures("tt", values, "")


@pytest.mark.parametrize("old, new", [("4.600000e+02", "3.700000e+02"), ("4.200000e+02", "0.000000e+00")])
def test_band_table_with_no_gain_or_no_oscillation_fails(old, new):
    with pytest.raises(FitError, match="band 0"):
        extract.fit_from_figures("tt", figures(), TABLE.replace(old, new, 1))


@pytest.mark.parametrize("bench, name", [("pulse_gen", "step_ps"), ("injection", "beta_late"), ("pfd", "window_delay_ps")])
def test_missing_or_failed_figure_fails(bench, name):
    values = figures()
    values[bench][name] = math.nan
    with pytest.raises(FitError, match="failed"):
        extract.fit_from_figures("tt", values, TABLE)
    del values[bench][name]
    with pytest.raises(FitError, match=name):
        extract.fit_from_figures("tt", values, TABLE)


def test_garbled_or_short_band_table_fails():
    with pytest.raises(FitError, match="no fbot"):
        extract.band_table_from_print("ngspice-45 done\n")
    lines = TABLE.split("\n")
    short = "\n".join(line for line in lines if not line.startswith("9\t"))
    with pytest.raises(FitError, match="bands"):
        extract.band_table_from_print(short)
    garbled = TABLE.replace("3.800000e+02", "3.8x0e+02")
    with pytest.raises(FitError):
        extract.band_table_from_print(garbled)


def test_feedback_delay_from_the_ring_deck_by_band():
    loaded = extract.fit_from_figures("tt", figures(), TABLE)
    assert loaded.feedback_delay_s(3) == pytest.approx(503e-12, rel=1e-6, abs=0)
    assert loaded.feedback_delay_s(15) == pytest.approx(515e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("value", [0.0, float("nan"), None])
def test_feedback_delay_missing_in_one_band_fails(value):
    values = figures()
    if value is None:
        del values["ring"]["t_fb_ps_b07"]
    else:
        values["ring"]["t_fb_ps_b07"] = value
    with pytest.raises(FitError):
        extract.fit_from_figures("tt", values, TABLE)
