import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_post  # noqa: E402

TAG_VOLTS = {"040": 0.40, "085": 0.85, "130": 1.30}


def stress_lines(overrides=None, root=ROOT):
    """Stress records for every kit device of both netlists, each well inside its rating.

    overrides maps (device, pair) to (largest, smallest).
    """
    overrides = overrides or {}
    lines = []
    for instance, (path, subckt, renamed) in vco_post.INSTANCES.items():
        ports, devices = vco_post.netlist_devices(root / path, subckt)
        for name, (model, nets) in devices.items():
            nets = [renamed.get(n, n) if n in ports else f"{instance}.{n}" for n in nets]
            if model.startswith("cap_var"):
                nets = [nets[0], nets[1], "vss", "vss"]
            device = f"{instance}.{name}"
            for pair in vco_post.PAIRS:
                high, low = overrides.get((device, pair), (0.1, -0.1))
                lines.append(f"stress {device} {model} {' '.join(nets[:4])} {pair} {high} {low}")
    return lines


def make_log(centres, slope=150e6, swings=None, held=(4.80e9, 4.803e9, 4.8029e9),
             charge=(1.0e-15, 1.012e-14), nearest=None, overrides=None, idd=None,
             step_swings=(0.68, 0.67, 0.66)):
    """A log with straight tuning curves through the given band centres at 0.85 V."""
    swings = swings or {}
    idd = idd or {}
    lines = []
    for band, centre in enumerate(centres):
        for tag, vctrl in TAG_VOLTS.items():
            frequency = centre + slope * (vctrl - 0.85)
            lines.append(f"f_b{band:02d}_v{tag} = {frequency:.6e}")
            lines.append(f"swing_b{band:02d}_v{tag} = {swings.get((band, tag), 0.7)}")
            lines.append(f"idd_b{band:02d}_v{tag} = {idd.get((band, tag), -0.0060)}")
    if nearest is None:
        nearest = min(range(len(centres)), key=lambda b: (abs(centres[b] - 4.8e9), b))
    lines.append(f"sweep_band_nearest = {nearest}")
    lines.append(f"step_band = {nearest}")
    lines.append(f"f_held_085 = {held[0]:.9e}")
    lines.append(f"f_held_087 = {held[1]:.9e}")
    lines.append(f"f_stepped_087 = {held[2]:.9e}")
    lines.append(f"vctrl_charge_before = {charge[0]}")
    lines.append(f"vctrl_charge_after = {charge[1]}")
    lines.append("curve_v065 = 4.77e9")
    lines.append("curve_v105 = 4.83e9")
    lines.append("idd_off_ua = 0.5")
    for name, swing in zip(("swing_held_085", "swing_held_087", "swing_stepped_087"), step_swings):
        lines.append(f"{name} = {swing}")
    lines.extend(stress_lines(overrides))
    return "\n".join(lines) + "\n"


def even_centres(top=5.1e9, step=30e6):
    return [top - band * step for band in range(16)]


# KNOWN ANSWER

def test_known_answer():
    # centres 5.10 GHz down by 30 MHz, 150 MHz/V: window ends 67.5 MHz either side
    result = vco_post.analyse(make_log(even_centres()), root=ROOT)
    assert result["fmin_ghz"] == pytest.approx(4.65 - 0.0675, abs=1e-6)
    assert result["fmax_ghz"] == pytest.approx(5.10 + 0.0675, abs=1e-6)
    assert result["overlap_mhz"] == pytest.approx(135.0 - 30.0, abs=1e-3)
    assert result["band_step_mhz"] == pytest.approx(30.0, abs=1e-3)
    assert result["kvco_band"] == 10
    # 3.0 MHz over 20 mV is 150 MHz/V; the step reaches 2.9 MHz of it
    assert result["kvco_mhz_per_v"] == pytest.approx(150.0, abs=1e-3)
    assert result["kvco_step_ratio"] == pytest.approx(2.9 / 3.0, abs=1e-6)
    # 9.12 fC over 20 mV
    assert result["vctrl_load_pf"] == pytest.approx(0.456, abs=1e-6)
    assert result["swing_v"] == pytest.approx(0.7)
    assert result["idd_ma"] == pytest.approx(6.0)
    assert result["curve"]["085"] == pytest.approx(4.8e9)
    assert result["curve"]["040"] == pytest.approx(4.8e9 - 67.5e6)
    # every pair sits 0.1 V from zero, so the nearest limit is the 0.3 V forward body bias
    assert result["overstress_v"] == pytest.approx(0.1 - 0.3, abs=1e-9)


