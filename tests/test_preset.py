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

@pytest.mark.parametrize("offset, nearer", [(10e6, 7), (25e6, 7), (30e6, 7), (35e6, 8)])
def test_band_search_takes_the_band_below_only_under_a_third_of_the_distance(offset, nearer):
    # Band 7 sits offset above the target and band 8 40 MHz - offset below it.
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


def searched(frequencies):
    """The readings that the search deck would print for these band frequencies."""
    readings = []
    while len(preset.search_trials(readings)) > len(readings):
        band = preset.search_trials(readings)[len(readings)]
        readings.append((band, frequencies[band]))
    return readings


@pytest.mark.parametrize("offset, bands, nearer", [(10e6, [8, 4, 6, 7], 7), (35e6, [8, 4, 6, 7], 8),
                                                   (-45e6, [8, 4, 6, 5], 6), (-5e6, [8, 4, 6, 7], 7),
                                                   (-10e6, [8, 4, 6, 7], 6)])
def test_search_reads_only_the_trials_and_picks_as_the_full_search(offset, bands, nearer):
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + offset, 40e6)
    readings = searched(frequencies)
    assert [band for band, _ in readings] == bands
    assert preset.band_search(dict(readings)) == preset.band_search(frequencies) == nearer


def test_search_reads_band_0_when_every_trial_is_below():
    readings = searched(falling_bands(4.7e9, 40e6))
    assert [band for band, _ in readings] == [8, 4, 2, 1, 0]
    assert preset.band_search(dict(readings)) == 0
    readings = searched(falling_bands(5.6e9, 40e6))
    assert [band for band, _ in readings] == [8, 12, 14, 15]
    assert preset.band_search(dict(readings)) == 15


def test_search_trials_ask_for_a_missing_reading():
    assert preset.search_trials([]) == [8]
    assert preset.search_trials([(8, 4.9e9), (12, 4.7e9)]) == [8, 12, 10]
    # a reading of another band than the trial never keeps its bit
    assert preset.search_trials([(9, 4.9e9)]) == [8, 4]


def test_cycles_frequency_counts_from_the_first_edge_after_the_start():
    edges = np.arange(200) / 4.8e9 + 0.1e-9
    assert preset.cycles_frequency(edges, 10e-9) == pytest.approx(4.8e9)
    edges[30:] += 1e-12  # one stretched period inside the eight after 6 ns
    assert preset.cycles_frequency(edges, 6e-9) < 4.8e9
    with pytest.raises(preset.PresetError):
        preset.cycles_frequency(edges, edges[-5])


LOOP_LEVELS = (1.19, 0.69, 0.87)


def fake_search(monkeypatch, tmp_path, frequencies, echo=None):
    """band_frequencies on a deck whose log and waveform come from these band frequencies."""
    readings = searched(frequencies)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    time = np.arange(0, preset.search_start(len(readings)), 0.5e-12)
    # each band holds from its switch to the next
    hertz_at = np.full_like(time, readings[0][1])
    for slot, (_, hertz) in enumerate(readings[1:], start=1):
        hertz_at[time >= preset.search_start(slot) - preset.SEARCH_SETTLE] = hertz
    phase = np.concatenate([[0], np.cumsum(hertz_at[1:] * np.diff(time))])
    wave = np.sin(2 * np.pi * phase + 0.3)
    loop = [np.full_like(time, volts) for volts in LOOP_LEVELS]
    table = np.column_stack([time, 1.8 + 0.35 * wave, time, 1.8 - 0.35 * wave] + [column for vector in loop for column in (time, vector)])
    np.savetxt(tmp_path / "preset_bands.dat", table)
    log = echo if echo is not None else "".join(
        f"search_read {slot} {band} {hertz:.9e}\n" for slot, (band, hertz) in enumerate(readings))
    decks = []
    monkeypatch.setattr(preset, "run", lambda name, lines: decks.append(lines) or log)
    return decks


def test_band_frequencies_reads_the_log_and_checks_the_waveform(monkeypatch, tmp_path):
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + 10e6, 40e6)
    decks = fake_search(monkeypatch, tmp_path, frequencies)
    found, start = preset.band_frequencies()
    assert sorted(found) == [4, 6, 7, 8]
    assert all(found[band] == pytest.approx(frequencies[band], rel=1e-4) for band in found)
    assert "vc_band3 band3 0 {vdd}" in decks[0] and "vc_band0 band0 0 0" in decks[0]
    # the curve deck starts where the search ended: 0.35 V a side, the loop's levels
    assert start.swing == pytest.approx(0.35, rel=1e-3)
    assert [start.loop[node] for node in preset.LOOP_NODES] == pytest.approx(LOOP_LEVELS)


