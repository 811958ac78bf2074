import dataclasses
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import design_point  # noqa: E402
import ngspice_run  # noqa: E402
import loopmeas  # noqa: E402

FREF = 150e6
N = 32
TARGET = N * FREF
BANDS = 16
HOLD_MID = 0.85
KVCO_LOW, KVCO_HIGH = 0.65, 1.05
CURVE_VOLTS = (0.40, 0.65, 0.85, 1.05, 1.30)
STEP_VOLTS = 0.02

# DECK TIMING
# 4 ps is 52 steps a cycle at 4.8 GHz. Trapezoidal integration pulls the tank low by about
# (2 pi f h)^2 / 12, 0.12 % here, so a bench that runs the transistor oscillator at another step
# must preset at its own step.
STEP = 4e-12
# Both decks start the tank near its amplitude. In the operating point each half of the coil carries
# the kick over its series resistance, and at Q = 10 a kick of a tenth of the swing leaves the coil
# current of that swing at its zero crossing. The search deck starts from a nominal swing.
COIL_Q = 10
START_SWING = 0.65
# The band search needs each band to a tenth of a band step (about 4 MHz). From that start the
# amplitude loop rings by a few MHz for about 15 ns. A band bit that turns on moves the frequency
# within about 2 ns. One that turns off waits for its switch gate's slow fall, which takes up to 6 ns
# at ss, and the frequency then creeps for tens of ns while the amplitude settles. Every reading
# therefore starts 9 ns after its switch and counts 8 cycles, and the chosen band's curve is read in
# a deck of its own.
SEARCH_WAIT = 20e-9
SEARCH_SETTLE = 9e-9
SEARCH_WINDOW = 2.5e-9
SEARCH_CYCLES = 8
SEARCH_SLOT = SEARCH_SETTLE + SEARCH_WINDOW
# The curve deck starts its tank and amplitude loop from the search's last reading. The held level
# then reads within 0.1 MHz of a reading after 70 ns from 30 ns on. At ff the amplitude loop still
# rings by 0.35 MHz at 28 ns, halving in about 8 ns, against a lagging part of the step response of
# 0.7 MHz, so the step waits longer.
CURVE_WAIT = 30e-9
STEP_WAIT = 50e-9
WINDOW = 3e-9
STEP_RECORD = 12e-9
STEP_SLICE = 1e-9
RAMP_VOLTS = 0.10
RAMP_TIME = 8e-9
RAMP_STAIRS = 8
RAMP_SETTLE = 10e-9
LEVEL_SETTLE = 10e-9
MIN_CYCLES = 8
# amplitude loop of the oscillator: detector, set node and tail bias
LOOP_NODES = ("xvco.peak", "xvco.peakset", "xvco.bias")
SUPPLIES = ("vdd_vco", "vdd_bias", "vdd_div")


PresetError = ngspice_run.BenchError
setting = ngspice_run.setting


@dataclass(frozen=True)
class Preset:
    band: int
    code: int
    curve: tuple  # (volts, Hz) pairs in the chosen band
    kvco: float  # Hz/V at the lock level, as calibration takes it
    vlock: float
    step_fraction: float = math.nan  # part of the static change that lags
    step_tau: float = math.nan
    vctrl_load: float = math.nan  # F
    band_frequencies: dict = field(default_factory=dict)  # band -> Hz at HOLD_MID


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# MEASUREMENT

