import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import loop  # noqa: E402

CALIBRATION = SimpleNamespace(band=6, code=13, vlock=0.9125)


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)


def control(lines, name):
    return next(line for line in lines if line.startswith(f"vc_{name} "))


def test_deck_starts_from_a_reset_and_releases_pd_before_the_reference(signoff_env):
    lines = loop.loop_deck(CALIBRATION, ref_at=12e-9, pd_release=11e-9, stop=20e-9, save=["v(fb_clk)"])
    pd = re.search(r"pwl\((.*)\)", control(lines, "pd")).group(1).split()
    assert pd[:4] == ["0", "{vdd}", "1.10000e-08", "{vdd}"]
    assert pd[5] == "0" and float(pd[4]) > 11e-9
    assert any(line.startswith(".ic v(vctrl)=0.9125 ") for line in lines)
    assert any(line.startswith(".options") and "klu" in line for line in lines)


def test_deck_sets_band_and_code_bits(signoff_env):
    lines = loop.loop_deck(CALIBRATION, 12e-9, 11e-9, 20e-9, ["v(fb_clk)"])
    # band 6 is 0110, code 13 is 01101, least significant bit first
    assert [control(lines, f"band{bit}").endswith("{1*vdd}") for bit in range(4)] == [False, True, True, False]
    assert [control(lines, f"icp{bit}").endswith("{1*vdd}") for bit in range(5)] == [True, False, True, True, False]


def test_pump_is_disabled_only_where_asked(signoff_env):
    on = loop.loop_deck(CALIBRATION, 12e-9, 11e-9, 20e-9, ["v(fb_clk)"])
    off = loop.loop_deck(CALIBRATION, 12e-9, 11e-9, 20e-9, ["v(fb_clk)"], pump_on=False)
    assert control(on, "cp_en").endswith("{1*vdd}")
    assert control(off, "cp_en").endswith("{0*vdd}")


def test_lock_without_the_fit_fails(signoff_env, monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.RunError, match="fit.py"):
        loop.lock()
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "fit.py").write_text("")
    with pytest.raises(loop.RunError, match="cases.py"):
        loop.case_for_corner(tmp_path)


def test_case_comes_from_the_fit_at_the_corner(signoff_env, monkeypatch, tmp_path):
    calls = []

    def write_case(values, path, header_lines):
        calls.append((values, header_lines))
        path.write_text("\n".join(header_lines + [f"{name} {value}" for name, value in values.items()]) + "\n")

    monkeypatch.setitem(sys.modules, "fit", SimpleNamespace(measure=lambda folder: {"pfd_reset_ps": 150.0, "folder": len(str(folder))},
                                                            write_case=write_case))
    monkeypatch.setitem(sys.modules, "cases", SimpleNamespace(ip_digest=lambda root: "ab" * 32))
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "fit.py").write_text("")
    (tmp_path / "model" / "cases.py").write_text("")
    path = loop.case_for_corner(tmp_path / "run")
    assert path == tmp_path / "run" / "lock.case"
    assert "pfd_reset_ps 150.0" in path.read_text()
    assert calls[0][1][0] == "# ip sha256 " + "ab" * 32
    assert calls[0][0]["folder"] == len(str(tmp_path / "run" / "fit"))


def test_missing_setting_and_usage_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(loop.RunError):
        loop.setting("SIGNOFF_DIR")
    assert loop.main(["loop.py", "neither"]) == 2
    assert loop.main(["loop.py"]) == 2
    assert loop.main(["loop.py", "lock", "--development-case"]) == 2
    assert loop.main(["loop.py", "cycles", "--development-case", "some.case"]) == 2
    assert loop.main(["loop.py", "lock", "--case", "some.case"]) == 2


# STEP COMPARISON

PERIOD = 1 / loop.FREF


def clocks(errors, first=8e-9, step=0.5e-12):
    """ref_d and fb_clk at the detector with the given feedback errors, from a run that ends 3.4 ns after
    the last reference edge."""
    ref = first - errors[0] + PERIOD * np.arange(len(errors))
    fb = ref + np.asarray(errors)
    time = np.arange(0, ref[-1] + 3.4e-9, step)
    wave = [np.zeros_like(time), np.zeros_like(time)]
    for vector, edges in zip(wave, (ref, fb)):
        for edge in edges:
            vector[(time >= edge) & (time < edge + PERIOD / 2)] = 1.8
    return time, wave


