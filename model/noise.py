#!/usr/bin/env python3
"""Phase noise and jitter of the locked loop, estimated from simulated sensitivities and device noise."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import phase_loop  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10e3, 75e6)
GRID = np.logspace(4, math.log10(75e6), 400)
REPORT_OFFSETS = (100e3, 1e6, 3e6, 10e6, 30e6)
CYCLE_PHASES = 8

# KICKS
# 24 kicks of 20 fC (about 2 % of the tank's charge swing) into tank_p, one every 6 cycles plus a
# twenty-fourth of a cycle, so the kicks walk once across the cycle. The phase is read from 2 cycles
# after a kick, when the tank's own amplitude disturbance (2 Q / w0, about 3 cycles) has mostly
# decayed, up to the next kick. The amplitude loop settles from the preset swing within about 13 ns.
KICKS = 24
KICK_CHARGE = 20e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 6
KICK_START = 14e-9
KICK_SETTLE = 2
# 2 ps is about 100 steps a cycle, half the usual for jitter. The shifts are differences within one
# run, and at tt the ISF's rms moved by 0.35 % against 1 ps steps for half the CPU.
KICK_STEP = 2e-12
START_SWING = 0.72

# NOISE SWEEPS
OSC_SWEEP = "dec 2 1e4 1e10"
LOOP_SWEEP = "dec 5 1e4 1e8"
RTRIM_STEP = 0.0239
# The varactors' gate side seen from vvar, through the two 4 kohm bias resistors (estimated)
VVAR_LOAD = 2e-12

# SOURCES
OSCILLATOR = ("oscillator core", "amplitude loop", "oscillator bias")
LOOP_SOURCES = ("pump", "filter", "vvar buffer", "bandgap")


class NoiseError(ValueError):
    pass


# MEASUREMENT

def rising_crossings(time, value, level=0.0):
    """Times where value passes level upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_shifts(edges, kicks, settle=KICK_SETTLE, minimum=3):
    """(phase in rad, phase shift in rad) of each kick from the oscillator's rising crossings.

    Edges from `settle` cycles after each kick up to the next kick are fitted together with those
    before it (at most as long a span, from `settle` cycles after the kick before), with one period
    and a step at the kick; a later edge is a phase delay, so the shift
    is -2 pi step / T. The phase of a kick is its time after the last crossing, over the period.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or len(edges) < 2 * minimum or np.any(np.diff(kicks) <= 0) or np.any(np.diff(edges) <= 0):
        raise NoiseError("the kick run has too few kicks or crossings, or they are out of order")
    period = float(np.median(np.diff(edges)))
    bounds = np.r_[kicks, edges[-1] + period]
    phases, shifts = [], []
    previous = edges[0] - period
    for index, kick in enumerate(kicks):
        start = max(previous + settle * period, kick - (bounds[index + 1] - kick))
        before = edges[(edges > start) & (edges < kick)]
        after = edges[(edges > kick + settle * period) & (edges < bounds[index + 1])]
        if len(before) < minimum or len(after) < minimum:
            raise NoiseError(f"kick {index} at {kick * 1e9:.3f} ns has {len(before)} crossings before it "
                             f"and {len(after)} after it, need {minimum}")
        count = np.round((np.r_[before, after] - before[0]) / period)
        basis = np.column_stack([np.ones_like(count), count, np.r_[np.zeros(len(before)), np.ones(len(after))]])
        solution, *_ = np.linalg.lstsq(basis, np.r_[before, after], rcond=None)
        _, fitted_period, step = solution
        phases.append(2 * math.pi * ((kick - before[-1]) / fitted_period % 1.0))
        shifts.append(-2 * math.pi * step / fitted_period)
        previous = kick
    return np.array(phases), np.array(shifts)


@dataclasses.dataclass(frozen=True)
class Isf:
    """Phase shift per injected charge against the cycle's phase (rad/C), as a Fourier series.

    coefficients holds c0, a1, b1, a2, b2, ... of c0 + sum(a_n cos n x + b_n sin n x). x = 0 at the
    rising crossing of v(tank_p) - v(tank_n).
    """
    coefficients: tuple

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0], dtype=float)
        for order in range(1, (len(self.coefficients) - 1) // 2 + 1):
            value = value + self.coefficients[2 * order - 1] * np.cos(order * phase)
            value = value + self.coefficients[2 * order] * np.sin(order * phase)
        return value

    @property
    def dc(self):
        return self.coefficients[0]

    @property
    def rms(self):
        harmonics = np.asarray(self.coefficients[1:], dtype=float)
        return math.sqrt(self.coefficients[0] ** 2 + np.sum(harmonics ** 2) / 2)

    def shifted(self, phase):
        """The ISF of the opposite tank node, which by symmetry is this one half a cycle on."""
        return Isf(tuple(self.coefficients[:1]) + tuple(
            value for order in range(1, (len(self.coefficients) - 1) // 2 + 1)
            for value in (self.coefficients[2 * order - 1] * math.cos(order * phase)
                          + self.coefficients[2 * order] * math.sin(order * phase),
                          self.coefficients[2 * order] * math.cos(order * phase)
                          - self.coefficients[2 * order - 1] * math.sin(order * phase))))


def fit_isf(phases, shifts, charge, order=5):
    """Least-squares Fourier series of shift / charge over the kick phases."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if charge == 0 or not math.isfinite(charge):
        raise NoiseError("the kick charge is zero or not a number")
    if len(phases) != len(shifts) or len(phases) < 2 * order + 3 or not np.all(np.isfinite(shifts)):
        raise NoiseError(f"{len(phases)} kicks do not fit an ISF of order {order}")
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shifts / charge, rcond=None)
    return Isf(tuple(float(value) for value in solution))