def test_band_frequencies_refuses_a_short_garbled_or_false_log(monkeypatch, tmp_path):
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + 10e6, 40e6)
    readings = searched(frequencies)
    lines = [f"search_read {slot} {band} {hertz:.9e}" for slot, (band, hertz) in enumerate(readings)]
    wrong = lines[:3] + [lines[3].replace(" 7 ", " 5 ")]
    moved = lines[:2] + [lines[2].replace(f"{frequencies[6]:.9e}", f"{frequencies[6] + 5e6:.9e}")] + lines[3:]
    for echo in ["", "\n".join(lines[:3]), "\n".join(wrong), "\n".join(moved),
                 "\n".join(lines).replace("search_read 1 4", "search_read 1 four")]:
        fake_search(monkeypatch, tmp_path, frequencies, echo=echo + "\n")
        with pytest.raises(preset.PresetError):
            preset.band_frequencies()


# TUNING CURVE

CURVE = tuple((volts, 4.8e9 + 140e6 * (volts - 0.95)) for volts in preset.CURVE_VOLTS)


def test_kvco_at_lock_of_a_straight_curve():
    assert preset.kvco_at_lock(CURVE) == pytest.approx(140e6, rel=1e-6)


def bent_curve(bend):
    """4780 MHz at 0.85 V, 100 MHz/V there, bending by `bend` Hz/V^2."""
    return tuple((volts, 4.78e9 + 100e6 * (volts - 0.85) + bend * (volts - 0.85) ** 2)
                 for volts in preset.CURVE_VOLTS)


def test_kvco_at_lock_follows_the_bend_either_way():
    # The target lies d above 0.85 V with 100e6 d + bend d^2 = 20e6; the slope there is 100e6 + 2 bend d.
    flattening = preset.kvco_at_lock(bent_curve(-100e6))
    steepening = preset.kvco_at_lock(bent_curve(100e6))
    assert flattening == pytest.approx(100e6 - 200e6 * (1 - math.sqrt(0.2)) / 2, rel=1e-6)
    assert steepening == pytest.approx(100e6 + 200e6 * (math.sqrt(1.8) - 1) / 2, rel=1e-6)


def test_kvco_needs_the_three_levels():
    for level in (0.65, 0.85, 1.05):
        with pytest.raises(preset.PresetError):
            preset.kvco_at_lock(tuple(point for point in CURVE if point[0] != level))


def test_kvco_fails_where_the_curve_never_reaches_the_target():
    with pytest.raises(preset.PresetError):
        preset.kvco_at_lock(bent_curve(-200e6))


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
    start = preset.Start(0.6, {"xvco.peak": 1.2})
    monkeypatch.setattr(preset, "band_frequencies", lambda step: (falling_bands(4.8e9 + 5 * 40e6 - 6e6, 40e6), start))
    seen = []

    def band_curve(band, begin, dynamics, step):
        seen.append((band, begin, dynamics))
        return CURVE, (150e6, 0.2, 4e-9), 0.9e-12

    monkeypatch.setattr(preset, "band_curve", band_curve)
    fit = preset.preset()
    assert seen == [(5, start, True)] and fit.band == 5
    assert fit.kvco == pytest.approx(140e6)
    assert fit.vlock == pytest.approx(0.95)
    assert (fit.step_fraction, fit.step_tau, fit.vctrl_load) == (0.2, 4e-9, 0.9e-12)
    assert fit.code == preset.design_point.pump_code(preset.design_point.pump_current(140e6), preset.design_point.IU_TT)


