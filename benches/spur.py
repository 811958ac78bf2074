"""Reference spur: the transistor PFD, pump, bias and filter held in lock, with the corner's fitted oscillator gain."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402
import preset  # noqa: E402
import rccal_trim  # noqa: E402
from feedback_stage import feedback_stage  # noqa: E402
from ngspice_run import BenchError, cpu_seconds, print_figures, run, setting  # noqa: E402

FREF = preset.FREF
PERIOD = 1 / FREF
REF_AT = 3e-9
PD_BEFORE = 1e-9
EDGE = 40e-12
SUPPLIES = ("vdd_cp", "vdd_div", "vdd_load")

# HOLDING THE LOCK
# In lock the loop holds the feedback edge where the pump's net charge over a cycle is zero, and the
# ripple moves that edge by only Kvco A / (N fref) of a feedback cycle (a few fs for 1 mV), so a
# settled loop's feedback is a clock at a fixed phase. Closing the loop through the behavioural
# oscillator reaches that phase only on the loop's tail of 200 to 300 ns, and every picosecond left
# of it puts Icp x 1 ps (about 0.5 fC) a cycle on the shunt capacitance, whose fundamental at fref
# (about 0.16 mV) is of the order of the ripple itself. The bench therefore drives the feedback from
# a clock of the reference's period through the divider's own output stage, finds the phase of zero
# net charge by a secant search over short runs, and reads the ripple in a longer run at that phase.
SEARCH_CYCLES = 6
FIRST_SHIFT = 120e-12
SECOND_SHIFT = 10e-12
SEARCH_RUNS = 6
# Near lock the ripple's fundamental moves about 2 % per ps of feedback phase (tt), and the net
# charge of single cycles scatters by about 0.02 fC (0.04 ps) in the simulator, so the phase of zero
# net charge is found to 0.1 ps and the ripple run's own net charge is averaged over four cycles.
PHASE_TOLERANCE = 0.1e-12
SEARCH_AVERAGE = 2
RIPPLE_AVERAGE = 4
# The ripple run is lengthened once if its last two periods disagree.
RIPPLE_CYCLES = (16, 32)
PERIODIC_TOLERANCE = 0.02
# A floor far under any spur of interest (-125 dBc at 160 MHz/V), so that a ripple of zero can pass.
PERIODIC_FLOOR = 1e-6
# The steps follow the local error, with chgtol at 1e-16 so that the switches' charge in each pulse is
# checked and trtol at 2 for the edges. At the default reltol the fundamental of single periods
# scatters by about 1 % and 0.03 rad from one period to the next (0.05 % at 1e-4), which the check of
# the last two periods would read as a ripple still moving, so the ripple run takes the tighter reltol
# at twice the CPU. The phase of zero net charge comes out the same at both, within 0.03 fC a cycle.
MAX_STEP = 100e-12
TOLERANCES = "chgtol=1e-16 trtol=2"
RIPPLE_TOLERANCES = "chgtol=1e-16 trtol=2 reltol=1e-4"


# MEASUREMENT

def fundamental(time, value, frequency, start, periods):
    """Complex amplitude of value at frequency, the Fourier coefficient over `periods` whole periods from start.

    The waveform is taken as linear between the simulator's own points, and each piece is integrated
    exactly. A rule such as the trapezoid's on uneven steps leaves a share of the mean level (about
    0.8 V against a ripple of a few mV) in the result. Harmonics and subharmonics of whole periods drop
    out. A drift of the mean does not, which is why the bench first holds the net charge a cycle near
    zero. The ripple's amplitude is abs() of the result.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 8:
        raise BenchError("the waveform is missing or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the waveform's time axis does not rise")
    if not frequency > 0 or int(periods) != periods or periods < 1:
        raise BenchError(f"a fundamental needs a positive frequency and whole periods, got {frequency} and {periods}")
    stop = start + periods / frequency
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise BenchError(f"the window {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.r_[start, time[inside], stop]
    if len(points) < 8 * periods:
        raise BenchError(f"{len(points)} points over {periods} periods are too few for a fundamental")
    samples = np.interp(points, time, value)

    # Over a piece of length h from t0, with a = j w h: the integral of a linear value times
    # exp(-j w t) is h exp(-j w t0) (v0 (A0 - A1) + v1 A1).
    omega = 2 * math.pi * frequency
    width = np.diff(points)
    a = 1j * omega * width
    small = np.abs(a) < 1e-3
    safe = np.where(small, 1.0, a)
    whole = np.where(small, 1 - a / 2 + a ** 2 / 6, (1 - np.exp(-safe)) / safe)
    ramp = np.where(small, 0.5 - a / 3 + a ** 2 / 8, (1 - np.exp(-safe) * (1 + safe)) / safe ** 2)
    pieces = width * np.exp(-1j * omega * (points[:-1] - start)) * (samples[:-1] * (whole - ramp) + samples[1:] * ramp)
    return complex(np.sum(pieces) * 2 / (stop - start))


def sideband_dbc(kvco, amplitude, frequency):
    """Narrowband FM: a ripple of amplitude A at fm puts each sideband at Kvco A / (2 fm) of the carrier."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise BenchError(f"the oscillator gain {kvco} is not a positive number")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise BenchError(f"the ripple amplitude {amplitude} is not a positive number")
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"the ripple frequency {frequency} is not a positive number")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


def periods_mismatch(time, value, frequency, stop):
    """The last two whole periods before stop: their fundamentals' difference over the last one's amplitude."""
    last = fundamental(time, value, frequency, stop - 1 / frequency, 1)
    before = fundamental(time, value, frequency, stop - 2 / frequency, 1)
    return abs(last - before) / max(abs(last), PERIODIC_FLOOR)


def local_gain(curve, volts):
    """Slope of the tuning curve at volts, from the parabola through its three nearest points."""
    levels, hertz = preset.check_curve(curve)
    if len(levels) < 3 or not levels[0] <= volts <= levels[-1]:
        raise BenchError(f"{volts} V is outside the tuning curve {curve}")
    nearest = np.sort(np.argsort(np.abs(levels - volts))[:3])
    a, b, _ = np.polyfit(levels[nearest], hertz[nearest], 2)
    return float(2 * a * volts + b)


def lag_ratio(step_fraction, step_tau, frequency):
    """Gain of the fitted oscillator at frequency over its static gain: a fast part and a lagging part."""
    if not (0 <= step_fraction < 1 and step_tau > 0):
        raise BenchError(f"the oscillator's step fit ({step_fraction}, {step_tau}) is not usable")
    return abs(1 - step_fraction + step_fraction / (1 + 2j * math.pi * frequency * step_tau))


def secant(shifts, charges):
    """The feedback shift of zero net charge from the last two (shift, charge) readings.

    A feedback edge that comes later leaves the up pulse longer, so the charge must rise with the shift.
    """
    if len(shifts) < 2 or len(shifts) != len(charges):
        raise BenchError("the lock search needs two readings")
    (shift_a, shift_b), (charge_a, charge_b) = shifts[-2:], charges[-2:]
    if shift_a == shift_b:
        raise BenchError("the lock search read one shift twice")
    slope = (charge_b - charge_a) / (shift_b - shift_a)
    if not slope > 0:
        raise BenchError(f"the net charge moves {slope * 1e-12:.3g} C per ps of feedback delay, not up with it")
    return shift_b - charge_b / slope, slope


# DECKS

def cycle_start(cycle):
    """The quiet point a quarter period before the reference source's cycle-th edge."""
    return REF_AT + cycle * PERIOD - PERIOD / 4


def spur_deck(fit, trim, shift, cycles, name, tolerances=TOLERANCES):
    """PFD, pump, bias and filter from a reset, the reference through a kit buffer and refbuf, the
    feedback from a clock `shift` after the reference source through the divider's output stage."""
    controls = {"bias_pd": 0, "hold0": 0, "hold1": 0, "cp_en": 1} | {f"icp{index}": bit for index, bit in enumerate(preset.bits(fit.code, 5))}
    controls |= {f"rtrim{index}": bit for index, bit in enumerate(rccal_trim.bits(trim))}
    release = REF_AT - PD_BEFORE
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}", "", f".param fref={FREF}"]
    lines += [f"v{supply} {supply} 0 {{vdd}}" for supply in SUPPLIES]
    lines += [f"vc_{control} {control} 0 {{{level}*vdd}}" for control, level in controls.items()]
    # The pump is enabled and idle in the operating point, as it is long before lock, and pd holds
    # the PFD in reset until just before the first edges.
    lines += [f"vc_pd pd 0 pwl(0 {{vdd}} {release:.5e} {{vdd}} {release + 50e-12:.5e} 0)"]

    # CLOCKS
    lines += [f"vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_AT:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.9e})",
              "rrefsrc refsrc ref_in 50",
              "xrefdrv ref_in 0 0 vdd_load vdd_load ref_clk sky130_fd_sc_hd__buf_4"]
    # The last toggle stage's output falls where fb_clk is to rise.
    lines += [f"vfbsrc fbsrc 0 pulse({{vdd}} 0 {REF_AT + shift:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.9e})",
              "rfbsrc fbsrc out3 50"] + feedback_stage("out3", "fb_clk", "vdd_div")

    # BLOCKS
    nets = {"ref_clk": "ref_clk", "ref_d": "ref_d", "ref_logic": "ref_logic", "fb_clk": "fb_clk", "pd": "pd",
            "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "pwin": "pwin", "pwin_clr": "0", "en": "cp_en",
            "ibias": "ibias", "vctrl": "vctrl", "vvar": "vvar", "hold0": "hold0", "hold1": "hold1", "vdd": "vdd_cp", "vss": "0"}
    nets |= {f"icp{index}": f"icp{index}" for index in range(5)} | {f"rtrim{index}": f"rtrim{index}" for index in range(5)}
    if "pd" not in preset.netlist_ports("pfd"):
        raise BenchError("the PFD has no pd input, so the run cannot start from its reset")
    lines += [preset.instance("xrefbuf", "refbuf", nets), preset.instance("xpfd", "pfd", nets),
              preset.instance("xcp", "cp", nets | {"vctrl": "cp_out"}),
              preset.instance("xbias", "bias", nets | {"pd": "bias_pd", "iosc": "iosc", "vref_ok": "vref_ok"}),
              preset.instance("xlpf", "lpf", nets)]
    # The pump's charge is read through a sense source on its output.
    lines += ["vsense cp_out vctrl 0"]

    # LOADS
    # The oscillator's measured vctrl load, the top level's wires and the logic's inputs
    lines += [f"cvco_vctrl vctrl 0 {fit.vctrl_load:.4e}", "cw_vctrl vctrl 0 15f", "cw_vvar vvar 0 10f",
              "cw_ibias ibias 0 12f", "cw_ref_d ref_d 0 8f", "cw_fb_clk fb_clk 0 20f", "cfb_logic fb_clk 0 10f",
              "cref_logic ref_logic 0 20f", "cpwin pwin 0 5f"] + [f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")]

    stop = cycle_start(cycles + 1) + 0.2e-9
    save = "v(ref_d) v(fb_clk) v(vctrl) i(vsense)"
    lines += [f".ic v(vctrl)={fit.vlock:.5f}", f".options method=trap klu {tolerances}", f".save {save}",
              ".control", "set num_threads=1", f"tran 5p {stop:.5e} 0 {MAX_STEP:.3e}", f"wrdata {name}.dat {save}",
              "quit", ".endc"]
    return lines


def lock_run(fit, trim, shift, cycles, name, average, tolerances=TOLERANCES):
    """Run the deck; its waveform, the net charge a cycle over the last `average` cycles and the edge
    phase at the PFD over the last two."""
    run(name, spur_deck(fit, trim, shift, cycles, name, tolerances))
    time, (ref_d, fb, vctrl, current) = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", 4)
    half = float(setting("SIGNOFF_VDD")) / 2
    begin, end = cycle_start(cycles - 1), cycle_start(cycles + 1)
    # ngspice gives the current from the pump into the filter through vsense as positive.
    charge = loopmeas.average(time, current, cycle_start(cycles + 1 - average), end) * PERIOD
    ref_edges = loopmeas.rising_edges(time, ref_d, half)
    fb_edges = loopmeas.rising_edges(time, fb, half)
    ref_edges = ref_edges[(ref_edges > begin) & (ref_edges < end)]
    fb_edges = fb_edges[(fb_edges > begin) & (fb_edges < end)]
    if len(ref_edges) != 2 or len(fb_edges) != 2:
        raise BenchError(f"{name}: {len(ref_edges)} reference and {len(fb_edges)} feedback edges in the last two cycles")
    phase = float(np.mean(fb_edges - ref_edges))
    return time, vctrl, charge, phase


def find_lock(fit, trim):
    """Secant search for the feedback shift of zero net charge; (shift, slope, readings)."""
    shifts, charges, phases = [], [], []
    shift = FIRST_SHIFT
    for index in range(SEARCH_RUNS):
        _, _, charge, phase = lock_run(fit, trim, shift, SEARCH_CYCLES, f"spur_search{index}", SEARCH_AVERAGE)
        shifts.append(shift)
        charges.append(charge)
        phases.append(phase)
        if index == 0:
            # The next run puts the edges together at the PFD, or just apart if they already are.
            shift = shift - phase if abs(phase) > SECOND_SHIFT / 2 else shift + SECOND_SHIFT
            continue
        shift, slope = secant(shifts, charges)
        if abs(shift - shifts[-1]) < PHASE_TOLERANCE:
            return shift, slope, list(zip(shifts, charges, phases))
    raise BenchError(f"the lock search did not settle in {SEARCH_RUNS} runs: {list(zip(shifts, charges))}")


def spur():
    fit = preset.preset()
    trim = rccal_trim.trim_code("spur_rccal")
    preset_cpu = cpu_seconds()

    shift, slope, readings = find_lock(fit, trim)
    for cycles in RIPPLE_CYCLES:
        time, vctrl, charge, phase = lock_run(fit, trim, shift, cycles, f"spur_ripple{cycles}", RIPPLE_AVERAGE, RIPPLE_TOLERANCES)
        end = cycle_start(cycles + 1)
        mismatch = periods_mismatch(time, vctrl, FREF, end)
        if mismatch <= PERIODIC_TOLERANCE:
            break
    else:
        raise BenchError(f"vctrl's last two periods differ by {mismatch:.3f} of the ripple after {cycles} cycles")
    residual = charge / slope
    if abs(residual) > PHASE_TOLERANCE:
        raise BenchError(f"the ripple run is {residual * 1e12:.3f} ps from the phase of zero net charge")

    ripple = fundamental(time, vctrl, FREF, end - 2 * PERIOD, 2)
    last = (time >= end - PERIOD) & (time <= end)
    # The spur grows with the gain, so the larger of the curve's slope at the lock level and
    # calibration's 0.65 to 1.05 V reading is taken. The fitted lag would lower the gain at fref
    # (kvco_lag_ratio) and is left out.
    static_gain = local_gain(fit.curve, fit.vlock)
    kvco = max(static_gain, fit.kvco)
    printed = {"ref_spur_dbc": sideband_dbc(kvco, abs(ripple), FREF), "ripple_mv": abs(ripple) * 1e3,
               "ripple_pp_mv": float(np.ptp(vctrl[last])) * 1e3, "kvco_mhz_per_v": kvco / 1e6,
               "kvco_lock_mhz_per_v": static_gain / 1e6, "kvco_cal_mhz_per_v": fit.kvco / 1e6,
               "kvco_lag_ratio": lag_ratio(fit.step_fraction, fit.step_tau, FREF),
               "band": fit.band, "code": fit.code, "rtrim_code": trim, "vlock": fit.vlock,
               "vctrl_load_pf": fit.vctrl_load * 1e12, "static_offset_ps": phase * 1e12,
               "charge_slope_ua": slope * 1e6, "residual_ps": residual * 1e12, "periods_mismatch": mismatch,
               "ripple_cycles": cycles, "search_runs": len(readings)}
    print_figures(printed)
    print(f"preset_cpu_s = {preset_cpu:.1f}\nlock_cpu_s = {cpu_seconds() - preset_cpu:.1f}\ncpu_s = {cpu_seconds():.1f}")


def main():
    try:
        spur()
    except (BenchError, loopmeas.MeasureError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