def window_frequency(edges, start, stop, min_cycles=MIN_CYCLES):
    """Mean frequency of the edges inside start to stop, first to last edge."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < min_cycles + 1:
        raise PresetError(f"{len(inside)} oscillator edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                          f"need {min_cycles + 1}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def whole_cycles(edges, start, stop):
    """The span from the first to the last oscillator edge inside start to stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise PresetError(f"no whole oscillator cycle between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(inside[0]), float(inside[-1])


def band_search(frequencies, target=TARGET, bands=BANDS):
    """The band calibration picks from each band's frequency at the held level.

    Frequency falls as the code rises, so the binary search keeps the highest code still at or above
    the target. Of the two bands that bracket it, the one below the target is taken only when it is
    under a third of the other's distance, as the logic takes it.
    """
    def frequency(band):
        value = frequencies.get(band)
        if value is None or not math.isfinite(value) or value <= 0:
            raise PresetError(f"band {band} has no frequency")
        return value

    code = 0
    bit = bands >> 1
    while bit:
        if frequency(code | bit) >= target:
            code |= bit
        bit >>= 1
    if code == bands - 1 or abs(frequency(code) - target) <= 3 * abs(frequency(code + 1) - target):
        return code
    return code + 1


def check_curve(curve):
    volts = np.array([point[0] for point in curve], dtype=float)
    hertz = np.array([point[1] for point in curve], dtype=float)
    if len(volts) < 2 or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise PresetError(f"the tuning curve is missing a frequency: {curve}")
    if np.any(np.diff(volts) <= 0):
        raise PresetError(f"the tuning curve's voltages do not rise: {curve}")
    return volts, hertz


def kvco_at_lock(curve, fref=FREF, low=KVCO_LOW, middle=HOLD_MID, high=KVCO_HIGH):
    """Kvco as calibration takes it: the slope where the parabola through the three held levels
    reaches the target, from the counts that the logic would read (256 reference cycles at the outer
    levels, 128 at the middle) without their rounding."""
    volts, hertz = check_curve(curve)
    points = dict(zip(np.round(volts, 4), hertz))
    if any(round(level, 4) not in points for level in (low, middle, high)):
        raise PresetError(f"the tuning curve has no point at {low}, {middle} or {high} V")

    def count(level, cycles):
        return points[round(level, 4)] / 2 * cycles / fref

    try:
        slope = design_point.lock_slope_count(count(low, 256), count(middle, 128), count(high, 256))
    except design_point.DesignError as error:
        raise PresetError(f"no gain at the lock level: {error}") from None
    return slope * 2 * fref / ((high - low) * 256)


def lock_voltage(curve, target=TARGET):
    """vctrl for the target, interpolated; the curve must rise through it."""
    volts, hertz = check_curve(curve)
    if np.any(np.diff(hertz) <= 0):
        raise PresetError(f"the tuning curve does not rise with vctrl: {curve}")
    if not hertz[0] <= target <= hertz[-1]:
        raise PresetError(f"the band spans {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz "
                          f"and does not reach {target / 1e9:g} GHz")
    return float(np.interp(target, hertz, volts))


def fit_step(windows, hertz, before, volts):
    """Fit f(t) = before + K volts (1 - a exp(-t/tau)) to mean frequencies over windows after a vctrl step.

    windows holds (start, stop) pairs in seconds after the step, and each model value is the exact mean
    over its window. Returns (K, a, tau). For a given tau the rest is linear, so tau is found on a log
    grid refined three times around its best point.
    """
    windows = np.asarray(windows, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts == 0 or len(hertz) < 4 or windows.shape != (len(hertz), 2) or not np.all(np.isfinite(hertz)):
        raise PresetError("the step response is missing or garbled")
    starts, stops = windows[:, 0], windows[:, 1]
    if np.any(starts < 0) or np.any(stops <= starts):
        raise PresetError("the step response has windows before the step or of no length")

    def solve(tau):
        decay = tau * (np.exp(-starts / tau) - np.exp(-stops / tau)) / (stops - starts)
        basis = np.column_stack([np.ones_like(decay), -decay])
        coefficients, *_ = np.linalg.lstsq(basis, hertz - before, rcond=None)
        return float(np.sum((basis @ coefficients - (hertz - before)) ** 2)), coefficients

    grid = np.geomspace(stops[-1] / 2000, stops[-1] * 2, 400)
    for _ in range(3):
        best = int(np.argmin([solve(tau)[0] for tau in grid]))
        grid = np.geomspace(grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)], 100)
    tau = float(grid[int(np.argmin([solve(tau)[0] for tau in grid]))])
    _, (final, lagging) = solve(tau)
    if final / volts <= 0:
        raise PresetError(f"the frequency moved {final / 1e6:.2f} MHz for {volts * 1e3:.0f} mV, not up with vctrl")
    return float(final / volts), float(lagging / final), tau


