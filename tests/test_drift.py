import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import preset  # noqa: E402

NETLIST = """.subckt vco outp outn vctrl vvar {iref}band0 band1 band2 band3 en vdd vss
.ends vco
.subckt bias pd rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 ibias vvar {iosc}vdd vss
.ends bias
.subckt iqdiv inp inn ref_byp bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 en vdd vss
.ends iqdiv
"""


def falling_bands(top, step):
    """Band b at the hold level runs at top - b step."""
    return {band: top - band * step for band in range(16)}


def signoff_folder(monkeypatch, tmp_path, iref="", iosc=""):
    (tmp_path / "cells.spice").write_text(NETLIST.format(iref=iref, iosc=iosc))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


# COUNTS AND BAND CHOICE

def test_count_is_the_logic_count_of_the_i_phase():
    assert drift.count(4.8e9) == 2048
    assert drift.count(4.8e9 - 1e3) == 2047
    assert drift.count(4.8e9 + 2.35e6) == 2049
    assert drift.count(2.4e9) == 1024


@pytest.mark.parametrize("offset, nearer", [(10e6, 7), (25e6, 7), (35e6, 8)])
def test_choose_band_takes_the_band_below_only_under_a_third_of_the_distance(offset, nearer):
    # band 7 sits offset above the target, band 8 40 MHz - offset below it
    assert drift.choose_band(falling_bands(4.8e9 + 7 * 40e6 + offset, 40e6)) == nearer


def test_choose_band_gives_a_tie_to_the_lower_band():
    # counts 2052 and 2044, four either side of the target
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + 4.2 * 2.34375e6, 40e6)
    frequencies[8] = (2044 + 0.5) * 2.34375e6
    assert [drift.count(frequencies[band]) for band in (7, 8)] == [2052, 2044]
    assert drift.choose_band(frequencies) == 7


def test_choose_band_keeps_a_band_at_the_target_and_handles_the_ends():
    assert drift.choose_band(falling_bands(4.8e9 + 5 * 40e6, 40e6)) == 5
    assert drift.choose_band(falling_bands(4.7e9, 40e6)) == 0
    assert drift.choose_band(falling_bands(5.6e9, 40e6)) == 15


def test_choose_band_fails_on_a_band_the_search_needs():
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + 10e6, 40e6)
    del frequencies[6]
    with pytest.raises(drift.DriftError):
        drift.choose_band(frequencies)
    frequencies[6] = math.nan
    with pytest.raises(drift.DriftError):
        drift.choose_band(frequencies)


# FREQUENCY OF THE STEP

def test_true_frequency_undoes_the_trapezoidal_pull():
    assert drift.STEP == 5e-12
    assert drift.true_frequency(4.8e9) / 4.8e9 - 1 == pytest.approx((2 * math.pi * 4.8e9 * 5e-12) ** 2 / 12, rel=0.01)
    assert drift.true_frequency(4.8e9, 4e-12) / 4.8e9 - 1 == pytest.approx((2 * math.pi * 4.8e9 * 4e-12) ** 2 / 12, rel=0.01)
    assert drift.true_frequency(4.8e9) > 4.8e9
    assert drift.simulated_frequency(drift.true_frequency(4.79e9)) == pytest.approx(4.79e9, rel=1e-12)


# LOCK VOLTAGE AND MARGIN

def test_secant_voltage_known_answer():
    assert drift.secant_voltage((0.80, 4.79e9), (0.85, 4.796e9)) == pytest.approx(0.80 + 10 / 120)
    assert drift.secant_voltage((0.85, 4.796e9), (0.80, 4.79e9)) == pytest.approx(0.80 + 10 / 120)
    # out of reach: extrapolated, finite
    assert drift.secant_voltage((1.20, 4.70e9), (1.30, 4.715e9)) == pytest.approx(1.30 + 85 / 150)


