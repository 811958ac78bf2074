"""Model parameters at the corner from short transistor decks of each block, and the case file."""

import contextlib
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loopmeas  # noqa: E402
import ngspice_run  # noqa: E402
import phase_loop  # noqa: E402
import preset  # noqa: E402

FitError = ngspice_run.BenchError
setting = ngspice_run.setting

N = 32
BANDS = 16
TARGET_COUNT = 2048
FREFS = (147e6, 150e6, 153e6)
HOLD_LEVELS = (0.65, 0.85, 1.05)
GRID = tuple(round(0.50 + 0.05 * index, 2) for index in range(14))

# OSCILLATOR DECK
# One transient visits every band in Gray order from band 0, so each change switches one bank bit
# and bit 3 never turns off, and ramps vctrl up and down across the window in each band. It starts
# with a 0.2 V step of vctrl, whose response gives the lagging part of the tuning and its time
# constant. Every ramp reading is taken at the lagged control voltage that this response gives, and
# each curve point is the mean of the ramp up and the ramp down, so what the lag's fit leaves
# cancels to first order. The lag keeps the ramps' readings 0.05 V (tt) to 0.15 V (ss) inside
# their ends, so the ramps overshoot the window and the curve is fitted from 0.50 to 1.15 V; the
# model carries the end slopes beyond.
GRAY = (0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8)
RAMP_LOW, RAMP_HIGH = 0.30, 1.40
# At ss the tank still settles by 0.3 MHz in 2 ns at 23 ns from its pre-charged start, which the
# step's fit took for a lag of 22 ns; by 35 ns it settles by under 0.02 MHz in 2 ns.
START_WAIT = 40e-9
# A small step first, whose response is the oscillator's gain at the loop's frequencies, then the
# large one, whose lag the ramps carry
SMALL_FROM, SMALL_TO = 0.85, 0.87
STEP_FROM, STEP_TO = 0.87, 1.07
STEP_RECORD = 12e-9
LARGE_AT = START_WAIT + STEP_RECORD
STEP_CYCLES = 5
BAND_WAIT = 4e-9
RAMP_TIME = 8e-9
RAMP_CYCLES = 1
# Curve points are fitted to readings within this much lagged vctrl of the point; a point further
# than EXTRAPOLATE from every reading is not measured.
POINT_SPAN = 0.08
EXTRAPOLATE = 0.03
# Stiff drive of vctrl, through which the ramp's current gives the oscillator's load
VCTRL_SOURCE = "vc_vctrl"


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def oscillator_schedule():
    """Corners (time, vctrl) of the control voltage, (time, band) of each band change and
    (band, start, top, stop) of each band's ramp up and down."""
    points = [(0.0, SMALL_FROM), (START_WAIT, SMALL_FROM), (START_WAIT + 20e-12, SMALL_TO),
              (LARGE_AT, STEP_FROM), (LARGE_AT + 20e-12, STEP_TO)]
    now = LARGE_AT + STEP_RECORD
    points.append((now, STEP_TO))
    rate = (RAMP_HIGH - RAMP_LOW) / RAMP_TIME
    now += (STEP_TO - RAMP_LOW) / rate
    points.append((now, RAMP_LOW))
    changes, ramps = [], []
    for band in GRAY:
        if band != GRAY[0]:
            changes.append((now, band))
        now += BAND_WAIT
        points.append((now, RAMP_LOW))
        start = now
        points += [(now + RAMP_TIME, RAMP_HIGH), (now + 2 * RAMP_TIME, RAMP_LOW)]
        now += 2 * RAMP_TIME
        ramps.append((band, start, start + RAMP_TIME, now))
    return points, changes, ramps


def band_source(bit, changes, vdd, edge=100e-12):
    """PWL of one band bit through the schedule's changes."""
    level = band_bits(GRAY[0])[bit]
    values = [f"0 {level * vdd}"]
    for moment, band in changes:
        new = band_bits(band)[bit]
        if new != level:
            values += [f"{moment:.6e} {level * vdd}", f"{moment + edge:.6e} {new * vdd}"]
            level = new
    return f"vc_band{bit} band{bit} 0 pwl({' '.join(values)})"


def oscillator_deck(name):
    vdd = float(setting("SIGNOFF_VDD"))
    points, changes, _ = oscillator_schedule()
    stop = points[-1][0]
    band_lines = [band_source(bit, changes, vdd) for bit in range(4)]
    vctrl = f"{VCTRL_SOURCE} vctrl 0 pwl({' '.join(f'{t:.6e} {v:.4f}' for t, v in points)})"
    lines = preset.oscillator_harness(band_lines, vctrl)
    lines += [f".save v(tank_p) v(tank_n) i({VCTRL_SOURCE})", ".control", "set num_threads=1",
              f"tran {preset.STEP} {stop:.6e} 0 {preset.STEP}",
              f"wrdata {name}.dat v(tank_p) v(tank_n) i({VCTRL_SOURCE})", "quit", ".endc"]
    return lines


