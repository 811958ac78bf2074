import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import write_cases  # noqa: E402


def vco_log(scale=1.0):
    lines = []
    for band in range(16):
        for tag, volts in (("040", 0.40), ("085", 0.85), ("130", 1.30)):
            hz = (5.1e9 - 30e6 * band + 150e6 * (volts - 0.85)) * scale
            lines += [f"f_b{band:02d}_v{tag} = {hz:.6e}", f"swing_b{band:02d}_v{tag} = 0.6",
                      f"idd_b{band:02d}_v{tag} = -0.005"]
    centre = 5.1e9 - 30e6 * 9
    lines += [f"f_held_085 = {centre:.6e}", f"f_held_087 = {centre + 3e6:.6e}",
              f"f_stepped_087 = {centre + 2.94e6:.6e}", "vctrl_charge_before = 1.0e-12",
              "vctrl_charge_after = 1.009e-12",
              # band 10, nearest 4.8 GHz: 40 % up its lower half, 60 % up its upper half
              f"curve_v065 = {4.8e9 - 0.6 * 67.5e6:.6e}", f"curve_v105 = {4.8e9 + 0.6 * 67.5e6:.6e}"]
    return "\n".join(lines) + "\n"


LOGS = {
    "vco": vco_log(),
    "pump": "icp_c0_ua = 180\nicp_c14_ua = 460\nicp_c31_ua = 800\ngain_c14_t30 = 1.2\n"
            "gain_c14_t100 = 1.1\ngain_c14_t300 = 1.0\ngain_c14_t600 = 0.96\ncout_ff = 230\n"
            "rtrim_code = 0\n",
    "pfd": "reset_ps            =  1.5e+02\npwin_window_ps      =  4.0e+02\n",
    "lpf": "r_kohm = 5.0\nc1_pf = 36\nvctrl_self_pf = 0.28\nhold_065_v = 0.65\nhold_085_v = 0.85\n"
           "hold_105_v = 1.05\nhold_settle_ns = 53\n",
    "refbuf": "ref_d_delay_rise_ps =  1.1e+02\n",
    "vref": "startup_ns = 600\n",
    "rccal": "rtrim_code = 13\ncount = 83\ntrip_per_tau2 = 4.42\n",
}


def dc_log(code, up_unit=20.0, down_unit=21.0):
    lines = []
    for tag, slope in (("040", 1.01), ("085", 1.0), ("130", 0.98)):
        lines.append(f"iup_c{code}_v{tag} = {up_unit * slope * (9 + code) * 1e-6:.6e}")
        lines.append(f"idn_c{code}_v{tag} = {down_unit * (9 + code) * 1e-6:.6e}")
    return "\n".join(lines) + "\n"


LOGS["pump_dc"] = {code: dc_log(code) for code in write_cases.PUMP_CODES}


def test_known_case():
    values = write_cases.case("tt", LOGS)
    assert values["vco_f_b09_v085"] == pytest.approx(4.83e9)
    assert values["vco_kvco_mhz_per_v"] == pytest.approx(150.0)
    assert values["vco_kvco_band"] == 10
    assert values["vco_load_pf"] == pytest.approx(0.45)
    # 180/9, 460/23 and 800/40 are all 20 uA
    assert values["pump_unit_ua"] == pytest.approx(20.0)
    assert values["lpf_c2_pf"] == pytest.approx(0.28 + 0.45 + 0.23)
    assert values["lpf_hold_tau_ns"] == pytest.approx(53 / math.log(200))
    assert values["pfd_window_ps"] == 400
    # band 2 takes band 10's shape: 40 % of its lower half and 60 % of its upper half
    assert values["vco_f_b02_v065"] == pytest.approx(5.04e9 - 0.6 * 67.5e6)
    assert values["vco_f_b02_v105"] == pytest.approx(5.04e9 + 0.6 * 67.5e6)
    assert values["pump_gain_t030"] == 1.2
    assert values["pump_up_ua_v040"] == pytest.approx(20.2)
    assert values["pump_up_ua_v130"] == pytest.approx(19.6)
    assert values["pump_dn_ua_v085"] == pytest.approx(21.0)