def test_secant_voltage_refuses_a_falling_or_garbled_band():
    with pytest.raises(drift.DriftError):
        drift.secant_voltage((0.80, 4.80e9), (0.85, 4.79e9))
    with pytest.raises(drift.DriftError):
        drift.secant_voltage((0.80, 4.80e9), (0.80, 4.81e9))
    with pytest.raises(drift.DriftError):
        drift.secant_voltage((0.80, math.nan), (0.85, 4.81e9))


def test_window_margin_is_signed():
    assert drift.window_margin(0.50) == pytest.approx(0.10)
    assert drift.window_margin(1.25) == pytest.approx(0.05)
    assert drift.window_margin(1.35) == pytest.approx(-0.05)
    assert drift.window_margin(0.30) == pytest.approx(-0.10)


def test_lock_from_readings_takes_the_last_two():
    readings = [(0.80, 4.70e9), (0.90, 4.79e9), (0.95, 4.796e9)]
    assert drift.lock_from_readings(readings) == pytest.approx(0.95 + 4 / 120)
    assert drift.lock_from_readings(readings[:2] + [(0.85, 4.784e9)]) == pytest.approx(0.90 + 10 / 120)


def test_lock_from_readings_holds_a_band_out_of_reach_at_the_end():
    assert drift.lock_from_readings([(1.40, 4.70e9), (1.50, 4.715e9)]) == drift.VCTRL_RANGE[1]
    # flat or falling at the end of the range
    assert drift.lock_from_readings([(1.47, 4.716e9), (1.50, 4.715e9)]) == drift.VCTRL_RANGE[1]
    assert drift.lock_from_readings([(0.23, 4.8118e9), (0.20, 4.8120e9)]) == drift.VCTRL_RANGE[0]
    assert drift.window_margin(drift.lock_from_readings([(0.23, 4.8118e9), (0.20, 4.8105e9)])) == pytest.approx(-0.20)


def test_lock_from_readings_refuses_a_falling_band_inside_the_range():
    with pytest.raises(drift.DriftError):
        drift.lock_from_readings([(0.80, 4.80e9), (0.85, 4.79e9)])
    with pytest.raises(drift.DriftError):
        drift.lock_from_readings([(0.80, 4.80e9)])


def test_estimate_lock_reads_or_places_the_band():
    frequencies = {8: 4.82e9, 9: 4.78e9, 12: 4.66e9}
    assert drift.estimate_lock(frequencies, 8, 0.85) == pytest.approx(0.85 - 20 / 150)
    # band 10 between 9 and 12, band 7 beyond 8 by the step of 8 to 9
    assert drift.estimate_lock(frequencies, 10, 0.85) == pytest.approx(0.85 + 60 / 150)
    assert drift.estimate_lock(frequencies, 7, 0.85) == pytest.approx(0.85 - 60 / 150)
    assert drift.estimate_lock(frequencies, 5, 0.85) == pytest.approx(drift.VCTRL_RANGE[0])
    with pytest.raises(drift.DriftError):
        drift.estimate_lock({8: 4.82e9}, 9, 0.85)


PAIRS = [("cold_low", "hot_high"), ("cold_high", "hot_low")]


def drift_table(low_first, low_second):
    """Every extreme in band 7, one voltage low in each pair."""
    bands = dict.fromkeys(EXTREME_NAMES, 7)
    locks = {(7, name): 0.85 for name in EXTREME_NAMES}
    locks[(7, low_first)] = 0.47
    locks[(7, low_second)] = 0.45
    return bands, locks


EXTREME_NAMES = ("cold_low", "hot_high", "cold_high", "hot_low")


@pytest.mark.parametrize("low_first, low_second, worst", [
    ("hot_high", "hot_low", ("cold_high", "hot_low")), ("cold_low", "cold_high", ("cold_high", "hot_low")),
    ("hot_low", "hot_high", ("cold_low", "hot_high")), ("cold_high", "cold_low", ("hot_high", "cold_low"))])