def lagged(time, points, fraction, tau):
    """The control voltage the tuning follows: (1 - a) v + a v filtered by a lag of tau.

    points are the corners of the piecewise-linear v(t); the lag is solved exactly on each
    straight piece."""
    moments = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    if np.any(np.diff(moments) <= 0) or not tau > 0:
        raise FitError("the control voltage's corners or the lag are garbled")
    time = np.asarray(time, dtype=float)
    lag = np.empty_like(time)
    state, now = volts[0], moments[0]
    grid = np.union1d(moments, time)
    values = {}
    for index, moment in enumerate(grid):
        if index:
            span = moment - now
            start_v = np.interp(now, moments, volts)
            end_v = np.interp(moment, moments, volts)
            slope = (end_v - start_v) / span if span > 0 else 0.0
            decay = math.exp(-span / tau)
            # lag of a ramp start_v + slope t over span
            state = end_v - slope * tau + (state - start_v + slope * tau) * decay
        values[moment] = state
        now = moment
    lag = np.array([values[t] for t in time])
    return (1 - fraction) * np.interp(time, moments, volts) + fraction * lag


def slice_readings(edges, start, stop, cycles):
    """(first edge, last edge, Hz) of each run of `cycles` whole cycles between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < cycles + 1:
        raise FitError(f"{len(inside)} oscillator edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    readings = []
    for index in range(0, len(inside) - cycles, cycles):
        first, last = inside[index], inside[index + cycles]
        readings.append((first, last, cycles / (last - first)))
    return readings


def curve_points(volts, hertz, grid=GRID, span=POINT_SPAN, extrapolate=EXTRAPOLATE):
    """The curve at each grid voltage from readings (volts, Hz): a quadratic fitted to the readings
    within span of the point. Returns {volts: Hz} for the points the readings reach."""
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if len(volts) != len(hertz) or len(volts) < 5 or not np.all(np.isfinite(hertz)):
        raise FitError("the tuning readings are missing or garbled")
    points = {}
    for level in grid:
        near = np.abs(volts - level) <= span
        if np.count_nonzero(near) < 4 or np.min(np.abs(volts - level)) > extrapolate:
            continue
        if not (volts[near].min() < level + extrapolate and volts[near].max() > level - extrapolate):
            continue
        coefficients = np.polyfit(volts[near] - level, hertz[near], 2)
        points[level] = float(coefficients[-1])
    return points


def step_fit(edges, at, low, high):
    """(static gain Hz/V, lagging fraction, time constant s, frequency before) of the step at `at`."""
    before = preset.window_frequency(edges, at - 3e-9, at)
    windows, hertz = [], []
    for first, last, value in slice_readings(edges, at, at + STEP_RECORD, STEP_CYCLES):
        windows.append((first - at, last - at))
        hertz.append(value)
    gain, fraction, tau = preset.fit_step(windows, hertz, before, high - low)
    if not 0 <= fraction < 0.9:
        raise FitError(f"the step response at {at * 1e9:.0f} ns lags by a fraction of {fraction:.3f}")
    return gain, fraction, tau, before


def oscillator(name="model_vco"):
    """Every band's curve on GRID, the step response and the oscillator's load on vctrl."""
    ngspice_run.run(name, oscillator_deck(name), cosh_recovers=True)
    return oscillator_figures(Path(setting("SIGNOFF_DIR")) / f"{name}.dat")


def oscillator_figures(path):
    time, (tank_p, tank_n, current) = loopmeas.read_wrdata(path, 3)
    edges = loopmeas.rising_edges(time, tank_p - tank_n, 0.0)
    points, _, ramps = oscillator_schedule()
    small = step_fit(edges, START_WAIT, SMALL_FROM, SMALL_TO)
    gain, fraction, tau, before = step_fit(edges, LARGE_AT, STEP_FROM, STEP_TO)
    values = {"vco_step_fraction": small[1], "vco_step_tau_ns": small[2] * 1e9,
              "vco_step_gain_mhz_per_v": small[0] / 1e6, "vco_f_step_085_hz": small[3],
              "vco_ramp_lag_fraction": fraction, "vco_ramp_lag_ns": tau * 1e9}
    curves = {}
    loads = []
    for band, start, top, stop in ramps:
        sides = []
        for begin, end in ((start, top), (top, stop)):
            readings = slice_readings(edges, begin, end, RAMP_CYCLES)
            volts = [float(np.mean(lagged(np.linspace(first, last, 9), points, fraction, tau)))
                     for first, last, _ in readings]
            sides.append(curve_points(volts, [hz for _, _, hz in readings]))
        curve = {}
        for level in GRID:
            found = [side[level] for side in sides if level in side]
            if not found:
                raise FitError(f"band {band}: the ramps read no frequency at {level} V")
            curve[level] = sum(found) / len(found)
        curves[band] = curve
        # load: the source's current over the middle of each ramp, in whole tank cycles
        rate = (RAMP_HIGH - RAMP_LOW) / RAMP_TIME
        for begin, sign in ((start, 1), (top, -1)):
            first, last = preset.whole_cycles(edges, begin + 0.3 * RAMP_TIME, begin + 0.7 * RAMP_TIME)
            loads.append(-loopmeas.average(time, current, first, last) / (sign * rate))
    for band, curve in curves.items():
        for level, hz in curve.items():
            values[f"vco_f_b{band:02d}_v{round(level * 100):03d}"] = hz
    values["vco_load_pf"] = float(np.median(loads)) * 1e12
    return values


# PUMP
# DC currents of one pump held up and one held down at each code over the window, and the
# delivered charge of the PFD and pump into the filter. The chain at code 20 reads leads and lags
# of 30 to 600 ps for the pump model. The others sweep the skew near lock as the pump bench does,
# whose slope near zero net charge is the small-signal gain, at the codes and lock levels
# calibration leaves.
PUMP_DC_CODES = (0, 10, 20, 31)
PUMP_WIDTHS_PS = (30, 100, 300, 600)
PUMP_LARGE = ("g20", 20, 0.85)
PUMP_SMALL = (("c12", 12, 0.85), ("c20", 20, 0.85), ("c28", 28, 0.85), ("l20", 20, 0.62), ("h20", 20, 0.95))
PUMP_OFFSET = 9


def pump_dc(bench, codes=PUMP_DC_CODES):
    """{code: {(side, volts): A}} of the held pumps, and the idle pump's output capacitance in F."""
    sides = {}
    for code in codes:
        log = ngspice_run.run(f"model_pump_dc_c{code}", bench.pair_dc_deck(code))
        found = bench.numbers(log, r"(?:iup|idn)_c\d+_v\d{3}")
        sides[code] = {}
        for volts in bench.WINDOW:
            for side in ("iup", "idn"):
                value = bench.need(found, [f"{side}_c{code}_{bench.tag(volts)}"])[0]
                if not value > 0:
                    raise FitError(f"pump code {code}: {side} reads {value} A at {volts} V")
                sides[code][(side, volts)] = value
    idle = bench.numbers(ngspice_run.run("model_pump_idle", bench.idle_dc_deck()), r"cout")
    cout = bench.need(idle, ["cout"])[0]
    if not 0 < cout < 5e-12:
        raise FitError(f"the idle pump's output capacitance reads {cout} F")
    return sides, cout


