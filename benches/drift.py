import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402
import ngspice_run  # noqa: E402
import preset  # noqa: E402

DriftError = ngspice_run.BenchError
setting = ngspice_run.setting
cpu_seconds = ngspice_run.cpu_seconds
instance = preset.instance

FREF = preset.FREF
TARGET = preset.TARGET
BANDS = preset.BANDS
# 5 ps is 42 steps a cycle. Every reading is mapped back through that step's trapezoidal pull
# (true_frequency), so the preset's 4 ps is not needed here.
STEP = 5e-12
WINDOW_LOW, WINDOW_HIGH = 0.40, 1.30
# The filter's hold ladder taps 17/36 of the supply, 0.85 V at 1.8 V.
HOLD_RATIO = 17 / 36
# A count window of 128 reference cycles counts the I phase, so one count is 2.34 MHz of the tank.
COUNT_CYCLES = 64
COUNT_TARGET = 2048

# EXTREMES
# The uncompensated tank falls with temperature and, while its references follow vdd, with the
# supply, so cold and low against hot and high is the widest pair. Once vvar carries a temperature
# slope and the references come from the bandgap, the two residuals may have either sign, and
# with the bandgap they do not even add from corner to corner (the note on the drift with the
# bandgap), so no three corners bound the fourth. Both diagonals are run, both ways.
@dataclass(frozen=True)
class Extreme:
    name: str
    temp: float
    vdd: float

    @property
    def hold(self):
        return HOLD_RATIO * self.vdd


EXTREMES = {extreme.name: extreme for extreme in (
    Extreme("cold_low", -40, 1.71), Extreme("hot_high", 125, 1.89),
    Extreme("cold_high", -40, 1.89), Extreme("hot_low", 125, 1.71))}
FIRST_PAIR = ("cold_low", "hot_high")
OTHER_PAIR = ("cold_high", "hot_low")
# A first pair whose vctrl leaves the window loses lock by itself, and the other diagonal, which
# could only lower the figure further, is then not run.
FAILED = 0.0

# CURVE READING
# Each band is read in a deck of its own, started near its amplitude from its extreme's search,
# because a band switch inside a deck leaves the frequency creeping for tens of ns. The first
# level is the estimate of the lock voltage, read 26 ns after the start, when the tank is within
# about 1 MHz of its settled frequency at ss. Each later level is a secant step,
# its slope held to the range of the tuning curves and its length to STEP_LIMIT (twice that for
# the first, on the guessed slope), because the varactor bias lag of a long step makes the next
# reading fall short of the settled slope. The reading ends at the first level from the second on
# that was reached by a step of at most STEP_CLOSE and lies within CLOSE of the target or on its
# other side from the level before. 8 ns after such a step the lag leaves about 0.5 MHz at ss.
# Beyond VCTRL_RANGE the varactor flattens out, so a band that needs more is reported at its end,
# which makes its margin the least by which it misses.
KVCO_GUESS = 150e6
SLOPE_RANGE = (60e6, 300e6)
SECANT_MIN = 0.03
STEP_LIMIT = 0.15
STEP_CLOSE = 0.08
CLOSE = 1.5e6
VCTRL_RANGE = (0.20, 1.50)
CURVE_WAIT = 26e-9
SECANT_WAIT = 8e-9
CURVE_CYCLES = 12
CURVE_LEVELS = 5
CURVE_SPAN = 1.2 * CURVE_CYCLES / TARGET


def true_frequency(hertz, step=STEP):
    """The tank's frequency, from one read in a transient at a fixed step.

    Trapezoidal integration maps a tank at w onto tan(w' h / 2) = w h / 2, about 0.19 % low at 5 ps
    (the preset's note on the step), which is 60 mV of vctrl here. Every reading is mapped back, so
    the band choice and the lock voltages are those of the circuit, not of the step.
    """
    return math.tan(math.pi * hertz * step) / (math.pi * step)


def simulated_frequency(hertz, step=STEP):
    return math.atan(math.pi * hertz * step) / (math.pi * step)