@pytest.mark.parametrize("corner, cycles", [("tt", 87), ("ss", 15), ("ff", 15)])
def test_lock_compares_each_cycle_with_the_model(signoff_env, monkeypatch, capsys, corner, cycles):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    errors = 540e-12 * np.exp(-np.arange(cycles + 1) / 6)
    lengths, asked = [], []

    def loop_run(name, lead, length, save):
        lengths.append(length)
        time, (ref, fb) = clocks(errors)
        calibration = loop.preset.Preset(band=7, code=26, curve=(), kvco=112e6, vlock=0.736)
        return time, [ref, fb, np.full_like(time, 0.7)], calibration

    def phase_step(case, band, code, rtrim, vctrl0, lead_s, count, workdir):
        asked.append((case, band, code, vctrl0, lead_s, count))
        # a tenth more at every cycle, one reference period on
        return [(at + 2e-6, 1.1 * error) for at, error in transistor] + [(0.0, 0.0)]

    transistor = []
    monkeypatch.setattr(loop, "loop_run", loop_run)
    monkeypatch.setattr(loop.step_run, "phase_step", phase_step)
    monkeypatch.setattr(loop.loopmeas, "edge_series", lambda *args: transistor.extend(edge_series(*args)) or transistor)
    loop.lock("some.case")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert lengths == [loop.SETTLE if corner == "tt" else loop.STEP_LENGTH]
    assert float(printed["step_err_pct"]) == pytest.approx(10, abs=0.01)
    assert float(printed["step_ps"]) == pytest.approx(540, abs=0.01)
    assert int(printed["step_cycles"]) == cycles
    assert ("phase_err_ps" in printed) == (corner == "tt")
    case, band, code, vctrl0, lead_s, count = asked[0]
    assert (str(case), band, code, count) == ("some.case", 7, 26, cycles)
    assert vctrl0 == pytest.approx(0.736 - loop.step_shift(112e6))
    assert lead_s == loop.LOCK_LEAD


edge_series = loop.loopmeas.edge_series


def test_fifteen_cycles_fit_in_the_short_run():
    ref = np.arange(40) * PERIOD - 540e-12
    assert len(edge_series(ref, np.arange(40) * PERIOD, loop.STEP_LENGTH)) - 1 == loop.STEP_CYCLES


def test_step_error_grows_with_the_square_of_the_step():
    assert loop.step_error(5e-12) == pytest.approx(4 * loop.step_error(2.5e-12))
    # (2 pi 4.8 GHz 4 ps)^2 / 12
    assert loop.step_error(4e-12) == pytest.approx(1.2118e-3, rel=1e-3)


def test_calibration_raises_vlock_for_the_coarser_loop_step(monkeypatch):
    fitted = loop.preset.Preset(band=8, code=14, curve=((0.85, 4.8e9),), kvco=160e6, vlock=0.85, step_fraction=0.2,
                                step_tau=3e-9, vctrl_load=0.4e-12)
    monkeypatch.setattr(loop.preset, "preset", lambda dynamics: fitted)
    calibration = loop.calibrate()
    # 4.8 GHz x (1.894e-3 - 1.212e-3) / 160 MHz/V
    assert calibration.vlock - 0.85 == pytest.approx(4.8e9 * (loop.step_error(5e-12) - loop.step_error(4e-12)) / 160e6)
    assert 0.015 < calibration.vlock - 0.85 < 0.025
    assert calibration.code == 14


def test_first_feedback_edge_is_the_first_after_the_gate(signoff_env, monkeypatch, tmp_path):
    time = np.arange(0, 18e-9, 1e-12)
    fb = np.where((time > 1.4e-9) & (time < 3e-9) | (time > 7.5e-9) & (time < 10.8e-9), 1.8, 0.0)
    ref_d = np.where(time > 2.15e-9, 1.8, 0.0)
    source = np.where(time > 2.03e-9, 1.8, 0.0)
    table = np.column_stack([time, ref_d, time, fb, time, source])
    monkeypatch.setattr(loop, "run", lambda name, lines: np.savetxt(tmp_path / "loop.dat", table))
    first, delay = loop.first_feedback_edge(CALIBRATION, "find")
    assert first == pytest.approx(7.5e-9, abs=2e-12)
    assert delay == pytest.approx(120e-12, abs=2e-12)
    table[:, 3] = np.where((time > 1.4e-9) & (time < 3e-9), 1.8, 0.0)
    with pytest.raises(loop.RunError):
        loop.first_feedback_edge(CALIBRATION, "find")


# HALTED SHORT RUN

def halted_end(tmp_path, source, stop=20e-9):
    """End time of a run of the find run's control lines on fb_clk driven by `source`."""
    lines = ["halts", f"vfb fb_clk 0 {source}", "rfb fb_clk 0 1k", ".control", "set num_threads=1"]
    lines += loop.feedback_halts(stop) + ["let tend = time[length(time) - 1]", 'echo "tend = $&tend"', ".endc", ".end"]
    (tmp_path / "halts.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "halts.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^tend = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return float(found[0])


def test_short_run_ends_in_the_slice_of_the_first_rise(signoff_env, tmp_path):
    end = halted_end(tmp_path, "pwl(0 0 7.5n 0 7.55n 1.8)")
    assert 8.0e-9 <= end < 8.05e-9


def test_short_run_ignores_a_level_high_before_the_gate(signoff_env, tmp_path):
    end = halted_end(tmp_path, "pwl(0 1.8 6.5n 1.8 6.55n 0 9.2n 0 9.25n 1.8)")
    assert 9.5e-9 <= end < 9.55e-9


def test_short_run_without_a_rise_runs_to_its_end(signoff_env, tmp_path):
    assert halted_end(tmp_path, "pwl(0 0 20n 0)") == pytest.approx(20e-9, abs=1e-11)