def unit_fit(currents):
    """Iu of Icp = Iu (9 + code), least squares through the origin over {code: A}."""
    weights = [PUMP_OFFSET + code for code in currents]
    return sum(w * currents[code] for w, code in zip(weights, currents)) / sum(w * w for w in weights)


def net_charges(values, chain, cycles, own):
    """Net charge of each lead less the lag of the same size, in the order of the chain's pairs."""
    def charge(cycle):
        q, start, end = (values.get(f"{kind}_{chain}_{index}") for kind, index in
                         (("q", cycle), ("v", cycle), ("v", cycle + 1)))
        if q is None or start is None or end is None:
            raise FitError(f"chain {chain}: no charge or level in cycle {cycle}")
        return q + own * (end - start)
    return [charge(1 + 2 * index) - charge(2 + 2 * index) for index in range(cycles)]


def charge_gains(nets, icp, widths_ps):
    """g(t) = net / (2 Icp t) at each width."""
    if icp <= 0 or len(nets) != len(widths_ps) or not nets:
        raise FitError("charge gains need a current and a net charge for each width")
    return [net / (2 * icp * width * 1e-12) for net, width in zip(nets, widths_ps)]


def pump(bench, trim_code):
    bench.trim["code"] = trim_code
    sides, cout = pump_dc(bench)
    values = {"pump_cout_pf": cout * 1e12, "pump_bench_rtrim": trim_code}

    # Units over the window, each side fitted over the codes
    for side in ("iup", "idn"):
        for volts in bench.WINDOW:
            unit = unit_fit({code: sides[code][(side, volts)] for code in sides})
            values[f"pump_{side[1:]}_ua_v{round(volts * 100):03d}"] = unit * 1e6
    mean = {code: (sides[code][("iup", 0.85)] + sides[code][("idn", 0.85)]) / 2 for code in sides}
    unit = unit_fit(mean)
    values["pump_unit_ua"] = unit * 1e6
    for code, amps in mean.items():
        values[f"pump_icp_c{code:02d}_ua"] = amps * 1e6
        values[f"pump_code_ratio_c{code:02d}"] = amps / (unit * (PUMP_OFFSET + code))

    # Charge against phase error
    align = [("a", 20, 0.85, None)]
    wait = bench.feedback_wait(bench.numbers(ngspice_run.run(
        "model_pump_align", bench.charge_deck(align, [0.0] * bench.ALIGN_CYCLES, bench.FEEDBACK_WAIT,
                                              edges=True, charges=False, trtol=bench.TRTOL_OFFSET)),
        bench.EDGE_NAMES))
    for name, code, volts in (PUMP_LARGE,) + PUMP_SMALL:
        if name == PUMP_LARGE[0]:
            delays = [0.0]
            for width in PUMP_WIDTHS_PS:
                delays += [width * 1e-12, -width * 1e-12]
            deck = bench.charge_deck([(name, code, volts, None)], delays, wait)
            pattern = r"[qv]_[a-z0-9]+_\d+"
        else:
            deck = bench.near_deck((name, code, volts, None), wait)
            pattern = rf"(?:[qv]_[a-z0-9]+_\d+|{bench.EDGE_NAMES})"
        found = bench.numbers(ngspice_run.run(f"model_pump_{name}", deck), pattern)
        start = found.get(f"v_{name}_0")
        if start is None or abs(start - volts) > bench.START_TOLERANCE:
            raise FitError(f"pump chain {name} starts at {start} V instead of {volts} V")
        icp = unit_fit_at(sides, code, volts)
        if name == PUMP_LARGE[0]:
            large = charge_gains(net_charges(found, name, len(PUMP_WIDTHS_PS), cout), icp, PUMP_WIDTHS_PS)
            for width, gain in zip(PUMP_WIDTHS_PS, large):
                values[f"pump_gain_t{width:03d}"] = gain
        else:
            gain, zero = bench.near_gain(found, name, icp, cout)
            level = f"c{code:02d}_v{round(volts * 100):03d}"
            values[f"pump_small_gain_{level}"] = gain
            values[f"pump_zero_charge_{level}_ps"] = zero * 1e12
    values["pump_feedback_wait_ps"] = wait * 1e12
    return values