def test_preset_without_dynamics_leaves_the_fit_out(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(preset, "band_frequencies", lambda step: (falling_bands(4.8e9 + 5 * 40e6 - 6e6, 40e6), None))
    monkeypatch.setattr(preset, "band_curve", lambda band, begin, dynamics, step: (CURVE[1:4], None, None))
    fit = preset.preset(dynamics=False)
    assert fit.vlock == pytest.approx(0.95) and fit.kvco == pytest.approx(140e6)
    assert math.isnan(fit.step_tau) and math.isnan(fit.vctrl_load)


# START AND TIMELINE

def test_start_line_kicks_a_tenth_of_the_swing():
    line = preset.start_line(preset.Start(0.7, {"xvco.peak": 1.19453}))
    assert line == ".ic v(tank_p)={vdd+0.07000} v(tank_n)={vdd-0.07000} v(xvco.peak)=1.19453"
    assert preset.start_line(preset.Start(preset.START_SWING)).endswith("v(tank_n)={vdd-0.06500}")


def tank(swing, stop=20e-9):
    time = np.arange(0, stop, 1e-12)
    wave = swing * np.sin(2 * np.pi * 4.8e9 * time)
    vectors = [1.8 + wave, 1.8 - wave, np.full_like(time, 1.2), 0.69 + 0.01 * np.sin(2 * np.pi * 9.6e9 * time),
               np.full_like(time, 0.87)]
    return time, vectors, loopmeas_edges(time, 2 * wave)


def loopmeas_edges(time, difference):
    return preset.loopmeas.rising_edges(time, difference, 0.0)


def test_read_start_takes_the_last_cycles():
    time, vectors, edges = tank(0.7)
    vectors[0][time > 15e-9] += 0.2  # after the reading, so not seen
    start = preset.read_start(time, vectors, edges, 15e-9)
    assert start.swing == pytest.approx(0.7, rel=2e-3)
    assert start.loop["xvco.peakset"] == pytest.approx(0.69, abs=1e-3)
    assert list(start.loop) == list(preset.LOOP_NODES)


def test_read_start_refuses_a_dead_tank_or_missing_nodes():
    time, vectors, edges = tank(0.02)
    with pytest.raises(preset.PresetError):
        preset.read_start(time, vectors, edges, 15e-9)
    time, vectors, edges = tank(0.7)
    with pytest.raises(preset.PresetError):
        preset.read_start(time, vectors[:4], edges, 15e-9)
    with pytest.raises(preset.PresetError):
        preset.read_start(time, vectors, edges, 0.1e-9)


def test_timeline_without_dynamics_stops_after_the_kvco_levels():
    read_at, ramp_at, levels, stop = preset.curve_timeline(dynamics=False)
    assert ramp_at is None and [volts for volts, _ in levels] == [1.05, 1.30, preset.KVCO_LOW]
    assert levels[0][1] == read_at == preset.CURVE_WAIT
    assert stop == pytest.approx(preset.CURVE_WAIT + 3 * (preset.LEVEL_SETTLE + preset.WINDOW))
    read_at, ramp_at, levels, stop = preset.curve_timeline()
    assert read_at == preset.STEP_WAIT and ramp_at == read_at + preset.STEP_RECORD
    assert [volts for volts, _ in levels] == [1.05, 1.30, 0.65, 0.40]


def test_level_control_halts_for_each_change_and_before_the_end():
    lines = preset.level_control("curve", [(15e-9, 1.05), (28e-9, 0.65)], 41e-9)
    assert lines[2:5] == ["stop when time > 1.50000e-08", "tran 4e-12 5.10000e-08 0 4e-12", "alter vc_vctrl dc = 1.0500"]
    assert lines.count("resume") == 2 and "alter vc_vctrl dc = 0.6500" in lines
    assert lines[lines.index("alter vc_vctrl dc = 0.6500") + 2] == "stop when time > 4.10000e-08"
    assert lines[-3].startswith("wrdata curve.dat")


@pytest.mark.parametrize("dynamics, first", [(False, (preset.CURVE_WAIT, 1.05)), (True, (preset.STEP_WAIT, 0.87))])
def test_curve_deck_sets_each_level_at_its_time(monkeypatch, tmp_path, dynamics, first):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = []

    def run(name, lines):
        decks.append(lines)
        raise preset.PresetError("deck written")

    monkeypatch.setattr(preset, "run", run)
    with pytest.raises(preset.PresetError):
        preset.band_curve(10, preset.Start(0.7), dynamics)
    lines = decks[0]
    halt = lines.index(f"stop when time > {first[0]:.5e}")
    assert lines[halt + 2] == f"alter vc_vctrl dc = {first[1]:.4f}"
    _, _, levels, _ = preset.curve_timeline(dynamics)
    for volts, begin in levels:
        assert lines[lines.index(f"stop when time > {begin:.5e}") + 2] == f"alter vc_vctrl dc = {volts:.4f}"
    assert "vc_band1 band1 0 {1*vdd}" in lines and "vc_band0 band0 0 {0*vdd}" in lines


def test_missing_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(preset.PresetError):
        preset.setting("SIGNOFF_DIR")