def device_isf(isf_p, isf_n, phases, s_pp, s_nn, s_diff):
    """Each device's noise at the held tank nodes, through the ISF, at each phase of the cycle.

    s_pp, s_nn and s_diff are the one-sided short-circuit current densities (A^2/Hz) at tank_p,
    tank_n and of their difference, arrays of phase by frequency. The correlation of the two sides
    comes from the three. The device's currents keep their sign through the cycle, so they are
    summed with the ISF before averaging. Returns (correlated, uncorrelated) in rad/s/sqrt(Hz) by
    phase and frequency: Gamma_p a_p + Gamma_n rho a_n and Gamma_n sqrt(1 - rho^2) a_n.
    """
    s_pp, s_nn, s_diff = (np.clip(np.asarray(value, dtype=float), 0, None) for value in (s_pp, s_nn, s_diff))
    if not (s_pp.shape == s_nn.shape == s_diff.shape) or s_pp.shape[0] != len(phases):
        raise NoiseError("the noise densities do not match the phases")
    amplitude_p, amplitude_n = np.sqrt(s_pp), np.sqrt(s_nn)
    product = amplitude_p * amplitude_n
    with np.errstate(invalid="ignore", divide="ignore"):
        rho = np.where(product > 0, (s_pp + s_nn - s_diff) / (2 * product), 0.0)
    rho = np.clip(rho, -1, 1)
    gamma_p = isf_p(np.asarray(phases))[:, None]
    gamma_n = isf_n(np.asarray(phases))[:, None]
    return gamma_p * amplitude_p + gamma_n * rho * amplitude_n, gamma_n * np.sqrt(1 - rho ** 2) * amplitude_n


