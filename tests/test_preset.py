import dataclasses
import json
import math
import multiprocessing
import os
import sys
import time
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


def searched(frequencies):
    """The readings that the search deck would print for these band frequencies."""
    readings = []
    while len(preset.search_trials(readings)) > len(readings):
        band = preset.search_trials(readings)[len(readings)]
        readings.append((band, frequencies[band]))
    return readings


@pytest.mark.parametrize("offset, bands, nearer", [(10e6, [8, 4, 6, 7], 7), (30e6, [8, 4, 6, 7], 8),
                                                   (-50e6, [8, 4, 6, 5], 6), (-10e6, [8, 4, 6, 7], 7)])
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
    table = np.column_stack([time, 0.9 + wave / 2, time, 0.9 - wave / 2])
    np.savetxt(tmp_path / "preset_bands.dat", table)
    log = echo if echo is not None else "".join(
        f"search_read {slot} {band} {hertz:.9e}\n" for slot, (band, hertz) in enumerate(readings))
    decks = []
    monkeypatch.setattr(preset, "run", lambda name, lines: decks.append(lines) or log)
    return decks


def test_band_frequencies_reads_the_log_and_checks_the_waveform(monkeypatch, tmp_path):
    frequencies = falling_bands(4.8e9 + 7 * 40e6 + 10e6, 40e6)
    decks = fake_search(monkeypatch, tmp_path, frequencies)
    found = preset.band_frequencies()
    assert sorted(found) == [4, 6, 7, 8]
    assert all(found[band] == pytest.approx(frequencies[band], rel=1e-4) for band in found)
    assert "vc_band3 band3 0 {vdd}" in decks[0] and "vc_band0 band0 0 0" in decks[0]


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


# SHARED PRESET

HEADER = "* tt\n.include /kit/models_fet.spice\n.temp 27\n.param vdd=1.8\n"
CELLS = {
    "vco": ".subckt vco outp outn vctrl vvar band0 band1 band2 band3 en vdd vss\nm1 outp outn vss vss nfet w=4\n.ends",
    "bias": ".subckt bias pd ibias vvar vdd vss\nr1 vdd ibias 10k\n.ends",
    "iqdiv": ".subckt iqdiv inp inn ref_byp bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 en vdd\n+ vss\n"
             "r1 inp ip 1k\n.ends",
    "iqbuf": ".subckt iqbuf_pair inp inn outp outn vdd vss\nr1 inp outp 1k\n.ends\n"
             ".subckt iqbuf_gateload in vdd vss\nc1 in vss 2f\n.ends\n"
             ".subckt iqbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk en vdd vss\n"
             "  xpair ip in clk_i_p clk_i_n\n  + vdd vss iqbuf_pair\n.ends",
    "tspc16": ".subckt tspc16 clk gate fb_clk vdd vss\nc1 clk vss 1f\n.ends",
    "sky130_fd_sc_hd__clkinv_4": ".subckt sky130_fd_sc_hd__clkinv_4 A VGND VNB VPB VPWR Y\nr1 A Y 1k\n.ends",
}
SETTLE_CELLS = ["bias", "vco", "iqdiv", "iqbuf", "sky130_fd_sc_hd__clkinv_4"]
CYCLES_CELLS = ["bias", "vco", "iqdiv", "iqbuf", "tspc16", "sky130_fd_sc_hd__clkinv_4"]
FITTED = preset.Preset(band=10, code=20, curve=tuple((volts, np.float64(4.79e9 + 160e6 * (volts - 0.85)))
                                                     for volts in preset.CURVE_VOLTS),
                       kvco=np.float64(159.955e6), vlock=0.88807, step_fraction=0.20355, step_tau=3.419e-9,
                       vctrl_load=0.38831e-12, band_frequencies={8: 4.88e9, 12: 4.72e9, 10: 4.7889e9, 9: 4.8199e9})


def netlist(bench, cells, changes=None):
    texts = CELLS | (changes or {})
    return "\n".join([f"* The cells of bench {bench}"] + [f"* {cell}\n{texts[cell]}" for cell in cells]) + "\n"