def unit_fit_at(sides, code, volts):
    """Mean of up and down at a code and vctrl, from the units fitted over the codes at the
    window's levels, interpolated in vctrl."""
    levels = sorted({v for (_, v) in next(iter(sides.values()))})
    currents = []
    for side in ("iup", "idn"):
        units = [unit_fit({c: sides[c][(side, level)] for c in sides}) for level in levels]
        currents.append(float(np.interp(volts, levels, units)) * (PUMP_OFFSET + code))
    return sum(currents) / 2


def small_gain(values, code, volts):
    """The pump's small-signal delivered gain at a code and vctrl, the slope of net charge within
    30 ps of zero net charge: the code's and the level's departures from the centre chain added."""
    codes = sorted(int(name[len("pump_small_gain_c"):][:2]) for name in values
                   if name.startswith("pump_small_gain_c") and name.endswith("_v085"))
    levels = sorted(int(name[-3:]) / 100 for name in values
                    if name.startswith(f"pump_small_gain_c{PUMP_LARGE[1]:02d}_v"))
    if len(codes) < 2 or len(levels) < 2:
        raise FitError("the case holds too few small-signal pump gains")
    centre = values[f"pump_small_gain_c{PUMP_LARGE[1]:02d}_v085"]
    by_code = np.interp(code, codes, [values[f"pump_small_gain_c{c:02d}_v085"] for c in codes])
    by_level = np.interp(volts, levels, [values[f"pump_small_gain_c{PUMP_LARGE[1]:02d}_v{round(v * 100):03d}"]
                                         for v in levels])
    return float(by_code + by_level - centre)


def pump_current(values, code, trim, volts):
    """Mean of the up and down currents in A at a code, trim and vctrl, as pump_model.sv takes it."""
    codes = sorted(int(name[len("pump_code_ratio_c"):]) for name in values if name.startswith("pump_code_ratio_c"))
    ratio = float(np.interp(code, codes, [values[f"pump_code_ratio_c{c:02d}"] for c in codes]))
    units = []
    for side in ("up", "dn"):
        levels = [0.40, 0.85, 1.30]
        units.append(float(np.interp(volts, levels, [values[f"pump_{side}_ua_v{round(v * 100):03d}"] for v in levels])))
    return sum(units) / 2 * 1e-6 * (PUMP_OFFSET + code) * ratio / (1 + trim * values["rtrim_step"])


# PHASE DETECTOR
# One PFD fed as in the loop (refbuf from a kit buffer, the divider's output stage on the
# feedback) with the pump as its load. Two cycles with the sources coincident give the reset
# pulse, then the reference leads and then lags by an error that grows a step a cycle, and the
# logic clears pwin in every cycle. The feedback path is 90 to 170 ps quicker than the
# reference's, so the errors are read at the PFD's inputs and the sweep starts at zero. The period
# is shorter than the reference's, which the detector does not see.
PFD_PERIOD = 5e-9
PFD_START = 2e-9
PFD_EDGE = 50e-12
PFD_COINCIDENT = 2
PFD_ERRORS = tuple(50e-12 * index for index in range(15))
PFD_CLEAR_AT = 3.0e-9
PFD_CLEAR_WIDTH = 1.0e-9
PFD_HELD_FROM = 1.6e-9
PFD_CLEARED_FROM = 4.3e-9


def pfd_delays():
    """Feedback delay of each cycle against the reference: coincident, leads, then lags."""
    return [0.0] * PFD_COINCIDENT + list(PFD_ERRORS) + [-error for error in PFD_ERRORS]