# CALIBRATION

def count(hertz, fref=FREF):
    """The logic's count of the I phase in its short window at the given tank frequency."""
    return int(math.floor(hertz * COUNT_CYCLES / fref))


def choose_band(frequencies, bands=BANDS):
    """The band the logic's search ends on, from (band -> Hz) at the hold level.

    The preset's band search run on the logic's counts, so a near tie goes as the logic takes it: of
    the two bracketing bands the one below the target wins only under a third of the other's
    distance in counts. A band the search visits without a finite, positive frequency fails it.
    """
    counts = {band: count(hertz) for band, hertz in frequencies.items() if math.isfinite(hertz) and hertz > 0}
    return preset.band_search(counts, COUNT_TARGET, bands)


def secant_voltage(first, second, target=TARGET):
    """vctrl for the target on the line through two (V, Hz) readings of one band."""
    (volts_a, hertz_a), (volts_b, hertz_b) = first, second
    values = (volts_a, hertz_a, volts_b, hertz_b)
    if not all(math.isfinite(value) for value in values) or volts_a == volts_b:
        raise DriftError(f"the band's two readings are missing or at one voltage: {first} {second}")
    slope = (hertz_b - hertz_a) / (volts_b - volts_a)
    if not slope > 0:
        raise DriftError(f"the band falls with vctrl: {first} {second}")
    return volts_b + (target - hertz_b) / slope


def window_margin(volts):
    """Distance of vctrl inside the pump's window, negative outside."""
    return min(volts - WINDOW_LOW, WINDOW_HIGH - volts)


def estimate_lock(frequencies, band, hold):
    """First estimate of the lock voltage of a band from the hold-level readings of one extreme.

    A band not read there is placed between its read neighbours, or by the band step beyond them.
    """
    bands = sorted(frequencies)
    if not bands:
        raise DriftError("no band was read")
    if band in frequencies:
        hertz = frequencies[band]
    elif len(bands) == 1:
        raise DriftError(f"band {band} is not read and one band gives no step")
    else:
        hertz = float(np.interp(band, bands, [frequencies[item] for item in bands]))
        if band < bands[0] or band > bands[-1]:
            end = bands[:2] if band < bands[0] else bands[-2:]
            step = (frequencies[end[1]] - frequencies[end[0]]) / (end[1] - end[0])
            near = end[0] if band < bands[0] else end[1]
            hertz = frequencies[near] + step * (band - near)
    volts = hold + (TARGET - hertz) / KVCO_GUESS
    return float(np.clip(volts, *VCTRL_RANGE))


def lock_from_readings(readings, target=TARGET):
    """vctrl for the target from a band's (V, Hz) readings in the order read.

    The line through the last two is taken, and a voltage beyond VCTRL_RANGE is held at its end.
    Where the last two do not rise, the band must sit at an end of the range with the target beyond.
    """
    if len(readings) < 2:
        raise DriftError(f"a band needs two readings, found {readings}")
    (volts_a, hertz_a), (volts_b, hertz_b) = readings[-2:]
    low, high = VCTRL_RANGE
    if math.isfinite(hertz_b) and volts_a != volts_b and not (hertz_b - hertz_a) / (volts_b - volts_a) > 0:
        if math.isclose(volts_b, high, abs_tol=1e-4) and hertz_b < target:
            return high
        if math.isclose(volts_b, low, abs_tol=1e-4) and hertz_b > target:
            return low
    return float(np.clip(secant_voltage(readings[-2], readings[-1], target), low, high))


# DECKS

SUPPLIES = ("vdd_vco", "vdd_bias", "vdd_div")


