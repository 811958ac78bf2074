import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import design_point as dp  # noqa: E402


def test_design_filter_is_the_trimmed_tau2_and_b():
    assert dp.R * dp.C1 == pytest.approx(dp.TAU2)
    assert dp.C1 / dp.C2 == pytest.approx(40)


def test_pump_current_puts_the_loop_at_r0():
    # 4 x 32 x 51.25 pF / (150 MHz/V x 5 kohm x 0.25 us x 50 pF)
    icp = dp.pump_current(150e6, r=5e3, c1=50e-12, c2=1.25e-12, gain=1.0)
    assert icp == pytest.approx(699.7e-6, rel=1e-3)
    assert dp.loop_r(icp, 150e6, r=5e3, c1=50e-12, c2=1.25e-12, gain=1.0) == pytest.approx(4.0)


def test_icp_r_carries_across_corners_and_tau2_sets_r():
    assert dp.pump_current(150e6, r=5e3) * 5e3 == pytest.approx(dp.pump_current(150e6, r=4e3) * 4e3)
    icp = dp.pump_current(150e6)
    # the same Icp R with a shorter R C1 gives a proportionally smaller r
    assert dp.loop_r(icp, 150e6) == pytest.approx(4.0 * dp.R * dp.C1 / dp.TAU2)


def test_lower_delivered_gain_asks_for_more_current():
    assert dp.pump_current(150e6, gain=0.5) == pytest.approx(2 * dp.pump_current(150e6, gain=1.0))
    icp = dp.pump_current(150e6, tau2=dp.R * dp.C1, gain=1.0)
    assert dp.loop_r(icp, 150e6, gain=0.5) == pytest.approx(2.0)


def test_pump_current_is_inverse_to_kvco():
    assert dp.pump_current(100e6) / dp.pump_current(200e6) == pytest.approx(2.0)


def test_noise_bandwidth_of_the_design_point():
    assert dp.noise_bandwidth(4.0, tau2=0.25e-6) == pytest.approx(10e6)
    assert dp.noise_bandwidth(4.0, tau2=0.5e-6) == pytest.approx(5e6)


def test_bandwidth_of_the_perfect_loop():
    # With no C2 and no sampling the loop is the perfect second-order one: damping 1 and
    # wn = 2 / tau2 give a -3 dB bandwidth of wn sqrt(3 + sqrt(10)) / (2 pi).
    icp = dp.pump_current(150e6, r=5e3, c1=50e-12, c2=50e-21)
    bandwidth, peaking = dp.closed_loop(icp, 150e6, r=5e3, c1=50e-12, c2=50e-21)
    assert bandwidth == pytest.approx(8e6 * math.sqrt(3 + math.sqrt(10)) / (2 * math.pi), rel=2e-3)
    assert 1.0 < peaking < 1.4


def test_c2_and_sampling_raise_peaking():
    icp = dp.pump_current(150e6)
    plain = dp.closed_loop(icp, 150e6)
    sampled = dp.closed_loop(icp, 150e6, fref=150e6)
    assert sampled[1] > plain[1]
    assert sampled[0] > plain[0]


def test_pump_code_rounds_and_clips_both_ways():
    assert dp.pump_code(dp.IU_TT * 20) == 11
    assert dp.pump_code(dp.IU_TT * 20.6) == 12
    assert dp.pump_code(1e-6) == 0
    assert dp.pump_code(2e-3) == 31


