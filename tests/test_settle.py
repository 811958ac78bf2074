import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import preset  # noqa: E402
import settle  # noqa: E402
from feedback_stage import feedback_stage  # noqa: E402

CURVE = tuple((volts, 4.8e9 + 140e6 * (volts - 0.95)) for volts in preset.CURVE_VOLTS)
FIT = preset.Preset(band=5, code=12, curve=CURVE, kvco=140e6, vlock=0.95, step_fraction=0.25, step_tau=3e-9,
                    vctrl_load=0.9e-12)


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pfd ref_d fb_clk pd up upb dn dnb pwin vdd vss\n.ends\n"
                    ".subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibias vctrl vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return path


def test_instance_wires_ports_by_name(netlist):
    nets = {"ref_d": "ref_d", "fb_clk": "fb_clk", "pd": "pd", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
            "pwin": "pwin", "vdd": "vdd_cp", "vss": "0"}
    assert settle.instance("xpfd", "pfd", nets) == "xpfd ref_d fb_clk pd up upb dn dnb pwin vdd_cp 0 pfd"


def test_instance_refuses_an_undriven_port(netlist):
    with pytest.raises(preset.PresetError):
        settle.instance("xpfd", "pfd", {"ref_d": "ref_d"})


def table(line):
    """(volts, value) pairs of the pwl in a B source line."""
    numbers = [float(value) for value in re.search(r"pwl\(v\(vmix\),([^)]*)\)", line).group(1).split(",")]
    return list(zip(numbers[::2], numbers[1::2]))


def test_phase_current_is_the_feedback_frequency():
    lines = settle.oscillator_model(FIT)
    phase = next(line for line in lines if line.startswith("bphase"))
    points = table(phase)
    assert [volts for volts, _ in points] == list(preset.CURVE_VOLTS)
    # One volt on the phase capacitor is one feedback cycle, so the current at lock is fref C.
    at_lock = dict(points)[0.85] + (0.95 - 0.85) * 140e6 / 32 * settle.PHASE_CAP
    assert at_lock == pytest.approx(150e6 * settle.PHASE_CAP, rel=1e-6)


def test_lag_follows_the_fit():
    lines = settle.oscillator_model(FIT)
    assert "clag vlag 0 3.000000e-12" in lines
    mix = next(line for line in lines if line.startswith("bmix"))
    assert "0.750000*v(vctrl) + 0.250000*v(vlag)" in mix


def test_first_feedback_edge_is_a_rising_crossing():
    line = next(line for line in settle.oscillator_model(FIT) if line.startswith("bdiv"))
    start = float(re.search(r"v\(phase\) \+ (-?[0-9.]+)", line).group(1))
    # out3 falls, and fb_clk rises, where sin(2 pi (phase + start)) turns negative, at phase + start = 0.5.
    assert (0.5 - start) / 150e6 == pytest.approx(settle.FIRST_FEEDBACK)
    assert "0.5*vdd*(1 + tanh(" in line


def device_sizes(lines, names):
    sizes = {}
    for line in lines:
        words = line.split()
        if words and words[0] in names:
            sizes[words[0]] = (words[1:3] + words[5:6], dict(word.split("=") for word in words[6:] if "=" in word))
    return sizes


def test_feedback_driver_is_the_dividers_own():
    text = (Path(__file__).parents[1] / "ip" / "tspc16.sp").read_text()
    divider = text[text.index(".subckt tspc16 "):]
    names = {"xpd1", "xnd1", "xpd2", "xnd2", "xps3", "xns3"}
    bench = device_sizes(feedback_stage("out3", "fb_clk", "vdd_div"), names)
    own = device_sizes(divider.split("\n"), names)
    assert set(bench) == names
    for name in names:
        assert bench[name][1] == own[name][1], name
        assert bench[name][0] == own[name][0], name

    # the last stage's output inverter, from its wpo and wno
    stage = re.search(r"^x3 .*wno=(\S+) wpo=(\S+)", divider, re.M)
    inverter = device_sizes(feedback_stage("out3", "fb_clk", "vdd_div"), {"xpo", "xno"})
    assert float(inverter["xpo"][1]["w"]) == float(stage.group(2))
    assert float(inverter["xno"][1]["w"]) == float(stage.group(1))
    assert inverter["xpo"][0] == ["outb3", "out3", "sky130_fd_pr__pfet_01v8"]
    assert inverter["xno"][0] == ["outb3", "out3", "sky130_fd_pr__nfet_01v8"]


def test_pfd_without_pd_is_refused(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pfd ref_d fb_clk up upb dn dnb pwin vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    with pytest.raises(preset.PresetError):
        settle.loop_deck(FIT, 5e-9, 10e-9, ["v(fb_clk)"], "trial")


def test_missing_settings_exit_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert settle.main() == 1


def test_loop_deck_checks_the_pulse_charge(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt refbuf ref_clk pd ref_d ref_logic vdd vss\n.ends\n"
                    ".subckt pfd ref_d fb_clk pd pwin_clr up upb dn dnb pwin vdd vss\n.ends\n"
                    ".subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibias vctrl vdd vss\n.ends\n"
                    ".subckt bias pd rtrim0 ibias vvar vdd vss\n.ends\n.subckt lpf vctrl hold0 hold1 vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    lines = settle.loop_deck(FIT, 5e-9, 10e-9, ["v(fb_clk)"], "trial")
    options = next(line for line in lines if line.startswith(".options")).split()
    assert {"klu", "chgtol=1e-16", "trtol=2"} <= set(options)
    tran = next(line for line in lines if line.startswith("tran")).split()
    assert float(tran[4]) == pytest.approx(100e-12)
    short = settle.loop_deck(FIT, 5e-9, 10e-9, ["v(fb_clk)"], "trial", pump=False, fine=True)
    assert next(line for line in short if line.startswith(".options")).split() == [".options", "method=trap", "klu"]
    assert float(next(line for line in short if line.startswith("tran")).split()[4]) == pytest.approx(10e-12)