def ramp_capacitance(time, current, volts, quiet, ramp):
    """Capacitance that the source charges over `ramp` (start, stop), less the leakage of `quiet`.

    `current` is the source's own current as ngspice gives it, negative while the source charges the load.
    """
    if volts == 0:
        raise PresetError("the ramp has no height")
    charge = -loopmeas.average(time, current, *ramp) * (ramp[1] - ramp[0])
    leakage = -loopmeas.average(time, current, *quiet) * (ramp[1] - ramp[0])
    load = (charge - leakage) / volts
    if not load > 0:
        raise PresetError(f"the ramp drew {load * 1e12:.3f} pF")
    return load


# DECKS

def netlist_ports(subckt):
    """The port names of a subcircuit in signoff's netlist."""
    text = Path(setting("SIGNOFF_NETLIST")).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{subckt}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise PresetError(f"no subcircuit {subckt} in {setting('SIGNOFF_NETLIST')}")
    return [port for port in match.group(1).replace("\n+", " ").split() if "=" not in port]


@dataclass(frozen=True)
class Start:
    swing: float  # V, single-ended peak
    loop: dict = field(default_factory=dict)  # node -> V


def start_line(start):
    """Initial conditions that start the tank near its swing, with the amplitude loop where it was read."""
    kick = start.swing / COIL_Q
    values = [f"v(tank_p)={{vdd+{kick:.5f}}}", f"v(tank_n)={{vdd-{kick:.5f}}}"]
    values += [f"v({node})={volts:.5f}" for node, volts in start.loop.items()]
    return ".ic " + " ".join(values)


def read_start(time, vectors, edges, stop):
    """The tank's swing and the amplitude loop's levels over the last eight cycles before stop.

    vectors holds tank_p, tank_n and then the LOOP_NODES in order.
    """
    first, last = whole_cycles(edges[edges <= stop][-(SEARCH_CYCLES + 1):], 0, stop)
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 10 or len(vectors) != 2 + len(LOOP_NODES):
        raise PresetError("the oscillator's state at the end of the search is missing")
    difference = vectors[0][inside] - vectors[1][inside]
    swing = float(np.max(difference) - np.min(difference)) / 4
    if not 0.1 < swing < 1.5:
        raise PresetError(f"the tank swings {swing:.3f} V at the end of the search")
    loop = {node: loopmeas.average(time, vector, first, last) for node, vector in zip(LOOP_NODES, vectors[2:])}
    return Start(swing=swing, loop=loop)


def instance(name, subckt, nets):
    """An instance of a leaf block wired by port name, so a bench follows the netlist's port list."""
    ports = netlist_ports(subckt)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise PresetError(f"{subckt} has ports {missing} that the bench does not drive")
    return f"{name} {' '.join(nets[port] for port in ports)} {subckt}"


def oscillator_harness(band_lines, vctrl_line, start=Start(START_SWING)):
    """Oscillator with its coil, the bias block and the CML divider, its outputs loaded as in the `vco` bench."""
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'ip' / 'models' / 'coil.sp'}", ""]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES]
    controls = {"bias_pd": 0, "vco_en": 1, "div_en": 1, "bypass": 0, "ref_logic": 0,
                "trimd0": 0, "trimd1": 0, "trimd2": 1, "trimq0": 0, "trimq1": 0, "trimq2": 1}
    lines += [f"vc_{name} {name} 0 {{{level}*vdd}}" for name, level in controls.items()]
    lines += band_lines + [vctrl_line]
    lines += ["xcoil tank_p tank_n vdd_vco coil",
              "xvco tank_p tank_n vctrl vvar iosc band0 band1 band2 band3 vco_en vdd_vco 0 vco",
              "xbias bias_pd 0 0 0 0 0 ibias vvar iosc vref_ok vdd_bias 0 bias",
              "xiqdiv tank_p tank_n ref_logic bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 div_en vdd_div 0 iqdiv"]

    # A pfet diode like the pump's reference loads ibias in place of the idle pump, which would add
    # a fifth to the deck's time. vvar's buffer takes its bias from the OTA's tail, not from ibias.
    lines += ["xibias_load ibias ibias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4.27 l=0.15 nf=1 "
              "ad=0.8236 as=0.8236 pd=6.26 ps=6.26"]

    # The converters' input load stands in for the converters, which cost half of the curve deck
    # and lower the tank by 3.5 ppm.
    for name in ("ip", "in", "qp", "qn"):
        lines += [f"cload_{name} {name} 0 20f", f"cw_{name} {name} 0 6f"]
    lines += ["cw_vvar vvar 0 10f", "cw_ibias ibias 0 12f"]
    lines += [start_line(start),
              # A gmin of 0.1 nS keeps the kit varactor's charge expression in range while the
              # operating point is searched.
              ".options method=trap gmin=1e-10 klu"]
    return lines