def harness(extreme, band, vctrl, start, hold_midpoint=False):
    """The oscillator with its coil, the bias block and the CML divider, loaded as in the vco bench."""
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'ip' / 'models' / 'coil.sp'}", "",
             # These follow the header's own .temp and vdd, and the later line wins in ngspice.
             f".temp {extreme.temp:g}", f".param vdd={extreme.vdd:g}", ""]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES]
    lines += [f"vc_band{bit} band{bit} 0 {extreme.vdd * level:g}" for bit, level in enumerate(preset.bits(band, 4))]
    lines += [f"vc_vctrl vctrl 0 {vctrl:.5f}", "vc_en en 0 {vdd}"]

    # bias iosc feeds the oscillator's iref where both blocks have the port
    nets = {"outp": "tank_p", "outn": "tank_n", "vctrl": "vctrl", "vvar": "vvar", "iref": "iosc",
            "band0": "band0", "band1": "band1", "band2": "band2", "band3": "band3", "en": "en",
            "vdd": "vdd_vco", "vss": "0"}
    has_iref = "iref" in preset.netlist_ports("vco")
    has_iosc = "iosc" in preset.netlist_ports("bias")
    if has_iref != has_iosc:
        raise DriftError("the oscillator's iref and the bias block's iosc must come together")
    lines += ["xcoil tank_p tank_n vdd_vco coil", instance("xvco", "vco", nets)]
    nets = {"pd": "0", "ibias": "ibias", "vvar": "vvar", "iosc": "iosc", "vref_ok": "vref_ok",
            "vdd": "vdd_bias", "vss": "0"} | {f"rtrim{bit}": "0" for bit in range(5)}
    lines += [instance("xbias", "bias", nets),
              "xibload ibias ibias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=5.68 l=0.15 nf=2 "
              "ad=0.82 as=1.65 pd=6.26 ps=12.5",
              "cw_vref_ok vref_ok 0 5f"]

    # CML divider in run mode at mid trim codes, outputs loaded as by its converters
    nets = {"inp": "tank_p", "inn": "tank_n", "ref_byp": "0", "bypass": "0", "ip": "div_ip",
            "in": "div_in", "qp": "div_qp", "qn": "div_qn", "en": "vdd_div", "vdd": "vdd_div", "vss": "0"}
    nets |= {f"trim{kind}{bit}": "vdd_div" if bit == 2 else "0" for kind in "dq" for bit in range(3)}
    lines += [instance("xdiv", "iqdiv", nets)]
    lines += [f"cload_{name} div_{name} 0 20f" for name in ("ip", "in", "qp", "qn")]
    lines += ["cw_divp tank_p 0 10f", "cw_divn tank_n 0 10f"]
    # The kit's xhigh_po voltage fit gives the oscillator's mid-supply divider a false root below
    # ground. The plain operating point found it once, at ff and 125 C in band 6, and a nodeset at
    # vdd/2 found it at ss and 125 C in band 7. Held at vdd/2 until the transient starts, the node
    # walked down to it at ss and 125 C, so that hold is only the retry after a false root.
    held = " v(xvco.vmid)={vdd/2}" if hold_midpoint else ""
    lines += [".nodeset v(vvar)={0.625*vdd}", preset.start_line(start) + held,
              # as in the preset: 0.1 nS of gmin keeps the varactor's cosh in range in the operating point
              ".options method=trap gmin=1e-10 klu"]
    return lines


MIDPOINT = re.compile(r"^xvco\.vmid\s+(\S+)\s*$", re.M)


class FalseRoot(DriftError):
    pass


def run_deck(name, extreme, build):
    """Run the deck that build(hold_midpoint) gives, again with the mid-supply node held where the
    operating point found its false root."""
    try:
        log = preset.run(name, build(False))
        check_midpoint(name, log, extreme)
    except FalseRoot as error:
        print(f"{error}; run again with the node held at vdd/2")
        log = preset.run(name, build(True))
        check_midpoint(name, log, extreme)
    return log


def check_midpoint(name, log, extreme):
    """The operating point must put the oscillator's mid-supply node near half the supply."""
    found = MIDPOINT.findall(log)
    try:
        volts = float(found[0])
    except (IndexError, ValueError):
        raise DriftError(f"{name}: the operating point does not give xvco.vmid") from None
    if not 0.3 < volts / extreme.vdd < 0.7:
        raise FalseRoot(f"{name}: the operating point put xvco.vmid at {volts:.3f} V, a false root")