def pfd_deck(bench):
    vdd = float(setting("SIGNOFF_VDD"))
    delays = pfd_delays()
    stop = PFD_START + len(delays) * PFD_PERIOD
    lines = bench.header() + ["vsup vdd 0 {vdd}",
                              f"vpd pd 0 pwl(0 {vdd} 1n {vdd} {1e-9 + PFD_EDGE:.3e} 0)",
                              f"vref ref_src 0 pulse(0 {vdd} {PFD_START:.6e} {PFD_EDGE:.3e} {PFD_EDGE:.3e} "
                              f"{PFD_PERIOD / 2 - PFD_EDGE:.6e} {PFD_PERIOD:.6e})"]
    # The output stage's input falls where fb_clk is to rise.
    fb = [f"0 {vdd}"]
    clear = ["0 0"]
    for cycle, delay in enumerate(delays):
        rise = PFD_START + cycle * PFD_PERIOD + delay
        fb += [f"{rise:.6e} {vdd}", f"{rise + PFD_EDGE:.6e} 0", f"{rise + PFD_PERIOD / 2:.6e} 0",
               f"{rise + PFD_PERIOD / 2 + PFD_EDGE:.6e} {vdd}"]
        at = PFD_START + cycle * PFD_PERIOD + PFD_CLEAR_AT
        clear += [f"{at:.6e} 0", f"{at + PFD_EDGE:.6e} {vdd}", f"{at + PFD_CLEAR_WIDTH:.6e} {vdd}",
                  f"{at + PFD_CLEAR_WIDTH + PFD_EDGE:.6e} 0"]
    lines += [f"vfb fb_src 0 pwl({' '.join(fb)})", f"vclr clr_src 0 pwl({' '.join(clear)})",
              "rclr clr_src clr_in 500", "xclr clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1", "cw_clr clr 0 4f"]
    lines += bench.reference_lines("x") + bench.feedback_lines("x")
    lines += ["xpfd ref_x fb_x pd clr up upb dn dnb pwin vdd 0 pfd", "cin_pwin pwin 0 2f ; the logic's synchroniser input"]
    lines += [f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")]
    lines += bench.pump_instance("x", "up", "upb", "dn", "dnb", 20, "vctrl")
    lines += ["rhold vctrl hold 8k", "chold vctrl 0 31p", "vhold hold 0 0.85"]
    lines += [".options method=trap klu", f".tran 5p {stop:.6e} 0 20p"]
    half = vdd / 2
    for cycle in range(len(delays)):
        edge = PFD_START + cycle * PFD_PERIOD
        begin = edge - PFD_PERIOD / 4
        lines += [f".meas tran tr_{cycle} when v(ref_x)={half:.4f} rise=1 td={begin:.6e}",
                  f".meas tran tf_{cycle} when v(fb_x)={half:.4f} rise=1 td={begin:.6e}",
                  f".meas tran held_{cycle} min v(pwin) from={edge + PFD_HELD_FROM:.6e} to={edge + PFD_CLEAR_AT:.6e}",
                  f".meas tran peak_{cycle} max v(pwin) from={edge - 0.2e-9:.6e} to={edge + PFD_CLEAR_AT:.6e}",
                  f".meas tran cleared_{cycle} max v(pwin) from={edge + PFD_CLEARED_FROM:.6e} to={edge + PFD_PERIOD:.6e}"]
    last = PFD_COINCIDENT - 1
    edge = PFD_START + last * PFD_PERIOD - PFD_PERIOD / 4
    lines += [f".meas tran up_rise when v(up)={half:.4f} rise=1 td={edge:.6e}",
              f".meas tran up_fall when v(up)={half:.4f} fall=1 td={edge:.6e}",
              f".meas tran src_rise when v(ref_src)={half:.4f} rise=1 td={edge:.6e}",
              f".meas tran clk_rise when v(refclk_x)={half:.4f} rise=1 td={edge:.6e}",
              f".meas tran out3_fall when v(out3_x)={half:.4f} fall=1 td={edge:.6e}"]
    return lines


def pfd_figures(values, vdd):
    """Reset pulse, the window of each sign and the two paths' delays from the deck's measures."""
    def get(name):
        if name not in values or not math.isfinite(values[name]):
            raise FitError(f"the PFD deck has no {name}")
        return values[name]

    delays = pfd_delays()
    reset = get("up_fall") - get("up_rise")
    if not 20e-12 < reset < 1e-9:
        raise FitError(f"the PFD's reset pulse reads {reset * 1e12:.1f} ps")
    figures = {"pfd_reset_ps": reset * 1e12,
               "refbuf_delay_ps": (get(f"tr_{PFD_COINCIDENT - 1}") - get("clk_rise")) * 1e12,
               "divider_delay_ps": (get(f"tf_{PFD_COINCIDENT - 1}") - get("out3_fall")) * 1e12}
    windows = []
    count = len(PFD_ERRORS)
    for sign, offset, direction in (("lead", PFD_COINCIDENT, 1), ("lag", PFD_COINCIDENT + count, -1)):
        cycles = range(offset, offset + count)
        errors = [direction * (get(f"tf_{cycle}") - get(f"tr_{cycle}")) for cycle in cycles]
        held = [get(f"held_{cycle}") for cycle in cycles]
        peak = [get(f"peak_{cycle}") for cycle in cycles]
        cleared = [get(f"cleared_{cycle}") for cycle in cycles]
        side = pfd_window(errors, held, peak, cleared, vdd)
        figures[f"pfd_window_{sign}_ps"] = side
        windows.append(side)
    figures["pfd_window_ps"] = sum(windows) / len(windows)
    return figures


def pfd_window(errors, held, peak, cleared, vdd):
    """The error between the last cycle that leaves pwin low and the first that sets it, ps."""
    count = len(errors)
    if count < 3 or any(len(values) != count for values in (held, peak, cleared)):
        raise FitError("the window's cycles are missing or their lists differ in length")
    if any(later <= earlier for earlier, later in zip(errors, errors[1:])):
        raise FitError("the phase error does not grow from cycle to cycle")
    first = next((index for index, level in enumerate(held) if level > vdd / 2), None)
    if first is None or first == 0 or errors[first - 1] <= 0:
        raise FitError("pwin does not change from clear to set inside the error sweep")
    if max(peak[:first]) > vdd / 2 or min(held[first:]) < vdd / 2 or max(cleared) > vdd / 2:
        raise FitError("pwin is not clear below the window, set above it and cleared by the logic")
    return (errors[first - 1] + errors[first]) / 2 * 1e12


def pfd(bench):
    deck = pfd_deck(bench)
    names = [line.split()[2] for line in deck if line.startswith(".meas")]
    log = ngspice_run.run("model_pfd", deck)
    values = {}
    for name in names:
        found = bench.numbers(log, name)
        if name in found:
            values[name] = found[name]
    return pfd_figures(values, float(setting("SIGNOFF_VDD")))


# FILTER AND TIME-CONSTANT SENSOR
def filter_and_sensor(rccal, trim):
    """R at trim code 0 and the step of the trim, C1 and the filter's own load, from the filter's
    admittance, and the sensor's trip over R C1 from the logic's search."""
    vdd = float(setting("SIGNOFF_VDD"))
    code, trials = trim.read_search(ngspice_run.run("model_rccal", trim.search_deck(vdd)))
    codes = sorted({0, code, 31})
    log = ngspice_run.run("model_filter", rccal.filter_deck(codes))
    elements = {one: rccal.filter_values(log, one) for one in codes}
    r0, c1, rest = elements[0]
    reference = code if code else 31
    step = (elements[reference][0] / r0 - 1) / reference
    if not 0 < step < 0.1:
        raise FitError(f"the trim step reads {step:.4f}")
    ratios = [trip_time / (r0 * (1 + step * trial) * elements[code][1])
              for trial, trip_time, _ in ((t, trip - trim.START, n) for t, trip, n in trials)]
    return code, {
        "lpf_r_kohm": r0 / 1e3, "lpf_c1_pf": elements[code][1] * 1e12, "lpf_self_pf": elements[code][2] * 1e12,
        "rtrim_step": step, "lpf_r_trimmed_kohm": elements[code][0] / 1e3,
        "rccal_k": float(np.mean(ratios)), "rccal_bench_rtrim": code,
        "rccal_bench_count": [n for t, _, n in trials if t == code][0] if code in [t for t, _, _ in trials]
        else trim.count(trim.START + float(np.mean(ratios)) * elements[code][0] * elements[code][1]),
        "rccal_bench_trip_per_tau2": float(np.mean(ratios)),
    }


# HOLD LADDER
HOLD_SEQUENCE = ((0.0, 2), (200e-9, 1), (600e-9, 3))
HOLD_STOP = 1000e-9
HOLD_BAND = 0.002


def hold_deck(trim_code):
    vdd = float(setting("SIGNOFF_VDD"))
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}", "vsup vdd 0 {vdd}"]
    for bit in range(2):
        values = []
        level = None
        for moment, code in HOLD_SEQUENCE:
            new = (code >> bit) & 1
            if level is None:
                values.append(f"0 {new * vdd}")
            elif new != level:
                values += [f"{moment:.6e} {level * vdd}", f"{moment + 100e-12:.6e} {new * vdd}"]
            level = new
        lines += [f"vt{bit} t{bit} 0 pwl({' '.join(values)})", f"rt{bit} t{bit} t{bit}a 50",
                  f"xbt{bit} t{bit}a 0 0 vdd vdd t{bit}i sky130_fd_sc_hd__buf_4"]
    trims = " ".join("vdd" if (trim_code >> bit) & 1 else "0" for bit in range(5))
    lines += [f"xlpf vt t0i t1i {trims} vdd 0 lpf", "cvco vt 0 0.4p ; oscillator", "ccp vt 0 0.2p ; idle pump",
              ".ic v(vt)=0.85", ".options method=trap klu", ".control", "set num_threads=1",
              f"tran 1n {HOLD_STOP:.6e}"]
    for index, (moment, code) in enumerate(HOLD_SEQUENCE):
        end = HOLD_SEQUENCE[index + 1][0] if index + 1 < len(HOLD_SEQUENCE) else HOLD_STOP
        lines += [f"meas tran level_{code} find v(vt) at={end - 5e-9:.6e}", f'echo "level_{code} = $&level_{code}"']
    lines += [f"let threshold = level_3 - {HOLD_BAND}", "meas tran settle when v(vt)=$&threshold rise=last",
              'echo "settle = $&settle"', ".endc"]
    return lines