def run(name, lines):
    """A deck of the oscillator, whose varactors may trip a cosh overflow while gmin steps."""
    return ngspice_run.run(name, lines, cosh_recovers=True)


def search_start(slot):
    """Start of the reading window of the search's slot-th band."""
    return SEARCH_WAIT + slot * SEARCH_SLOT


def cycles_frequency(edges, start, cycles=SEARCH_CYCLES):
    """Mean frequency over `cycles` periods from the first edge after start, as ngspice's meas reads it."""
    following = edges[edges > start]
    if len(following) < cycles + 1:
        raise PresetError(f"{len(following)} oscillator edges after {start * 1e9:.2f} ns, need {cycles + 1}")
    return float(cycles / (following[cycles] - following[0]))


def search_trials(readings, target=TARGET, bands=BANDS):
    """The bands that band_search needs, replayed on the (band, Hz) readings in the order read.

    These are the trials of its binary search, then band 0 when every trial falls below the target,
    so that both bands that bracket the target are read. A missing reading shows as a needed band.
    """
    code, bit, trials = 0, bands >> 1, []
    for band, hertz in readings[:bands.bit_length() - 1]:
        trials.append(code | bit)
        if band == code | bit and hertz >= target:
            code |= bit
        bit >>= 1
    if bit:
        trials.append(code | bit)
    elif code == 0:
        trials.append(0)
    return trials


def search_control(name, high, step=STEP, target=TARGET, bands=BANDS):
    """Control lines of the band search deck.

    ngspice stops at the end of each reading, the script keeps or drops the trial bit as band_search
    does and sets the next trial band, and the run resumes from its own state, so the oscillator
    starts up once.
    """
    count = bands.bit_length() - 1
    slots = count + 1
    lines = [".control", "set num_threads=1", f"let target = {target:.6e}", f"let high = {high}",
             "let code = 0", f"let bit = {bands >> 1}", f"let trial = {bands >> 1}", "let slot = 0",
             f"let reads = {count}", f"let tstop = {search_start(0) + SEARCH_WINDOW:.5e}",
             "stop when time > $&tstop", f"tran {step} {search_start(slots):.5e} 0 {step}",
             "while slot < reads",
             f"  let ts = {SEARCH_WAIT:.5e} + slot*{SEARCH_SLOT:.5e}",
             "  meas tran edge_a when v(tank_p)=v(tank_n) rise=1 td=$&ts",
             f"  meas tran edge_b when v(tank_p)=v(tank_n) rise={SEARCH_CYCLES + 1} td=$&ts",
             f"  let hz = {SEARCH_CYCLES}/(edge_b - edge_a)",
             '  echo "search_read $&slot $&trial $&hz"',
             "  if hz >= target",
             "    let code = trial",
             "  end",
             "  let slot = slot + 1",
             "  let bit = floor(bit/2)",
             "  let trial = code + bit",
             f"  if slot = {count}",
             "    if code = 0",
             f"      let reads = {slots}",
             "    end",
             "  end",
             "  if slot < reads"]
    for index in range(count):
        lines += [f"    let level = high*(floor(trial/{1 << index}) % 2)", f"    alter vc_band{index} dc = $&level"]
    lines += [f"    let tstop = ts + {SEARCH_SLOT + SEARCH_WINDOW:.5e}", "    delete all",
              "    stop when time > $&tstop", "    resume", "  end", "end",
              f"wrdata {name}.dat {' '.join(search_vectors())}", "quit", ".endc"]
    return lines