def oscillator_phase_density(freq, sweep, correlated, uncorrelated, carrier, baseband=True):
    """One-sided phase density S_phi (rad^2/Hz) of a device's noise, sampled at phases by sweep.

    Noise near DC reaches the phase through the ISF's mean over the cycle, at the offset itself,
    so flicker is converted up. Noise near the carrier and its harmonics reaches it through the
    rest of the ISF, taken at the carrier's frequency. Hajimiri and Lee's white result,
    Gamma_rms^2 i^2 / (q_max^2 w^2) for S_phi, is the case of a stationary source.
    """
    freq = np.asarray(freq, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    total = np.zeros_like(freq)
    for part in (correlated, uncorrelated):
        part = np.asarray(part, dtype=float)
        mean = part.mean(axis=0)
        at_carrier = np.array([signed_interpolate(carrier, sweep, row) for row in part])
        harmonic = np.mean(at_carrier ** 2) - at_carrier.mean() ** 2
        low = log_interpolate(freq, sweep, mean ** 2) if baseband else 0.0
        total = total + (low + max(harmonic, 0.0)) / (2 * math.pi * freq) ** 2
    return total


def log_interpolate(freq, sweep, values):
    """Log-log interpolation of a positive density over a rising sweep; zeros stay zero."""
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(sweep) != len(values) or len(sweep) < 2 or np.any(np.diff(sweep) <= 0):
        raise NoiseError("a noise sweep is missing or out of order")
    floor = 1e-300
    result = np.exp(np.interp(np.log(freq), np.log(sweep), np.log(np.maximum(values, floor))))
    return np.where(result <= floor * 10, 0.0, result)


def signed_interpolate(freq, sweep, values):
    """Log-log interpolation of a signed amplitude whose sign holds over the sweep."""
    values = np.asarray(values, dtype=float)
    nearest = int(np.argmin(np.abs(np.log(np.asarray(sweep, dtype=float)) - math.log(freq))))
    return math.copysign(float(log_interpolate(freq, sweep, np.abs(values))), values[nearest])


def gated(white, flicker, duty):
    """Average density of a source that reaches its output only `duty` of each reference cycle.

    Gating white noise scales it by the duty. Flicker, slow against the cycle, passes as its mean,
    the duty squared.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} is not in (0, 1]")
    return np.asarray(white) * duty + np.asarray(flicker) * duty ** 2


def edge_jitter_density(sigma, rate, carrier):
    """One-sided phase density at the carrier of white edge jitter sigma (s rms) sampled at rate (Hz)."""
    if sigma < 0 or rate <= 0 or carrier <= 0:
        raise NoiseError("edge jitter needs a sigma, a rate and a carrier")
    return (2 * math.pi * carrier * sigma) ** 2 / (rate / 2)


# THROUGH THE LOOP

def highpass(loop, freq):
    """|1 / (1 + G)|^2: what the loop leaves of noise added at the oscillator."""
    return np.abs(1 / (1 + phase_loop.open_loop(loop, freq))) ** 2


def lowpass(loop, freq):
    """|G / (1 + G)|^2."""
    return np.abs(phase_loop.closed_loop(loop, freq)) ** 2


def control_voltage_gain(loop, freq):
    """|phase out / volt at the oscillator's control input|^2 in the closed loop."""
    return (loop.kvco / np.asarray(freq, dtype=float)) ** 2 * highpass(loop, freq)


def control_current_gain(loop, freq):
    """|phase out / ampere into vctrl|^2 in the closed loop."""
    return np.abs(phase_loop.filter_impedance(loop, freq)) ** 2 * control_voltage_gain(loop, freq)


def to_dbc(density):
    """L(f) in dBc/Hz from the one-sided phase density: L = S_phi / 2."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float), 1e-300) / 2)


def jitter_ps(freq, dbc, carrier, band=BAND):
    """rms jitter in ps of L(f) (dBc/Hz at the carrier) integrated over band, log-log between points."""
    freq = np.asarray(freq, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if len(freq) != len(dbc) or len(freq) < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(dbc)):
        raise NoiseError("the phase noise is missing, garbled or not on a rising frequency axis")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the phase noise spans {freq[0]:g} to {freq[-1]:g} Hz, not {band[0]:g} to {band[1]:g}")
    dense = np.logspace(math.log10(band[0]), math.log10(band[1]), 4001)
    level = 10 ** (np.interp(np.log(dense), np.log(freq), dbc) / 10)
    area = np.sum((level[1:] + level[:-1]) / 2 * np.diff(dense))
    return math.sqrt(2 * area) / (2 * math.pi * carrier) * 1e12


# SIMULATION

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set; the budget runs under signoff")
    return value


FAILURE = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted")
cpu_by_deck = {}


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(workdir, name, lines, cosh_recovers=False):
    """Run the deck NAME.sp in workdir; its log, or NoiseError on any failure line."""
    workdir = Path(workdir)
    (workdir / f"{name}.sp").write_text(f"{name}\n" + "\n".join(lines) + "\n.end\n")
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    cpu_by_deck[name] = children_cpu() - before
    # The kit varactor's charge expression overflows cosh at some trial points of gmin stepping,
    # which is harmless once the stepping completes.
    recovered = cosh_recovers and "stepping completed" in log
    bad = [line for line in log.split("\n")
           if FAILURE.search(line) and not (recovered and "out of range for cosh" in line)]
    if done.returncode or bad:
        raise NoiseError(f"ngspice failed in {name}: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return log


def read_columns(path, count):
    """The x axis and `count` vectors of a wrdata file (an x column before each vector)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise NoiseError(f"{path}: expected {2 * count} columns, found {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_raw(path):
    """{vector: values} of an ngspice ASCII raw file with one real plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "\nVariables:" not in text or "\nValues:" not in text:
        raise NoiseError(f"{path}: not an ASCII raw file")
    variables, points = int(match.group(1)), int(match.group(2))
    header, values = text.split("\nValues:", 1)
    names = [line.split()[1] for line in header.split("\nVariables:", 1)[1].strip().splitlines()]
    numbers = values.split()
    if len(names) != variables or len(numbers) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(names)} names and {len(numbers)} numbers for {variables} vectors of {points}")
    try:
        table = np.array([float(value) for index, value in enumerate(numbers) if index % (variables + 1)])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    table = table.reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """{device: (total, flicker)} one-sided densities from a noise plot's per-device vectors.

    ngspice names a MOSFET's parts onoise.DEVICE.PART and other devices' onoise_DEVICE_PART.
    """
    names = [name for name in vectors if re.match(r"onoise[._]", name)
             and name not in ("onoise_spectrum", "onoise_total")]
    present = set(names)
    devices = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character in "._" and index > len("onoise")]
        if any(name[:cut] in present for cut in cuts):
            continue
        flicker = next((vectors[f"{name}{mark}1overf"] for mark in "._" if f"{name}{mark}1overf" in present),
                       np.zeros_like(vectors[name]))
        devices[name[len("onoise") + 1:]] = (vectors[name], flicker)
    if not devices:
        raise NoiseError("the noise run holds no device contributions")
    return devices


def instance_path(device):
    """xvco.xpair_p from m.xvco.xpair_p.msky130_fd_pr__nfet_g5v0d10v5 or r.xlpf.xr1.x0.rbody."""
    kept = []
    for part in device.split(".")[1:]:
        if part == "x0" or "sky130" in part:
            break
        kept.append(part)
    return ".".join(kept) or device


# OSCILLATOR

AMPLITUDE_LOOP = ("xvco.xamp", "xvco.xsink", "xvco.xref", "xvco.xbias", "xvco.xrep", "xvco.xrset", "xvco.xdet",
                  "xvco.xiref", "xvco.xenable", "xvco.xpeakcap", "xvco.xsetcap")


def oscillator_group(path):
    if path.startswith(AMPLITUDE_LOOP):
        return "amplitude loop"
    if path.startswith(("xvco.", "xcoil.")):
        return "oscillator core"
    return "oscillator bias"


def band_lines(band):
    if not 0 <= band < 16:
        raise NoiseError(f"band {band} is not a band")
    return [f"vc_band{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(4)]


def kick_times(carrier, kicks=KICKS):
    period = 1 / carrier
    return np.array([KICK_START + index * (KICK_SPACING + 1 / kicks) * period for index in range(kicks)])


def kick_deck(band, vctrl, times, carrier):
    """The oscillator with its coil, bias and divider load, kicked into tank_p at `times`."""
    import preset
    lines = preset.oscillator_harness(band_lines(band), f"vc_vctrl vctrl 0 {vctrl:.5f}", preset.Start(START_SWING))
    height = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for moment in times:
        points += [f"{moment:.6e} 0", f"{moment + KICK_WIDTH / 2:.6e} {height:.6e}", f"{moment + KICK_WIDTH:.6e} 0"]
    lines.append(f"ikick 0 tank_p pwl({' '.join(points)})")
    stop = times[-1] + (KICK_SPACING + 1) / carrier
    vectors = "v(tank_p) v(tank_n) v(xvco.peak) v(xvco.bias) v(vvar)"
    lines += [f".save {vectors}", ".control", "set num_threads=1",
              f"tran {KICK_STEP:.3e} {stop:.6e} 0 {KICK_STEP:.3e}", f"wrdata kick.dat {vectors}", "quit", ".endc"]
    return lines


@dataclasses.dataclass(frozen=True)
class BiasPoints:
    phases: np.ndarray
    tank_p: np.ndarray
    tank_n: np.ndarray
    peak: float
    bias: float
    vvar: float


def bias_points(time, tank_p, tank_n, peak, bias, vvar, edges, before, count=CYCLE_PHASES):
    """The tank's voltages at `count` phases of the last whole cycle before `before`, and the means there."""
    inside = edges[edges < before]
    if len(inside) < 3:
        raise NoiseError("no whole cycle before the first kick")
    start, stop = inside[-2], inside[-1]
    phases = 2 * math.pi * np.arange(count) / count
    moments = start + (stop - start) * phases / (2 * math.pi)
    window = (time >= inside[-3]) & (time <= stop)
    return BiasPoints(phases, np.interp(moments, time, tank_p), np.interp(moments, time, tank_n),
                      float(np.mean(peak[window])), float(np.mean(bias[window])), float(np.mean(vvar[window])))


def oscillator_noise_deck(band, vctrl, points, hold):
    """.noise of the short-circuit currents into the held tank nodes at each bias point of the cycle.

    vvar is held at its mean over the cycle, so its noise is left to the loop's part of the budget.
    With hold "bias" the tail's gate is held at its mean too: the amplitude loop, closed in the
    oscillator, holds the tail current, and its own noise is not counted. With hold "peak" the
    detector's output is held instead, so the amplitude loop keeps its operating point and its
    noise and the bias block's reach the tail as if the loop were open: a bound, not an estimate.
    """
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'ip' / 'models' / 'coil.sp'}",
             "vdd_vco vdd_vco 0 {vdd}", "vdd_bias vdd_bias 0 {vdd}", "vc_en vco_en 0 {vdd}"]
    lines += band_lines(band) + [f"vc_vctrl vctrl 0 dc {vctrl:.5f} ac 1"]
    lines += [f"vhold_p tank_p 0 dc {points.tank_p[0]:.6f}", f"vhold_n tank_n 0 dc {points.tank_n[0]:.6f}",
              f"vhold_{hold} xvco.{hold} 0 dc {getattr(points, hold):.6f}", f"vhold_vvar vvar 0 dc {points.vvar:.6f}",
              "hsense_p sense_p 0 vhold_p 1", "hsense_n sense_n 0 vhold_n 1",
              "xcoil tank_p tank_n vdd_vco coil",
              "xvco tank_p tank_n vctrl vvar iosc band0 band1 band2 band3 vco_en vdd_vco 0 vco",
              "xbias 0 0 0 0 0 0 ibias vvar_bias iosc vref_ok vdd_bias 0 bias",
              f"cvvar_bias vvar_bias 0 {VVAR_LOAD:.3e}",
              "xibias_load ibias ibias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4.27 l=0.15 nf=1 "
              "ad=0.8236 as=0.8236 pd=6.26 ps=6.26",
              ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii"]
    run = 0
    for index in range(len(points.phases)):
        lines += [f"alter vhold_p dc = {points.tank_p[index]:.6f}", f"alter vhold_n dc = {points.tank_n[index]:.6f}"]
        for output, node in (("p", "v(sense_p)"), ("n", "v(sense_n)"), ("d", "v(sense_p,sense_n)")):
            run += 1
            lines += [f"noise {node} vc_vctrl {OSC_SWEEP} 1", f"setplot noise{2 * run - 1}",
                      f"write osc_{hold}_{index}_{output}.raw"]
    lines += ["quit", ".endc"]
    return lines


def oscillator_sources(workdir, points, hold, isf_p, isf_n, carrier, freq=GRID):
    """S_phi (rad^2/Hz, one-sided, free-running) of each oscillator group at freq."""
    runs = {(index, output): read_raw(Path(workdir) / f"osc_{hold}_{index}_{output}.raw")
            for index in range(len(points.phases)) for output in "pnd"}
    sweep = runs[0, "p"]["frequency"]
    densities = {key: device_densities(vectors) for key, vectors in runs.items()}
    devices = sorted(densities[0, "p"])
    if any(sorted(value) != devices for value in densities.values()):
        raise NoiseError("the oscillator's noise runs list different devices")
    groups = {name: np.zeros_like(freq) for name in OSCILLATOR}
    negative = []
    for device in devices:
        table = {output: np.array([densities[index, output][device][0] for index in range(len(points.phases))])
                 for output in "pnd"}
        if min(np.min(value) for value in table.values()) < -1e-30:
            negative.append(device)
        correlated, uncorrelated = device_isf(isf_p, isf_n, points.phases, table["p"], table["n"], table["d"])
        path = instance_path(device)
        if path.startswith("xcoil."):
            # The coil's loss is a voltage in series with its inductance. At low offsets it moves only
            # the common level of the tank, so only its part near the carrier counts.
            density = oscillator_phase_density(freq, sweep, correlated, uncorrelated, carrier, baseband=False)
        else:
            density = oscillator_phase_density(freq, sweep, correlated, uncorrelated, carrier)
        groups[oscillator_group(path)] += density
    return groups, negative, sweep



# LOOP SOURCES

def code_nets(code, bits=5):
    if not 0 <= code < 1 << bits:
        raise NoiseError(f"code {code} does not fit {bits} bits")
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(bits))


