import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import noise  # noqa: E402
import phase_loop  # noqa: E402

CARRIER = 4.8e9
PERIOD = 1 / CARRIER


def kicked_edges(isf, charge, kicks, cycles=200):
    """Rising crossings of an oscillator whose phase jumps by isf(x) charge at each kick."""
    edges = []
    phase = 0.0  # rad of delay accumulated from kicks
    pending = list(kicks)
    for count in range(cycles):
        moment = count * PERIOD - phase / (2 * math.pi) * PERIOD
        while pending and pending[0] < moment:
            kick = pending.pop(0)
            previous = edges[-1]
            x = 2 * math.pi * (kick - previous) / PERIOD
            phase += isf(x) * charge
            moment = count * PERIOD - phase / (2 * math.pi) * PERIOD
        edges.append(moment)
    return np.array(edges)


def sinusoid(x):
    return 3e11 * math.sin(x) + 5e10  # rad/C


def test_isf_from_kicks_follows_a_known_sinusoid():
    kicks = [3e-9 + index * (6 + 1 / 24) * PERIOD for index in range(24)]
    edges = kicked_edges(sinusoid, 20e-15, kicks)
    phases, shifts = noise.kick_shifts(edges, np.array(kicks))
    for phase, shift in zip(phases, shifts):
        assert shift == pytest.approx(sinusoid(phase) * 20e-15, rel=1e-6, abs=1e-9)
    isf = noise.fit_isf(phases, shifts, 20e-15)
    assert isf.dc == pytest.approx(5e10, rel=1e-4)
    assert isf.coefficients[2] == pytest.approx(3e11, rel=1e-4)  # sin x
    assert isf.coefficients[1] == pytest.approx(0, abs=1e7)       # cos x
    assert isf.rms == pytest.approx(math.sqrt(5e10 ** 2 + 3e11 ** 2 / 2), rel=1e-4)


def test_a_later_edge_is_a_negative_phase_shift():
    kicks = [3e-9 + index * (6 + 1 / 24) * PERIOD for index in range(24)]
    edges = kicked_edges(lambda x: -1e11, 20e-15, kicks)
    _, shifts = noise.kick_shifts(edges, np.array(kicks))
    assert np.all(shifts < 0)
    assert edges[-1] > 199 * PERIOD


def test_isf_half_a_cycle_on():
    isf = noise.Isf((1.0, 2.0, 3.0, -0.5, 0.25))
    x = np.linspace(0, 2 * math.pi, 9)
    assert np.allclose(isf.shifted(math.pi)(x), isf(x + math.pi))
    assert np.allclose(isf.shifted(0.7)(x), isf(x + 0.7))


def stationary(isf_p, isf_n, density, s_diff=None, phases=8, sweep=np.logspace(4, 10, 13)):
    phase = 2 * math.pi * np.arange(phases) / phases
    table = np.full((phases, len(sweep)), density)
    diff = table if s_diff is None else np.full((phases, len(sweep)), s_diff)
    zero = np.zeros_like(table)
    pair = noise.device_isf(isf_p, isf_n, phase, table, zero if s_diff is None else table, diff)
    return pair, sweep


def test_white_current_noise_matches_hajimiri_lee():
    # Gamma = 0.1 + 0.5 cos x on one node, q_max 1 pC, i^2/df 1e-22 A^2/Hz:
    # L = Gamma_rms^2 i^2/df / (2 q_max^2 dw^2), Gamma_rms^2 = 0.1^2 + 0.5^2 / 2
    q_max = 1e-12
    isf = noise.Isf((0.1 / q_max, 0.5 / q_max, 0.0))
    (correlated, uncorrelated), sweep = stationary(isf, isf.shifted(math.pi), 1e-22)
    freq = np.array([1e5, 1e6, 1e7])
    density = noise.oscillator_phase_density(freq, sweep, correlated, uncorrelated, CARRIER)
    expected = 10 * np.log10(0.135 * 1e-22 / (2 * q_max ** 2 * (2 * math.pi * freq) ** 2))
    assert noise.to_dbc(density) == pytest.approx(expected, abs=0.02)


