#!/usr/bin/env python3
"""Highest oscillator frequency at which the converted clocks toggle once per CML cycle."""

import sys
from pathlib import Path

from ngspice_run import BenchError, bench_main, print_figures, run_deck, setting

JUDGED = ("clk_i_p", "clk_q_p", "div_clk")
OUTPUTS = ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n", "div_clk")
COLUMNS = ("time", "ip", "in", "qp", "qn") + OUTPUTS + ("idd",)

# SEARCH
# Upward from 4.8 GHz in 0.4 GHz steps to the first failing point, then two halvings, so at most
# 13 runs and 0.1 GHz resolution. The top step is the ceiling of the search.
START_HZ = 4.8e9
STEP_HZ = 0.4e9
STEPS = 10
HALVINGS = 2

# WINDOW
# Judged from 1.5 ns after the ring is released, over 24 CML cycles.
JUDGE_FROM = 1.5e-9
CYCLES = 24


# EDGES

def crossings(time, trace, level):
    """Times where trace passes level upward and downward, linearly interpolated."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = trace[index - 1] - level, trace[index] - level
        if (before < 0) == (after < 0):
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def full_swing_edges(time, trace, vdd):
    """Rises that start below 0.2 vdd and reach 0.8 vdd, and falls the other way, at 0.5 vdd."""
    low, high = 0.2 * vdd, 0.8 * vdd
    state = None
    rises, falls = [], []
    last_half = None
    for index in range(len(time)):
        value = trace[index]
        if index and (trace[index - 1] - vdd / 2) * (value - vdd / 2) <= 0 and trace[index - 1] != value:
            last_half = time[index - 1] + (time[index] - time[index - 1]) * \
                (vdd / 2 - trace[index - 1]) / (value - trace[index - 1])
        if value <= low:
            if state == "high" and last_half is not None:
                falls.append(last_half)
            state = "low"
        elif value >= high:
            if state == "low" and last_half is not None:
                rises.append(last_half)
            state = "high"
    return rises, falls


def cycle_counts(reference, edges):
    """Edges in each CML cycle, with the cycles shifted to centre on the edges' own phase."""
    if len(reference) < 3:
        raise BenchError("fewer than three CML cycles in the window")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    phases = sorted((edge - reference[0]) % period for edge in edges
                    if reference[0] <= edge <= reference[-1])
    if not phases:
        return [0] * (len(reference) - 1)
    offset = phases[len(phases) // 2] - period / 2
    counts = []
    for start, stop in zip(reference[:-1], reference[1:]):
        counts.append(sum(1 for edge in edges if start + offset <= edge < stop + offset))
    return counts


def toggles(reference, rises, falls):
    """True if every CML cycle holds exactly one full-swing rise and one full-swing fall."""
    return all(count == 1 for count in cycle_counts(reference, rises)) and \
        all(count == 1 for count in cycle_counts(reference, falls))


def duty(rises, falls):
    """Mean high time over the mean period, in percent, from each rise to the next fall."""
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        down = [edge for edge in falls if start < edge < stop]
        if len(down) != 1:
            raise BenchError("an output cycle without exactly one fall")
        highs.append((down[0] - start) / (stop - start))
    if not highs:
        raise BenchError("no whole output cycle")
    return 100 * sum(highs) / len(highs)


def lag_degrees(lead, lag, period):
    """Mean delay of each lag edge after the lead edge before it, in degrees of period."""
    delays = []
    for edge in lag:
        before = [moment for moment in lead if moment <= edge]
        if before:
            delays.append((edge - before[-1]) % period)
    if not delays:
        raise BenchError("no lagging edge after a leading one")
    return 360 * sum(delays) / len(delays) / period


def worst_duty_error(duties):
    """Name and duty of the output farthest from 50 %."""
    if not duties:
        raise BenchError("no duty to judge")
    name = max(duties, key=lambda key: abs(duties[key] - 50))
    return name, duties[name]


# JUDGEMENT

def judge(table, frequency, vdd):
    """Pass, flags, edges and CML reference of one run; table maps each column to its samples."""
    time = table["time"]
    differential = [p - n for p, n in zip(table["ip"], table["in"])]
    reference, _ = crossings(time, differential, 0.0)
    stop = JUDGE_FROM + CYCLES * 2 / frequency
    reference = [moment for moment in reference if JUDGE_FROM <= moment <= stop]
    if len(reference) < CYCLES:
        return False, {"cml_cycles": len(reference)}, {}, reference
    figures = {"cml_cycles": len(reference)}
    passed = True
    edges = {}
    for name in OUTPUTS:
        rises, falls = full_swing_edges(time, table[name], vdd)
        edges[name] = (rises, falls)
        good = toggles(reference, rises, falls)
        figures[f"ok_{name}"] = int(good)
        if name in JUDGED:
            passed = passed and good
    return passed, figures, edges, reference


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    if not lines or lines[0].split()[0] != "time":
        raise BenchError(f"{path}: no header line")
    width = len(lines[0].split())
    if width != len(COLUMNS):
        raise BenchError(f"{path}: {width} columns, expected {len(COLUMNS)}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}: unreadable line {line[:60]!r}") from None
        if len(row) != width:
            raise BenchError(f"{path}: a line of {len(row)} columns")
        rows.append(row)
    if len(rows) < 100:
        raise BenchError(f"{path}: only {len(rows)} rows")
    return {name: list(column) for name, column in zip(COLUMNS, zip(*rows))}


def search(passes):
    """Highest passing frequency by the bounded search; passes(frequency) runs one point."""
    low = high = None
    for step in range(STEPS + 1):
        frequency = START_HZ + STEP_HZ * step
        if passes(frequency):
            low = frequency
        else:
            high = frequency
            break
    if low is None:
        return 0.0
    if high is None:
        return low
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


# SIMULATION

def deck(frequency, name):
    tstop = JUDGE_FROM + (CYCLES + 2) * 2 / frequency
    step = 0.02 / frequency
    return f"""iqbuf_fmax at {frequency / 1e9:.3f} GHz
.include {setting('SIGNOFF_HEADER')}
.include {setting('SIGNOFF_NETLIST')}

* SUPPLIES
vdd vdd 0 {{vdd}}
vdd_buf vdd_buf 0 {{vdd}}

* TANK CLOCK
* Smallest tank swing, 0.5 V peak a side about vdd, through the tank's source impedance.
vsp src_p 0 sin({{vdd}} 0.5 {frequency} 0 0 0)
vsn src_n 0 sin({{vdd}} 0.5 {frequency} 0 0 180)
rsp src_p inp 150
rsn src_n inn 150

* DIVIDER
* Bypass off and trims at mid-scale. The reference input idles low.
vtrim_hi trim_hi 0 {{vdd}}
xdiv inp inn 0 0 ip in qp qn 0 0 trim_hi 0 0 trim_hi vdd vdd 0 iqdiv

* CONVERTERS AND THEIR LOADS
xdut ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk vdd vdd_buf 0 iqbuf
xload_ip clk_i_p 0 0 vdd vdd load_ip sky130_fd_sc_hd__clkinv_4
xload_in clk_i_n 0 0 vdd vdd load_in sky130_fd_sc_hd__clkinv_4
xload_qp clk_q_p 0 0 vdd vdd load_qp sky130_fd_sc_hd__clkinv_4
xload_qn clk_q_n 0 0 vdd vdd load_qn sky130_fd_sc_hd__clkinv_4
cl_ip clk_i_p 0 30f
cl_in clk_i_n 0 30f
cl_qp clk_q_p 0 30f
cl_qn clk_q_n 0 30f
xfeedback div_clk vdd fb_clk state0 state1 state2 state3 vdd 0 tspc16

* START
* The ring is released from a small I imbalance at t = 0.
.ic v(ip)={{vdd-0.29}} v(in)={{vdd-0.31}} v(qp)={{vdd-0.3}} v(qn)={{vdd-0.3}}
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata {name}.dat v(ip) v(in) v(qp) v(qn) v(clk_i_p) v(clk_i_n) v(clk_q_p) v(clk_q_n) v(div_clk) i(vdd_buf)
.endc
.end
"""


def simulate(frequency, index):
    name = f"iqbuf_fmax_{index:02d}"
    run_deck(name, deck(frequency, name))
    return read_table(Path(setting("SIGNOFF_DIR")) / f"{name}.dat")


def information(table, edges, reference, vdd):
    """Duty of each output, I-to-Q delay and supply current over the judged window."""
    figures = {}
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    duties = {}
    for name in OUTPUTS:
        rises, falls = edges[name]
        rises = [edge for edge in rises if reference[0] <= edge <= reference[-1]]
        duties[name] = duty(rises, falls)
        figures[f"duty_{name}_pct"] = duties[name]
    figures["duty_worst_pct"] = worst_duty_error(duties)[1]
    lead = [edge for edge in edges["clk_i_p"][0] if reference[0] <= edge <= reference[-1]]
    lag = [edge for edge in edges["clk_q_p"][0] if reference[0] <= edge <= reference[-1]]
    figures["iq_delay_deg"] = lag_degrees(lead, lag, period)
    figures["iq_delay_ps"] = figures["iq_delay_deg"] / 360 * period * 1e12
    time, current = table["time"], table["idd"]
    inside = [index for index, moment in enumerate(time) if reference[0] <= moment <= reference[-1]]
    charge = sum((time[index] - time[index - 1]) * (current[index] + current[index - 1]) / 2
                 for index in inside[1:])
    span = time[inside[-1]] - time[inside[0]]
    figures["idd_ma"] = -1e3 * charge / span
    figures["power_mw"] = figures["idd_ma"] * vdd
    return figures


def main():
    vdd = float(setting("SIGNOFF_VDD"))
    runs = []
    printed = {}

    def passes(frequency):
        table = simulate(frequency, len(runs))
        result = judge(table, frequency, vdd)
        passed = result[0]
        runs.append((frequency, passed, result[1]))
        flags = " ".join(f"{key}={value}" for key, value in result[1].items())
        print(f"point {frequency / 1e9:.3f} GHz: {flags} pass={int(passed)}", file=sys.stderr)
        if frequency == START_HZ:
            if not passed:
                raise BenchError(f"fails at {START_HZ / 1e9} GHz, so no duty or delay to report")
            printed.update(information(table, result[2], result[3], vdd))
        return passed

    fmax = search(passes)
    printed["fmax_ghz"] = fmax / 1e9
    printed["runs"] = len(runs)
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "iqbuf_fmax bench")
