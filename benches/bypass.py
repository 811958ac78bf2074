#!/usr/bin/env python3
import math
import os
import sys

CASES = ("d45", "d55")
PHASES = ("clk_i_p", "clk_q_p", "clk_i_n", "clk_q_n")
COLUMNS = ("time", "vdd_buf", "ref_clk", "ref_byp") + PHASES
SETTLE_S = 30e-9  # reset release and the first output period skipped
PERIODS = 4  # whole output periods measured in each case
RATIO = 4


class DataError(ValueError):
    pass


def read_table(text, name="table"):
    """Columns of a wrdata table with one time scale and vector names, keyed without v()."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{name}: empty")
    header = [word[2:-1] if word.startswith("v(") and word.endswith(")") else word
              for word in lines[0]]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise DataError(f"{name}: no column {', '.join(missing)}")
    columns = {column: [] for column in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DataError(f"{name} line {number}: {len(words)} fields, header has {len(header)}")
        for column, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise DataError(f"{name} line {number}: not a number: {word!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{name} line {number}: not finite: {word!r}")
            columns[column].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise DataError(f"{name}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise DataError(f"{name}: time goes backwards")
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and before < 0 <= after or not rising and before >= 0 > after:
            span = time[index] - time[index - 1]
            found.append(time[index - 1] + span * before / (before - after))
    return found


def after(edges, moment):
    for edge in edges:
        if edge > moment:
            return edge
    return None


def spacing_errors(rises, start, periods=PERIODS):
    """Spacings in degrees of the rises of i_p, q_p, i_n and q_n, Q lagging I, over whole
    periods of clk_i_p from its first rise after start. Each phase's rise is the first one in the
    period, so a phase out of order gives a negative spacing."""
    first = [edge for edge in rises["clk_i_p"] if edge > start]
    if len(first) < periods + 1:
        raise DataError(f"clk_i_p: {len(first)} rises after {start * 1e9:g} ns, "
                        f"{periods + 1} needed")
    spacings = []
    for begin, end in zip(first[:periods], first[1:periods + 1]):
        moments = [begin]
        for phase in PHASES[1:]:
            edge = after(rises[phase], begin)
            if edge is None or edge >= end:
                raise DataError(f"{phase}: no rise between {begin * 1e9:.3f} and "
                                f"{end * 1e9:.3f} ns")
            moments.append(edge)
        moments.append(end)
        period = end - begin
        spacings += [360 * (b - a) / period for a, b in zip(moments, moments[1:])]
    return spacings


def duty_errors(rises, falls, start, periods=PERIODS):
    """Duty in percent of every output over whole periods from its first rise after start."""
    duties = {}
    for phase in PHASES:
        edges = [edge for edge in rises[phase] if edge > start]
        if len(edges) < periods + 1:
            raise DataError(f"{phase}: {len(edges)} rises after {start * 1e9:g} ns, "
                            f"{periods + 1} needed")
        duties[phase] = []
        for begin, end in zip(edges[:periods], edges[1:periods + 1]):
            fall = after(falls[phase], begin)
            if fall is None or fall > end:
                raise DataError(f"{phase}: no fall between rises at {begin * 1e9:.3f} and "
                                f"{end * 1e9:.3f} ns")
            duties[phase].append(100 * (fall - begin) / (end - begin))
    return duties


def mean_period(edges, begin, end):
    """Mean period of the edges from the first after begin to the last before end."""
    inside = [edge for edge in edges if begin < edge < end]
    if len(inside) < 2:
        raise DataError(f"fewer than two edges between {begin * 1e9:g} and {end * 1e9:g} ns")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def mean_duty(time, values, level, begin, end, name):
    """Mean duty in percent of the whole periods between begin and end."""
    rises = [edge for edge in crossings(time, values, level, True) if begin < edge < end]
    falls = crossings(time, values, level, False)
    duties = []
    for first, second in zip(rises, rises[1:]):
        fall = after(falls, first)
        if fall is None or fall > second:
            raise DataError(f"{name}: no fall between rises at {first * 1e9:.3f} and "
                            f"{second * 1e9:.3f} ns")
        duties.append(100 * (fall - first) / (second - first))
    if not duties:
        raise DataError(f"{name}: no whole period between {begin * 1e9:g} and {end * 1e9:g} ns")
    return sum(duties) / len(duties)


def farthest(values, target):
    """The value farthest from target (the first of equals)."""
    if not values:
        raise DataError("nothing to compare")
    return max(values, key=lambda value: abs(value - target))


def case_figures(columns, start=SETTLE_S, periods=PERIODS):
    time = columns["time"]
    supply = columns["vdd_buf"]
    level = 0.5 * sum(supply) / len(supply)
    rises = {phase: crossings(time, columns[phase], level, True) for phase in PHASES}
    falls = {phase: crossings(time, columns[phase], level, False) for phase in PHASES}

    spacings = spacing_errors(rises, start, periods)
    duties = duty_errors(rises, falls, start, periods)

    ratios = []
    for phase in PHASES:
        edges = [edge for edge in rises[phase] if edge > start][:periods + 1]
        output = (edges[-1] - edges[0]) / periods
        reference = mean_period(crossings(time, columns["ref_clk"], level, True),
                                edges[0] - output / 8, edges[-1] + output / 8)
        ratios.append(output / reference)

    window = [edge for edge in rises["clk_i_p"] if edge > start][:periods + 1]
    reference_duty = mean_duty(time, columns["ref_clk"], level, window[0], window[-1], "ref_clk")
    input_duty = mean_duty(time, columns["ref_byp"], level, window[0], window[-1], "ref_byp")

    every_duty = [value for phase in PHASES for value in duties[phase]]
    return {
        "phase_err_deg": max(abs(value - 90) for value in spacings),
        "spacing_min_deg": min(spacings),
        "spacing_max_deg": max(spacings),
        "ratio": farthest(ratios, RATIO),
        "duty_err_pct": max(abs(value - 50) for value in every_duty),
        "reference_duty_pct": reference_duty,
        "input_duty_pct": input_duty,
    }


def analyse(folder, cases=CASES):
    figures = {}
    for case in cases:
        path = os.path.join(folder, f"bypass_{case}")
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except OSError as error:
            raise DataError(f"{case}: {error}") from None
        figures[case] = case_figures(read_table(text, f"bypass_{case}"))
    every = figures.values()
    worst = {
        "byp_phase_err_deg": max(case["phase_err_deg"] for case in every),
        "byp_ratio": farthest([case["ratio"] for case in every], RATIO),
        "byp_duty_err_pct": max(case["duty_err_pct"] for case in every),
    }
    return worst, figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bypass: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        worst, figures = analyse(folder)
    except DataError as error:
        print(f"bypass: {error}", file=sys.stderr)
        return 1
    for case, values in figures.items():
        print(f"byp_ref_duty_pct_{case} = {values['reference_duty_pct']:.3f}")
        print(f"byp_input_duty_pct_{case} = {values['input_duty_pct']:.3f}")
        print(f"byp_spacing_min_deg_{case} = {values['spacing_min_deg']:.3f}")
        print(f"byp_spacing_max_deg_{case} = {values['spacing_max_deg']:.3f}")
        print(f"byp_duty_err_pct_{case} = {values['duty_err_pct']:.3f}")
    print(f"byp_phase_err_deg = {worst['byp_phase_err_deg']:.3f}")
    print(f"byp_ratio = {worst['byp_ratio']:.5f}")
    print(f"byp_duty_err_pct = {worst['byp_duty_err_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
