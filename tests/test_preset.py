import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import preset  # noqa: E402


def falling_bands(top, step):
    """Band b at the held level runs at top - b step."""
    return {band: top - band * step for band in range(16)}


# EDGE COUNTING

def test_window_frequency_counts_edges_inside_the_window():
    edges = np.arange(200) / 4.8e9
    assert preset.window_frequency(edges, 10e-9, 17e-9) == pytest.approx(4.8e9)


def test_window_frequency_needs_enough_edges():
    edges = np.arange(10) / 4.8e9
    with pytest.raises(preset.PresetError):
        preset.window_frequency(edges, 0, 1e-9)
    with pytest.raises(preset.PresetError):
        preset.window_frequency(np.array([]), 0, 1e-6)


# BAND SEARCH

@pytest.mark.parametrize("offset, nearer", [(10e6, 7), (30e6, 8)])
def test_band_search_takes_the_nearer_bracketing_band(offset, nearer):
    # Band 7 is 10 or 30 MHz above the target and band 8 is 30 or 10 MHz below it.
    assert preset.band_search(falling_bands(4.8e9 + 7 * 40e6 + offset, 40e6)) == nearer


def test_band_search_keeps_the_highest_code_at_or_above_the_target():
    frequencies = falling_bands(4.8e9 + 5 * 40e6, 40e6)
    assert frequencies[5] == pytest.approx(4.8e9)
    assert preset.band_search(frequencies) == 5


def test_band_search_at_both_ends():
    assert preset.band_search(falling_bands(4.7e9, 40e6)) == 0
    assert preset.band_search(falling_bands(5.6e9, 40e6)) == 15


def test_band_search_fails_on_a_missing_band():
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + 10e6, 40e6)
    del frequencies[8]
    with pytest.raises(preset.PresetError):
        preset.band_search(frequencies)
    frequencies[8] = math.nan
    with pytest.raises(preset.PresetError):
        preset.band_search(frequencies)


def test_band_order_flips_one_bit_at_a_time():
    order = preset.band_order()
    assert sorted(order) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_band_schedule_waits_longer_after_a_bit_turns_off():
    schedule = preset.band_schedule([0, 1, 3, 2])
    assert [band for band, _, _ in schedule] == [0, 1, 3, 2]
    assert schedule[0][1] == schedule[0][2] == preset.START_WAIT
    settles = [start - switch for _, switch, start in schedule[1:]]
    assert settles == pytest.approx([preset.BAND_SETTLE_ON, preset.BAND_SETTLE_ON, preset.BAND_SETTLE_OFF])
    assert schedule[1][1] == pytest.approx(preset.START_WAIT + preset.BAND_WINDOW)


# TUNING CURVE

CURVE = tuple((volts, 4.8e9 + 140e6 * (volts - 0.95)) for volts in preset.CURVE_VOLTS)


def test_kvco_between_the_calibration_levels():
    assert preset.kvco_between(CURVE) == pytest.approx(140e6)


def test_kvco_needs_both_levels():
    with pytest.raises(preset.PresetError):
        preset.kvco_between(tuple(point for point in CURVE if point[0] != 1.05))


def test_lock_voltage_is_interpolated():
    assert preset.lock_voltage(CURVE) == pytest.approx(0.95)
    assert preset.lock_voltage(CURVE, 4.8e9 - 140e6 * 0.2) == pytest.approx(0.75)


def test_lock_voltage_refuses_a_falling_or_short_curve():
    falling = tuple((volts, 4.8e9 - 140e6 * (volts - 0.85)) for volts in preset.CURVE_VOLTS)
    with pytest.raises(preset.PresetError):
        preset.lock_voltage(falling)
    with pytest.raises(preset.PresetError):
        preset.lock_voltage(CURVE, 5.0e9)
    with pytest.raises(preset.PresetError):
        preset.lock_voltage(((0.4, 4.7e9), (0.85, math.nan), (1.3, 4.9e9)))


# STEP RESPONSE

def step_samples(kvco, fraction, tau, volts, before=4.8e9):
    """Exact window means of the step response over 1 ns windows."""
    starts = np.arange(0.0, 40e-9, 1e-9)
    stops = starts + 1e-9
    decay = tau * (np.exp(-starts / tau) - np.exp(-stops / tau)) / 1e-9
    return np.column_stack([starts, stops]), before + kvco * volts * (1 - fraction * decay), before