def lock_noise_deck(code, rtrim, vctrl):
    """Pump with both switches on at the code, its bias and the filter, vctrl held at the lock level.

    The first run gives the short-circuit current into vctrl, the second the noise on vvar with the
    varactors' gate side as its load.
    """
    trim = code_nets(rtrim)
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             "vsup vdd 0 {vdd}", f"vhold vctrl 0 dc {vctrl:.5f} ac 1", "hsense sense 0 vhold 1",
             f"xbias 0 {trim} ibias vvar iosc vref_ok vdd 0 bias",
             f"cvvar vvar 0 {VVAR_LOAD:.3e} ; the varactors' gate side, estimated",
             # the oscillator's reference diode on iosc
             "xiosc_load iosc iosc 0 0 sky130_fd_pr__nfet_01v8 w=9.45 l=1 nf=2 ad=1.37 as=2.74 pd=10.9 ps=21.8",
             f"xcp vdd 0 vdd 0 vdd {code_nets(code)} {' '.join(trim.split()[2:])} ibias vctrl vdd 0 cp",
             f"xlpf vctrl 0 0 {trim} vdd 0 lpf",
             ".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii",
             f"noise v(sense) vhold {LOOP_SWEEP} 1", "setplot noise1", "write lock_vctrl.raw",
             f"noise v(vvar) vhold {LOOP_SWEEP} 1", "setplot noise3", "write lock_vvar.raw", "quit", ".endc"]
    return lines