def holds(trim_code):
    log = ngspice_run.run("model_hold", hold_deck(trim_code))
    found = {}
    for name in ("level_1", "level_2", "level_3", "settle"):
        match = [line for line in log.splitlines() if line.split("=")[0].strip() == name]
        try:
            found[name] = float(match[-1].split("=")[1].split()[0])
        except (IndexError, ValueError):
            raise FitError(f"the hold deck has no {name}") from None
    settle = found["settle"] - HOLD_SEQUENCE[2][0]
    step = found["level_3"] - found["level_1"]
    if not 0 < settle < 400e-9 or not 0.3 < step < 0.5:
        raise FitError(f"the hold ladder settles in {settle * 1e9:.1f} ns over a {step:.3f} V step")
    return {"lpf_hold_065_v": found["level_1"], "lpf_hold_085_v": found["level_2"],
            "lpf_hold_105_v": found["level_3"], "lpf_hold_settle_ns": settle * 1e9,
            "lpf_hold_tau_ns": settle * 1e9 / math.log(step / HOLD_BAND)}


# START-UP OF THE REFERENCES
def startup_deck():
    vdd = float(setting("SIGNOFF_VDD"))
    return [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
            "vsup vdd 0 {vdd}", f"vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)", "rpd pdsrc pda 100",
            "xpd pda 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1",
            "xbias pd 0 0 0 0 0 ibias vvar iosc ok vdd 0 bias",
            "xibias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.27 l=0.15 nf=1 ad=0.8236 as=0.8236 pd=6.26 ps=6.26",
            "xiosc iosc iosc 0 0 sky130_fd_pr__nfet_01v8 w=9.45 l=1 nf=2 ad=1.37 as=2.74 pd=10.9 ps=21.8",
            "cw_vvar vvar 0 10f", "cok ok 0 5f ; a logic input",
            ".options method=trap klu", ".tran 1n 1.6u",
            f".meas tran tpd when v(pd)={vdd / 2:.4f} fall=1",
            f".meas tran tok when v(ok)={vdd / 2:.4f} rise=1"]