def test_kvco_falling_with_vctrl_fails():
    with pytest.raises(vco_post.LogError, match="does not rise"):
        vco_post.analyse(make_log(even_centres(), held=(4.80e9, 4.797e9, 4.798e9)), root=ROOT)


def test_step_ratio_keeps_its_sign():
    # a step that moves the frequency down while the static slope is up reads negative
    result = vco_post.analyse(make_log(even_centres(), held=(4.80e9, 4.803e9, 4.7985e9)), root=ROOT)
    assert result["kvco_step_ratio"] == pytest.approx(-0.5, abs=1e-6)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("narrow", [4, 11])
def test_overlap_is_the_smallest_pair(narrow):
    centres = even_centres(top=5.0e9)
    for band in range(narrow + 1, 16):
        centres[band] -= 40e6
    result = vco_post.analyse(make_log(centres), root=ROOT)
    assert result["overlap_mhz"] == pytest.approx(135.0 - 70.0, abs=1e-3)
    assert result["band_step_mhz"] == pytest.approx(70.0, abs=1e-3)


def test_overlap_reports_a_gap_as_negative():
    centres = even_centres(top=5.0e9)
    for band in range(8, 16):
        centres[band] -= 150e6
    result = vco_post.analyse(make_log(centres), root=ROOT)
    assert result["overlap_mhz"] == pytest.approx(135.0 - 180.0, abs=1e-3)


@pytest.mark.parametrize("wide", [5, 9])
def test_step_is_the_largest_pair_in_range(wide):
    centres = even_centres(top=5.0e9)
    for band in range(wide + 1, 16):
        centres[band] -= 12e6
    assert vco_post.analyse(make_log(centres), root=ROOT)["band_step_mhz"] == pytest.approx(42.0, abs=1e-3)


@pytest.mark.parametrize("low", [(2, "040"), (13, "130")])
def test_swing_is_the_lowest_point(low):
    result = vco_post.analyse(make_log(even_centres(), swings={low: 0.45, (7, "085"): 0.55}), root=ROOT)
    assert result["swing_v"] == pytest.approx(0.45)
    assert result["swing_max_v"] == pytest.approx(0.7)


@pytest.mark.parametrize("high", [(0, "130"), (15, "040")])
def test_current_is_the_largest_point(high):
    result = vco_post.analyse(make_log(even_centres(), idd={high: -0.0071, (8, "085"): -0.0065}), root=ROOT)
    assert result["idd_ma"] == pytest.approx(7.1)


@pytest.mark.parametrize("pair_high, switch_high, worst", [
    (5.3, 2.05, "xdut.xpair_p (nfet_g5v0d10v5) vgs"),
    (5.1, 2.25, "xdut.xband0_sw (nfet_01v8) vgd"),
])
def test_overstress_picks_the_worst_excess(pair_high, switch_high, worst):
    # a 5 V pair against a 1.8 V switch, one 0.3 V over and the other 0.1 V over, both ways
    overrides = {("xdut.xpair_p", "gs"): (pair_high, 0.2), ("xdut.xband0_sw", "gd"): (switch_high, 0.0)}
    result = vco_post.analyse(make_log(even_centres(), overrides=overrides), root=ROOT)
    assert result["overstress_v"] == pytest.approx(0.3, abs=1e-9)
    assert result["overstress_at"] == worst