def test_drift_figures_take_the_worst_of_both_pairs_both_ways(low_first, low_second, worst):
    bands, locks = drift_table(low_first, low_second)
    figures, found = drift.drift_figures(bands, locks, PAIRS)
    assert figures["drift_margin_v"] == pytest.approx(0.05)
    assert set(found) == set(worst)
    assert figures["vctrl_cold_low"] == locks[(7, "cold_low")]


def test_drift_figures_read_the_calibrated_band_at_the_other_end():
    bands = {"cold_low": 7, "hot_high": 9}
    locks = {(7, "cold_low"): 0.80, (7, "hot_high"): 1.42, (9, "hot_high"): 0.86, (9, "cold_low"): 0.35}
    figures, worst = drift.drift_figures(bands, locks, PAIRS[:1])
    assert figures["vctrl_cold_low_at_hot_high"] == 1.42 and figures["vctrl_hot_high_at_cold_low"] == 0.35
    assert figures["drift_margin_v"] == pytest.approx(-0.12) and worst == ("cold_low", "hot_high")
    locks[(7, "hot_high")] = 1.27
    figures, worst = drift.drift_figures(bands, locks, PAIRS[:1])
    assert figures["drift_margin_v"] == pytest.approx(-0.05) and worst == ("hot_high", "cold_low")
    with pytest.raises(drift.DriftError):
        drift.drift_figures(bands, locks | {(7, "hot_high"): math.nan}, PAIRS[:1])
    with pytest.raises(KeyError):
        del locks[(9, "cold_low")]
        drift.drift_figures(bands, locks, PAIRS[:1])


# DECKS

@pytest.mark.parametrize("ported", [False, True])
def test_harness_wires_blocks_by_port_name(monkeypatch, tmp_path, ported):
    signoff_folder(monkeypatch, tmp_path, *(("iref ", "iosc vref_ok ") if ported else ("", "")))
    lines = drift.harness(drift.EXTREMES["hot_high"], 9, 0.9, preset.Start(0.6))
    vco = next(line for line in lines if line.startswith("xvco "))
    bias = next(line for line in lines if line.startswith("xbias "))
    if ported:
        assert vco.split()[5] == "iosc" and bias.split()[9] == "iosc" and bias.split()[10] == "vref_ok"
    else:
        assert "iosc" not in vco and "iosc" not in bias
    assert ".temp 125" in lines and ".param vdd=1.89" in lines
    assert lines.index(".temp 125") > lines.index(f".include {tmp_path / 'header.spice'}")
    assert "vc_band0 band0 0 1.89" in lines and "vc_band3 band3 0 1.89" in lines and "vc_band1 band1 0 0" in lines
    assert "vc_vctrl vctrl 0 0.90000" in lines


def test_harness_refuses_half_the_reference_wiring(monkeypatch, tmp_path):
    signoff_folder(monkeypatch, tmp_path, "iref ", "")
    with pytest.raises(drift.DriftError):
        drift.harness(drift.EXTREMES["hot_high"], 9, 0.9, preset.Start(0.6))


def tank_waveform(path, pieces, stop, step=0.5e-12, midpoint=0.95):
    """A tank at each (from, Hz, V) of pieces in turn, written as the band deck's wrdata."""
    time = np.arange(0, stop, step)
    hertz = np.zeros_like(time)
    volts = np.zeros_like(time)
    for begin, frequency, level in pieces:
        hertz[time >= begin] = frequency
        volts[time >= begin] = level
    phase = np.concatenate([[0], np.cumsum(hertz[1:] * np.diff(time))])
    wave = 0.3 * np.sin(2 * np.pi * phase + 0.4)
    loop = [column for level in LOOP_LEVELS + (midpoint,) for column in (time, np.full_like(time, level))]
    np.savetxt(path, np.column_stack([time, 1.8 + wave, time, 1.8 - wave, time, volts] + loop))


LOOP_LEVELS = (1.09, 0.49, 0.87)
MIDPOINT = "xvco.vmid                             0.952085\n"


