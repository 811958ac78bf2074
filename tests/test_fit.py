import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import phase_loop  # noqa: E402


# OSCILLATOR

def test_lagged_step_follows_its_time_constant():
    points = [(0.0, 0.85), (10e-9, 0.85), (10e-9 + 1e-15, 1.05), (60e-9, 1.05)]
    time = np.array([10.001e-9, 12e-9, 20e-9, 50e-9])
    expected = 0.85 + 0.2 * (1 - 0.25 * np.exp(-(time - 10e-9) / 4e-9))
    assert fit.lagged(time, points, 0.25, 4e-9) == pytest.approx(expected, abs=1e-6)


def test_lagged_ramp_trails_by_fraction_rate_and_tau():
    # A ramp of 0.1 V/ns long after its start lags by a s tau: 0.2 x 0.1 V/ns x 3 ns = 60 mV
    points = [(0.0, 0.3), (100e-9, 10.3)]
    value = fit.lagged(np.array([80e-9]), points, 0.2, 3e-9)[0]
    assert value == pytest.approx(8.3 - 0.06, abs=1e-6)
    falling = fit.lagged(np.array([80e-9]), [(0.0, 10.3), (100e-9, 0.3)], 0.2, 3e-9)[0]
    assert falling == pytest.approx(2.3 + 0.06, abs=1e-6)


def test_lagged_rejects_garbled_corners():
    with pytest.raises(fit.FitError):
        fit.lagged(np.array([1e-9]), [(2e-9, 0.8), (1e-9, 0.9)], 0.2, 3e-9)
    with pytest.raises(fit.FitError):
        fit.lagged(np.array([1e-9]), [(0.0, 0.8), (0.0, 0.9), (1e-9, 0.9)], 0.2, 3e-9)
    with pytest.raises(fit.FitError):
        fit.lagged(np.array([1e-9]), [(0.0, 0.8), (2e-9, 0.9)], 0.2, 0.0)


def test_slice_readings_counts_whole_cycles():
    edges = np.arange(0, 40) * 0.2e-9   # 5 GHz
    readings = fit.slice_readings(edges, 0.0, 7.9e-9, 2)
    assert len(readings) == 19
    assert all(hz == pytest.approx(5e9) for _, _, hz in readings)
    with pytest.raises(fit.FitError):
        fit.slice_readings(edges[:2], 0.0, 1e-9, 2)


def test_curve_points_of_a_known_parabola():
    volts = np.linspace(0.36, 1.29, 200)
    hertz = 4.8e9 + 150e6 * (volts - 0.85) - 60e6 * (volts - 0.85) ** 2
    points = fit.curve_points(volts, hertz)
    assert points[0.65] == pytest.approx(4.8e9 - 30e6 - 2.4e6, abs=1e3)
    assert points[1.05] == pytest.approx(4.8e9 + 30e6 - 2.4e6, abs=1e3)
    assert 1.3 not in points or points[1.3] == pytest.approx(4.8e9 + 67.5e6 - 12.15e6, abs=1e3)


def test_curve_points_leaves_out_levels_the_readings_miss():
    volts = np.linspace(0.6, 1.0, 50)
    points = fit.curve_points(volts, 4.8e9 + 150e6 * volts)
    assert 0.5 not in points and 1.1 not in points and 0.6 in points and 1.0 in points
    with pytest.raises(fit.FitError):
        fit.curve_points([0.5, 0.6], [1.0, 2.0])
    with pytest.raises(fit.FitError):
        fit.curve_points(volts, np.full(50, np.nan))