def test_overstress_sees_the_negative_side():
    # a thin-oxide gate 2.0 V below its drain is 0.05 V over
    overrides = {("xdut.xband1_sw", "gd"): (0.1, -2.0)}
    result = vco_post.analyse(make_log(even_centres(), overrides=overrides), root=ROOT)
    assert result["overstress_v"] == pytest.approx(0.05, abs=1e-9)


def test_forward_body_bias_counts():
    overrides = {("xdut.xtail", "bd"): (0.45, -1.0)}
    result = vco_post.analyse(make_log(even_centres(), overrides=overrides), root=ROOT)
    assert result["overstress_v"] == pytest.approx(0.15, abs=1e-9)


def test_varactor_is_rated_across_its_oxide_only():
    overrides = {("xdut.xvar_p", "ds"): (3.0, 0.0), ("xdut.xvar_p", "gd"): (1.2, -2.15)}
    result = vco_post.analyse(make_log(even_centres(), overrides=overrides), root=ROOT)
    assert result["overstress_v"] == pytest.approx(0.2, abs=1e-9)
    assert result["overstress_at"].startswith("xdut.xvar_p ")


@pytest.mark.parametrize("offset, band", [(10e6, 10), (-10e6, 9)])
def test_kvco_band_is_the_nearest_to_4p8(offset, band):
    centres = [4.8e9 + 30e6 * (9.5 - b) + offset for b in range(16)]
    assert vco_post.analyse(make_log(centres), root=ROOT)["kvco_band"] == band


# DEAD TANK

TUNING = ("fmin_ghz", "fmax_ghz", "overlap_mhz", "band_step_mhz", "kvco_mhz_per_v", "kvco_step_ratio",
          "vctrl_load_pf", "overstress_v")


def test_live_tank_withholds_nothing():
    # 0.5 V exactly is live
    result = vco_post.analyse(make_log(even_centres(), swings={(4, "085"): 0.5}, step_swings=(0.5, 0.6, 0.6)),
                              root=ROOT)
    assert result["void"] == {}


@pytest.mark.parametrize("dead, other", [((2, "040"), (13, "130")), ((13, "130"), (2, "040"))])
def test_dead_band_withholds_every_tuning_figure(dead, other):
    # the band step and range still read in range, as a dead tank's noise can
    swings = {dead: 0.08, other: 0.49 if dead < other else 0.51}
    result = vco_post.analyse(make_log(even_centres(), swings=swings), root=ROOT)
    assert set(TUNING) <= set(result["void"])
    first = min(key for key, swing in swings.items() if swing < 0.5)
    assert f"first band {first[0]} at {first[1][0]}.{first[1][1:]} V" in result["void"]["fmin_ghz"]
    assert result["swing_v"] == pytest.approx(0.08)


@pytest.mark.parametrize("index", [0, 2])
def test_dead_step_run_withholds_the_step_figures(index):
    step_swings = [0.68, 0.67, 0.66]
    step_swings[index] = 0.3
    result = vco_post.analyse(make_log(even_centres(), step_swings=step_swings), root=ROOT)
    assert set(result["void"]) == {"kvco_mhz_per_v", "kvco_step_ratio", "vctrl_load_pf", "curve"}
    assert "0.3000 V" in result["void"]["kvco_mhz_per_v"]


@pytest.mark.parametrize("name", ["swing_held_085", "swing_stepped_087"])
def test_missing_step_swing_fails(name):
    text = make_log(even_centres())
    text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    with pytest.raises(vco_post.LogError, match=name):
        vco_post.analyse(text, root=ROOT)


def test_garbled_step_swing_fails():
    text = make_log(even_centres()).replace("swing_held_087 = ", "swing_held_087 = x")
    with pytest.raises(vco_post.LogError, match="swing_held_087"):
        vco_post.analyse(text, root=ROOT)


