import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import bypass  # noqa: E402

VDD = 1.8
TREF = 1 / 150e6
STEP = 20e-12
EDGE = 40e-12


def square(time, delay, period, duty):
    """A clock of 0 and VDD with linear edges, centred on its 50 % points."""
    phase = (time - delay) % period
    high = duty * period
    if phase < EDGE / 2 or phase > period - EDGE / 2:
        distance = phase if phase < period / 2 else phase - period
        return VDD * (0.5 + distance / EDGE)
    if abs(phase - high) < EDGE / 2:
        return VDD * (0.5 - (phase - high) / EDGE)
    return VDD if phase < high else 0.0


def table(skew_deg=0.0, duty_i=0.5, ratio=4, lead=False, stop=240e-9):
    """wrdata text of a bypass case: Q lags I by 90 + skew_deg (leads it when lead)."""
    period = ratio * TREF
    shift = (90 + skew_deg) / 360 * period
    if lead:
        shift = -shift
    delays = {"clk_i_p": 3e-9, "clk_q_p": 3e-9 + shift,
              "clk_i_n": 3e-9 + period / 2, "clk_q_n": 3e-9 + period / 2 + shift}
    duties = {"clk_i_p": duty_i, "clk_i_n": 1 - duty_i, "clk_q_p": 0.5, "clk_q_n": 0.5}
    lines = [" time v(vdd_buf) v(ref_clk) v(ref_byp) v(clk_i_p) v(clk_q_p) v(clk_i_n) v(clk_q_n)"]
    for index in range(int(stop / STEP)):
        time = index * STEP
        row = [time, VDD, square(time, 1e-9, TREF, 0.45), square(time, 2e-9, 2 * TREF, 0.5)]
        row += [square(time, delays[phase], period, duties[phase]) for phase in bypass.PHASES]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines) + "\n"


def figures(text):
    return bypass.case_figures(bypass.read_table(text))


def test_known_answer():
    result = figures(table(skew_deg=3.0, duty_i=0.52))
    assert result["phase_err_deg"] == pytest.approx(3.0, abs=0.02)
    assert result["spacing_min_deg"] == pytest.approx(87.0, abs=0.02)
    assert result["spacing_max_deg"] == pytest.approx(93.0, abs=0.02)
    assert result["duty_err_pct"] == pytest.approx(2.0, abs=0.02)
    assert result["ratio"] == pytest.approx(4.0, abs=1e-4)
    assert result["reference_duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert result["input_duty_pct"] == pytest.approx(50.0, abs=0.05)


def test_ratio_of_a_wrong_divide():
    assert figures(table(ratio=2))["ratio"] == pytest.approx(2.0, abs=1e-4)


def test_q_leading_is_far_from_quadrature():
    result = figures(table(lead=True))
    assert result["phase_err_deg"] > 90


def test_worst_over_cases_in_both_orders(tmp_path):
    small, large = table(skew_deg=1.0), table(skew_deg=-4.0, duty_i=0.53)
    for first, second in ((small, large), (large, small)):
        (tmp_path / "bypass_d45").write_text(first)
        (tmp_path / "bypass_d55").write_text(second)
        worst, _ = bypass.analyse(str(tmp_path))
        assert worst["byp_phase_err_deg"] == pytest.approx(4.0, abs=0.02)
        assert worst["byp_duty_err_pct"] == pytest.approx(3.0, abs=0.02)


def test_farthest_in_both_orders():
    assert bypass.farthest([4.01, 3.98], 4) == 3.98
    assert bypass.farthest([3.98, 4.01], 4) == 3.98


def test_missing_column():
    text = table().replace("v(clk_q_n)", "v(other)", 1)
    with pytest.raises(bypass.DataError, match="clk_q_n"):
        bypass.read_table(text)


def test_garbled_number():
    lines = table(stop=10e-9).splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    with pytest.raises(bypass.DataError, match="not a number"):
        bypass.read_table("\n".join(lines))


def test_short_row():
    lines = table(stop=10e-9).splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(bypass.DataError, match="fields"):
        bypass.read_table("\n".join(lines))


def test_too_few_periods():
    with pytest.raises(bypass.DataError, match="rises"):
        figures(table(stop=150e-9))


def test_missing_case_fails(tmp_path, capsys):
    (tmp_path / "bypass_d45").write_text(table(stop=10e-9))
    assert bypass.main(["bypass", str(tmp_path)]) == 1
    assert "bypass" in capsys.readouterr().err
