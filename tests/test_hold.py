import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hold  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

VSUP = 1.8


def test_errors_from_the_ladder_taps():
    levels = {"065": (0.651, 0.652), "085": (0.846, 0.852), "105": (1.050, 1.056)}
    figures = hold.hold_errors(levels, VSUP)
    assert figures["hold_065_err_mv"] == pytest.approx(2.0)
    assert figures["hold_085_err_mv"] == pytest.approx(-4.0)
    assert figures["hold_105_err_mv"] == pytest.approx(6.0)
    assert figures["hold_085_ripple_mv"] == pytest.approx(6.0)
    assert figures["hold_err_mv"] == pytest.approx(6.0)


@pytest.mark.parametrize("first, second", [(0.642, 0.653), (0.647, 0.658)])
def test_worst_level_in_either_order(first, second):
    for levels in ({"065": (first, 0.651), "085": (0.85, 0.85), "105": (1.05, 1.05)},
                   {"065": (0.649, second), "085": (0.85, 0.85), "105": (1.05, 1.05)}):
        assert hold.hold_errors(levels, VSUP)["hold_err_mv"] >= 3.0
    worst = hold.hold_errors({"065": (first, second), "085": (0.85, 0.85), "105": (1.05, 1.05)}, VSUP)
    assert worst["hold_err_mv"] == pytest.approx(8.0)


def test_error_scales_with_the_supply():
    levels = {"065": (0.6175, 0.6175), "085": (0.8075, 0.8075), "105": (0.9975, 0.9975)}
    assert hold.hold_errors(levels, 1.71)["hold_err_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("levels, vsup", [({"065": (0.65, 0.65), "085": (0.85, 0.85)}, VSUP),
                                          ({"065": (0.65, 0.64), "085": (0.85, 0.85), "105": (1.05, 1.05)}, VSUP),
                                          ({"065": (0.65, 0.65), "085": (0.85, 0.85), "105": (1.05, 1.05)}, 0.0)])
def test_missing_or_garbled_levels_fail(levels, vsup):
    with pytest.raises(BenchError):
        hold.hold_errors(levels, vsup)


def test_values_need_every_name():
    assert hold.values("vsup = 1.8\nlow_065 = 0.65 at= 1e-7\n", ["vsup", "low_065"]) == {"vsup": 1.8, "low_065": 0.65}
    for log in ("vsup = 1.8\n", "vsup = 1.8\nlow_065 = nan\n", "vsup = 1.8\nvsup = 1.8\nlow_065 = 1\n"):
        with pytest.raises(BenchError):
            hold.values(log, ["vsup", "low_065"])


def test_hold_sequence_codes():
    assert hold.hold_points(0, 1.8).startswith("pwl(0 1.8")
    assert hold.hold_points(1, 1.8).startswith("pwl(0 0")
    assert hold.hold_points(1, 1.8).endswith("1.8)")
    assert hold.hold_points(0, 1.8).endswith(" 0.0)")


def test_detector_duty():
    assert hold.detector_duty(0.36, 0.18, VSUP) == pytest.approx({"up_duty": 0.2, "dn_duty": 0.1})
    for up, down in ((0.0, 0.18), (0.18, 0.001), (1.8, 0.18), (0.18, 1.9)):
        with pytest.raises(BenchError):
            hold.detector_duty(up, down, VSUP)