def check_held_midpoint(name, time, midpoint, stop, extreme):
    """The mid-supply node must stay near half the supply until stop.

    A start that overshoots its swing at 125 C can pump the off bank switches' junctions and walk
    the node down to the false root within tens of ns, which moves the band by tens of MHz.
    """
    inside = midpoint[time <= stop]
    if len(inside) < 2 or not (0.3 < np.min(inside) / extreme.vdd and np.max(inside) / extreme.vdd < 0.7):
        low = float(np.min(inside)) if len(inside) else math.nan
        raise DriftError(f"{name}: xvco.vmid fell to {low:.3f} V during the readings")


def search(extreme):
    """The logic's band search at the hold level of one extreme, inside one transient.

    Returns each read band's frequency and the tank's state at the end of the last reading.
    """
    name = f"search_{extreme.name}"
    vectors = preset.search_vectors()
    control = preset.search_control(name, extreme.vdd, step=STEP, target=simulated_frequency(TARGET))
    written = f"wrdata {name}.dat {' '.join(vectors)}"
    if written not in control:
        raise DriftError(f"{name}: the search deck does not write its waveform as expected")
    control[control.index(written)] = f"{written} v(xvco.vmid)"
    log = run_deck(name, extreme, lambda held: harness(extreme, BANDS >> 1, extreme.hold, preset.Start(
        preset.START_SWING), held) + [f".save {' '.join(vectors)} v(xvco.vmid)"] + control)

    printed = preset.search_printed(log, name)
    time, values = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", len(vectors) + 1)
    midpoint, values = values[-1], values[:-1]
    edges = loopmeas.rising_edges(time, values[0] - values[1], 0.0)
    # the bands the search visits depend on the deck's own raw readings against the raw target
    readings = preset.replay_search(printed, edges, name, simulated_frequency(TARGET))
    stop = preset.search_start(len(readings) - 1) + preset.SEARCH_WINDOW
    check_held_midpoint(name, time, midpoint, stop, extreme)
    return {band: true_frequency(hertz) for band, hertz in readings}, preset.read_start(time, values, edges, stop)


def read_time(slot):
    return CURVE_WAIT + slot * (CURVE_SPAN + SECANT_WAIT)