def fake_band_deck(monkeypatch, tmp_path, levels, kvco, log=None, held=None, neighbour=None):
    """lock_voltage on a deck that reads these levels of a band at 4.79 GHz at 0.80 V rising kvco Hz/V,
    then with neighbour as (band, Hz) that band at the hold level of 125 C and 1.89 V."""
    signoff_folder(monkeypatch, tmp_path)
    held = held or levels
    raw = [drift.simulated_frequency(4.79e9 + kvco * (volts - 0.80)) for volts in held]
    pieces = [(0 if slot == 0 else drift.read_time(slot - 1) + drift.CURVE_SPAN + 2e-12, hertz, volts)
              for slot, (volts, hertz) in enumerate(zip(held, raw))]
    stop = drift.read_time(len(levels))
    echo = "".join(f"curve_read {slot} {volts:.6g} {hertz:.6g}\n" for slot, (volts, hertz) in enumerate(zip(levels, raw)))
    if neighbour:
        switch = drift.read_time(len(levels) - 1) + drift.CURVE_SPAN + 2e-12
        pieces.append((switch, drift.simulated_frequency(neighbour[1]), drift.EXTREMES["hot_high"].hold))
        stop = switch + 20e-9
        echo += f"band_read {neighbour[0]} {drift.simulated_frequency(neighbour[1]):.6g}\n"
    tank_waveform(tmp_path / "band07_hot_high.dat", pieces, stop)
    echo = MIDPOINT + (log if log is not None else echo)
    decks = []
    monkeypatch.setattr(preset, "run", lambda name, lines: decks.append(lines) or echo)
    return decks


@pytest.mark.parametrize("kvco", [120e6, 240e6])
def test_lock_voltage_from_the_readings(monkeypatch, tmp_path, kvco):
    decks = fake_band_deck(monkeypatch, tmp_path, [0.80, 0.83, 0.86], kvco)
    volts, readings, state = drift.lock_voltage(drift.EXTREMES["hot_high"], 7, 0.80, preset.Start(0.6))
    assert volts == pytest.approx(0.80 + 10e6 / kvco, abs=2e-4)
    assert state.swing == pytest.approx(0.3, rel=1e-3)
    assert [state.loop[node] for node in preset.LOOP_NODES] == pytest.approx(LOOP_LEVELS)
    assert [level for level, _ in readings] == pytest.approx([0.80, 0.83, 0.86])
    assert readings[0][1] == pytest.approx(4.79e9, rel=2e-6)
    assert "vc_vctrl vctrl 0 0.80000" in decks[0] and "    alter vc_vctrl dc = $&level" in decks[0]


LINES = ["curve_read 0 0.8 4.78426e+09", "curve_read 1 0.83 4.78786e+09"]


@pytest.mark.parametrize("log", ["", LINES[0], LINES[1], LINES[0] + "\n" + LINES[0],
                                 LINES[0] + "\n" + LINES[1].replace("0.83", "0.8x3"),
                                 LINES[0] + "\n" + LINES[1].replace("4.78786", "4.78886"),
                                 LINES[0].replace("0.8 ", "0.81 ") + "\n" + LINES[1]])
def test_lock_voltage_refuses_a_missing_garbled_or_false_log(monkeypatch, tmp_path, log):
    fake_band_deck(monkeypatch, tmp_path, [0.80, 0.83], 120e6, log=log + "\n")
    with pytest.raises(drift.DriftError):
        drift.lock_voltage(drift.EXTREMES["hot_high"], 7, 0.80, preset.Start(0.6))


def test_lock_voltage_refuses_a_level_the_deck_did_not_hold(monkeypatch, tmp_path):
    fake_band_deck(monkeypatch, tmp_path, [0.80, 0.83], 120e6, held=[0.80, 0.84])
    with pytest.raises(drift.DriftError):
        drift.lock_voltage(drift.EXTREMES["hot_high"], 7, 0.80, preset.Start(0.6))


def test_lock_voltage_refuses_a_missing_waveform(monkeypatch, tmp_path):
    fake_band_deck(monkeypatch, tmp_path, [0.80, 0.83], 120e6)
    (tmp_path / "band07_hot_high.dat").write_text("0 1\n")
    with pytest.raises(drift.loopmeas.MeasureError):
        drift.lock_voltage(drift.EXTREMES["hot_high"], 7, 0.80, preset.Start(0.6))


