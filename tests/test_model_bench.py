import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import model as bench  # noqa: E402
from test_fit import fitted_case  # noqa: E402


def run(**changes):
    result = {"lock_time_us": 10.5, "settle_time_us": 10.4, "band": 7, "icp": 20, "rtrim": 10,
              "kvco_d": 56, "d_lock": 55.5, "vctrl_lock_v": 0.80, "cal_fail": 0, "lock_seen": 1}
    result.update(changes)
    return result


def test_check_run_takes_either_name():
    checked = bench.check_run(150e6, run())
    assert checked["code"] == 20 and checked["vctrl_lock"] == 0.80 and checked["locked"] == 1
    contract = {key: value for key, value in bench.check_run(150e6, run()).items()}
    assert bench.check_run(150e6, contract) == contract


def test_check_run_refuses_missing_failed_or_unsettled_runs():
    partial = run()
    del partial["d_lock"]
    with pytest.raises(bench.ModelError):
        bench.check_run(150e6, partial)
    with pytest.raises(bench.ModelError):
        bench.check_run(150e6, run(cal_fail=1))
    with pytest.raises(bench.ModelError):
        bench.check_run(150e6, run(lock_seen=0))
    with pytest.raises(bench.ModelError):
        bench.check_run(150e6, run(settle_time_us=-1.0))
    with pytest.raises(bench.ModelError):
        bench.check_run(150e6, run(vctrl_lock_v=float("nan")))


def test_loop_figures_pick_the_worst_in_either_order():
    values = fitted_case()
    low = bench.check_run(147e6, run(icp=5))
    high = bench.check_run(153e6, run(icp=31))
    first, responses = bench.loop_figures(values, {147e6: low, 153e6: high})
    second, _ = bench.loop_figures(values, {153e6: high, 147e6: low})
    assert first == second
    slow, fast = responses[147e6][0], responses[153e6][0]
    assert slow < fast
    assert first["bw_min_mhz"] == pytest.approx(slow / 1e6)
    assert first["bw_max_mhz"] == pytest.approx(fast / 1e6)
    # the lower pump current damps the loop less, so it sets the peaking
    assert first["peaking_db"] == pytest.approx(responses[147e6][1])
    with pytest.raises(bench.ModelError):
        bench.loop_figures(values, {})