def curve_control(name, first, step=STEP, target=simulated_frequency(TARGET)):
    """Control lines of a band's deck: a reading at each level, then a secant step, until close."""
    low, high = VCTRL_RANGE
    lines = [".control", "set num_threads=1", f"let target = {target:.6e}", f"let level = {first:.6f}",
             "let last_level = level", "let last_hz = 0", "let slot = 0", f"let tread = {read_time(0):.5e}",
             f"stop when time > {read_time(0) + CURVE_SPAN:.5e}",
             f"tran {step} {read_time(CURVE_LEVELS) + 10e-9:.5e} 0 {step}",
             f"while slot < {CURVE_LEVELS}",
             "  meas tran edge_a when v(tank_p)=v(tank_n) rise=1 td=$&tread",
             f"  meas tran edge_b when v(tank_p)=v(tank_n) rise={CURVE_CYCLES + 1} td=$&tread",
             f"  let hz = {CURVE_CYCLES}/(edge_b - edge_a)",
             '  echo "curve_read $&slot $&level $&hz"',
             # close, or the last two levels bracket the target, after a short step
             f"  if slot > 0 and abs(level - last_level) <= {STEP_CLOSE}",
             f"    if abs(target - hz) < {CLOSE:.3e} or (hz - target)*(last_hz - target) <= 0", "      break", "    end",
             "  end",
             f"  let slope = {KVCO_GUESS:.6e}",
             "  if slot > 0", "    let slope = (hz - last_hz)/(level - last_level)", "  end",
             f"  if slope < {SLOPE_RANGE[0]:.6e}", f"    let slope = {SLOPE_RANGE[0]:.6e}", "  end",
             f"  if slope > {SLOPE_RANGE[1]:.6e}", f"    let slope = {SLOPE_RANGE[1]:.6e}", "  end",
             "  let delta = (target - hz)/slope",
             f"  if abs(delta) < {SECANT_MIN} and slot = 0",
             "    if delta < 0", f"      let delta = -{SECANT_MIN}", "    else", f"      let delta = {SECANT_MIN}", "    end",
             "  end",
             # the first step rests on the guessed slope alone, and may be twice as long
             f"  let limit = {STEP_LIMIT}", "  if slot = 0", f"    let limit = {2 * STEP_LIMIT}", "  end",
             "  if delta > limit", "    let delta = limit", "  end",
             "  if delta < -limit", "    let delta = -limit", "  end",
             "  let next = level + delta",
             f"  if next > {high}", f"    let next = {high}", "  end",
             f"  if next < {low}", f"    let next = {low}", "  end",
             # Held at an end, the first step turns inwards, and a later one that would stay there
             # or go back to the level before ends the reading.
             "  if slot > 0 and (abs(next - level) < 1e-4 or abs(next - last_level) < 1e-4)", "    break", "  end",
             "  if abs(next - level) < 1e-4",
             f"    if level > {(low + high) / 2}", f"      let next = level - {SECANT_MIN}", "    else",
             f"      let next = level + {SECANT_MIN}", "    end",
             "  end",
             "  let last_level = level", "  let last_hz = hz", "  let level = next", "  let slot = slot + 1",
             f"  if slot < {CURVE_LEVELS}",
             "    alter vc_vctrl dc = $&level",
             f"    let tread = tread + {CURVE_SPAN + SECANT_WAIT:.5e}",
             f"    let tstop = tread + {CURVE_SPAN:.5e}",
             "    delete all", "    stop when time > $&tstop", "    resume",
             "  end",
             "end", f"wrdata {name}.dat {' '.join(DECK_VECTORS)}", "quit", ".endc"]
    return lines


DECK_VECTORS = ["v(tank_p)", "v(tank_n)", "v(vctrl)"] + [f"v({node})" for node in preset.LOOP_NODES] + ["v(xvco.vmid)"]


CURVE_READ = re.compile(r"^curve_read\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def lock_voltage(extreme, band, first, start):
    """vctrl that holds the target in a band at one extreme, the (V, Hz) readings it came from, and
    the tank's state after the last of them."""
    name = f"band{band:02d}_{extreme.name}"
    control = curve_control(name, first)
    log = run_deck(name, extreme, lambda held: harness(extreme, band, first, start, held)
                   + [f".save {' '.join(DECK_VECTORS)}"] + control)
    printed = []
    for slot, level, hertz in CURVE_READ.findall(log):
        try:
            printed.append((int(round(float(slot))), float(level), float(hertz)))
        except ValueError:
            raise DriftError(f"{name}: reading not understood: {slot} {level} {hertz}") from None
    if len(printed) < 2 or [slot for slot, _, _ in printed] != list(range(len(printed))):
        raise DriftError(f"{name}: the deck's readings are missing or out of order: {printed}")
    if abs(printed[0][1] - first) > 1e-5:
        raise DriftError(f"{name}: the deck started at {printed[0][1]} V, not {first:.6f} V")

    # Each reading again on the waveform, at the level the waveform holds there
    time, values = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / f"{name}.dat", len(DECK_VECTORS))
    tank_p, tank_n, vctrl = values[:3]
    edges = loopmeas.rising_edges(time, tank_p - tank_n, 0.0)
    readings = []
    for slot, level, hertz in printed:
        own = preset.cycles_frequency(edges, read_time(slot), CURVE_CYCLES)
        if not math.isclose(own, hertz, rel_tol=1e-5):
            raise DriftError(f"{name}: level {slot} read {hertz / 1e9:.6f} GHz in the deck, {own / 1e9:.6f} GHz on the waveform")
        held = vctrl[(time >= read_time(slot)) & (time <= read_time(slot) + CURVE_SPAN)]
        if len(held) < 2 or np.ptp(held) > 1e-6 or abs(held[0] - level) > 1e-5:
            raise DriftError(f"{name}: vctrl is not held at the printed {level:.6f} V while level {slot} is read")
        readings.append((float(held[0]), true_frequency(own)))
    last = read_time(len(printed) - 1) + CURVE_SPAN
    check_held_midpoint(name, time, values[-1], last, extreme)
    state = preset.read_start(time, [tank_p, tank_n] + values[3:-1], edges, last)
    return lock_from_readings(readings), readings, state


