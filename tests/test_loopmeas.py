import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import loopmeas  # noqa: E402

PERIOD = 1 / 150e6


def square(time, edges, width=PERIOD / 2):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 1.8
    return wave


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_rising_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 1.2, 1.8])
    assert loopmeas.rising_edges(time, value, 0.9) == pytest.approx([1.625])


def test_falling_edge_is_not_a_rising_one():
    time = np.linspace(0, 1, 5)
    assert len(loopmeas.rising_edges(time, np.array([1.8, 1.8, 0, 0, 0]), 0.9)) == 0


def test_known_lag_lead_and_period():
    ref = np.arange(20) * PERIOD + 1e-9
    fb = ref + np.linspace(600e-12, 10e-12, 20)
    figures = loopmeas.loop_figures(ref, fb)
    assert figures["start_err_ps"] == pytest.approx(600, abs=0.01)
    assert figures["phase_err_ps"] == pytest.approx(600 - 590 * 10 / 19, abs=0.01)
    # The feedback period is shorter than the reference's by 590/19 ps every cycle.
    assert figures["period_err_ps"] == pytest.approx(590 / 19, abs=0.01)
    assert figures["final_err_ps"] == pytest.approx(10, abs=0.01)


def test_sign_follows_which_clock_leads():
    ref = np.arange(15) * PERIOD
    assert loopmeas.phase_errors(ref, ref + 50e-12)[0] == pytest.approx(50e-12)
    assert loopmeas.phase_errors(ref + 50e-12, ref)[0] == pytest.approx(-50e-12)


def test_worst_is_found_in_either_order():
    ref = np.arange(15) * PERIOD
    rising = ref + np.r_[np.zeros(5), np.linspace(-20e-12, 25e-12, 10)]
    falling = ref + np.r_[np.zeros(5), np.linspace(25e-12, -20e-12, 10)]
    assert loopmeas.loop_figures(ref, rising)["phase_err_ps"] == pytest.approx(25, abs=0.01)
    assert loopmeas.loop_figures(ref, falling)["phase_err_ps"] == pytest.approx(25, abs=0.01)


TANK_PERIOD = 208e-12
TANK = np.arange(400) * TANK_PERIOD


def test_counts_between_slow_edges():
    fast = np.arange(0, 100) * 1.0 + 0.5
    assert loopmeas.counts_between(fast, np.array([1.0, 33.0, 65.0, 96.0])) == [32, 32, 31]


def test_count_holds_when_the_delay_drifts_across_a_fast_edge():
    slow = np.array([2 + 32 * k for k in range(10)]) * TANK_PERIOD + 415e-12 - 2 * TANK_PERIOD - 2e-12
    slow[:2] += np.array([8e-12, 4e-12])
    assert list(np.diff(np.searchsorted(TANK, slow))) == [32, 31] + [32] * 7
    assert loopmeas.counts_between(TANK, slow) == [32] * 9


def test_swallowed_and_added_cycles_still_show():
    slow = np.cumsum([2, 32, 31, 32, 33, 32]) * TANK_PERIOD + 100e-12
    assert loopmeas.counts_between(TANK, slow) == [32, 31, 32, 33, 32]
    assert loopmeas.counts_between(TANK, slow * 1.0 + 50e-12) == [32, 31, 32, 33, 32]


def test_count_near_the_wrap_in_both_orders():
    for offsets, expected in (([1e-12, 207e-12], [33, 32]), ([207e-12, 1e-12], [31, 32])):
        slow = np.array([10 * TANK_PERIOD + offsets[0], 42 * TANK_PERIOD + offsets[1], 74 * TANK_PERIOD + offsets[1]])
        assert loopmeas.counts_between(TANK, slow) == expected


def test_count_needs_fast_edges_around_the_slow_ones():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.counts_between(TANK, [5 * TANK_PERIOD])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.counts_between(TANK[10:], [TANK_PERIOD, 40 * TANK_PERIOD])
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.counts_between(TANK, [10 * TANK_PERIOD, 500 * TANK_PERIOD])


def test_correction_sign_both_ways():
    time = np.linspace(0, 10, 101)
    assert loopmeas.correction_sign(time, time * 0.01, 2, 4) == 1
    assert loopmeas.correction_sign(time, -time * 0.01, 2, 4) == -1
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction_sign(time, np.zeros_like(time), 2, 4)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction_sign(time, time, 2, 40)


def test_average_of_a_square_wave_on_uneven_steps():
    time = np.r_[np.linspace(0, 1, 7), np.linspace(1.001, 4, 50)]
    value = np.where(time <= 1, 3.0, 1.0)
    # Three units of 3 over the first second and 1 after: (3 * 1 + 1 * 3) / 4.
    assert loopmeas.average(time, value, 0, 4) == pytest.approx(1.5, rel=2e-3)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.average(time, value, -1, 4)


def test_whole_file_through_main(tmp_path, capsys):
    time = np.arange(0, 15 * PERIOD, 5e-12)
    ref_edges = np.arange(1, 14) * PERIOD
    write(tmp_path / "run.dat", time, square(time, ref_edges), square(time, ref_edges + 100e-12))
    assert loopmeas.main([str(tmp_path / "run.dat"), "--level", "0.9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    # Step edges on a 5 ps grid place each crossing within one sample.
    assert float(printed["phase_err_ps"]) == pytest.approx(100, abs=5)
    assert float(printed["period_err_ps"]) < 10


def test_missing_file_fails(tmp_path):
    assert loopmeas.main([str(tmp_path / "absent.dat"), "--level", "0.9"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.dat").write_text("0 0.1 0 x\n1 garbage\n")
    assert loopmeas.main([str(tmp_path / "bad.dat"), "--level", "0.9"]) == 1


def test_too_few_edges_fail(tmp_path):
    time = np.arange(0, 3 * PERIOD, 5e-12)
    wave = square(time, [PERIOD])
    write(tmp_path / "short.dat", time, wave, wave)
    assert loopmeas.main([str(tmp_path / "short.dat"), "--level", "0.9"]) == 1


# STEP SERIES

def test_series_pairs_each_reference_edge_inside_the_run():
    ref = np.arange(10) * PERIOD + 2e-9
    fb = np.r_[1.2e-9, ref + np.linspace(540e-12, -60e-12, 10)]
    series = loopmeas.edge_series(ref, fb, ref[8] + PERIOD / 2 + 1e-12)
    assert [at for at, _ in series] == pytest.approx(list(ref[:9]))
    assert [error for _, error in series] == pytest.approx(list(np.linspace(540e-12, -60e-12, 10)[:9]))
    # The last edge's partner may lie beyond the run's end, so it is left out.
    assert len(loopmeas.edge_series(ref, fb, ref[8] + PERIOD / 2 - 1e-12)) == 8


def test_series_fails_on_a_lost_feedback_edge():
    ref = np.arange(10) * PERIOD
    fb = np.delete(ref + 100e-12, 4)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.edge_series(ref, fb, ref[-1] + PERIOD)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.edge_series(ref[:2], fb, ref[-1] + PERIOD)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.edge_series(ref, fb, ref[1])
