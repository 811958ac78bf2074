import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import preset  # noqa: E402
import spur  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

FREF = 150e6
PERIOD = 1 / FREF
KVCO = 160e6
RIPPLE = 1.76e-3


def waveform(amplitude=RIPPLE, frequency=FREF, harmonics=True, drift=0.0, periods=6):
    """vctrl at 0.82 V with a ripple at `frequency`, on an uneven time axis like the simulator's.

    The harmonics stand in for the pump pulse's shape.
    """
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 100e-12, size=int(periods * PERIOD / 50e-12) + 400)
    time = np.r_[0.0, np.cumsum(steps)]
    time = time[time <= periods * PERIOD + 0.5e-9]
    value = 0.82 + amplitude * np.cos(2 * math.pi * frequency * time + 0.7) + drift * time
    if harmonics:
        value += 0.5e-3 * np.sin(4 * math.pi * FREF * time) + 0.3e-3 * np.cos(6 * math.pi * FREF * time + 0.2)
    return time, value


# FUNDAMENTAL AND SIDEBAND

def test_known_ripple_reads_its_amplitude():
    time, value = waveform()
    assert abs(spur.fundamental(time, value, FREF, 2 * PERIOD, 2)) == pytest.approx(RIPPLE, rel=2e-3)
    assert spur.sideband_dbc(KVCO, RIPPLE, FREF) == pytest.approx(-60.55, abs=0.01)


def test_pulse_train_reads_its_known_fundamental():
    # Pulses of area S and width sigma each period, like the pump's pulse on vctrl: the harmonics are
    # as large as the fundamental, 2 S fref exp(-(w sigma)^2 / 2).
    area, sigma = 1e-12, 100e-12
    rng = np.random.default_rng(3)
    time = np.r_[0.0, np.cumsum(rng.uniform(1e-12, 20e-12, size=3000))]
    time = time[time <= 5 * PERIOD]
    value = 0.82 - area / (sigma * math.sqrt(2 * math.pi)) * sum(
        np.exp(-((time - (cycle + 0.3) * PERIOD) / sigma) ** 2 / 2) for cycle in range(-1, 6))
    expected = 2 * area * FREF * math.exp(-(2 * math.pi * FREF * sigma) ** 2 / 2)
    assert abs(spur.fundamental(time, value, FREF, PERIOD, 2)) == pytest.approx(expected, rel=2e-3)
    assert abs(spur.fundamental(time, value, 2 * FREF, PERIOD, 4)) == pytest.approx(
        2 * area * FREF * math.exp(-(4 * math.pi * FREF * sigma) ** 2 / 2), rel=2e-3)


def test_twice_the_ripple_reads_twice_and_six_db_more():
    time, value = waveform(amplitude=2 * RIPPLE)
    amplitude = abs(spur.fundamental(time, value, FREF, 2 * PERIOD, 2))
    assert amplitude == pytest.approx(2 * RIPPLE, rel=2e-3)
    assert spur.sideband_dbc(KVCO, amplitude, FREF) - spur.sideband_dbc(KVCO, RIPPLE, FREF) == pytest.approx(6.02, abs=0.02)


def test_ripple_at_another_frequency_is_not_counted():
    for frequency in (FREF / 2, 2 * FREF):
        time, value = waveform(frequency=frequency, harmonics=False)
        assert abs(spur.fundamental(time, value, FREF, 2 * PERIOD, 2)) < 1e-3 * RIPPLE
    # Read at twice fref, a ripple at fref vanishes.
    time, value = waveform(harmonics=False)
    assert abs(spur.fundamental(time, value, 2 * FREF, 2 * PERIOD, 4)) < 1e-3 * RIPPLE


def test_sideband_falls_with_the_ripple_frequency():
    assert spur.sideband_dbc(KVCO, RIPPLE, 2 * FREF) == pytest.approx(spur.sideband_dbc(KVCO, RIPPLE, FREF) - 6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, frequency", [(0, RIPPLE, FREF), (KVCO, -RIPPLE, FREF), (KVCO, RIPPLE, 0),
                                                        (math.nan, RIPPLE, FREF), (KVCO, math.inf, FREF)])
def test_sideband_refuses_unusable_inputs(kvco, amplitude, frequency):
    with pytest.raises(BenchError):
        spur.sideband_dbc(kvco, amplitude, frequency)


# MISSING OR GARBLED WAVEFORMS

def test_missing_or_garbled_waveform_fails():
    time, value = waveform()
    with pytest.raises(BenchError):
        spur.fundamental([], [], FREF, 0, 1)
    with pytest.raises(BenchError):
        spur.fundamental(time, value[:-3], FREF, 2 * PERIOD, 2)
    broken = value.copy()
    broken[50] = math.nan
    with pytest.raises(BenchError):
        spur.fundamental(time, broken, FREF, 2 * PERIOD, 2)
    with pytest.raises(BenchError):
        spur.fundamental(time[::-1], value, FREF, 2 * PERIOD, 2)