def search_vectors():
    return ["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in LOOP_NODES]


SEARCH_READ = re.compile(r"^search_read\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def band_frequencies(name="preset_bands", step=STEP):
    """Frequencies at HOLD_MID of the bands that the binary search visits, from one transient, and the
    oscillator's state at the end of its last reading."""
    first = BANDS >> 1
    band_lines = [f"vc_band{bit} band{bit} 0 {'{vdd}' if (first >> bit) & 1 else 0}" for bit in range(4)]
    lines = oscillator_harness(band_lines, f"vc_vctrl vctrl 0 {HOLD_MID}")
    lines += [f".save {' '.join(search_vectors())}"] + search_control(name, float(setting("SIGNOFF_VDD")), step)
    log = run(name, lines)

    printed = search_printed(log, name)
    vectors = search_vectors()
    time, values = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", len(vectors))
    edges = loopmeas.rising_edges(time, values[0] - values[1], 0.0)
    readings = replay_search(printed, edges, name)
    return dict(readings), read_start(time, values, edges, search_start(len(readings) - 1) + SEARCH_WINDOW)


def search_printed(log, name):
    """The search deck's (slot, band, Hz) lines, every slot in order."""
    printed = []
    for slot, band, hertz in SEARCH_READ.findall(log):
        try:
            printed.append((int(round(float(slot))), int(round(float(band))), float(hertz)))
        except ValueError:
            raise PresetError(f"{name}: search reading not understood: {slot} {band} {hertz}") from None
    if not printed or [slot for slot, _, _ in printed] != list(range(len(printed))):
        raise PresetError(f"{name}: the band search's readings are missing or out of order: {printed}")
    return printed


def replay_search(printed, edges, name, target=TARGET):
    """(band, Hz) of each reading from the waveform's own edges, and the search replayed on them.

    The log prints six digits, so the search is replayed on the waveform's readings, and every
    decision the deck took must be the one they give. The deck's meas and the saved points
    interpolate the crossings differently, by up to about 50 fs over a reading at ss, so the two
    agree to 1e-4 (0.5 MHz, a fifth of one count).
    """
    readings = []
    for slot, band, hertz in printed:
        own = cycles_frequency(edges, search_start(slot))
        if not math.isclose(own, hertz, rel_tol=1e-4):
            raise PresetError(f"{name}: band {band} read {hertz / 1e9:.6f} GHz in the deck, "
                              f"{own / 1e9:.6f} GHz on the waveform")
        readings.append((band, own))
    trials = search_trials(readings, target)
    if [band for band, _ in readings] != trials:
        raise PresetError(f"{name}: the deck read bands {[band for band, _ in readings]}, the search needs {trials}")
    return readings


def curve_timeline(dynamics=True):
    """Times of the curve deck: the end of the held level's reading, the ramp and the other levels.

    With dynamics the step comes at the end of the reading and the ramp after it. Without, the levels
    follow the reading at once and stop after KVCO_LOW, the last that Kvco and the lock voltage need.
    Each level comes from the one before it as in the deck with dynamics, because a level read 10 ns
    after its jump still carries a part of the jump's settling.
    """
    read_at = STEP_WAIT if dynamics else CURVE_WAIT
    # From the ramp's top, so the large jump comes after the small ones
    others = sorted((volts for volts in CURVE_VOLTS if volts != HOLD_MID),
                    key=lambda volts: (volts < HOLD_MID, abs(volts - 1.0)))
    if dynamics:
        ramp_at = read_at + STEP_RECORD
        level_at = ramp_at + RAMP_TIME + RAMP_SETTLE
    else:
        ramp_at, level_at = None, read_at
        others = [volts for volts in others if volts >= KVCO_LOW]
    levels = [(volts, level_at + index * (LEVEL_SETTLE + WINDOW)) for index, volts in enumerate(others)]
    return read_at, ramp_at, levels, level_at + len(others) * (LEVEL_SETTLE + WINDOW)


def level_control(name, changes, stop, step=STEP):
    """Control lines that set vctrl to each (time, volts) of changes in turn and end the run at stop.

    The run halts and resumes for each change and never reaches the end of its transient. A deck of
    this harness that ran to a breakpoint of a pwl source or to its own end time failed there now and
    then with a step too small on the varactor, while the halted runs of the band search never did.
    """
    lines = [".control", "set num_threads=1"]
    for index, (time, volts) in enumerate(changes):
        lines += [f"stop when time > {time:.5e}"]
        lines += [f"tran {step} {stop + 10e-9:.5e} 0 {step}"] if index == 0 else ["resume"]
        lines += [f"alter vc_vctrl dc = {volts:.4f}", "delete all"]
    lines += [f"stop when time > {stop:.5e}", "resume" if changes else f"tran {step} {stop + 10e-9:.5e} 0 {step}",
              f"wrdata {name}.dat v(tank_p) v(tank_n) i(vc_vctrl)", "quit", ".endc"]
    return lines


def band_curve(band, start, dynamics=True, name="preset_curve", step=STEP):
    """Tuning curve of one band, with its step response and vctrl load where dynamics is set, else None."""
    step_at, ramp_at, levels, stop = curve_timeline(dynamics)
    changes = []
    if dynamics:
        high = HOLD_MID + STEP_VOLTS
        changes += [(step_at, high)] + [(ramp_at + index * RAMP_TIME / RAMP_STAIRS, high + RAMP_VOLTS * index / RAMP_STAIRS)
                                        for index in range(1, RAMP_STAIRS + 1)]
    changes += [(begin, volts) for volts, begin in levels]
    band_lines = [f"vc_band{bit} band{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(band, 4))]
    lines = oscillator_harness(band_lines, f"vc_vctrl vctrl 0 {HOLD_MID}", start)
    lines += [".save v(tank_p) v(tank_n) i(vc_vctrl)"] + level_control(name, changes, stop, step)
    run(name, lines)
    time, (tank_p, tank_n, current) = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", 3)
    edges = loopmeas.rising_edges(time, tank_p - tank_n, 0.0)

    before = window_frequency(edges, step_at - WINDOW, step_at)
    curve = {HOLD_MID: before}
    for volts, begin in levels:
        curve[volts] = window_frequency(edges, begin + LEVEL_SETTLE, begin + LEVEL_SETTLE + WINDOW)
    curve = tuple(sorted(curve.items()))
    if not dynamics:
        return curve, None, None

    # Each slice runs from edge to edge, so its mean frequency is the mean over exactly that span.
    slices = np.arange(step_at, ramp_at - STEP_SLICE / 2, STEP_SLICE)
    windows, hertz = [], []
    for begin in slices:
        inside = edges[(edges >= begin) & (edges <= begin + STEP_SLICE)]
        if len(inside) < 4:
            raise PresetError(f"{len(inside)} oscillator edges in the step slice at {begin * 1e9:.2f} ns")
        windows.append((inside[0] - step_at, inside[-1] - step_at))
        hertz.append((len(inside) - 1) / (inside[-1] - inside[0]))
    kvco_step, fraction, tau = fit_step(windows, hertz, before, STEP_VOLTS)

    # The varactors draw about 1 mA of ripple at twice the tank frequency, which leaves up to 25 fC in
    # a window cut mid-cycle against about 40 fC of load charge. Windows of whole tank cycles cancel it.
    # Leakage is read before the step, where no lagging charge still flows.
    quiet = whole_cycles(edges, step_at - 10e-9, step_at)
    ramp = whole_cycles(edges, ramp_at - 0.5e-9, ramp_at + RAMP_TIME + RAMP_SETTLE)
    return curve, (kvco_step, fraction, tau), ramp_capacitance(time, current, RAMP_VOLTS, quiet, ramp)


def preset(step=STEP, dynamics=True):
    """Band, pump code and lock voltage at this corner, with the fitted oscillator where dynamics is set."""
    frequencies, start = band_frequencies(step=step)
    band = band_search(frequencies)
    curve, fit, load = band_curve(band, start, dynamics, step=step)
    kvco = kvco_at_lock(curve)
    if kvco <= 0:
        raise PresetError(f"band {band} falls with vctrl: {curve}")
    vlock = lock_voltage(curve)
    vdd_ratio = float(setting("SIGNOFF_VDD")) / 1.8
    code = design_point.pump_code(design_point.pump_current(kvco), design_point.IU_TT * vdd_ratio)
    fitted = Preset(band=band, code=code, curve=curve, kvco=kvco, vlock=vlock, band_frequencies=frequencies)
    if dynamics:
        fitted = dataclasses.replace(fitted, step_fraction=fit[1], step_tau=fit[2], vctrl_load=load)
    return fitted