def lock_group(path, output):
    if output == "vctrl":
        return "filter" if path.startswith("xlpf.") else "pump"
    return "bandgap" if path.startswith("xbias.xbg.") else "vvar buffer"


def filter_body_current(loop, rtrim, kelvin, freq=GRID):
    """Short-circuit current density (A^2/Hz) at vctrl of the thermal noise of R's xhigh_po units.

    The kit models the xhigh_po body as a voltage-dependent resistor, which ngspice turns into a
    noiseless behavioural source, so .noise sees only the units' ends. The units are the part of R
    that the trim does not add, R / (1 + RTRIM_STEP rtrim), in series with C1.
    """
    body = loop.r / (1 + RTRIM_STEP * rtrim)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 4 * BOLTZMANN * kelvin * body / np.abs(loop.r + 1 / (1j * omega * loop.c1)) ** 2


def loop_sources(workdir, loop, duty, rtrim, kelvin, freq=GRID):
    """S_phi (rad^2/Hz, one-sided, in the closed loop) of the pump, filter, vvar buffer and bandgap."""
    groups = {name: np.zeros_like(freq) for name in LOOP_SOURCES}
    groups["filter"] += filter_body_current(loop, rtrim, kelvin, freq)
    for output in ("vctrl", "vvar"):
        vectors = read_raw(Path(workdir) / f"lock_{output}.raw")
        sweep = vectors["frequency"]
        for device, (total, flicker) in device_densities(vectors).items():
            group = lock_group(instance_path(device), output)
            white = np.clip(total - flicker, 0, None)
            flicker = np.clip(flicker, 0, None)
            if group == "pump":
                density = gated(white, flicker, duty)
            else:
                density = white + flicker
            groups[group] += log_interpolate(freq, sweep, density)
    groups["pump"] *= control_current_gain(loop, freq)
    groups["filter"] *= control_current_gain(loop, freq)
    for name in ("vvar buffer", "bandgap"):
        groups[name] *= control_voltage_gain(loop, freq)
    return groups