# BENCH

def drift_figures(bands, locks, pairs):
    """Figures of every pair both ways.

    bands maps each extreme to the band its calibration chose, and locks maps (band, extreme) to the
    vctrl that holds the target there. The margin of a direction is the worst of its two voltages.
    Returns the figures and the direction of the worst margin, as (calibrated, held).
    """
    figures, margins = {}, {}
    for pair in pairs:
        for calibrated, held in (pair, pair[::-1]):
            band = bands[calibrated]
            own, moved = locks[(band, calibrated)], locks[(band, held)]
            if not (math.isfinite(own) and math.isfinite(moved)):
                raise DriftError(f"band {band} has no lock voltage at {calibrated} or {held}")
            figures[f"band_{calibrated}"] = band
            figures[f"vctrl_{calibrated}"] = own
            figures[f"vctrl_{calibrated}_at_{held}"] = moved
            margins[(calibrated, held)] = min(window_margin(own), window_margin(moved))
    if not margins or not all(math.isfinite(value) for value in margins.values()):
        raise DriftError(f"the margins are missing or not finite: {margins}")
    worst = min(margins, key=lambda key: margins[key])
    figures["drift_margin_v"] = margins[worst]
    return figures, worst


def searched_band(searched, starts, name):
    searched[name] = search(EXTREMES[name])
    frequencies, starts[name] = searched[name]
    read = ", ".join(f"{band} {hertz / 1e9:.5f}" for band, hertz in sorted(frequencies.items()))
    print(f"search at {name} ({EXTREMES[name].temp:g} C, {EXTREMES[name].vdd:g} V, hold "
          f"{EXTREMES[name].hold:.4f} V): GHz by band {read}; band {choose_band(frequencies)}")
    return choose_band(frequencies)


def run_pairs(pairs, bands, locks, starts, searched):
    """Each extreme's search, then every band a pair chose read at both of its extremes, each from
    the state of its own extreme's search."""
    for pair in pairs:
        for name in pair:
            if name not in bands:
                bands[name] = searched_band(searched, starts, name)
    for pair in pairs:
        for band in sorted({bands[name] for name in pair}):
            for name in pair:
                if (band, name) not in locks:
                    extreme = EXTREMES[name]
                    guess = estimate_lock(searched[name][0], band, extreme.hold)
                    locks[(band, name)], readings, _ = lock_voltage(extreme, band, guess, starts[name])
                    read = ", ".join(f"{volts:.4f} V {hertz / 1e9:.5f} GHz" for volts, hertz in readings)
                    print(f"band {band} at {name}: {read}; {locks[(band, name)]:.4f} V for {TARGET / 1e9:g} GHz")


def measure():
    """Both pairs both ways, the other one only where the first stays inside the window."""
    bands, locks, starts, searched = {}, {}, {}, {}
    run_pairs([FIRST_PAIR], bands, locks, starts, searched)
    figures, worst = drift_figures(bands, locks, [FIRST_PAIR])
    if figures["drift_margin_v"] < FAILED:
        print("the first pair leaves the window by itself, so the other diagonal is not run")
        return figures | {"pairs_run": 1}, worst
    run_pairs([FIRST_PAIR, OTHER_PAIR], bands, locks, starts, searched)
    figures, worst = drift_figures(bands, locks, [FIRST_PAIR, OTHER_PAIR])
    return figures | {"pairs_run": 2}, worst


def main():
    figures, worst = measure()
    print(f"worst: calibrated at {worst[0]}, held at {worst[1]}")
    figures["cpu_s"] = cpu_seconds()
    ngspice_run.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (DriftError, loopmeas.MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