@pytest.mark.parametrize("volts", [0.02, -0.02])
def test_fit_step_recovers_gain_lag_and_time_constant(volts):
    times, hertz, before = step_samples(150e6, 0.3, 5e-9, volts)
    kvco, fraction, tau = preset.fit_step(times, hertz, before, volts)
    assert kvco == pytest.approx(150e6, rel=1e-3)
    assert fraction == pytest.approx(0.3, abs=2e-3)
    assert tau == pytest.approx(5e-9, rel=1e-2)


def test_fit_step_without_a_lag():
    times, hertz, before = step_samples(120e6, 0.0, 5e-9, 0.02)
    kvco, fraction, _ = preset.fit_step(times, hertz, before, 0.02)
    assert kvco == pytest.approx(120e6, rel=1e-3)
    assert abs(fraction) < 1e-3


def test_fit_step_refuses_a_frequency_that_falls_with_vctrl():
    times, hertz, before = step_samples(-150e6, 0.3, 5e-9, 0.02)
    with pytest.raises(preset.PresetError):
        preset.fit_step(times, hertz, before, 0.02)


def test_fit_step_refuses_garbled_input():
    times, hertz, before = step_samples(150e6, 0.3, 5e-9, 0.02)
    with pytest.raises(preset.PresetError):
        preset.fit_step(times[:3], hertz[:3], before, 0.02)
    with pytest.raises(preset.PresetError):
        preset.fit_step(times, hertz[:-1], before, 0.02)
    hertz[4] = math.nan
    with pytest.raises(preset.PresetError):
        preset.fit_step(times, hertz, before, 0.02)


# VCTRL LOAD

def ramp_current(capacitance, leakage=-2e-9, ripple=100e-6):
    time = np.arange(0, 80e-9, 1e-12)
    slope = np.where((time >= 40e-9) & (time < 60e-9), 0.1 / 20e-9, 0.0)
    return time, -capacitance * slope + leakage + ripple * np.sin(2 * np.pi * 9.6e9 * time)


def test_ramp_capacitance_known_answer():
    time, current = ramp_current(0.8e-12)
    load = preset.ramp_capacitance(time, current, 0.1, (15e-9, 40e-9), (40e-9, 75e-9))
    assert load == pytest.approx(0.8e-12, rel=0.02)


def test_whole_cycles_cancel_a_large_ripple():
    time, current = ramp_current(0.4e-12, ripple=1e-3)
    edges = np.arange(0, 80e-9, 1 / 4.8e9) + 0.07e-9
    quiet = preset.whole_cycles(edges, 15e-9, 40e-9)
    ramp = preset.whole_cycles(edges, 39.5e-9, 75e-9)
    assert quiet[0] >= 15e-9 and ramp[0] < 40e-9 < ramp[1] <= 75e-9
    assert preset.ramp_capacitance(time, current, 0.1, quiet, ramp) == pytest.approx(0.4e-12, rel=0.02)
    with pytest.raises(preset.PresetError):
        preset.whole_cycles(edges, 20e-9, 20.1e-9)


def test_ramp_capacitance_refuses_a_negative_load():
    time, current = ramp_current(-0.8e-12)
    with pytest.raises(preset.PresetError):
        preset.ramp_capacitance(time, current, 0.1, (15e-9, 40e-9), (40e-9, 75e-9))


# NETLIST AND PRESET

def test_netlist_ports_reads_continuation_lines(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd_dff clk q vdd vss\n.ends\n.subckt pfd ref_d fb_clk pd up upb\n+ dn dnb pwin vdd vss w=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert preset.netlist_ports("pfd") == ["ref_d", "fb_clk", "pd", "up", "upb", "dn", "dnb", "pwin", "vdd", "vss"]
    with pytest.raises(preset.PresetError):
        preset.netlist_ports("vco")


def test_preset_sets_band_lock_voltage_and_pump(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(preset, "band_frequencies", lambda step: falling_bands(4.8e9 + 5 * 40e6 - 14e6, 40e6))
    seen = []

    def band_curve(band, step):
        seen.append(band)
        return CURVE, (150e6, 0.2, 4e-9), 0.9e-12

    monkeypatch.setattr(preset, "band_curve", band_curve)
    fit = preset.preset()
    assert seen == [5] and fit.band == 5
    assert fit.kvco == pytest.approx(140e6)
    assert fit.vlock == pytest.approx(0.95)
    assert (fit.step_fraction, fit.step_tau, fit.vctrl_load) == (0.2, 4e-9, 0.9e-12)
    assert fit.code == preset.design_point.pump_code(preset.design_point.pump_current(140e6), preset.design_point.IU_TT)


def test_missing_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(preset.PresetError):
        preset.setting("SIGNOFF_DIR")