def bench_folder(tmp_path, monkeypatch, bench="settle", cells=SETTLE_CELLS, header=HEADER, changes=None, mark=True):
    """A bench's folder inside a run folder of signoff, with its header, netlist and settings."""
    run = tmp_path / "run"
    folder = run / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    if mark:
        (run / ".signoff").touch()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist(bench, cells, changes))
    for name, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                        "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return folder


def test_netlist_closure_follows_instances_inside_subcircuits():
    text = netlist("cycles", CYCLES_CELLS)
    closure = preset.netlist_closure(text, {"iqbuf", "vcc"})
    assert ".subckt iqbuf_pair" in closure and ".subckt iqbuf " in closure
    assert "iqbuf_gateload" not in closure and "vco" not in closure
    assert "tspc16" not in closure and "cells of bench" not in closure


def test_netlist_closure_keeps_lines_outside_subcircuits_and_included_files(tmp_path):
    (tmp_path / "extracted.spice").write_text(".subckt vco outp outn\n.ends\n")
    text = '.include "extracted.spice"\n.param trim=2\n' + netlist("settle", SETTLE_CELLS)
    closure = preset.netlist_closure(text, {"bias"}, tmp_path)
    assert ".param trim=2" in closure and ".subckt vco outp outn" in closure
    with pytest.raises(preset.PresetError):
        preset.netlist_closure(text, {"bias"}, tmp_path / "elsewhere")


def test_netlist_closure_refuses_an_unfinished_subcircuit():
    with pytest.raises(preset.PresetError):
        preset.subcircuits(".subckt vco a b\nr1 a b 1k\n")


