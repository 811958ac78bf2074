import dataclasses
import fcntl
import hashlib
import json
import math
import os
import re
import sys
import tempfile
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
# The oscillator's amplitude loop settles the frequency within 0.1 MHz in about 60 ns from start-up.
START_WAIT = 70e-9
# The band search needs each band to a tenth of a band step (about 4 MHz). 40 ns after start-up the
# frequency is within 0.1 MHz at tt and ss and within 0.7 MHz at ff, where it still rings. A band bit
# that turns on moves the frequency within about 2 ns. One that turns off waits for its switch gate's
# slow fall, which takes up to 6 ns at ss, and the frequency then creeps for tens of ns while the
# amplitude settles. Every reading therefore starts 9 ns after its switch and counts 8 cycles, and the
# chosen band's curve is read in a deck of its own after a full wait.
SEARCH_WAIT = 40e-9
SEARCH_SETTLE = 9e-9
SEARCH_WINDOW = 2.5e-9
SEARCH_CYCLES = 8
SEARCH_SLOT = SEARCH_SETTLE + SEARCH_WINDOW
WINDOW = 3e-9
STEP_RECORD = 12e-9
STEP_SLICE = 1e-9
RAMP_VOLTS = 0.10
RAMP_TIME = 8e-9
RAMP_SETTLE = 10e-9
LEVEL_SETTLE = 10e-9
MIN_CYCLES = 8
SUPPLIES = ("vdd_vco", "vdd_bias", "vdd_div", "vdd_buf", "vdd_load")


PresetError = ngspice_run.BenchError
setting = ngspice_run.setting


@dataclass(frozen=True)
class Preset:
    band: int
    code: int
    curve: tuple  # (volts, Hz) pairs in the chosen band
    kvco: float  # Hz/V between KVCO_LOW and KVCO_HIGH
    vlock: float
    step_fraction: float  # part of the static change that lags
    step_tau: float
    vctrl_load: float  # F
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
    the target, then takes the nearer of the two bands that bracket it.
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
    candidates = [code] + [code + 1] * (code < bands - 1)
    return min(candidates, key=lambda band: (abs(frequency(band) - target), band))


def check_curve(curve):
    volts = np.array([point[0] for point in curve], dtype=float)
    hertz = np.array([point[1] for point in curve], dtype=float)
    if len(volts) < 2 or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise PresetError(f"the tuning curve is missing a frequency: {curve}")
    if np.any(np.diff(volts) <= 0):
        raise PresetError(f"the tuning curve's voltages do not rise: {curve}")
    return volts, hertz


def kvco_between(curve, low=KVCO_LOW, high=KVCO_HIGH):
    volts, hertz = check_curve(curve)
    points = dict(zip(np.round(volts, 4), hertz))
    if round(low, 4) not in points or round(high, 4) not in points:
        raise PresetError(f"the tuning curve has no point at {low} or {high} V")
    return (points[round(high, 4)] - points[round(low, 4)]) / (high - low)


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


