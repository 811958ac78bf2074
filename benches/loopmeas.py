"""Edge timing of the loop runs: phase and period error of the feedback clock against the reference."""

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, count):
    """The time axis and `count` vectors of an ngspice wrdata file (a time column before each vector)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 10:
        raise MeasureError(f"{path}: expected {2 * count} columns and some rows, found {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def rising_edges(time, value, level):
    """Times where value crosses level upwards, by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own (positive: feedback lags)."""
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError("too few edges to pair the clocks")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return fb_edges[nearest] - ref_edges


def edge_series(ref_edges, fb_edges, end):
    """(reference edge, nearest feedback edge minus it) for every reference edge whose half period on
    either side lies inside the run, which ends at `end`.

    A partner farther than half a reference period away means a lost edge, and fails.
    """
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 3 or len(fb_edges) < 2:
        raise MeasureError("too few edges for a series of the feedback error")
    half = np.median(np.diff(ref_edges)) / 2
    inside = ref_edges[ref_edges + half <= end]
    if len(inside) < 2:
        raise MeasureError("the run ends before the second reference edge has its partner")
    errors = phase_errors(inside, fb_edges)
    if np.any(np.abs(errors) >= half):
        raise MeasureError(f"a reference edge has no feedback edge within half a period: {np.max(np.abs(errors)):.4g} s")
    return [(float(edge), float(error)) for edge, error in zip(inside, errors)]


def loop_figures(ref_edges, fb_edges, last=10):
    """start_err_ps, phase_err_ps and period_err_ps as the loop rows define them."""
    if len(ref_edges) < last + 1 or len(fb_edges) < last + 1:
        raise MeasureError(f"need more than {last} edges of each clock, found {len(ref_edges)} and {len(fb_edges)}")
    errors = phase_errors(ref_edges, fb_edges)
    ref_period = np.mean(np.diff(ref_edges))
    fb_periods = np.diff(fb_edges[-(last + 1):])
    return {
        "start_err_ps": abs(errors[0]) * 1e12,
        "phase_err_ps": np.max(np.abs(errors[-last:])) * 1e12,
        "period_err_ps": np.max(np.abs(fb_periods - ref_period)) * 1e12,
        "final_err_ps": errors[-1] * 1e12,
    }


def counts_between(fast_edges, slow_edges):
    """How many fast edges fall in each interval between consecutive slow edges.

    The slow edges trail the fast ones by a fixed path delay, which at some corners lands within a
    few ps of a fast edge, so drift of that delay alone would move a fast edge from one interval to
    the next. Every slow edge is therefore moved back by one shift, the circular mean of its phase
    after the preceding fast edge less half a fast period, which puts the interval edges midway
    between fast edges. A swallowed or added fast cycle still shows, since it moves the later slow
    edges by a whole period and leaves the shift as it was.
    """
    fast_edges, slow_edges = np.asarray(fast_edges, dtype=float), np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2 or len(fast_edges) < 3:
        raise MeasureError("need two slow edges and three fast edges to count between")
    index = np.searchsorted(fast_edges, slow_edges) - 1
    if index[0] < 0 or slow_edges[-1] >= fast_edges[-1]:
        raise MeasureError("the fast edges must start before the first slow edge and end after the last")
    period = np.median(np.diff(fast_edges))
    phase = 2 * np.pi * (slow_edges - fast_edges[index]) / period
    mean = np.angle(np.mean(np.exp(1j * phase))) % (2 * np.pi)
    shift = (mean / (2 * np.pi) - 0.5) * period
    return [int(count) for count in np.diff(np.searchsorted(fast_edges, slow_edges - shift))]


def correction_sign(time, value, before, after):
    """+1 where value rose from `before` to `after`, -1 where it fell."""
    if not time[0] <= before < after <= time[-1]:
        raise MeasureError(f"the window {before:g} to {after:g} s is outside the run")
    change = np.interp(after, time, value) - np.interp(before, time, value)
    if change == 0:
        raise MeasureError("the value did not move, so the correction has no sign")
    return 1 if change > 0 else -1


def average(time, value, start, stop):
    """Time average of value between start and stop (trapezoidal, on the simulator's own steps)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.r_[start, time[inside], stop]
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with the reference and feedback clocks")
    parser.add_argument("--columns", type=int, default=2, help="vectors in the file, reference and feedback first")
    parser.add_argument("--level", type=float, required=True, help="threshold, volts")
    parser.add_argument("--after", type=float, default=0.0, help="ignore edges before this time, seconds")
    args = parser.parse_args(argv)
    try:
        time, (ref, fb, *_) = read_wrdata(args.data, args.columns)
        keep = time >= args.after
        figures = loop_figures(rising_edges(time[keep], ref[keep], args.level), rising_edges(time[keep], fb[keep], args.level))
    except MeasureError as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
