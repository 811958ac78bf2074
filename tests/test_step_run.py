import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import step_run  # noqa: E402

PERIOD = 1 / 150e6
STEP = 540e-12
CASE = ROOT / "tests" / "cases" / "logic_tt.case"


def series(errors, start=300e-9, period=PERIOD):
    return [(start + index * period, error) for index, error in enumerate(errors)]


def ringing(count=20):
    return STEP * np.exp(-np.arange(count) / 4) * np.cos(np.arange(count) / 3)


# DIFFERENCE

def test_a_tenth_more_reads_ten_percent():
    transistor = series(ringing())
    model = series(1.1 * ringing(), start=1e-6)
    assert step_run.step_error_pct(model, transistor, STEP) == pytest.approx(10, abs=1e-9)


def test_twice_the_answer_or_its_sign_reads_a_hundred_percent():
    transistor = series(ringing())
    assert step_run.step_error_pct(series(2 * ringing()), transistor, STEP) == pytest.approx(100, abs=1e-9)
    # Pulled the wrong way: 540 ps at the step against -540
    assert step_run.step_error_pct(series(-ringing()), transistor, STEP) == pytest.approx(200, abs=1e-9)


def test_worst_cycle_is_found_early_or_late():
    base = ringing()
    early, late = base.copy(), base.copy()
    early[1] += 30e-12
    late[-1] -= 30e-12
    late[2] += 10e-12
    for model in (early, late):
        assert step_run.step_error_pct(series(model), series(base), STEP) == pytest.approx(100 * 30 / 540)
        assert step_run.step_error_pct(series(base), series(model), STEP) == pytest.approx(100 * 30 / 540)


def test_longer_model_is_cut_to_the_transistor_run():
    transistor = series(ringing(16))
    model = series(np.r_[ringing(16), [400e-12] * 10])
    assert step_run.step_error_pct(model, transistor, STEP) == pytest.approx(0, abs=1e-9)


def test_shorter_model_fails():
    with pytest.raises(step_run.StepError):
        step_run.step_error_pct(series(ringing(15)), series(ringing(16)), STEP)


def test_a_slipped_cycle_fails():
    transistor = series(ringing())
    model = series(ringing())
    model[5:] = [(at + PERIOD, error) for at, error in model[5:]]
    with pytest.raises(step_run.StepError):
        step_run.step_error_pct(model, transistor, STEP)


@pytest.mark.parametrize("model, transistor, step", [
    ([], series(ringing()), STEP),
    (series(ringing()), [], STEP),
    (series([*ringing()[:5], math.nan, *ringing()[6:]]), series(ringing()), STEP),
    ([(0.0, 1e-12, 2.0)] * 20, series(ringing()), STEP),
    (series(ringing()), series(ringing()), 0.0),
    (series(ringing()), series(ringing()), -STEP),
])
def test_missing_or_garbled_series_fails(model, transistor, step):
    with pytest.raises(step_run.StepError):
        step_run.step_error_pct(model, transistor, step)


# TESTBENCH OUTPUT

OUTPUT = """start_vctrl = 0.812000
fb_period_ps = 6666.700000
step_lead_ps = 540.000000
ref 300000.000000
fb 300540.000000
ref 306666.666667
fb 307100.500000
step_done
/work/model/step_tb.sv:119: $finish called at 313333333 (1fs)
"""


def test_edges_are_read_in_seconds():
    ref, fb = step_run.parse(OUTPUT, 0.812, 540e-12)
    assert ref == pytest.approx([300e-9, 306.666666667e-9])
    assert fb == pytest.approx([300.54e-9, 307.1005e-9])


@pytest.mark.parametrize("text", [
    OUTPUT.replace("step_done\n", ""),
    OUTPUT.replace("start_vctrl = 0.812000", "start_vctrl = 0.900000"),
    OUTPUT.replace("step_lead_ps = 540.000000", "step_lead_ps = 270.000000"),
    OUTPUT.replace("fb 307100.500000", "fb 307100.5x"),
    OUTPUT + "0 ps: ASSERT pump enabled (cp_en 1) while hold = 01\n",
    OUTPUT.replace("fb_period_ps = 6666.700000\n", ""),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(step_run.StepError):
        step_run.parse(text, 0.812, 540e-12)


# ICARUS

def own_band_and_lock_voltage(case, fref=150e6):
    """The band that calibration picks for fref on the case file's curves, and where it reaches 32 fref."""
    values = fit.read_case(case)
    band = fit.band_choice(values, fref)
    volts, hertz = fit.tuning(values, band)
    return band, float(np.interp(32 * fref, hertz, volts))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_starts_at_the_lead_and_pulls_in(tmp_path):
    band, vctrl0 = own_band_and_lock_voltage(CASE)
    for lead in (540e-12, 270e-12):
        answer = step_run.phase_step(CASE, band, 16, 13, vctrl0, lead, 20, tmp_path / f"lead{lead * 1e12:.0f}")
        times = [at for at, _ in answer]
        errors = np.array([error for _, error in answer])
        assert len(answer) == 21
        assert np.diff(times) == pytest.approx([PERIOD] * 20, rel=1e-6)
        # The first up pulse lifts vctrl across C2 (Icp t / C2, a few tenths of a volt by the end of
        # the pulse) and speeds the oscillator before the feedback edge arrives: a few ps at 540 ps.
        assert 0.98 * lead < errors[0] <= lead
        # A phase step of a type-2 loop: pulled in over about 15 cycles, then a small overshoot
        assert np.all(np.diff(errors[:12]) < -0.04 * lead)
        assert -0.1 * lead < errors[-1] < 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_missing_case_or_key_fails(tmp_path):
    with pytest.raises(step_run.StepError):
        step_run.phase_step(tmp_path / "none.case", 8, 16, 13, 0.8, 540e-12, 5, tmp_path)
    broken = tmp_path / "broken.case"
    broken.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("refbuf_delay")))
    with pytest.raises(step_run.StepError):
        step_run.phase_step(broken, 8, 16, 13, 0.8, 540e-12, 5, tmp_path / "broken")
    with pytest.raises(step_run.StepError):
        step_run.phase_step(CASE, 8, 16, 13, 0.8, 4e-9, 5, tmp_path / "lead")