def startup():
    log = ngspice_run.run("model_startup", startup_deck())
    found = {}
    for name in ("tpd", "tok"):
        match = [line for line in log.splitlines() if line.split("=")[0].strip() == name]
        try:
            found[name] = float(match[-1].split("=")[1].split()[0])
        except (IndexError, ValueError):
            raise FitError(f"the start-up deck has no {name}: vref_ok never rose") from None
    return {"vref_startup_ns": (found["tok"] - found["tpd"]) * 1e9}


# CASE FILE
# The I/Q trim sensor is not built, so its errors are design values; the model's own settings.
IQ = {
    "tt": {"iq_duty_base_pct": -3.3, "iq_quad_base_deg": -6.2},
    "ss": {"iq_duty_base_pct": -4.4, "iq_quad_base_deg": -8.3},
    "ff": {"iq_duty_base_pct": -2.2, "iq_quad_base_deg": -4.1},
}
IQ_COMMON = {"iq_duty_step_pct": 1.0, "iq_quad_step_deg": 2.0, "iq_duty_offset_pct": 0.3,
             "iq_quad_offset_deg": 0.6, "iq_decide_ns": 3.0}
# Start-up drift of the tank after its amplitude loop settles, from the note on that drift
# (band 7, tt): 0.8 MHz lost from 20 to 40 ns after start.
DRIFT_TAU_NS = 15.0
DRIFT_MHZ = 0.8 / (math.exp(-20 / DRIFT_TAU_NS) - math.exp(-40 / DRIFT_TAU_NS))
MODEL = {"model_refresh_ps": 1000.0, "lpf_start_v": 0.9, "vco_drift_mhz": DRIFT_MHZ, "vco_drift_ns": DRIFT_TAU_NS}
STEP_WINDOW_NS = (5.0, 25.0)


def step_ratio(fraction, tau_ns, window=STEP_WINDOW_NS):
    """Kvco over the window after a vctrl step, over the static slope."""
    start, stop = window
    if not tau_ns > 0 or not 0 <= fraction < 1:
        raise FitError(f"no step response: fraction {fraction}, tau {tau_ns} ns")
    return 1 - fraction * tau_ns / (stop - start) * (math.exp(-start / tau_ns) - math.exp(-stop / tau_ns))