# DIVIDERS AND CONVERTERS

# The nodes that time an edge on each path, single-ended or as (p, n) pairs. The CML divider and the
# converters' input pair feed both the outputs and the feedback, so the loop treats their jitter as
# it treats the oscillator's. The converters after them add to the outputs alone, and the feedback
# path (div_clk's converter and driver and the ripple /16) is compared with the reference.
EDGE_NODES = {
    "CML divider": (("ip", "in"), ("xiqbuf.di_p", "xiqbuf.di_n")),
    "output converters": ("xiqbuf.xcip.x", "xiqbuf.xcip.xb", "xiqbuf.fip", "xiqbuf.xdip.b", "xiqbuf.xdip.c",
                          "clk_i_p"),
    "feedback divider": ("xiqbuf.xcdiv.x", "xiqbuf.xcdiv.xb", "xiqbuf.gdiv", "xiqbuf.xhdiv.b", "xiqbuf.xhdiv.c",
                         "div_clk", "xtspc.clkb", "xtspc.clkd", "xtspc.clk0b", "xtspc.clk0", "xtspc.out0",
                         "xtspc.outb0", "xtspc.out1", "xtspc.outb1", "xtspc.out2", "xtspc.outb2", "xtspc.out3",
                         "xtspc.outb3", "xtspc.fbm", "fb_clk"),
}
# A node's noise at the operating point, with its driver on and in triode, integrates to kT/C.
# In the middle of an edge the driver is saturated, and short-channel devices there show up to twice
# the triode's thermal noise, so the edge's voltage variance is taken as twice the operating point's.
EDGE_NOISE_FACTOR = 2.0
DIVIDER_STOP = 14e-9
DIVIDER_JUDGE = 7e-9
DIVIDER_STEP = 2e-12
GATE_RISE = 1e-9


def edge_nodes():
    """(label, vector expression, noise output) of every listed node."""
    listed = []
    for nodes in EDGE_NODES.values():
        for node in nodes:
            if isinstance(node, tuple):
                listed.append((f"{node[0]}-{node[1]}", f"v({node[0]},{node[1]})", f"v({node[0]},{node[1]})"))
            else:
                listed.append((node, f"v({node})", f"v({node})"))
    return listed


def divider_lines(swing, carrier, running):
    """The CML divider, converters and /16 with their loads, the tank stood in for by a 50 ohm source."""
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             "vsup vdd 0 {vdd}"]
    if running:
        lines += [f"vtank_p tank_p_src 0 sin({{vdd}} {swing:.4f} {carrier:.6e} 0 0 0)",
                  f"vtank_n tank_n_src 0 sin({{vdd}} {swing:.4f} {carrier:.6e} 0 0 180)",
                  f"vgate gate_src 0 pwl(0 0 {GATE_RISE:.3e} 0 {GATE_RISE + 30e-12:.3e} {{vdd}})"]
    else:
        lines += ["vtank_p tank_p_src 0 {vdd}", "vtank_n tank_n_src 0 dc {vdd} ac 1", "vgate gate_src 0 {vdd}"]
    lines += ["rtank_p tank_p_src tank_p 50", "rtank_n tank_n_src tank_n 50", "rgate gate_src gate 100",
              "vc_trimd2 trim_high 0 {vdd}", "vc_en en 0 {vdd}",
              "xiqdiv tank_p tank_n 0 0 ip in qp qn 0 0 trim_high 0 0 trim_high en vdd 0 iqdiv",
              "xiqbuf ip in qp qn clk_i_p clk_i_n clk_q_p clk_q_n div_clk en vdd 0 iqbuf",
              "xtspc div_clk gate fb_clk state0 state1 state2 state3 vdd 0 tspc16",
              "cw_fb fb_clk 0 20f", "cfb_logic fb_clk 0 10f ; the PFD's and the logic's inputs"]
    for name in ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n"):
        lines += [f"xload_{name} {name} 0 0 vdd vdd load_{name} sky130_fd_sc_hd__clkinv_4", f"cl_{name} {name} 0 30f"]
    return lines


def divider_transient_deck(swing, carrier):
    vectors = " ".join(vector for _, vector, _ in edge_nodes())
    return divider_lines(swing, carrier, True) + [
        ".options method=trap klu", ".control", "set num_threads=1",
        f"tran {DIVIDER_STEP:.3e} {DIVIDER_STOP:.3e} 0 {DIVIDER_STEP:.3e}", f"wrdata divider.dat {vectors}",
        "quit", ".endc"]