def test_window_must_be_whole_periods_inside_the_run():
    time, value = waveform()
    with pytest.raises(BenchError):
        spur.fundamental(time, value, FREF, 5 * PERIOD, 2)
    with pytest.raises(BenchError):
        spur.fundamental(time, value, FREF, 2 * PERIOD, 1.5)
    with pytest.raises(BenchError):
        spur.fundamental(time, value, -FREF, 2 * PERIOD, 2)


# PERIODICITY

def test_periodic_ripple_passes_and_a_growing_one_does_not():
    time, value = waveform()
    assert spur.periods_mismatch(time, value, FREF, 6 * PERIOD) < 1e-3
    growing = value + 0.2 * RIPPLE * (time / PERIOD) * np.cos(2 * math.pi * FREF * time)
    assert spur.periods_mismatch(time, growing, FREF, 6 * PERIOD) > spur.PERIODIC_TOLERANCE


# LOCK SEARCH

def test_secant_finds_zero_net_charge_in_either_order():
    icp, lock = 500e-6, 7e-12
    for shifts in ((0.0, 10e-12), (10e-12, 0.0)):
        found, slope = spur.secant(list(shifts), [icp * (shift - lock) for shift in shifts])
        assert found == pytest.approx(lock, abs=1e-18)
        assert slope == pytest.approx(icp)


def test_secant_refuses_a_charge_that_falls_with_the_delay():
    with pytest.raises(BenchError):
        spur.secant([0.0, 10e-12], [1e-15, -4e-15])
    with pytest.raises(BenchError):
        spur.secant([5e-12, 5e-12], [1e-15, 2e-15])
    with pytest.raises(BenchError):
        spur.secant([5e-12], [1e-15])


# OSCILLATOR GAIN

def test_local_gain_is_the_curves_slope_at_the_lock_level():
    curve = tuple((volts, 4.7e9 + 200e6 * volts - 40e6 * volts ** 2) for volts in preset.CURVE_VOLTS)
    assert spur.local_gain(curve, 0.82) == pytest.approx(200e6 - 80e6 * 0.82, rel=1e-9)
    with pytest.raises(BenchError):
        spur.local_gain(curve, 1.5)


def test_lag_ratio_of_the_fitted_oscillator():
    assert spur.lag_ratio(0.0, 3e-9, FREF) == pytest.approx(1.0)
    assert spur.lag_ratio(0.5, 1.0, FREF) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(BenchError):
        spur.lag_ratio(math.nan, 3e-9, FREF)


# DECK

@pytest.fixture
def cells(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt refbuf ref_clk pd ref_d ref_logic vdd vss\n.ends\n"
                    ".subckt pfd ref_d fb_clk pd pwin_clr up upb dn dnb pwin vdd vss\n.ends\n"
                    ".subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 rtrim2 rtrim3 rtrim4 ibias vctrl vdd vss\n.ends\n"
                    ".subckt bias pd rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 ibias vvar iosc vref_ok vdd vss\n.ends\n"
                    ".subckt lpf vctrl hold0 hold1 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return path


def test_deck_starts_from_reset_with_real_clock_edges(cells):
    fit = preset.Preset(band=7, code=16, curve=(), kvco=160e6, vlock=0.82, step_fraction=0.02, step_tau=3e-9,
                        vctrl_load=0.45e-12)
    lines = spur.spur_deck(fit, 13, 120e-12, 6, "deck")
    text = "\n".join(lines)
    assert ".options method=trap klu" in text
    assert "rrefsrc refsrc ref_in 50" in lines and "rfbsrc fbsrc out3 50" in lines
    assert any(line.startswith("xrefdrv ref_in ") and line.endswith("sky130_fd_sc_hd__buf_4") for line in lines)
    assert any(line.startswith("xpd2 fb_clk ") for line in lines)
    # pd holds the PFD until a nanosecond before the first reference edge
    pd = next(line for line in lines if line.startswith("vc_pd "))
    assert f"{spur.REF_AT - spur.PD_BEFORE:.5e}" in pd
    assert "xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 icp4 rtrim2 rtrim3 rtrim4 ibias cp_out vdd_cp 0 cp" in lines
    assert "vc_icp4 icp4 0 {1*vdd}" in lines and "vc_icp0 icp0 0 {0*vdd}" in lines
    assert "vc_rtrim0 rtrim0 0 {1*vdd}" in lines and "vc_rtrim4 rtrim4 0 {0*vdd}" in lines
    assert "vsense cp_out vctrl 0" in lines
    assert ".ic v(vctrl)=0.82000" in lines
    assert "vc_cp_en cp_en 0 {1*vdd}" in lines