def measure(workdir=None, fref_hz_list=FREFS, header=None):
    """Every case value at the corner from the decks above, run in workdir; also the CPU seconds of each part.

    The decks take their folder from SIGNOFF_DIR and their models and temperature from
    SIGNOFF_HEADER, so these point at workdir and header for the fit alone and the caller's own
    decks keep the caller's folder and header.
    """
    with pointed(SIGNOFF_DIR=workdir, SIGNOFF_HEADER=header):
        return measure_here(fref_hz_list)


@contextlib.contextmanager
def pointed(**names):
    """The environment with each name that is given a value set to it, restored afterwards."""
    given = {name: str(value) for name, value in names.items() if value is not None}
    previous = {name: os.environ.get(name) for name in given}
    os.environ.update(given)
    try:
        yield
    finally:
        for name, value in previous.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def measure_here(fref_hz_list=FREFS):
    import pump as pump_bench
    import rccal as rccal_bench
    import rccal_trim

    cpu = {}
    used = ngspice_run.cpu_seconds()

    def lap(part):
        nonlocal used
        now = ngspice_run.cpu_seconds()
        cpu[part] = now - used
        used = now

    code, values = filter_and_sensor(rccal_bench, rccal_trim)
    values.update(holds(code))
    values.update(startup())
    lap("filter, sensor, holds, start-up")
    pumped = pump(pump_bench, code)
    # The case holds the pump's currents at trim code 0; the pump reference falls as 1 / (1 + step code).
    untrim = 1 + values["rtrim_step"] * code
    for name in list(pumped):
        if "_ua" in name:
            pumped[name] *= untrim
    values.update(pumped)
    lap("pump")
    values.update(pfd(pump_bench))
    lap("pfd")
    values.update(oscillator())
    lap("oscillator")

    values["vco_step_ratio"] = step_ratio(values["vco_step_fraction"], values["vco_step_tau_ns"])
    values["vco_grid_start_v"] = GRID[0]
    values["vco_grid_step_v"] = round(GRID[1] - GRID[0], 4)
    values["vco_grid_points"] = len(GRID)
    values["lpf_c2_pf"] = values["lpf_self_pf"] + values["vco_load_pf"] + values["pump_cout_pf"]
    # The sensor's placeholder spreads follow the process, so the crossings take their process's
    values.update(IQ[setting("SIGNOFF_PROCESS")])
    values.update(IQ_COMMON)
    values.update(MODEL)
    for name, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    values["fit_cpu"] = cpu
    return values


def write_case(values, path, header_lines):
    """The case file: header lines as comments, then one `name value` a line."""
    lines = [line if line.startswith("#") else f"# {line}" for line in header_lines]
    for name, value in values.items():
        if not isinstance(value, (int, float)):
            continue
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def read_case(path):
    """{name: value} of a case file; a line that is neither a comment nor `name number` is an error."""
    values = {}
    for number, line in enumerate(Path(path).read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path} line {number}: not `name number`: {line!r}") from None
    return values


# LOOP AT AN OPERATING POINT
def grid(values):
    start, step, count = (values[name] for name in ("vco_grid_start_v", "vco_grid_step_v", "vco_grid_points"))
    return [round(start + step * index, 4) for index in range(int(count))]


def tuning(values, band):
    """(volts, Hz) arrays of one band's fitted curve."""
    volts = grid(values)
    try:
        hertz = [values[f"vco_f_b{band:02d}_v{round(level * 100):03d}"] for level in volts]
    except KeyError as missing:
        raise FitError(f"the case has no curve point {missing} of band {band}") from None
    return np.array(volts), np.array(hertz)


def tuning_slope(values, band, vctrl):
    """Slope of the fitted curve at vctrl, Hz/V: the parabola through the three nearest points."""
    volts, hertz = tuning(values, band)
    if not volts[0] <= vctrl <= volts[-1]:
        raise FitError(f"vctrl {vctrl:.3f} V lies outside the fitted curve")
    centre = int(np.clip(np.argmin(np.abs(volts - vctrl)), 1, len(volts) - 2))
    coefficients = np.polyfit(volts[centre - 1:centre + 2] - vctrl, hertz[centre - 1:centre + 2], 2)
    return float(coefficients[1])


def loop_at(values, band, code, rtrim, vctrl, fref):
    """The fitted loop at an operating point, for phase_loop."""
    kvco = tuning_slope(values, band, vctrl) * values["vco_step_ratio"]
    r = values["lpf_r_kohm"] * 1e3 * (1 + rtrim * values["rtrim_step"])
    return phase_loop.Loop(kvco=kvco, icp=pump_current(values, code, rtrim, vctrl),
                           gain=small_gain(values, code, vctrl), r=r, c1=values["lpf_c1_pf"] * 1e-12,
                           c2=values["lpf_c2_pf"] * 1e-12, fref=fref)


def band_choice(values, fref, level=None):
    """The band calibration picks for fref: the logic's search on the fitted curves at the middle hold."""
    level = values["lpf_hold_085_v"] if level is None else level
    frequencies = {band: float(np.interp(level, *tuning(values, band))) for band in range(BANDS)}
    return preset.band_search(frequencies, target=N * fref)
