import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pfd  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

VDD = 1.8
ERRORS = [100e-12 + 20e-12 * cycle for cycle in range(6)]


def cycles(first, high=1.78, low=0.01):
    """Held, peak and cleared levels of a flag that sets from cycle `first`."""
    held = [low if cycle < first else high for cycle in range(len(ERRORS))]
    peak = [low if cycle < first else VDD for cycle in range(len(ERRORS))]
    return held, peak, [0.002] * len(ERRORS)


def test_window_edge_and_levels():
    held, peak, cleared = cycles(3)
    held[4] = 1.70
    peak[1] = 0.05
    cleared[5] = 0.03
    figures = pfd.window_figures(ERRORS, held, peak, cleared, VDD)
    assert figures["window_ps"] == pytest.approx(150)
    assert figures["outside_v"] == pytest.approx(1.70)
    assert figures["inside_v"] == pytest.approx(0.05)
    assert figures["cleared_v"] == pytest.approx(0.03)


def test_a_late_cycle_that_drops_counts_as_outside():
    held, peak, cleared = cycles(2)
    held[5] = 0.4
    figures = pfd.window_figures(ERRORS, held, peak, cleared, VDD)
    assert figures["window_ps"] == pytest.approx(130)
    assert figures["outside_v"] == pytest.approx(0.4)


@pytest.mark.parametrize("first", [0, len(ERRORS)])
def test_sweep_must_bracket_the_window(first):
    with pytest.raises(BenchError):
        pfd.window_figures(ERRORS, *cycles(first), VDD)


def test_errors_must_grow_and_lists_match():
    held, peak, cleared = cycles(3)
    with pytest.raises(BenchError):
        pfd.window_figures(list(reversed(ERRORS)), held, peak, cleared, VDD)
    with pytest.raises(BenchError):
        pfd.window_figures(ERRORS, held[:-1], peak, cleared, VDD)


def test_numbers_reads_the_measures_only():
    log = "reset_s             =  1.469700e-10 targ=  1.5e-08 trig=  1.4e-08\nheld_lead_0 = 1.79 at= 2e-9\nother = 3\n"
    assert pfd.numbers(log, ["reset_s", "held_lead_0"]) == {"reset_s": 1.4697e-10, "held_lead_0": 1.79}


@pytest.mark.parametrize("log", ["reset_s = 1e-10\n", "reset_s = failed\nheld_lead_0 = 1\n",
                                 "reset_s = 1e-10\nreset_s = 2e-10\nheld_lead_0 = 1\n", ""])
def test_numbers_rejects_missing_garbled_or_repeated(log):
    with pytest.raises(BenchError):
        pfd.numbers(log, ["reset_s", "held_lead_0"])


def test_measures_of_a_deck():
    assert pfd.measures(".meas tran a_b max v(x)\n.MEAS TRAN c find v(y) at=1n\n* .meas tran d") == ["a_b", "c"]


def test_window_deck_of_one_sign(monkeypatch):
    for name, value in {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}.items():
        monkeypatch.setenv(name, value)
    lead = pfd.window_deck([("lead", 1)])
    names = pfd.measures("\n".join(lead))
    assert len(names) == 3 * pfd.CYCLES and all("_lead_" in name for name in names)
    assert sum(line.startswith("xdut_") for line in lead) == 1
    both = pfd.measures("\n".join(pfd.window_deck()))
    assert sorted(both) == sorted(names + pfd.measures("\n".join(pfd.window_deck([("lag", -1)]))))