def test_pump_read_at_code_zero():
    # at rtrim 10 every current is 1.239 times its value at the bench's code
    pump = LOGS["pump"].replace("rtrim_code = 0", "rtrim_code = 10")
    values = write_cases.case("tt", {**LOGS, "pump": pump})
    assert values["pump_unit_ua"] == pytest.approx(20.0 * 1.239)
    assert values["pump_dn_ua_v085"] == pytest.approx(21.0 * 1.239)
    assert values["pump_icp_c31_ua"] == pytest.approx(800 * 1.239)
    assert values["pump_bench_rtrim"] == 10
    assert values["lpf_r_kohm"] == 5.0
    assert write_cases.untrimmed(31) == pytest.approx(1.7409)
    for code in (-1, 32, 2.5):
        with pytest.raises(write_cases.CaseError):
            write_cases.untrimmed(code)


def test_sensor_trip_constant():
    values = write_cases.case("ff", LOGS)
    # 4 R C1 charging to two thirds of vdd
    assert values["rccal_k"] == pytest.approx(4.394, abs=1e-3)
    assert values["rtrim_step"] == 0.0239
    assert values["rccal_bench_rtrim"] == 13


def test_missing_or_garbled_dc_log():
    logs = {**LOGS, "pump_dc": {0: dc_log(0), 14: dc_log(14)}}
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", logs)
    broken = dc_log(31).replace("idn_c31_v130 = ", "idn_c31_v130 = -")
    broken = broken.replace("iup_c31_v040", "iup_c31_v04")
    logs = {**LOGS, "pump_dc": {**LOGS["pump_dc"], 31: broken}}
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", logs)


def test_step_time_constant():
    # a mean of 0.97 over 5 to 25 ns after the step
    tau = write_cases.step_tau_ns(0.97)
    mean = 1 - tau / 20 * (math.exp(-5 / tau) - math.exp(-25 / tau))
    assert mean == pytest.approx(0.97, abs=1e-6)
    assert write_cases.step_tau_ns(0.90) > tau


def test_unit_from_codes():
    assert write_cases.pump_unit({"icp_c0_ua": 90, "icp_c14_ua": 230, "icp_c31_ua": 400}) \
        == pytest.approx(10.0)


def test_render_header():
    text = write_cases.render("ss", {"lpf_r_kohm": 6.1, "pump_bench_rtrim": 0.0},
                              "python3 scripts/write_cases.py", {"vco": "acd7bb1", "pump": "2e32ac0",
                                                                 "lpf": "2e32ac0"})
    first, sources, trim, *rest = text.splitlines()
    assert first.startswith("# generated by `python3 scripts/write_cases.py`")
    assert sources == "# bench logs: vco at commit acd7bb1; pump, lpf at commit 2e32ac0"
    assert trim.startswith("# pump currents and lpf_r_kohm are at trim code 0; the pump bench ran at rtrim 0")
    assert rest == ["lpf_r_kohm 6.1", "pump_bench_rtrim 0"]


@pytest.mark.parametrize("text", ["pump=model", "pump=model@", "=model@abc", "bias=model@abc"])
def test_garbled_source(text):
    with pytest.raises(write_cases.argparse.ArgumentTypeError):
        write_cases.source(text)


@pytest.mark.parametrize("bench", sorted(LOGS))
def test_missing_log(bench):
    logs = {name: text for name, text in LOGS.items() if name != bench}
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", logs)


@pytest.mark.parametrize("text", ["reset_ps = 1.5e+02\n",
                                  "reset_ps = abc\npwin_window_ps = 400\n",
                                  "reset_ps = nan\npwin_window_ps = 400\n",
                                  "reset_ps = 150\nreset_ps = 150\npwin_window_ps = 400\n"])
def test_garbled_figures(text):
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", {**LOGS, "pfd": text})


def test_inner_point_outside_the_sweep():
    text = LOGS["vco"].replace("curve_v105 = ", "curve_v105 = 9")
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", {**LOGS, "vco": text})
    text = "\n".join(line for line in LOGS["vco"].splitlines() if not line.startswith("curve_v065"))
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", {**LOGS, "vco": text})


def test_garbled_oscillator():
    text = LOGS["vco"].replace("f_b03_v085 = ", "f_b03_v085 = x")
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", {**LOGS, "vco": text})
    text = "\n".join(line for line in LOGS["vco"].splitlines() if not line.startswith("f_b15_v130"))
    with pytest.raises(write_cases.CaseError):
        write_cases.case("tt", {**LOGS, "vco": text})


def test_missing_run_folder(tmp_path):
    with pytest.raises(write_cases.CaseError):
        write_cases.read_logs(tmp_path, dict.fromkeys(("vco",) + tuple(write_cases.NEEDED), "model"), "tt")
    assert write_cases.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--corner", "tt",
                             "--commit", "2e32ac0"]) == 1