def test_flicker_is_converted_through_the_isf_mean_alone():
    q_max = 1e-12
    isf = noise.Isf((0.1 / q_max, 0.5 / q_max, 0.0))
    sweep = np.logspace(4, 10, 13)
    phases = 2 * math.pi * np.arange(8) / 8
    table = np.tile(1e-16 / sweep, (8, 1))  # flicker, 1e-22 A^2/Hz at 1 MHz
    correlated, uncorrelated = noise.device_isf(isf, isf.shifted(math.pi), phases, table, 0 * table, table)
    density = noise.oscillator_phase_density(np.array([1e5]), sweep, correlated, uncorrelated, CARRIER)
    expected = 0.1 ** 2 * 1e-16 / 1e5 / (q_max ** 2 * (2 * math.pi * 1e5) ** 2)
    harmonic = 0.5 ** 2 / 2 * 1e-16 / CARRIER / (q_max ** 2 * (2 * math.pi * 1e5) ** 2)
    assert density[0] == pytest.approx(expected + harmonic, rel=1e-3)
    without = noise.oscillator_phase_density(np.array([1e5]), sweep, correlated, uncorrelated, CARRIER, baseband=False)
    assert without[0] == pytest.approx(harmonic, rel=1e-3)


def test_correlated_sides_add_as_signed_currents():
    # A source that puts i into tank_p and -i into tank_n sees Gamma_p - Gamma_n.
    isf_p = noise.Isf((0.0, 1e12, 0.0))
    isf_n = isf_p.shifted(math.pi)
    phases = 2 * math.pi * np.arange(8) / 8
    table = np.full((8, 3), 1e-22)
    correlated, uncorrelated = noise.device_isf(isf_p, isf_n, phases, table, table, 4 * table)
    assert np.allclose(correlated[:, 0], 2e12 * np.cos(phases) * 1e-11)
    assert np.allclose(uncorrelated, 0, atol=1e-6)
    correlated, _ = noise.device_isf(isf_p, isf_n, phases, table, table, 0 * table)
    assert np.allclose(correlated, 0, atol=1e-3)


def test_flat_phase_noise_integrates_to_known_jitter():
    freq = np.logspace(4, math.log10(75e6), 50)
    expected = math.sqrt(2 * 1e-10 * (75e6 - 1e4)) / (2 * math.pi * CARRIER) * 1e12
    assert noise.jitter_ps(freq, np.full(50, -100.0), CARRIER) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(4.0607, rel=1e-4)
    # 6 dB lower is half the jitter
    assert noise.jitter_ps(freq, np.full(50, -106.0206), CARRIER) == pytest.approx(expected / 2, rel=1e-4)


def test_one_over_f_squared_integrates_to_known_jitter():
    freq = np.logspace(4, math.log10(75e6), 200)
    level = 1e-14 * 1e12 / freq ** 2  # L = 1e-2 / f^2
    expected = math.sqrt(2 * 1e-2 * (1 / 1e4 - 1 / 75e6)) / (2 * math.pi * CARRIER) * 1e12
    assert noise.jitter_ps(freq, 10 * np.log10(level), CARRIER) == pytest.approx(expected, rel=1e-3)


def known_loop():
    c1, r = 40e-12, 6.25e3
    wn = 2 / (r * c1)
    return phase_loop.Loop(kvco=wn ** 2 * 32 * c1 / 500e-6, icp=500e-6, gain=1.0, r=r, c1=c1, c2=1e-12, fref=150e6)


def test_pump_current_folds_in_band_to_two_pi_n_over_icp():
    loop = known_loop()
    gain = noise.control_current_gain(loop, np.array([1e4]))[0]
    assert gain == pytest.approx((2 * math.pi * 32 / 500e-6) ** 2, rel=0.01)
    assert noise.lowpass(loop, np.array([1e4]))[0] == pytest.approx(1, rel=0.01)
    assert noise.highpass(loop, np.array([1e4]))[0] < 1e-3


def test_oscillator_input_passes_above_the_loop():
    loop = known_loop()
    assert noise.highpass(loop, np.array([300e6]))[0] == pytest.approx(1, rel=0.01)
    gain = noise.control_voltage_gain(loop, np.array([300e6]))[0]
    assert gain == pytest.approx((loop.kvco / 300e6) ** 2, rel=0.01)
    assert noise.lowpass(loop, np.array([300e6]))[0] < 1e-3


def test_gating_scales_white_by_duty_and_flicker_by_its_square():
    assert noise.gated(1.0, 0.0, 0.02) == pytest.approx(0.02)
    assert noise.gated(0.0, 1.0, 0.02) == pytest.approx(4e-4)
    with pytest.raises(noise.NoiseError):
        noise.gated(1.0, 1.0, 0.0)


def test_edge_jitter_density_integrates_back_to_sigma():
    sigma, rate = 100e-15, 150e6
    density = noise.edge_jitter_density(sigma, rate, CARRIER)
    assert math.sqrt(density * rate / 2) / (2 * math.pi * CARRIER) == pytest.approx(sigma, rel=1e-9)


