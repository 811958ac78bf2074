import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import fit  # noqa: E402
import held  # noqa: E402
import phase_loop  # noqa: E402
from ngspice_run import BenchError  # noqa: E402
from test_fit import fitted_case  # noqa: E402


def linear_case(hz_per_v=200e6, at_050=4.7e9):
    values = fitted_case()
    for band in range(16):
        for level in fit.GRID:
            values[f"vco_f_b{band:02d}_v{round(level * 100):03d}"] = at_050 - 40e6 * band + hz_per_v * (level - 0.5)
    return values


def run(band, code, rtrim, level=0.85):
    return {"band": band, "code": code, "rtrim": rtrim, "vctrl_lock": level}


# HEADER

def test_header_at_sets_the_one_temp_line(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* ss\n.include /x/models.spice\n.temp 125\n.param vdd=1.71\n")
    copy = held.header_at(source, -40, tmp_path / "cold.spice")
    assert copy.read_text() == "* ss\n.include /x/models.spice\n.temp -40\n.param vdd=1.71\n"
    assert source.read_text().count(".temp 125") == 1


@pytest.mark.parametrize("text", ["* ss\n.param vdd=1.71\n", ".temp 125\n.temp 27\n"])
def test_header_at_refuses_no_or_two_temp_lines(tmp_path, text):
    source = tmp_path / "header.spice"
    source.write_text(text)
    with pytest.raises(held.HeldError):
        held.header_at(source, -40, tmp_path / "cold.spice")


# LOCK LEVEL

def test_lock_level_of_a_straight_curve():
    # band 0 reads 4.7 GHz at 0.5 V and rises 200 MHz/V, so 4.8 GHz lies at 1.0 V
    assert held.lock_level(linear_case(), 0, 150e6) == pytest.approx(1.0, abs=1e-9)
    # band 2 is 80 MHz lower, so 4.8 GHz lies 0.4 V higher
    assert held.lock_level(linear_case(), 2, 147.5e6) == pytest.approx(0.5 + (4.72e9 - 4.62e9) / 200e6, abs=1e-9)


def test_lock_level_interpolates_between_points():
    # band 7 of the parabola: 4.79525 GHz at 0.70 V and 4.804 GHz at 0.75 V
    level = held.lock_level(fitted_case(), 7, 150e6)
    assert level == pytest.approx(0.70 + 0.05 * (4.8e9 - 4.79525e9) / (4.804e9 - 4.79525e9), abs=1e-9)


def test_held_sets_aside_a_reference_that_would_lose_lock():
    points, lost = held.held(linear_case(), {150e6: run(0, 20, 10), 4.85e9 / 32: run(0, 20, 10)})
    assert list(points) == [150e6] and list(lost) == [4.85e9 / 32]
    assert "would not hold lock" in lost[4.85e9 / 32]


def test_lock_level_outside_the_curve_fails():
    values = linear_case()
    # band 0 ends at 4.83 GHz at 1.15 V and band 15 starts at 4.1 GHz
    with pytest.raises(held.HeldError, match="would not hold lock"):
        held.lock_level(values, 0, 4.85e9 / 32)
    with pytest.raises(held.HeldError, match="would not hold lock"):
        held.lock_level(values, 15, 150e6)
    with pytest.raises(held.HeldError):
        held.lock_level(linear_case(hz_per_v=-200e6, at_050=4.9e9), 0, 150e6)


# OPERATING POINTS

def test_both_ways_of_holding_give_their_own_figures():
    cold_fit, hot_fit = linear_case(hz_per_v=220e6), linear_case(hz_per_v=120e6, at_050=4.74e9)
    cold_runs = {150e6: run(0, 24, 10, 0.95)}
    hot_runs = {150e6: run(1, 12, 3, 0.90)}
    on_hot = held.held(hot_fit, cold_runs)[0][150e6]
    on_cold = held.held(cold_fit, hot_runs)[0][150e6]

    # the cold codes on the hot curve: band 0 reaches 4.8 GHz at 0.5 + 60/120 V
    assert (on_hot["band"], on_hot["code"], on_hot["rtrim"]) == (0, 24, 10)
    assert on_hot["level"] == pytest.approx(1.0, abs=1e-9)
    # the hot codes on the cold curve: band 1 reads 4.66 GHz at 0.5 V
    assert (on_cold["band"], on_cold["code"], on_cold["rtrim"]) == (1, 12, 3)
    assert on_cold["level"] == pytest.approx(0.5 + 140e6 / 220e6, abs=1e-9)

    expected_hot = phase_loop.response(fit.loop_at(hot_fit, 0, 24, 10, 1.0, 150e6))
    expected_cold = phase_loop.response(fit.loop_at(cold_fit, 1, 12, 3, 0.5 + 140e6 / 220e6, 150e6))
    assert on_hot["response"][1:3] == pytest.approx(expected_hot)
    assert on_cold["response"][1:3] == pytest.approx(expected_cold)
    assert on_hot["response"][0].kvco == pytest.approx(120e6)
    assert on_cold["response"][0].kvco == pytest.approx(220e6)
    assert on_hot["response"][1] != pytest.approx(on_cold["response"][1], rel=0.05)


def test_calibrated_keeps_the_lock_level_of_the_run():
    values = fitted_case()
    point = held.calibrated(values, {150e6: run(7, 20, 10, 0.80)})[150e6]
    assert point["level"] == 0.80
    assert point["response"][1:3] == pytest.approx(phase_loop.response(fit.loop_at(values, 7, 20, 10, 0.80, 150e6)))
    # the continuous-time bandwidth leaves out the sampling delay, so it is the lower
    assert point["response"][3] < point["response"][1]


def test_figures_and_worst_pick_either_order():
    values = linear_case()
    low, high = run(0, 6, 10), run(0, 31, 10)
    first = held.figures(held.held(values, {150e6: low, 150.5e6: high})[0])
    second = held.figures(held.held(values, {150.5e6: high, 150e6: low})[0])
    assert first == pytest.approx(second)
    assert first["bw_min_mhz"] < first["bw_max_mhz"]

    slow = {"bw_min_mhz": 2.8, "bw_max_mhz": 4.1, "peaking_db": 1.9}
    fast = {"bw_min_mhz": 4.0, "bw_max_mhz": 6.8, "peaking_db": 1.2}
    expected = {"bw_min_mhz": 2.8, "bw_max_mhz": 6.8, "peaking_db": 1.9}
    assert held.worst(slow, fast) == expected and held.worst(fast, slow) == expected
    with pytest.raises(held.HeldError):
        held.figures({})


@pytest.mark.parametrize("name", ["vco_step_ratio", "lpf_c1_pf", "vco_f_b00_v095", "pump_up_ua_v085"])
def test_a_missing_case_value_fails(name):
    values = linear_case()
    del values[name]
    with pytest.raises(BenchError):
        held.held(values, {150e6: run(0, 20, 10)})
    with pytest.raises(BenchError):
        held.calibrated(values, {150e6: run(0, 20, 10, 1.0)})


# FIT'S HEADER

def test_measure_points_at_the_header_and_folder_and_restores(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(fit, "measure_here", lambda frefs: seen.append(
        (held.setting("SIGNOFF_DIR"), held.setting("SIGNOFF_HEADER"))) or {"fit_cpu": {}})
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    fit.measure(tmp_path, header=tmp_path / "cold.spice")
    assert seen[-1] == (str(tmp_path), str(tmp_path / "cold.spice"))
    assert held.setting("SIGNOFF_DIR") == "/run" and held.setting("SIGNOFF_HEADER") == "/run/header.spice"

    # without a header the caller's stays
    fit.measure(tmp_path)
    assert seen[-1] == (str(tmp_path), "/run/header.spice")

    # a name unset before is unset after, and a failing fit restores too
    monkeypatch.delenv("SIGNOFF_HEADER")

    def failing(frefs):
        raise fit.FitError("stopped")
    monkeypatch.setattr(fit, "measure_here", failing)
    with pytest.raises(fit.FitError):
        fit.measure(tmp_path, header=tmp_path / "cold.spice")
    assert "SIGNOFF_HEADER" not in os.environ and os.environ["SIGNOFF_DIR"] == "/run"


def test_gather_names_each_end_and_the_worst():
    values = linear_case()
    cold = held.held(values, {150e6: run(0, 6, 10)})[0]
    hot = held.held(values, {150e6: run(0, 31, 10)})[0]
    printed = held.gather("held", {-40: cold, 125: hot})
    assert printed["held_cold_bw_min_mhz"] == pytest.approx(cold[150e6]["response"][1] / 1e6)
    assert printed["held_hot_bw_max_mhz"] == pytest.approx(hot[150e6]["response"][1] / 1e6)
    assert printed["held_bw_min_mhz"] == printed["held_cold_bw_min_mhz"] < printed["held_bw_max_mhz"] == printed["held_hot_bw_max_mhz"]
    # an end with no point leaves its own figures out
    alone = held.gather("held", {-40: {}, 125: hot})
    assert "held_cold_bw_min_mhz" not in alone and alone["held_bw_min_mhz"] == printed["held_hot_bw_min_mhz"]
    assert held.gather("held", {-40: {}, 125: {}}) == {}