def test_design_table(capsys):
    assert dp.main(["--kvco", "150"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["r"]) == pytest.approx(4.0, rel=1e-3)
    # Icp R = r0 N (1 + 1/b) / (Kvco tau2) at the trimmed tau2
    assert float(printed["icp_r_v"]) == pytest.approx(4 * 32 * 1.025 / (dp.GAIN * 150e6 * dp.TAU2), rel=0.01)
    assert float(printed["code"]) == float(printed["logic_code"])


def test_count_difference_known():
    # 150 MHz/V over 0.4 V is 60 MHz of oscillator, 30 MHz of I phase, for 256 / 150 MHz
    assert dp.count_difference(150e6) == pytest.approx(51.2)


def test_kcode_known_and_gives_the_design_code():
    # 4 x 32 x 1.025 x 102.4 / (1 x 0.25 us x 0.1 V x 300 MHz)
    assert dp.kcode(c1=40e-12, c2=1e-12, gain=1.0, iu_r=0.1) == pytest.approx(1791.0, rel=1e-3)
    for kvco in (110e6, 150e6, 190e6):
        icp = dp.pump_current(kvco)
        assert dp.logic_code(dp.count_difference(kvco)) == dp.pump_code(icp * dp.R, dp.IU_R)


def test_kcode_constant_is_the_slow_corners():
    assert round(dp.kcode(c1=40.31e-12, c2=0.923e-12)) == pytest.approx(dp.KCODE, abs=1)
    # 147 MHz/V at ss gives the design code, 170.6 MHz/V at tt a smaller one
    assert dp.logic_code(dp.count_difference(147e6), dp.KCODE) == 17
    assert dp.logic_code(dp.count_difference(170.6e6), dp.KCODE) == 14


def test_logic_code_falls_as_the_count_rises():
    k = 1800.0
    assert dp.logic_code(50.0, k) == 27
    assert dp.logic_code(100.0, k) == 9
    assert dp.logic_code(20.0, k) == 31
    with pytest.raises(dp.DesignError):
        dp.logic_code(0, k)


LOGS = {
    "vco": "kvco_mhz_per_v = 120\nkvco_step_ratio = 0.98\nvctrl_load_pf = 0.5\n",
    "pump": "small_gain_min = 0.96\nicp_c17_ua = 450\ncout_ff = 300\n",
    "lpf": "r_kohm = 5.2\nc1_pf = 50\nvctrl_self_pf = 0.1\n",
}


def test_measured_values_reach_the_design():
    inputs = dp.measured(LOGS)
    assert inputs["kvco"] == pytest.approx(120e6)
    assert inputs["c1"] == pytest.approx(50e-12)
    assert inputs["c2"] == pytest.approx(0.9e-12)
    assert inputs["gain"] == pytest.approx(0.96 * 0.98)
    # 450 uA over 26 units at R = 0.25 us / 50 pF
    assert inputs["iu_r"] == pytest.approx(450e-6 / 26 * 5e3)
    table = dp.design(inputs["kvco"], inputs["c1"], inputs["c2"], inputs["gain"], inputs["iu_r"])
    assert table["r"] == pytest.approx(4.0)
    assert table["tau2_us"] == pytest.approx(0.25)
    assert table["r_kohm"] == pytest.approx(5.0)
    assert table["icp_r_v"] == pytest.approx(4 * 32 * (50.9 / 50) / (0.96 * 0.98 * 120e6 * 0.25e-6), rel=1e-3)


def write_runs(root, logs):
    for bench, text in logs.items():
        folder = root / "spec" / bench / "ss"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def test_runs_folder(tmp_path, capsys):
    write_runs(tmp_path, LOGS)
    assert dp.main(["--runs", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["b"]) == pytest.approx(50 / 0.9, rel=1e-3)
    assert float(printed["r"]) == pytest.approx(4.0, rel=1e-3)


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert dp.main(["--runs", str(tmp_path / "absent")]) == 1
    broken = dict(LOGS, pump="small_gain_min = 0.96\nvctrl_load_pf = 0.3\n")
    write_runs(tmp_path / "a", broken)
    assert dp.main(["--runs", str(tmp_path / "a")]) == 1
    garbled = dict(LOGS, lpf="r_kohm = 5.2\nc1_pf = fifty\nvctrl_self_pf = 0.1\n")
    write_runs(tmp_path / "b", garbled)
    assert dp.main(["--runs", str(tmp_path / "b")]) == 1
    negative = dict(LOGS, vco="kvco_mhz_per_v = -120\nkvco_step_ratio = 0.98\nvctrl_load_pf = 0.5\n")
    write_runs(tmp_path / "c", negative)
    assert dp.main(["--runs", str(tmp_path / "c")]) == 1
    assert dp.main(["--kvco", "-5"]) == 1


def test_lock_slope_of_a_straight_curve_is_d():
    # 50 counts over 0.4 V, wherever the target sits on the line
    assert dp.lock_slope_count(4071, 2048, 4121) == pytest.approx(50.0)
    assert dp.lock_slope_count(4063, 2044, 4113) == pytest.approx(50.0)


def test_lock_slope_follows_the_bend_both_ways():
    # D = 50 and C = -10 about M = 4076: f(x) = 4076 + 25 x - 5 x^2 in steps of 0.2 V
    low, middle, high = 4046, 2038, 4096
    # 2 x 2048 is reached at x = 1, where the slope is 15 a step, 30 over 0.4 V
    assert dp.lock_slope_count(low, middle, high) == pytest.approx(30.0)
    # at the middle hold the slope is D, below it steeper
    assert dp.lock_slope_count(low, middle, high, target=2038) == pytest.approx(50.0)
    assert dp.lock_slope_count(low, middle, high, target=2028) == pytest.approx(math.sqrt(2500 + 8 * -10 * -20))
    # the same shape mirrored steepens upwards
    assert dp.lock_slope_count(4056, 2038, 4106, target=2048) == pytest.approx(math.sqrt(2500 + 8 * 10 * 20))


def test_lock_slope_refuses_a_curve_that_does_not_rise():
    with pytest.raises(dp.DesignError):
        dp.lock_slope_count(4100, 2048, 4150)
    with pytest.raises(dp.DesignError):
        dp.lock_slope_count(4000, 2049, 4098)
    with pytest.raises(dp.DesignError):
        # D 190, C -170: the parabola turns over 40 counts short of the target
        dp.lock_slope_count(3900, 2040, 4090, target=2060)


def test_kcode_with_the_lock_level_slope_gives_the_design_code():
    # The design point's Kvco is the local slope where the loop locks, so a count built from it
    # through the logic's parabola gives the design code at any lock level.
    for kvco in (110e6, 147e6, 190e6):
        d = dp.count_difference(kvco)
        # a curve bent by C = -d / 4, with the target placed so that the local slope there is d
        curve = -d / 4
        x = 0.6
        gain = 2 * (d / 2 - x * curve)
        mid = 4096 - (x * gain / 2 + x * x * curve / 2)
        low, high = mid - gain / 2 + curve / 2, mid + gain / 2 + curve / 2
        slope = dp.lock_slope_count(low, mid / 2, high)
        assert slope == pytest.approx(d, rel=1e-9)
        assert dp.logic_code(slope) == dp.pump_code(dp.pump_current(kvco) * dp.R, dp.IU_R)