def test_schedule_changes_one_bit_and_visits_every_band():
    points, changes, ramps = fit.oscillator_schedule()
    assert sorted(band for band, *_ in ramps) == list(range(16))
    previous = fit.GRAY[0]
    for _, band in changes:
        assert bin(previous ^ band).count("1") == 1
        previous = band
    # bit 3 never turns off
    assert all(not (a & 8 and not b & 8) for a, b in zip(fit.GRAY, fit.GRAY[1:]))
    assert all(later >= earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_step_ratio_known_answer():
    # a = 0.2, tau = 4 ns: 1 - 0.2 x 4 / 20 x (exp(-5/4) - exp(-25/4))
    expected = 1 - 0.2 * 4 / 20 * (math.exp(-1.25) - math.exp(-6.25))
    assert fit.step_ratio(0.2, 4.0) == pytest.approx(expected)
    assert fit.step_ratio(0.0, 4.0) == 1.0
    with pytest.raises(fit.FitError):
        fit.step_ratio(0.2, 0.0)


# PUMP

def test_unit_fit_through_the_origin():
    currents = {code: 20e-6 * (9 + code) for code in (0, 10, 20, 31)}
    assert fit.unit_fit(currents) == pytest.approx(20e-6)


def test_charge_gains_known_answer_and_sign():
    icp = 400e-6
    widths = (30, 100)
    # 1.1 Icp t plus an offset charge of 2 fC in each lead less lag
    nets = [2 * icp * 1.1 * width * 1e-12 + 2e-15 for width in widths]
    large = fit.charge_gains(nets, icp, widths)
    assert large[0] == pytest.approx(1.1 + 2e-15 / (2 * icp * 30e-12))
    assert large[1] == pytest.approx(1.1 + 2e-15 / (2 * icp * 100e-12))
    swapped = fit.charge_gains([-net for net in nets], icp, widths)
    assert swapped[1] == pytest.approx(-large[1])
    with pytest.raises(fit.FitError):
        fit.charge_gains(nets, 0.0, widths)
    with pytest.raises(fit.FitError):
        fit.charge_gains(nets[:1], icp, widths)


# Slope near zero charge and zero-charge skew of each fitted chain
NEAR = {"c12": (1.30, 4e-12), "c20": (1.40, -3e-12), "c28": (1.45, 2e-12), "l20": (1.35, 0.0), "h20": (1.50, 6e-12)}


def fake_pump_run(bench, unit=20e-6, logs=None):
    """A stand-in for ngspice that answers each of the fit's pump decks from known currents and slopes."""
    def run(name, lines):
        if logs is not None:
            logs.append(name)
        chain = name[len("model_pump_"):]
        if chain.startswith("dc_c"):
            code = int(chain[4:])
            return "\n".join(f"{side}_c{code}_{bench.tag(volts)} = {unit * (9 + code):.6e}"
                             for side in ("iup", "idn") for volts in bench.WINDOW)
        if chain == "idle":
            return "cout = 2e-13"
        if chain == "align":
            return "tr_a_0 = 3.3e-9\ntf_a_0 = 3.25e-9\ntr_a_1 = 9.97e-9\ntf_a_1 = 9.92e-9"
        code, volts = {name: (code, volts) for name, code, volts in (fit.PUMP_LARGE,) + fit.PUMP_SMALL}[chain]
        icp = unit * (9 + code)
        out = []
        if chain == fit.PUMP_LARGE[0]:
            delays = [0.0]
            for width in fit.PUMP_WIDTHS_PS:
                delays += [width * 1e-12, -width * 1e-12]
            charges = [icp * delay for delay in delays]
        else:
            slope, zero = NEAR[chain]
            delays = bench.near_list()
            charges = [icp * slope * (delay - zero) for delay in delays]
            for cycle, delay in enumerate(delays):
                out += [f"tr_{chain}_{cycle} = {cycle * 6.6e-9:.6e}", f"tf_{chain}_{cycle} = {cycle * 6.6e-9 + delay:.6e}"]
        for cycle, charge in enumerate(charges):
            out += [f"q_{chain}_{cycle} = {charge:.6e}", f"v_{chain}_{cycle} = {volts}"]
        out.append(f"v_{chain}_{len(charges)} = {volts}")
        return "\n".join(out)
    return run


@pytest.fixture
def pump_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    import pump
    return pump


def test_pump_fit_reads_the_slope_near_zero_charge(monkeypatch, pump_bench):
    monkeypatch.setattr(fit.ngspice_run, "run", fake_pump_run(pump_bench))
    values = fit.pump(pump_bench, 5)
    for chain, code, volts in fit.PUMP_SMALL:
        level = f"c{code:02d}_v{round(volts * 100):03d}"
        assert values[f"pump_small_gain_{level}"] == pytest.approx(NEAR[chain][0])
        assert values[f"pump_zero_charge_{level}_ps"] == pytest.approx(NEAR[chain][1] * 1e12)
    assert values["pump_gain_t030"] == pytest.approx(1.0)
    assert values["pump_gain_t600"] == pytest.approx(1.0)
    assert fit.small_gain(values, 20, 0.85) == pytest.approx(1.40)
    assert fit.small_gain(values, 28, 0.95) == pytest.approx(1.45 + 1.50 - 1.40)


def test_pump_fit_near_chains_read_the_edges(monkeypatch, pump_bench):
    decks = []

    def capture(name, lines):
        decks.append((name, lines))
        return fake_pump_run(pump_bench)(name, lines)
    monkeypatch.setattr(fit.ngspice_run, "run", capture)
    fit.pump(pump_bench, 5)
    near = {name: lines for name, lines in decks if name[len("model_pump_"):] in NEAR}
    assert len(near) == len(fit.PUMP_SMALL)
    for lines in near.values():
        assert any(line.startswith(".meas tran tf_") for line in lines)
        assert f"trtol={pump_bench.TRTOL_NEAR}" in next(line for line in lines if line.startswith(".options"))


def test_pump_fit_without_sign_change_fails(monkeypatch, pump_bench):
    honest = fake_pump_run(pump_bench)

    def shifted(name, lines):
        log = honest(name, lines)
        if name == "model_pump_c28":
            # every charge of the chain moved well into the lead
            log = "\n".join(f"{line.split(' = ')[0]} = {float(line.split(' = ')[1]) + 1e-13:.6e}"
                            if line.startswith("q_") else line for line in log.splitlines())
        return log
    monkeypatch.setattr(fit.ngspice_run, "run", shifted)
    with pytest.raises(fit.FitError, match="sign"):
        fit.pump(pump_bench, 5)


@pytest.mark.parametrize("broken", ["tf_l20_4x =", "tf_l20_4 = nan #"])
def test_pump_fit_missing_or_garbled_edge_fails(monkeypatch, pump_bench, broken):
    honest = fake_pump_run(pump_bench)
    monkeypatch.setattr(fit.ngspice_run, "run", lambda name, lines: honest(name, lines).replace("tf_l20_4 =", broken))
    with pytest.raises(fit.FitError, match="tf_l20_4"):
        fit.pump(pump_bench, 5)


CASE = {"pump_small_gain_c12_v085": 1.10, "pump_small_gain_c20_v085": 1.15, "pump_small_gain_c28_v085": 1.25,
        "pump_small_gain_c20_v062": 1.05, "pump_small_gain_c20_v095": 1.20}


def test_small_gain_adds_code_and_level():
    assert fit.small_gain(CASE, 20, 0.85) == pytest.approx(1.15)
    assert fit.small_gain(CASE, 28, 0.85) == pytest.approx(1.25)
    assert fit.small_gain(CASE, 20, 0.62) == pytest.approx(1.05)
    assert fit.small_gain(CASE, 28, 0.62) == pytest.approx(1.25 + 1.05 - 1.15)
    with pytest.raises(fit.FitError):
        fit.small_gain({"pump_small_gain_c20_v085": 1.1}, 20, 0.85)


# PHASE DETECTOR

def test_pfd_window_between_clear_and_set():
    errors = [100e-12 + 40e-12 * index for index in range(8)]
    held = [0.0] * 5 + [1.8] * 3
    assert fit.pfd_window(errors, held, [0.01] * 5 + [1.8] * 3, [0.0] * 8, 1.8) == pytest.approx(280.0)


def test_pfd_window_refuses_a_flag_that_never_changes():
    errors = [100e-12 + 40e-12 * index for index in range(8)]
    with pytest.raises(fit.FitError):
        fit.pfd_window(errors, [0.0] * 8, [0.0] * 8, [0.0] * 8, 1.8)
    with pytest.raises(fit.FitError):
        fit.pfd_window(errors, [1.8] * 8, [1.8] * 8, [0.0] * 8, 1.8)
    with pytest.raises(fit.FitError):
        fit.pfd_window(errors[::-1], [0.0] * 5 + [1.8] * 3, [0.0] * 8, [0.0] * 8, 1.8)
    with pytest.raises(fit.FitError):
        fit.pfd_window([error - 400e-12 for error in errors], [0.0] * 5 + [1.8] * 3, [0.0] * 8, [0.0] * 8, 1.8)
    with pytest.raises(fit.FitError):
        fit.pfd_window(errors, [0.0] * 5 + [1.8] * 3, [0.0] * 5 + [1.8] * 3, [1.8] * 8, 1.8)


def test_pfd_figures_reset_and_delays():
    values = {"up_rise": 10e-9, "up_fall": 10.15e-9, "clk_rise": 9.9e-9, "out3_fall": 9.95e-9,
              f"tr_{fit.PFD_COINCIDENT - 1}": 10.0e-9, f"tf_{fit.PFD_COINCIDENT - 1}": 10.01e-9}
    count = len(fit.PFD_ERRORS)
    for cycle, delay in enumerate(fit.pfd_delays()):
        if cycle >= fit.PFD_COINCIDENT:
            # the feedback path is 150 ps quicker
            values[f"tr_{cycle}"] = cycle * 5e-9
            values[f"tf_{cycle}"] = cycle * 5e-9 + delay - 150e-12
            flagged = abs(delay - 150e-12) > 310e-12
            values[f"held_{cycle}"] = 1.8 if flagged else 0.0
            values[f"peak_{cycle}"] = 1.8 if flagged else 0.0
            values[f"cleared_{cycle}"] = 0.0
    figures = fit.pfd_figures(values, 1.8)
    assert figures["pfd_reset_ps"] == pytest.approx(150.0)
    assert figures["refbuf_delay_ps"] == pytest.approx(100.0)
    assert figures["divider_delay_ps"] == pytest.approx(60.0)
    # lead: 300 ps clear, 350 ps set; lag: 300 ps clear (150 ps delay), 350 ps set
    assert figures["pfd_window_lead_ps"] == pytest.approx(325.0)
    assert figures["pfd_window_lag_ps"] == pytest.approx(325.0)
    assert count == 15
    del values["up_fall"]
    with pytest.raises(fit.FitError):
        fit.pfd_figures(values, 1.8)


# CASE FILE AND LOOP

def fitted_case():
    values = {"vco_grid_start_v": fit.GRID[0], "vco_grid_step_v": 0.05, "vco_grid_points": len(fit.GRID),
              "vco_step_ratio": 1.0, "lpf_r_kohm": 7.0, "rtrim_step": 0.02, "lpf_c1_pf": 36.0,
              "lpf_c2_pf": 0.9, "lpf_hold_065_v": 0.65, "lpf_hold_085_v": 0.85, "lpf_hold_105_v": 1.05}
    for band in range(16):
        for level in fit.GRID:
            values[f"vco_f_b{band:02d}_v{round(level * 100):03d}"] = 5.1e9 - 40e6 * band + 150e6 * (level - 0.85) \
                - 100e6 * (level - 0.85) ** 2
    for side in ("up", "dn"):
        for tag in ("040", "085", "130"):
            values[f"pump_{side}_ua_v{tag}"] = 20.0
    for code in (0, 10, 20, 31):
        values[f"pump_code_ratio_c{code:02d}"] = 1.0
    values.update(CASE)
    return values


def test_tuning_slope_of_the_parabola_both_sides():
    values = fitted_case()
    assert fit.tuning_slope(values, 7, 0.65) == pytest.approx(150e6 + 40e6, rel=1e-6)
    assert fit.tuning_slope(values, 7, 1.05) == pytest.approx(150e6 - 40e6, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.tuning_slope(values, 7, 1.4)


def test_pump_current_follows_code_and_trim():
    values = fitted_case()
    assert fit.pump_current(values, 20, 0, 0.85) == pytest.approx(20e-6 * 29)
    assert fit.pump_current(values, 20, 10, 0.85) == pytest.approx(20e-6 * 29 / 1.2)
    values["pump_code_ratio_c20"] = 0.9
    assert fit.pump_current(values, 20, 0, 0.85) == pytest.approx(20e-6 * 29 * 0.9)


def test_loop_at_builds_the_fitted_loop():
    values = fitted_case()
    loop = fit.loop_at(values, 7, 20, 10, 0.85, 150e6)
    assert loop.kvco == pytest.approx(150e6, rel=1e-6)
    assert loop.icp == pytest.approx(20e-6 * 29 / 1.2)
    assert loop.r == pytest.approx(7e3 * 1.2)
    assert loop.c1 == pytest.approx(36e-12) and loop.c2 == pytest.approx(0.9e-12)
    assert loop.gain == pytest.approx(1.15)
    bw, peak = phase_loop.response(loop)
    assert 1e6 < bw < 20e6


def test_band_choice_takes_the_band_above_the_target():
    values = fitted_case()
    # band 7 reads 4.82 GHz at 0.85 V, band 8 4.78 GHz: 4.8 GHz lies halfway, so band 7 is taken
    assert fit.band_choice(values, 150e6) == 7
    assert fit.band_choice(values, 4.785e9 / 32) == 8


def test_write_and_read_case(tmp_path):
    path = tmp_path / "logic_tt.case"
    fit.write_case({"a_b": 1.5, "c": 2, "cpu": {"x": 1}}, path, ["# made here", "ip sha256 " + "0" * 64])
    text = path.read_text()
    assert text.startswith("# made here\n# ip sha256 ")
    assert fit.read_case(path) == {"a_b": 1.5, "c": 2.0}
    with pytest.raises(fit.FitError):
        fit.write_case({"a": math.nan}, path, [])
    path.write_text("a 1\nb two\n")
    with pytest.raises(fit.FitError):
        fit.read_case(path)