def oscillator_harness(band_lines, vctrl_line):
    """Oscillator with its coil, the bias block and the CML divider and converters loaded as in the top level."""
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'ip' / 'models' / 'coil.sp'}", ""]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES]
    controls = {"bias_pd": 0, "vco_en": 1, "div_en": 1, "buf_en": 1, "bypass": 0, "ref_logic": 0,
                "trimd0": 0, "trimd1": 0, "trimd2": 1, "trimq0": 0, "trimq1": 0, "trimq2": 1}
    lines += [f"vc_{name} {name} 0 {{{level}*vdd}}" for name, level in controls.items()]
    lines += band_lines + [vctrl_line]
    lines += ["xcoil tank_p tank_n vdd_vco coil",
              "xvco tank_p tank_n vctrl vvar band0 band1 band2 band3 vco_en vdd_vco 0 vco",
              "xbias bias_pd 0 0 0 0 0 ibias vvar vdd_bias 0 bias",
              "xiqdiv tank_p tank_n ref_logic bypass ip in qp qn trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 div_en vdd_div 0 iqdiv",
              "xiqbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk buf_en vdd_buf 0 iqbuf",
              # The converter's own model of the divider's clock input stands in for tspc16, which
              # would add a third to the deck's time and nothing to the tank.
              "xtspcload div_clk vdd_div 0 iqbuf_gateload"]

    # A pfet diode like the pump's reference loads ibias in place of the idle pump, which would add
    # a fifth to the deck's time. vvar's buffer takes its bias from the OTA's tail, not from ibias.
    lines += ["xibias_load ibias ibias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4.27 l=0.15 nf=1 "
              "ad=0.8236 as=0.8236 pd=6.26 ps=6.26"]
    for name in ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n"):
        lines += [f"xload_{name} {name} 0 0 vdd_load vdd_load load_{name} sky130_fd_sc_hd__clkinv_4",
                  f"cload_{name} {name} 0 30f", f"cnext_{name} load_{name} 0 5f"]
    lines += ["cw_vvar vvar 0 10f", "cw_ibias ibias 0 12f", "cw_div_clk div_clk 0 10f"]
    lines += [f"cw_{name} {name} 0 6f" for name in ("ip", "in", "qp", "qn")]
    lines += [".ic v(tank_p)={vdd+0.15} v(tank_n)={vdd-0.15}",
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
              f"wrdata {name}.dat v(tank_p) v(tank_n)", "quit", ".endc"]
    return lines


