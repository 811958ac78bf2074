import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

OUTPUT = """  [fref 150 MHz] lock after 10.78 us: band 9 icp 25 rtrim 11 vctrl 0.790 V
FAIL [x] band 3 chosen
checks = 1332
failures = 2
cal_fail_flagged = 1
benches/logic_tb.sv:773: $finish called at 805581576660 (1fs)
"""


def test_known_figures():
    values = logic.figures(OUTPUT, logic.TESTBENCH_FIGURES, "tt")
    assert values == {"checks": 1332, "failures": 2, "cal_fail_flagged": 1}


@pytest.mark.parametrize("text", [OUTPUT.replace("failures = 2\n", ""),
                                  OUTPUT.replace("failures = 2", "failures = two"),
                                  OUTPUT + "failures = 0\n", ""])
def test_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, logic.TESTBENCH_FIGURES, "tt")


def test_combine_sums_failures_and_takes_the_worst_flag():
    per_corner = {"tt": {"checks": 10, "failures": 0, "cal_fail_flagged": 1},
                  "ss": {"checks": 12, "failures": 3, "cal_fail_flagged": 0}}
    assert logic.combine(per_corner) == {"checks": 22, "failures": 3, "cal_fail_flagged": 0}
    per_corner["ss"], per_corner["tt"] = per_corner["tt"], per_corner["ss"]
    assert logic.combine(per_corner)["cal_fail_flagged"] == 0


def test_combine_refuses_nothing_or_nonsense():
    with pytest.raises(logic.BenchError):
        logic.combine({})
    with pytest.raises(logic.BenchError):
        logic.combine({"tt": {"checks": 0, "failures": 0, "cal_fail_flagged": 1}})
    with pytest.raises(logic.BenchError):
        logic.combine({"tt": {"checks": 5, "failures": 0, "cal_fail_flagged": 2}})


def test_missing_simulator(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError):
        logic.tool("iverilog")


def test_model_sources_leave_out_the_testbenches(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    for name in ("clavenn_model.sv", "vco_model.sv", "cold_start_tb.sv"):
        (tmp_path / "model" / name).write_text("")
    monkeypatch.chdir(tmp_path)
    assert logic.model_sources() == ["model/clavenn_model.sv", "model/vco_model.sv"]
    (tmp_path / "model" / "clavenn_model.sv").unlink()
    with pytest.raises(logic.BenchError):
        logic.model_sources()
