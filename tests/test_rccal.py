import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rccal  # noqa: E402
import rccal_trim  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

PERIOD = rccal_trim.LOGIC_PERIOD
START = rccal_trim.START


def trial_log(counts, chosen, target=rccal_trim.RC_TARGET):
    """A sensor deck's log for a sensor whose count at each code is counts[code]."""
    lines = []
    code = 0
    for index, bit in enumerate((16, 8, 4, 2, 1)):
        trial = code + bit
        trip = START + (counts[trial] - 0.5) * PERIOD
        lines.append(f"trial {index} code = {trial} trip = {trip:.6e} count = {counts[trial]}")
        if counts[trial] <= target:
            code = trial
    lines.append(f"rtrim_code = {chosen}")
    return "\n".join(lines)


def linear_counts(code_at_target, target=rccal_trim.RC_TARGET):
    return {code: target + code - code_at_target for code in range(32)}


def test_count_is_the_first_edge_that_sees_trip():
    assert rccal_trim.count(START + 0.5 * PERIOD) == 1
    assert rccal_trim.count(START + 83.2 * PERIOD) == 84
    assert rccal_trim.count(START + 41.9 * PERIOD) == 42


def test_count_needs_a_trip_after_start():
    with pytest.raises(BenchError):
        rccal_trim.count(START - 1e-9)


@pytest.mark.parametrize("code", [0, 1, 12, 21, 30, 31])
def test_search_finds_the_largest_code_within_the_target(code):
    found, trials = rccal_trim.search(linear_counts(code))
    assert found == code
    assert trials[0] == 16 and len(trials) == 5


def test_search_clears_every_bit_when_even_the_shortest_trial_is_long():
    found, trials = rccal_trim.search({code: 200 for code in range(32)})
    assert found == 0
    assert trials == [16, 8, 4, 2, 1]


def test_search_needs_every_trial():
    with pytest.raises(BenchError):
        rccal_trim.search({16: 80})


def test_read_search_takes_the_decks_code():
    counts = linear_counts(12)
    code, trials = rccal_trim.read_search(trial_log(counts, 12))
    assert code == 12
    assert [trial for trial, _, _ in trials] == [16, 8, 12, 14, 13]


def test_read_search_refuses_a_code_the_logic_would_not_pick():
    with pytest.raises(BenchError):
        rccal_trim.read_search(trial_log(linear_counts(12), 13))


def test_read_search_refuses_a_count_that_does_not_match_its_trip():
    log = trial_log(linear_counts(12), 12).replace("count = 84", "count = 85", 1)
    with pytest.raises(BenchError):
        rccal_trim.read_search(log)


@pytest.mark.parametrize("log", ["", "rtrim_code = 3", "trial 0 code = 16 trip = x count = 80\nrtrim_code = 0"])
def test_read_search_refuses_a_garbled_log(log):
    with pytest.raises((BenchError, ValueError)):
        rccal_trim.read_search(log)


def test_bits_are_lsb_first():
    assert rccal_trim.bits(12) == [0, 0, 1, 1, 0]
    with pytest.raises(BenchError):
        rccal_trim.bits(32)


def admittance(r, c1, rest, frequency):
    w = 2 * math.pi * frequency
    return 1j * w * rest + 1 / (r + 1 / (1j * w * c1))


def test_element_values_recover_r_c1_and_the_rest():
    r, c1, rest = 6.9e3, 36e-12, 0.4e-12
    found = rccal.element_values(*(admittance(r, c1, rest, f) for f in (1e3, 1e6, 1e8)), 1e3, 1e6, 1e8)
    assert found[0] == pytest.approx(r, rel=2e-3)
    assert found[1] == pytest.approx(c1, rel=2e-3)
    assert found[2] == pytest.approx(rest, rel=0.05)


def test_element_values_refuse_a_parallel_network():
    w = [2 * math.pi * f for f in (1e3, 1e6, 1e8)]
    parallel = [1 / 6.9e3 + 1j * x * 36e-12 for x in w]
    with pytest.raises(BenchError):
        rccal.element_values(*parallel, 1e3, 1e6, 1e8)


def test_need_fails_on_a_missing_figure():
    with pytest.raises(BenchError):
        rccal.need({"trip_at": 1e-6}, ["trip_at", "cross_at"])