def divider_noise_deck():
    """Integrated noise of every listed node at the dividers' operating point (no clock)."""
    # With the clock stopped, the /16's operating point failed dynamic gmin stepping in every run at ff
    # and took 94 s for the runs. Source stepping reaches it in under half the time.
    lines = divider_lines(0, 1, False) + [".options gminsteps=0", ".control", "set num_threads=1", "set sqrnoise"]
    for index, (label, _, output) in enumerate(edge_nodes()):
        lines += [f"noise {output} vtank_n dec 10 1e3 1e11", f"setplot noise{2 * index + 2}",
                  f"let total = onoise_total", f'echo "edge_noise {label} = $&total"']
    return lines + ["quit", ".endc"]


def slowest_slew(time, value, level, after):
    """The smaller of the mean rising and mean falling slew (V/s) at level, from `after` on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    slews = {}
    for sign in (1, -1):
        index = np.nonzero((sign * value[:-1] < 0) & (sign * value[1:] >= 0) & (time[1:] > after))[0]
        if len(index) < 1:
            raise NoiseError(f"no {'rising' if sign > 0 else 'falling'} edge after {after * 1e9:.1f} ns")
        slews[sign] = float(np.mean(np.abs(value[index + 1] - value[index]) / (time[index + 1] - time[index])))
    return min(slews.values())


def edge_sigma(variance, slew, factor=EDGE_NOISE_FACTOR):
    """rms time jitter of an edge from the node's operating-point noise variance (V^2) and its slew."""
    if variance < 0 or not slew > 0:
        raise NoiseError("an edge needs a noise variance and a slew")
    return math.sqrt(factor * variance) / slew


EDGE_NOISE = re.compile(r"(?m)^edge_noise\s+(\S+)\s*=\s*(\S+)\s*$")


def divider_sigmas(workdir, log, vdd):
    """{path: rms jitter in s} of the listed nodes, summed in power along each path."""
    printed = {}
    for label, value in EDGE_NOISE.findall(log):
        try:
            printed[label] = float(value)
        except ValueError:
            raise NoiseError(f"edge noise of {label} not understood: {value}") from None
    vectors = edge_nodes()
    time, values = read_columns(Path(workdir) / "divider.dat", len(vectors))
    sigma = {}
    for (label, _, _), value in zip(vectors, values):
        if label not in printed:
            raise NoiseError(f"no edge noise for {label}")
        level = 0.0 if "-" in label else vdd / 2
        sigma[label] = edge_sigma(printed[label], slowest_slew(time, value, level, DIVIDER_JUDGE))
    paths = {}
    for path, nodes in EDGE_NODES.items():
        labels = [f"{node[0]}-{node[1]}" if isinstance(node, tuple) else node for node in nodes]
        paths[path] = math.sqrt(sum(sigma[label] ** 2 for label in labels))
    return paths, sigma


def edge_sources(loop, paths, carrier, freq=GRID):
    """S_phi (rad^2/Hz, one-sided, closed loop) of the dividers' and converters' white edge jitter."""
    output_rate = carrier / 2
    return {"CML divider": edge_jitter_density(paths["CML divider"], output_rate, carrier) * highpass(loop, freq),
            "output converters": edge_jitter_density(paths["output converters"], output_rate, carrier)
            * np.ones_like(freq),
            "feedback divider": edge_jitter_density(paths["feedback divider"], loop.fref, carrier) * lowpass(loop, freq)}


# BUDGET