def test_key_is_shared_by_benches_whose_netlists_differ_only_in_unused_cells(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    settle = preset.preset_key()
    bench_folder(tmp_path, monkeypatch, bench="cycles", cells=CYCLES_CELLS,
                 changes={"tspc16": CELLS["tspc16"].replace("1f", "3f")})
    assert preset.preset_key() == settle
    assert len(settle) == 64


@pytest.mark.parametrize("change", ["header", "vco", "iqbuf_pair", "step", "vdd", "seed", "spiceinit"])
def test_key_follows_every_input(tmp_path, monkeypatch, change):
    bench_folder(tmp_path, monkeypatch)
    before = preset.preset_key()
    if change == "header":
        bench_folder(tmp_path, monkeypatch, header=HEADER.replace("27", "-40"))
    elif change == "vco":
        bench_folder(tmp_path, monkeypatch, changes={"vco": CELLS["vco"].replace("w=4", "w=5")})
    elif change == "iqbuf_pair":
        bench_folder(tmp_path, monkeypatch, changes={"iqbuf": CELLS["iqbuf"].replace("inp outp 1k", "inp outp 2k")})
    elif change == "vdd":
        monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    elif change == "seed":
        monkeypatch.setenv("SIGNOFF_SEED", "3")
    elif change == "spiceinit":
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    after = preset.preset_key(5e-12) if change == "step" else preset.preset_key()
    assert after != before


def test_entry_round_trips_exactly(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    fit, computed_in = preset.entry_preset(preset.entry_text(FITTED, "k"), "k")
    assert fit == FITTED and computed_in.endswith("settle/tt")
    assert all(isinstance(band, int) for band in fit.band_frequencies)
    assert [repr(float(hertz)) for _, hertz in fit.curve] == [repr(float(hertz)) for _, hertz in FITTED.curve]


def garbled_entries():
    good = json.loads(preset.entry_text(FITTED, "k"))
    yield "", "an empty file"
    yield json.dumps(good)[:-40], "a cut entry"
    yield json.dumps(good | {"key": "other"}), "another key"
    for name, value in [("kvco", 0), ("vctrl_load", 0.0), ("vlock", None), ("band", "10"), ("band", 16), ("code", 2.0),
                        ("curve", []), ("curve", [[0.4, 4.7e9], [0.85, 0]]), ("band_frequencies", {}),
                        ("band_frequencies", {"eight": 4.8e9})]:
        yield json.dumps(good | {"preset": good["preset"] | {name: value}}), f"{name} {value!r}"
    yield json.dumps(good | {"preset": {key: value for key, value in good["preset"].items() if key != "step_tau"}}), "no tau"
    yield json.dumps(good).replace('"step_fraction": 0.20355', '"step_fraction": NaN'), "a nan"


def test_a_garbled_entry_fails(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    for text, what in garbled_entries():
        with pytest.raises(preset.PresetError):
            preset.entry_preset(text, "k")
            pytest.fail(f"read {what}")


def test_entry_refuses_a_preset_that_is_not_finite(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    with pytest.raises(preset.PresetError):
        preset.entry_text(dataclasses.replace(FITTED, kvco=math.inf), "k")


def counted(log):
    """A stand-in for the preset's decks that counts its calls in `log`."""
    def compute(step):
        with open(log, "a") as stream:
            stream.write(f"{step}\n")
        time.sleep(0.5)
        return FITTED
    return compute


def test_shared_preset_computes_once_and_then_reads(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, monkeypatch)
    log = tmp_path / "computed"
    assert preset.shared_preset(compute=counted(log)) == FITTED
    bench_folder(tmp_path, monkeypatch, bench="cycles", cells=CYCLES_CELLS)
    assert preset.shared_preset(compute=counted(log)) == FITTED
    assert log.read_text() == f"{preset.STEP}\n"
    said = capsys.readouterr().out.strip().split("\n")
    assert said[0].startswith("preset: computed here") and said[1].startswith("preset: read from the shared entry")
    # signoff judges every line 'name = number'
    assert not any("=" in line for line in said)
    assert said[1].endswith("spec/settle/tt")


def test_a_garbled_entry_is_computed_again(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, monkeypatch)
    entry = tmp_path / "run" / preset.SHARED_FOLDER / f"{preset.preset_key()}.json"
    entry.parent.mkdir()
    entry.write_text(preset.entry_text(FITTED, preset.preset_key())[:-30])
    log = tmp_path / "computed"
    assert preset.shared_preset(compute=counted(log)) == FITTED
    assert log.read_text().count("\n") == 1
    assert "unreadable" in capsys.readouterr().out
    assert preset.entry_preset(entry.read_text(), preset.preset_key())[0] == FITTED


def test_a_failed_preset_is_shared_and_not_tried_again(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    tries = []

    def failing(step):
        tries.append(step)
        raise preset.PresetError("ngspice failed in preset_bands: Timestep too small")

    with pytest.raises(preset.PresetError, match="Timestep"):
        preset.shared_preset(compute=failing)
    bench_folder(tmp_path, monkeypatch, bench="cycles", cells=CYCLES_CELLS)
    with pytest.raises(preset.SharedFailure, match="failed in .*settle/tt: ngspice failed in preset_bands"):
        preset.shared_preset(compute=failing)
    assert len(tries) == 1


def test_a_failure_entry_without_a_reason_is_garbled(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    for failure in ["", 3, None]:
        text = json.dumps({"key": "k", "computed_in": "spec/settle/tt", "failure": failure})
        with pytest.raises(preset.PresetError) as caught:
            preset.entry_preset(text, "k")
        assert not isinstance(caught.value, preset.SharedFailure)


def test_outside_a_run_folder_of_signoff_every_bench_computes(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch, mark=False)
    log = tmp_path / "computed"
    preset.shared_preset(compute=counted(log))
    preset.shared_preset(compute=counted(log))
    assert log.read_text().count("\n") == 2
    assert not (tmp_path / "run" / preset.SHARED_FOLDER).exists()


def racing_bench(folder, start, log, results):
    for name, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                        "SIGNOFF_NETLIST": folder / "cells.spice"}.items():
        os.environ[name] = str(value)
    start.wait()
    fit = preset.shared_preset(compute=counted(log))
    (results / folder.parent.name).write_text(json.dumps(json.loads(preset.entry_text(fit, "k"))["preset"]))


def test_two_benches_racing_compute_once(tmp_path, monkeypatch):
    folders = [bench_folder(tmp_path, monkeypatch, bench=bench, cells=cells)
               for bench, cells in (("settle", SETTLE_CELLS), ("cycles", CYCLES_CELLS))]
    log, results = tmp_path / "computed", tmp_path / "results"
    results.mkdir()
    context = multiprocessing.get_context("fork")
    start = context.Barrier(2)
    benches = [context.Process(target=racing_bench, args=(folder, start, log, results)) for folder in folders]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join(30)
    assert [bench.exitcode for bench in benches] == [0, 0]
    assert log.read_text().count("\n") == 1
    assert (results / "settle").read_text() == (results / "cycles").read_text()