SEARCH_READ = re.compile(r"^search_read\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def band_frequencies(name="preset_bands", step=STEP):
    """Frequencies at HOLD_MID of the bands that the binary search visits, from one transient."""
    first = BANDS >> 1
    band_lines = [f"vc_band{bit} band{bit} 0 {'{vdd}' if (first >> bit) & 1 else 0}" for bit in range(4)]
    lines = oscillator_harness(band_lines, f"vc_vctrl vctrl 0 {HOLD_MID}")
    lines += [".save v(tank_p) v(tank_n)"] + search_control(name, float(setting("SIGNOFF_VDD")), step)
    log = run(name, lines)

    printed = []
    for slot, band, hertz in SEARCH_READ.findall(log):
        try:
            printed.append((int(round(float(slot))), int(round(float(band))), float(hertz)))
        except ValueError:
            raise PresetError(f"search reading not understood: {slot} {band} {hertz}") from None
    if [slot for slot, _, _ in printed] != list(range(len(printed))):
        raise PresetError(f"the band search's readings are missing or out of order: {printed}")

    # The log prints six digits, so the search is replayed on the waveform's own readings.
    time, (tank_p, tank_n) = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", 2)
    edges = loopmeas.rising_edges(time, tank_p - tank_n, 0.0)
    readings = []
    for slot, band, hertz in printed:
        own = cycles_frequency(edges, search_start(slot))
        if not math.isclose(own, hertz, rel_tol=1e-5):
            raise PresetError(f"band {band}: the deck read {hertz / 1e9:.6f} GHz, the waveform {own / 1e9:.6f} GHz")
        readings.append((band, own))
    trials = search_trials(readings)
    if [band for band, _ in readings] != trials:
        raise PresetError(f"the deck read bands {[band for band, _ in readings]}, the search needs {trials}")
    return dict(readings)


def curve_timeline():
    """Times of the curve deck: the step, the ramp and the levels after the start-up wait."""
    step_at = START_WAIT
    ramp_at = step_at + STEP_RECORD
    level_at = ramp_at + RAMP_TIME + RAMP_SETTLE
    # From the ramp's top, so the large jump comes after the small ones
    others = sorted((volts for volts in CURVE_VOLTS if volts != HOLD_MID),
                    key=lambda volts: (volts < HOLD_MID, abs(volts - 1.0)))
    levels = [(volts, level_at + index * (LEVEL_SETTLE + WINDOW)) for index, volts in enumerate(others)]
    return step_at, ramp_at, levels, level_at + len(others) * (LEVEL_SETTLE + WINDOW)


def band_curve(band, name="preset_curve", step=STEP):
    """Tuning curve, step response and vctrl load of one band."""
    step_at, ramp_at, levels, stop = curve_timeline()
    high = HOLD_MID + STEP_VOLTS
    points = [(0, HOLD_MID), (step_at, HOLD_MID), (step_at + 10e-12, high), (ramp_at, high),
              (ramp_at + RAMP_TIME, high + RAMP_VOLTS)]
    previous = high + RAMP_VOLTS
    for volts, start in levels:
        points += [(start, previous), (start + 50e-12, volts)]
        previous = volts
    source = "vc_vctrl vctrl 0 pwl(" + " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points) + ")"
    band_lines = [f"vc_band{bit} band{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits(band, 4))]
    lines = oscillator_harness(band_lines, source)
    lines += [".save v(tank_p) v(tank_n) i(vc_vctrl)", ".control", "set num_threads=1",
              f"tran {step} {stop} 0 {step}", f"wrdata {name}.dat v(tank_p) v(tank_n) i(vc_vctrl)", "quit", ".endc"]
    run(name, lines)
    time, (tank_p, tank_n, current) = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", 3)
    edges = loopmeas.rising_edges(time, tank_p - tank_n, 0.0)

    before = window_frequency(edges, step_at - WINDOW, step_at)
    curve = {HOLD_MID: before}
    for volts, start in levels:
        curve[volts] = window_frequency(edges, start + LEVEL_SETTLE, start + LEVEL_SETTLE + WINDOW)
    curve = tuple(sorted(curve.items()))

    # Each slice runs from edge to edge, so its mean frequency is the mean over exactly that span.
    slices = np.arange(step_at, ramp_at - STEP_SLICE / 2, STEP_SLICE)
    windows, hertz = [], []
    for start in slices:
        inside = edges[(edges >= start) & (edges <= start + STEP_SLICE)]
        if len(inside) < 4:
            raise PresetError(f"{len(inside)} oscillator edges in the step slice at {start * 1e9:.2f} ns")
        windows.append((inside[0] - step_at, inside[-1] - step_at))
        hertz.append((len(inside) - 1) / (inside[-1] - inside[0]))
    kvco_step, fraction, tau = fit_step(windows, hertz, before, STEP_VOLTS)

    # The varactors draw about 1 mA of ripple at twice the tank frequency, which leaves up to 25 fC in
    # a window cut mid-cycle against about 40 fC of load charge. Windows of whole tank cycles cancel it.
    # Leakage is read before the step, where no lagging charge still flows.
    quiet = whole_cycles(edges, step_at - 10e-9, step_at)
    ramp = whole_cycles(edges, ramp_at - 0.5e-9, ramp_at + RAMP_TIME + RAMP_SETTLE)
    return curve, (kvco_step, fraction, tau), ramp_capacitance(time, current, RAMP_VOLTS, quiet, ramp)


def preset(step=STEP):
    """Band, pump code, lock voltage and the fitted oscillator at this corner."""
    frequencies = band_frequencies(step=step)
    band = band_search(frequencies)
    curve, (_, fraction, tau), load = band_curve(band, step=step)
    kvco = kvco_between(curve)
    if kvco <= 0:
        raise PresetError(f"band {band} falls with vctrl: {curve}")
    vlock = lock_voltage(curve)
    vdd_ratio = float(setting("SIGNOFF_VDD")) / 1.8
    code = design_point.pump_code(design_point.pump_current(kvco), design_point.IU_TT * vdd_ratio)
    return Preset(band=band, code=code, curve=curve, kvco=kvco, vlock=vlock, step_fraction=fraction,
                  step_tau=tau, vctrl_load=load, band_frequencies=frequencies)


# SHARED PRESET

# The benches of one corner start together and need the same preset, so the first computes it and
# the others wait on its lock and read it. The entries live in signoff's own run folder, which
# signoff empties before each run and which a fault's copy of the project leaves out, so no entry
# outlives the run that made it.
SHARED_FOLDER = "preset_shared"
KEY_SOURCES = (Path(__file__), Path(loopmeas.__file__), Path(ngspice_run.__file__), Path(design_point.__file__))
PLACES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def subcircuits(text):
    """The netlist's top-level subcircuits as {name: [definitions]}, {name: its top-level owner} and the other lines.

    Comments between subcircuits are left out, since signoff's own differ from bench to bench. A
    subcircuit nested in another counts as part of its owner.
    """
    lines = []
    for line in text.replace("\r", "").split("\n"):
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    blocks, owner, outside, current, depth = {}, {}, [], [], 0
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if len(words) < 2:
                raise PresetError(f"a subcircuit without a name in the netlist: {line}")
            if not depth:
                top, current = words[1].lower(), []
            owner[words[1].lower()] = top
            depth += 1
        if depth:
            current.append(line)
            if first == ".ends":
                depth -= 1
                if not depth:
                    blocks.setdefault(top, []).append("\n".join(current))
        elif first and not first.startswith("*"):
            outside.append(line)
    if depth:
        raise PresetError("the netlist ends inside a subcircuit")
    return blocks, owner, outside


def instance_names(lines):
    """Every word of the instance lines, in lower case; those that name a subcircuit are what they use."""
    words = [line.split() for line in lines]
    return {word.lower() for line in words if line and line[0][:1].lower() == "x" for word in line if "=" not in word}


def netlist_closure(text, used, folder=Path(".")):
    """The definitions of the subcircuits `used` reaches, with the netlist's lines outside any subcircuit.

    An .include outside the subcircuits brings in its file's text as well.
    """
    blocks, owner, outside = subcircuits(text)
    reached, waiting = set(), [owner[name] for name in used if name in owner]
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            words = instance_names(line for definition in blocks[name] for line in definition.split("\n"))
            waiting += [owner[word] for word in words if word in owner]
    parts = list(outside)
    for line in outside:
        match = re.match(r"""(?i)\.(?:inc\w*|lib)\s+['"]?([^'"\s]+)""", line)
        if match:
            path = folder / match[1]
            try:
                parts.append(path.read_text())
            except OSError as error:
                raise PresetError(f"the netlist includes {path}, which cannot be read: {error}") from None
    parts += [definition for name in sorted(reached) for definition in blocks[name]]
    return "\n".join(parts)


def preset_key(step=STEP):
    """SHA-256 of everything that the preset's result depends on at this corner."""
    netlist = Path(setting("SIGNOFF_NETLIST"))
    used = instance_names(oscillator_harness([], ""))
    # The header names the kit's installed model files, which do not change within a run.
    parts = {"header": Path(setting("SIGNOFF_HEADER")).read_text(),
             "netlist": netlist_closure(netlist.read_text(), used, netlist.parent),
             "coil": (ROOT / "ip" / "models" / "coil.sp").read_text(),
             "step": repr(float(step)),
             "settings": json.dumps({name: value for name, value in sorted(os.environ.items())
                                     if name.startswith("SIGNOFF_") and name not in PLACES})}
    # ngspice's start-up files, from signoff's folder and the deck's own
    folders = (os.environ.get("SPICE_USERINIT_DIR"), setting("SIGNOFF_DIR"))
    starts = [Path(folder) / ".spiceinit" for folder in folders if folder]
    parts["spiceinit"] = "\n".join(start.read_text() for start in starts if start.is_file())
    parts |= {f"source {path.name}": path.read_text() for path in KEY_SOURCES}
    digest = hashlib.sha256()
    for name, text in parts.items():
        data = text.encode()
        digest.update(f"{name}\0{len(data)}\0".encode() + data)
    return digest.hexdigest()


def shared_folder():
    """The folder of this run's shared entries, or None where signoff's run folder cannot be recognized."""
    here = Path(setting("SIGNOFF_DIR")).resolve()
    if len(here.parents) < 3 or here.parents[1].name != "spec" or not (here.parents[2] / ".signoff").is_file():
        return None
    folder = here.parents[2] / SHARED_FOLDER
    folder.mkdir(exist_ok=True)
    return folder


class SharedFailure(PresetError):
    pass


def failure_text(error, key):
    reason = str(error) or type(error).__name__
    return json.dumps({"key": key, "computed_in": setting("SIGNOFF_DIR"), "failure": reason}, indent=1)


def entry_text(fit, key):
    """The JSON entry of a preset; every number must be finite."""
    stored = dataclasses.asdict(fit) | {
        "band": int(fit.band), "code": int(fit.code),
        "curve": [[float(volts), float(hertz)] for volts, hertz in fit.curve],
        "band_frequencies": {str(int(band)): float(hertz) for band, hertz in fit.band_frequencies.items()}}
    for name in ("kvco", "vlock", "step_fraction", "step_tau", "vctrl_load"):
        stored[name] = float(stored[name])
    try:
        return json.dumps({"key": key, "computed_in": setting("SIGNOFF_DIR"), "preset": stored}, allow_nan=False, indent=1)
    except ValueError as error:
        raise PresetError(f"the preset holds a number that is not finite: {error}") from None


def entry_preset(text, key):
    """The Preset of a JSON entry and the folder it was computed in.

    SharedFailure where the entry records a failed preset, PresetError on anything missing or garbled.
    """
    def number(value, positive=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
        if positive and value <= 0:
            raise ValueError(f"{value!r} is not positive")
        return float(value)

    def whole(value, top):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < top:
            raise ValueError(f"{value!r} is not a whole number below {top}")
        return value

    try:
        entry = json.loads(text)
        if entry["key"] != key:
            raise ValueError("the entry belongs to another key")
        failure = entry.get("failure")
        if failure is not None:
            if not isinstance(failure, str) or not failure:
                raise ValueError(f"the entry records a failure without a reason: {failure!r}")
            failure = f"the preset failed in {entry['computed_in']}: {failure}"
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PresetError(f"garbled preset entry: {error}") from None
    if failure:
        raise SharedFailure(failure)
    try:
        stored = entry["preset"]
        if set(stored) != {item.name for item in dataclasses.fields(Preset)}:
            raise ValueError(f"the entry holds {sorted(stored)}")
        curve = tuple((number(volts), number(hertz)) for volts, hertz in stored["curve"])
        check_curve(curve)
        frequencies = {whole(int(band), BANDS): number(hertz) for band, hertz in stored["band_frequencies"].items()}
        if not frequencies:
            raise ValueError("the entry holds no band frequency")
        fit = Preset(band=whole(stored["band"], BANDS), code=whole(stored["code"], len(design_point.CODES)),
                     curve=curve, kvco=number(stored["kvco"]), vlock=number(stored["vlock"]),
                     step_fraction=number(stored["step_fraction"], positive=False), step_tau=number(stored["step_tau"]),
                     vctrl_load=number(stored["vctrl_load"]), band_frequencies=frequencies)
        return fit, str(entry["computed_in"])
    except (ValueError, KeyError, TypeError, AttributeError, PresetError) as error:
        raise PresetError(f"garbled preset entry: {error}") from None


def write_atomically(path, text):
    with tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", delete=False) as stream:
        stream.write(text)
        stream.flush()
        os.fsync(stream.fileno())
    os.replace(stream.name, path)


def shared_preset(step=STEP, compute=None):
    """The preset of this corner: computed by the first bench of the run that asks, read by the others."""
    compute = compute or preset
    folder = shared_folder()
    if folder is None:
        print(f"preset: computed here and not shared, since {setting('SIGNOFF_DIR')} is not in a run folder of signoff")
        return compute(step=step)
    key = preset_key(step)
    path = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                fit, computed_in = entry_preset(path.read_text(), key)
                print(f"preset: read from the shared entry {path}, computed in {computed_in}")
                return fit
            except SharedFailure:
                print(f"preset: the shared entry {path} records that it failed")
                raise
            except PresetError as error:
                print(f"preset: the shared entry {path} is unreadable ({error}), so it is computed again here")
        # A failure is shared too, so that the other benches do not each wait for their own.
        try:
            fit = compute(step=step)
        except (PresetError, loopmeas.MeasureError) as error:
            write_atomically(path, failure_text(error, key))
            raise
        write_atomically(path, entry_text(fit, key))
        print(f"preset: computed here and shared as {path}")
        return fit
