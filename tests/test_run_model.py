import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run_model  # noqa: E402

OUTPUT = """fref_mhz = 150.0000
lock_seen = 1
cal_fail = 0
lock_time_us = 10.2400
settled = 1
settle_time_us = 10.4801
error_after_lock_ps = 114.26
band = 9
icp = 15
rtrim = 13
kvco_d = 56
d_lock = 56.25
vctrl_lock_v = 0.8458
vctrl_end_v = 0.8079
model/cold_start_tb.sv:137: $finish called at 29000000000 (1fs)
"""


def test_known_output():
    figures = run_model.parse(OUTPUT)
    assert figures["lock_time_us"] == pytest.approx(10.24)
    assert figures["settle_time_us"] == pytest.approx(10.4801)
    assert figures["band"] == 9 and figures["icp"] == 15 and figures["rtrim"] == 13
    assert figures["kvco_d"] == 56 and figures["d_lock"] == pytest.approx(56.25)
    assert figures["lock_seen"] == 1 and figures["cal_fail"] == 0 and figures["settled"] == 1
    assert figures["vctrl_lock_v"] == pytest.approx(0.8458)


@pytest.mark.parametrize("text", [
    OUTPUT.replace("icp = 15\n", ""),
    OUTPUT.replace("band = 9", "band = nine"),
    OUTPUT.replace("band = 9", "band = 9.5"),
    OUTPUT.replace("icp = 15", "icp = 40"),
    OUTPUT + "lock_time_us = 3.0\n",
    OUTPUT.replace("lock_time_us = 10.2400", "lock_time_us = -1.0000"),
    "",
])
def test_missing_or_garbled_output(text):
    with pytest.raises(run_model.ModelError):
        run_model.parse(text)


def test_missing_case_file(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.cold_start(tmp_path / "absent.case", 150e6, tmp_path)


def test_missing_simulator(monkeypatch, tmp_path):
    monkeypatch.setattr(run_model.shutil, "which", lambda name: None)
    with pytest.raises(run_model.ModelError):
        run_model.cold_start(Path(__file__).parent / "cases" / "logic_tt.case", 150e6, tmp_path)


def test_cold_start_locks_at_tt(tmp_path):
    case = Path(__file__).parent / "cases" / "logic_tt.case"
    figures = run_model.cold_start(case, 150e6, tmp_path)
    assert figures["lock_seen"] == 1 and figures["cal_fail"] == 0
    assert 5.0 < figures["lock_time_us"] < 20.0
    assert figures["settled"] == 1 and figures["settle_time_us"] > figures["lock_time_us"] - 1.0
    assert 4 <= figures["band"] <= 14
    assert 5 <= figures["icp"] <= 28
    assert 0.4 < figures["vctrl_lock_v"] < 1.3
    assert 20 < figures["kvco_d"] < 120 and 0.5 < figures["d_lock"] / figures["kvco_d"] < 2
