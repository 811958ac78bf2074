import math

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "model"))
import phase_loop as lp  # noqa: E402


def critically_damped(scale=1.0, c2=0.0, fref=150e6):
    """r = 4 (damping 1) with wn = 2 pi 1 MHz, ideal filter when c2 is 0."""
    c1, r = 40e-12, 6.25e3
    tau2 = r * c1
    wn = 2 / tau2                       # damping = wn tau2 / 2 = 1
    kvco = wn ** 2 * 32 * c1 / 500e-6   # wn^2 = Icp Kvco / (N C1)
    return lp.Loop(kvco=kvco * scale, icp=500e-6, gain=1.0, r=r, c1=c1, c2=c2, fref=fref)


def test_ratio_and_noise_bandwidth_known():
    loop = critically_damped()
    assert loop.ratio == pytest.approx(4.0, rel=1e-9)
    assert loop.noise_bandwidth == pytest.approx(5 / (2 * loop.tau2), rel=1e-9)


def test_bandwidth_and_peaking_of_the_perfect_loop():
    loop = critically_damped()
    wn = 2 / loop.tau2
    bandwidth, peaking = lp.response(loop, sampled=False)
    # Damping 1: w3dB = wn sqrt(3 + sqrt(10)), peak |H|^2 = 4/3 at w = wn / sqrt(2)
    assert bandwidth == pytest.approx(wn * math.sqrt(3 + math.sqrt(10)) / (2 * math.pi), rel=2e-3)
    assert peaking == pytest.approx(10 * math.log10(4 / 3), abs=0.01)


def test_gain_moves_bandwidth_the_right_way():
    low, _ = lp.response(critically_damped(0.5), sampled=False)
    high, _ = lp.response(critically_damped(2.0), sampled=False)
    assert low < lp.response(critically_damped(), sampled=False)[0] < high


def test_sampling_and_shunt_capacitor_add_peaking():
    _, plain = lp.response(critically_damped(), sampled=False)
    _, sampled = lp.response(critically_damped(), sampled=True)
    _, shunt = lp.response(critically_damped(c2=4e-12), sampled=False)
    assert sampled > plain
    assert shunt > plain


@pytest.mark.parametrize("field", ["kvco", "icp", "r", "c1", "fref"])
def test_missing_or_garbled_part_fails(field):
    values = dict(kvco=150e6, icp=500e-6, gain=1.0, r=6e3, c1=40e-12, c2=1e-12, fref=150e6)
    values[field] = float("nan")
    with pytest.raises(lp.LoopError):
        lp.Loop(**values)
    values[field] = 0.0
    with pytest.raises(lp.LoopError):
        lp.Loop(**values)
