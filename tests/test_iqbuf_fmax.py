import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import iqbuf_fmax  # noqa: E402

VDD = 1.8
CML = 2.5e9
PERIOD = 1 / CML
STEP = 2e-12


def square(time, period, high_fraction, delay=0.0, vdd=VDD, edge=20e-12):
    """Trapezoid clock: rises at delay + k period, stays high for high_fraction of the period."""
    values = []
    for moment in time:
        phase = (moment - delay) % period
        high = high_fraction * period
        if phase < edge:
            values.append(vdd * phase / edge)
        elif phase < high:
            values.append(vdd)
        elif phase < high + edge:
            values.append(vdd * (1 - (phase - high) / edge))
        else:
            values.append(0.0)
    return values


def timeline(stop):
    return [index * STEP for index in range(int(stop / STEP))]


def cml_table(outputs, stop=14e-9):
    """A table with a CML pair crossing upward at k PERIOD and the given output traces."""
    time = timeline(stop)
    table = {"time": time,
             "ip": [1.4 + 0.3 * math.sin(2 * math.pi * CML * t) for t in time],
             "in": [1.4 - 0.3 * math.sin(2 * math.pi * CML * t) for t in time],
             "qp": [1.4 - 0.3 * math.cos(2 * math.pi * CML * t) for t in time],
             "qn": [1.4 + 0.3 * math.cos(2 * math.pi * CML * t) for t in time],
             "idd": [-2e-3] * len(time)}
    for name in iqbuf_fmax.OUTPUTS:
        table[name] = outputs.get(name, square(time, PERIOD, 0.5, 100e-12))
    return table


def test_full_swing_edges_known_times():
    time = timeline(4e-9)
    rises, falls = iqbuf_fmax.full_swing_edges(time, square(time, PERIOD, 0.3, 50e-12), VDD)
    assert rises[0] == pytest.approx(60e-12, abs=1e-12)
    assert falls[0] == pytest.approx(50e-12 + 0.3 * PERIOD + 10e-12, abs=1e-12)
    assert len(rises) == 10 and len(falls) == 10


def test_small_swing_is_no_edge():
    time = timeline(4e-9)
    weak = [0.45 + 0.5 * value / VDD for value in square(time, PERIOD, 0.5)]
    assert iqbuf_fmax.full_swing_edges(time, weak, VDD) == ([], [])


def test_duty_is_high_time_not_low_time():
    time = timeline(4e-9)
    rises, falls = iqbuf_fmax.full_swing_edges(time, square(time, PERIOD, 0.3, 50e-12), VDD)
    assert iqbuf_fmax.duty(rises, falls) == pytest.approx(30.0, abs=0.2)


def test_duty_fails_without_falls():
    with pytest.raises(iqbuf_fmax.BenchError):
        iqbuf_fmax.duty([0.0, 1e-9, 2e-9], [])


def test_lag_of_quarter_period_is_90_degrees():
    lead = [k * PERIOD for k in range(10)]
    lag = [k * PERIOD + PERIOD / 4 for k in range(10)]
    assert iqbuf_fmax.lag_degrees(lead, lag, PERIOD) == pytest.approx(90.0)
    assert iqbuf_fmax.lag_degrees(lag, lead[1:], PERIOD) == pytest.approx(270.0)


def test_worst_duty_either_order():
    assert iqbuf_fmax.worst_duty_error({"a": 48.0, "b": 56.0}) == ("b", 56.0)
    assert iqbuf_fmax.worst_duty_error({"b": 56.0, "a": 48.0}) == ("b", 56.0)
    assert iqbuf_fmax.worst_duty_error({"a": 41.0, "b": 56.0}) == ("a", 41.0)
    assert iqbuf_fmax.worst_duty_error({"b": 56.0, "a": 41.0}) == ("a", 41.0)
    with pytest.raises(iqbuf_fmax.BenchError):
        iqbuf_fmax.worst_duty_error({})


def test_judge_passes_clean_outputs():
    passed, flags, edges, reference = iqbuf_fmax.judge(cml_table({}), 2 * CML, VDD)
    assert passed
    assert all(flags[f"ok_{name}"] == 1 for name in iqbuf_fmax.OUTPUTS)


def test_judge_fails_half_rate():
    time = timeline(14e-9)
    table = cml_table({"div_clk": square(time, 2 * PERIOD, 0.5, 100e-12)})
    passed, flags, _, _ = iqbuf_fmax.judge(table, 2 * CML, VDD)
    assert not passed and flags["ok_div_clk"] == 0 and flags["ok_clk_i_p"] == 1


def test_judge_fails_one_missing_pulse():
    time = timeline(14e-9)
    trace = square(time, PERIOD, 0.5, 100e-12)
    for index, moment in enumerate(time):
        if 6e-9 <= moment < 6e-9 + PERIOD:
            trace[index] = 0.0
    passed, flags, _, _ = iqbuf_fmax.judge(cml_table({"clk_q_p": trace}), 2 * CML, VDD)
    assert not passed and flags["ok_clk_q_p"] == 0


def test_judge_ignores_unjudged_output():
    time = timeline(14e-9)
    table = cml_table({"clk_i_n": [0.0] * len(time)})
    passed, flags, _, _ = iqbuf_fmax.judge(table, 2 * CML, VDD)
    assert passed and flags["ok_clk_i_n"] == 0


def test_judge_fails_short_run():
    table = cml_table({}, stop=5e-9)
    passed = iqbuf_fmax.judge(table, 2 * CML, VDD)[0]
    assert not passed


def test_search_known_answer():
    tried = []

    def passes(frequency):
        tried.append(frequency)
        return frequency <= 6.13e9

    assert iqbuf_fmax.search(passes) == pytest.approx(6.1e9)
    assert tried[-2:] == pytest.approx([6.2e9, 6.1e9])
    assert iqbuf_fmax.search(lambda frequency: False) == 0.0
    assert iqbuf_fmax.search(lambda frequency: True) == pytest.approx(8.8e9)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(iqbuf_fmax.BenchError):
        iqbuf_fmax.read_table(tmp_path / "absent.dat")


def test_read_table_garbled(tmp_path):
    header = " ".join(iqbuf_fmax.COLUMNS)
    rows = [" ".join(["1.0"] * len(iqbuf_fmax.COLUMNS))] * 150
    path = tmp_path / "point.dat"
    path.write_text("\n".join([header] + rows[:50] + ["1.0 nan? x"] + rows[50:]) + "\n")
    with pytest.raises(iqbuf_fmax.BenchError):
        iqbuf_fmax.read_table(path)
    path.write_text("\n".join([header] + rows[:50] + ["1.0 2.0"] + rows[50:]) + "\n")
    with pytest.raises(iqbuf_fmax.BenchError):
        iqbuf_fmax.read_table(path)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(iqbuf_fmax.BenchError):
        iqbuf_fmax.read_table(path)


def test_read_table_reads_columns(tmp_path):
    header = " ".join(iqbuf_fmax.COLUMNS)
    rows = [" ".join(str(index * 10 + column) for column in range(len(iqbuf_fmax.COLUMNS)))
            for index in range(120)]
    path = tmp_path / "point.dat"
    path.write_text("\n".join([header] + rows) + "\n")
    table = iqbuf_fmax.read_table(path)
    assert table["time"][3] == 30.0 and table["div_clk"][3] == 39.0


def test_bench_outside_signoff_exits_nonzero():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "iqbuf_fmax.py")],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