def test_slowest_slew_in_both_orders():
    time = np.linspace(0, 10e-9, 10001)
    rise_fast = np.interp(time, [0, 1e-9, 1.9e-9, 4e-9, 4.9e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    rise_slow = np.interp(time, [0, 1e-9, 2.8e-9, 4e-9, 4.45e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert noise.slowest_slew(time, rise_fast, 0.9, 0) == pytest.approx(2e9, rel=1e-3)
    assert noise.slowest_slew(time, rise_slow, 0.9, 0) == pytest.approx(1e9, rel=1e-3)
    assert noise.edge_sigma(1e-6, 1e10) == pytest.approx(math.sqrt(2e-6) / 1e10)
    with pytest.raises(noise.NoiseError):
        noise.slowest_slew(time, rise_fast, 0.9, 5e-9)


def test_device_contributions_of_both_naming_styles():
    vectors = {"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.array([5.0, 5.0]),
               "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_g5v0d10v5": np.array([3.0, 2.0]),
               "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_g5v0d10v5.1overf": np.array([1.0, 0.5]),
               "onoise.m.xvco.xpair_p.msky130_fd_pr__nfet_g5v0d10v5.id": np.array([2.0, 1.5]),
               "onoise_r.xcoil.rp": np.array([2.0, 2.0]), "onoise_r.xcoil.rp_thermal": np.array([2.0, 2.0])}
    devices = noise.device_densities(vectors)
    assert set(devices) == {"m.xvco.xpair_p.msky130_fd_pr__nfet_g5v0d10v5", "r.xcoil.rp"}
    assert list(devices["m.xvco.xpair_p.msky130_fd_pr__nfet_g5v0d10v5"][1]) == [1.0, 0.5]
    assert list(devices["r.xcoil.rp"][1]) == [0.0, 0.0]
    assert noise.instance_path("r.xlpf.xr1.x0.rbody") == "xlpf.xr1"
    with pytest.raises(noise.NoiseError):
        noise.device_densities({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


def test_raw_file_read_and_garbled(tmp_path):
    good = tmp_path / "good.raw"
    good.write_text("Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tnoise\nValues:\n"
                    " 0\t1e3\n\t2e-20\n 1\t1e4\n\t1e-20\n")
    vectors = noise.read_raw(good)
    assert list(vectors["onoise_spectrum"]) == [2e-20, 1e-20]
    short = tmp_path / "short.raw"
    short.write_text(good.read_text().rsplit("\n", 2)[0])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(short)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(good.read_text().replace("1e-20", "1e-2x"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garbled)


def test_missing_or_garbled_inputs_fail(tmp_path):
    freq = np.logspace(4, math.log10(75e6), 50)
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(freq, np.r_[np.full(49, -100.0), np.nan], CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(freq[10:], np.full(40, -100.0), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(np.arange(4) * PERIOD, np.array([1e-9]))
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(np.linspace(0, 6, 24), np.ones(24), 0.0)
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(np.linspace(0, 6, 5), np.ones(5), 1e-15)
    with pytest.raises(noise.NoiseError):
        noise.budget(None, 7, 0.8, 16, 13, tmp_path, 150e-12)
    with pytest.raises(noise.NoiseError):
        noise.budget(known_loop(), 7, 0.8, 16, 13, tmp_path, 0.0)


def test_plot_reads_printed_spectra_and_fails_on_garbled():
    sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
    import plot_phase_noise
    text = "spectrum oscillator -120.0 -130.0\nspectrum total -119.0 -129.5\nspectrum_hz 1e4 1e5\njitter_ps = 0.4\n"
    freq, table = plot_phase_noise.spectra(text)
    assert list(freq) == [1e4, 1e5]
    assert list(table["total"]) == [-119.0, -129.5]
    assert plot_phase_noise.figure_value(text, "jitter_ps") == 0.4
    with pytest.raises(plot_phase_noise.LogError):
        plot_phase_noise.spectra(text.replace("-129.5", "x"))
    with pytest.raises(plot_phase_noise.LogError):
        plot_phase_noise.spectra(text.replace("spectrum total -119.0 -129.5\n", ""))
    with pytest.raises(plot_phase_noise.LogError):
        plot_phase_noise.spectra(text.replace(" -130.0", ""))


def test_filter_body_noise_is_four_kt_r_through_c1():
    loop = known_loop()
    freq = np.array([1e3, 1e9])
    current = noise.filter_body_current(loop, 0, 300.0, freq)
    # far below the zero the branch is C1 alone, far above it R alone
    assert current[0] == pytest.approx(4 * noise.BOLTZMANN * 300 * loop.r * (2 * math.pi * 1e3 * loop.c1) ** 2, rel=1e-3)
    assert current[1] == pytest.approx(4 * noise.BOLTZMANN * 300 / loop.r, rel=1e-3)
    trimmed = noise.filter_body_current(loop, 10, 300.0, freq)
    assert trimmed[1] == pytest.approx(current[1] / 1.239, rel=1e-6)