# BAD INPUT

def test_step_in_another_band_fails():
    with pytest.raises(vco_post.LogError, match="nearest band"):
        vco_post.analyse(make_log(even_centres(), nearest=3), root=ROOT)


def test_missing_point_fails():
    text = make_log(even_centres())
    text = "\n".join(line for line in text.splitlines() if not line.startswith("f_b07_v130"))
    with pytest.raises(vco_post.LogError, match="no frequency"):
        vco_post.analyse(text, root=ROOT)


@pytest.mark.parametrize("name", ["f_held_087", "vctrl_charge_after", "curve_v065", "step_band"])
def test_missing_scalar_fails(name):
    text = make_log(even_centres())
    text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    with pytest.raises(vco_post.LogError, match="missing"):
        vco_post.analyse(text, root=ROOT)


def test_missing_device_fails():
    text = make_log(even_centres())
    text = "\n".join(line for line in text.splitlines() if "xdut.xband2_ip " not in line)
    with pytest.raises(vco_post.LogError, match="xband2_ip"):
        vco_post.analyse(text, root=ROOT)


def test_wrong_net_fails():
    text = make_log(even_centres()).replace("stress xdut.xtail nfet_01v8 xdut.tail",
                                            "stress xdut.xtail nfet_01v8 xdut.bias")
    with pytest.raises(vco_post.LogError, match="stress nets"):
        vco_post.analyse(text, root=ROOT)


@pytest.mark.parametrize("line", [
    "f_b03_v085 = nan",
    "f_b03_v085 = 4.8e9x",
    "stress xdut.xtail nfet_01v8 a b c d gs 1.0",
    "stress xdut.xtail nfet_01v8 a b c d gs 0.1 0.5",
])
def test_garbled_line_fails(line):
    text = make_log(even_centres())
    if line.startswith("f_b03"):
        text = "\n".join(l for l in text.splitlines() if not l.startswith("f_b03_v085")) + "\n"
    with pytest.raises(vco_post.LogError):
        vco_post.analyse(text + line + "\n", root=ROOT)


def test_repeated_figure_fails():
    with pytest.raises(vco_post.LogError, match="twice"):
        vco_post.analyse(make_log(even_centres()) + "f_b03_v085 = 4.9e9\n", root=ROOT)


def test_empty_log_fails():
    with pytest.raises(vco_post.LogError):
        vco_post.analyse("ngspice stopped before the first run\n", root=ROOT)


def test_no_band_in_range_fails():
    with pytest.raises(vco_post.LogError, match="reaches"):
        vco_post.analyse(make_log(even_centres(top=6.0e9)), root=ROOT)


# COMMAND LINE

def run_post(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py"), *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_command_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(make_log(even_centres()))
    done = run_post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["fmin_ghz"]) == pytest.approx(4.5825)
    assert float(printed["kvco_step_ratio"]) == pytest.approx(0.9667, abs=1e-4)
    assert float(printed["overstress_v"]) == pytest.approx(-0.2)
    assert printed["kvco_band"] == "10"


def test_command_withholds_a_dead_tank(tmp_path):
    (tmp_path / "run.log").write_text(make_log(even_centres(), swings={(9, "085"): 0.002}))
    done = run_post(str(tmp_path / "run.log"))
    assert done.returncode != 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["swing_v"]) == pytest.approx(0.002)
    for name in TUNING:
        assert name not in printed
    assert "fmin_ghz withheld" in done.stderr


def test_command_fails_on_missing_file(tmp_path):
    assert run_post(str(tmp_path / "run.log")).returncode != 0


def test_command_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text(make_log(even_centres()).replace("f_held_087 = ", "f_held_087 = x"))
    done = run_post(str(tmp_path / "run.log"))
    assert done.returncode != 0
    assert "fmin_ghz" not in done.stdout