def test_curve_control_steps_and_ends_inside_its_transient():
    lines = drift.curve_control("band07_hot_high", 0.20)
    ends = next(index for index, line in enumerate(lines) if line.startswith("  if slot > 0 and (abs(next - level)"))
    assert lines[ends + 1] == "    break"
    assert "      let next = level + 0.03" in lines
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    assert stop > drift.read_time(drift.CURVE_LEVELS)


# BENCH

def fake_measure(monkeypatch, locks, offsets=None):
    """measure() on made-up decks: locks[(band, extreme)] as the lock voltages, and at each extreme
    bands falling 40 MHz apart with band 7 offsets[extreme] above the target at the hold level."""
    offsets = {"cold_low": 5e6, "hot_high": 5e6, "cold_high": 5e6, "hot_low": 5e6} | (offsets or {})
    tables = {name: falling_bands(4.8e9 + 7 * 40e6 + offset, 40e6) for name, offset in offsets.items()}
    searched, read = [], []

    def lock_voltage(extreme, band, first, start):
        read.append((band, extreme.name))
        return locks[(band, extreme.name)], ((first, 4.8e9), (first + 0.03, 4.8045e9)), preset.Start(0.6)

    monkeypatch.setattr(drift, "search", lambda extreme: searched.append(extreme.name) or (
        tables[extreme.name], preset.Start(0.6)))
    monkeypatch.setattr(drift, "lock_voltage", lock_voltage)
    figures, worst = drift.measure()
    return figures, searched, read


@pytest.mark.parametrize("low, worst", [("hot_low", 0.35), ("hot_high", 0.40)])
def test_measure_runs_both_pairs_and_takes_the_worst(monkeypatch, low, worst):
    locks = {(7, "cold_low"): 0.85, (7, "hot_high"): 0.85, (7, "hot_low"): 0.85, (7, "cold_high"): 0.85}
    locks[(7, low)] = 0.95 if low == "hot_low" else 0.90
    figures, searched, read = fake_measure(monkeypatch, locks)
    assert searched == ["cold_low", "hot_high", "cold_high", "hot_low"]
    assert read == [(7, name) for name in searched]
    assert figures["pairs_run"] == 2 and figures["drift_margin_v"] == pytest.approx(worst)
    assert all(figures[f"band_{name}"] == 7 for name in drift.EXTREMES)


def test_measure_reads_each_chosen_band_at_both_ends(monkeypatch):
    locks = {(7, name): 0.85 for name in drift.EXTREMES} | {(8, "cold_high"): 0.70, (8, "hot_low"): 1.22}
    # band 7 sits 35 MHz above the target at cold_high, band 8 5 MHz below
    figures, searched, read = fake_measure(monkeypatch, locks, {"cold_high": 35e6})
    assert figures["band_cold_high"] == 8 and figures["band_hot_low"] == 7
    assert read[-4:] == [(7, "cold_high"), (7, "hot_low"), (8, "cold_high"), (8, "hot_low")]
    assert figures["vctrl_cold_high_at_hot_low"] == 1.22 and figures["drift_margin_v"] == pytest.approx(0.08)


def test_measure_ends_on_a_first_pair_outside_the_window(monkeypatch):
    locks = {(7, "cold_low"): 0.70, (7, "hot_high"): 1.35}
    figures, searched, read = fake_measure(monkeypatch, locks)
    assert searched == ["cold_low", "hot_high"] and figures["drift_margin_v"] == pytest.approx(-0.05)
    assert figures["pairs_run"] == 1


def test_bench_exits_non_zero_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "drift.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0 and "drift_margin_v" not in done.stdout


def test_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.format(iref="", iosc=""))
    (tmp_path / "header.spice").write_text("* no models\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "drift.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 1 and "drift_margin_v" not in done.stdout
    assert "drift:" in done.stderr