def budget(loop, band, vctrl, code, rtrim, workdir, reset_s):
    """Phase noise by source and integrated jitter of the locked loop at this corner.

    loop is the fitted phase_loop.Loop, band, vctrl, code and rtrim the lock's operating point and
    reset_s the PFD's reset pulse, for which both pump switches conduct in every reference cycle.
    L(f) is quoted at the oscillator (N fref); the outputs at half of it read 6.02 dB lower with the
    same jitter in seconds. Every figure is an estimate from simulated sensitivities and device
    noise.
    """
    if not isinstance(loop, phase_loop.Loop):
        raise NoiseError("the loop is not a phase_loop.Loop")
    if not (math.isfinite(vctrl) and 0 < vctrl < 1.8):
        raise NoiseError(f"vctrl = {vctrl} is not a lock level")
    if not (math.isfinite(reset_s) and 0 < reset_s < 1 / loop.fref):
        raise NoiseError(f"reset pulse {reset_s} s is not inside a reference cycle")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    carrier = loop.n * loop.fref

    # impulse sensitivity
    times = kick_times(carrier)
    simulate(workdir, "noise_kick", kick_deck(band, vctrl, times, carrier), cosh_recovers=True)
    time, (tank_p, tank_n, peak, bias, vvar) = read_columns(workdir / "kick.dat", 5)
    edges = rising_crossings(time, tank_p - tank_n)
    phases, shifts = kick_shifts(edges, times + KICK_WIDTH / 2)
    isf_p = fit_isf(phases, shifts, KICK_CHARGE)
    isf_n = isf_p.shifted(math.pi)
    running = 1 / float(np.median(np.diff(edges[edges < times[0]])))

    # device noise over the cycle
    points = bias_points(time, tank_p, tank_n, peak, bias, vvar, edges, times[0])
    simulate(workdir, "noise_osc", oscillator_noise_deck(band, vctrl, points, "bias"))
    core, negative, _ = oscillator_sources(workdir, points, "bias", isf_p, isf_n, carrier)
    free = sum(core.values())
    simulate(workdir, "noise_osc_open", oscillator_noise_deck(band, vctrl, points, "peak"))
    opened, _, _ = oscillator_sources(workdir, points, "peak", isf_p, isf_n, carrier)
    bound = (opened["amplitude loop"] + opened["oscillator bias"]) * highpass(loop, GRID)

    # pump, filter and references in lock
    simulate(workdir, "noise_lock", lock_noise_deck(code, rtrim, vctrl))
    duty = reset_s * loop.fref
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    densities = {"oscillator": free * highpass(loop, GRID)} | loop_sources(workdir, loop, duty, rtrim, kelvin)

    # dividers and converters
    swing = float(np.max(tank_p[time > KICK_START / 2]) - np.mean(tank_p[time > KICK_START / 2]))
    simulate(workdir, "noise_divider", divider_transient_deck(swing, carrier))
    log = simulate(workdir, "noise_divider_op", divider_noise_deck())
    paths, _ = divider_sigmas(workdir, log, float(setting("SIGNOFF_VDD")))
    densities |= edge_sources(loop, paths, carrier)

    sources = {name: (GRID.copy(), to_dbc(density)) for name, density in densities.items()}
    jitter = {name: jitter_ps(GRID, dbc, carrier) for name, (_, dbc) in sources.items()}
    total = sum(densities.values())
    return {"jitter_ps": jitter_ps(GRID, to_dbc(total), carrier), "jitter_by_source_ps": jitter,
            "sources": sources, "total": (GRID.copy(), to_dbc(total)), "carrier_hz": carrier,
            "free_running": (GRID.copy(), to_dbc(free)),
            "amplitude_loop_bound": (GRID.copy(), to_dbc(bound)),
            "amplitude_loop_bound_ps": jitter_ps(GRID, to_dbc(bound), carrier),
            "isf": isf_p, "kick_phases": phases, "kick_shifts": shifts, "running_hz": running,
            "duty": duty, "negative_devices": negative, "edge_sigma_s": paths, "cpu_s": dict(cpu_by_deck)}


def print_budget(result, offsets=REPORT_OFFSETS):
    """The budget's figures as `name = value` lines, and the spectra as `spectrum` lines."""
    print(f"# phase noise at {result['carrier_hz'] / 1e9:g} GHz and jitter over 10 kHz to 75 MHz: estimates from "
          "simulated sensitivities (charge kicks, .noise at bias points) and device noise, not a noise simulation")
    for name, (freq, dbc) in result["sources"].items():
        levels = " ".join(f"{np.interp(math.log(offset), np.log(freq), dbc):.1f}" for offset in offsets)
        print(f"# {name:18s} dBc/Hz at {', '.join(f'{offset:g}' for offset in offsets)} Hz: {levels}")
    for name, value in result["jitter_by_source_ps"].items():
        print(f"jitter_{name.lower().replace(' ', '_')}_ps = {value:.4g}")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    print(f"amplitude_loop_open_bound_ps = {result['amplitude_loop_bound_ps']:.4g}")
    freq, dbc = result["free_running"]
    print(f"oscillator_free_1mhz_dbc = {np.interp(math.log(1e6), np.log(freq), dbc):.4g}")
    isf = result["isf"]
    print(f"isf_rms_rad_per_fc = {isf.rms * 1e-15:.4g}")
    print(f"isf_dc_rad_per_fc = {isf.dc * 1e-15:.4g}")
    print(f"kick_running_ghz = {result['running_hz'] / 1e9:.5g}")
    print(f"pump_duty = {result['duty']:.4g}")
    # A device whose .noise reads below zero (a fully-on thick-oxide switch) is counted as silent
    print(f"negative_noise_devices = {len(result['negative_devices'])}")
    for name, seconds in result["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.4g}")
    for device in result["negative_devices"]:
        print(f"# read below zero, counted as silent: {device}")
    for name, value in result["edge_sigma_s"].items():
        print(f"edge_{name.lower().replace(' ', '_')}_fs = {value * 1e15:.4g}")
    for name, (freq, dbc) in list(result["sources"].items()) + [("total", result["total"])]:
        print(f"spectrum {name.replace(' ', '_')} " + " ".join(f"{value:.2f}" for value in dbc[::5]))
    print("spectrum_hz " + " ".join(f"{value:.4g}" for value in result["total"][0][::5]))
