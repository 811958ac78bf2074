"""Loop design point: pump current and filter from the measured oscillator, pump and filter.

Pump and filter map onto the perfect second-order loop F(s) = (1 + tau2 s)/(tau1 s) of Lindsey,
Synchronization Systems in Communication and Control, sections 4-3 and 4-6:

    tau2 = R C1                      K/tau1 = g Icp Kvco / (N (C1 + C2))   (Kvco in Hz/V)
    r = K tau2^2 / tau1 = g Icp Kvco R tau2 / N x C1 / (C1 + C2)
    damping = sqrt(r) / 2            W_L = (1 + r) / (2 tau2)               (two-sided, Hz)

C2 is everything on vctrl besides C1: the shunt MIM, the oscillator's varactors and n-wells, the
pump's output and the wires. It adds a pole near b / tau2 with b = C1 / C2 = 40. g is the pump's
small-signal delivered charge gain at the codes calibration picks times the oscillator's gain at
the loop's frequencies over its static slope; calibration counts only the static slope, so g is a
design constant measured on the benches. tau2 is trimmed to 0.25 us at every corner (rccal), so
R = tau2 / C1, and the pump's unit current times R is fixed by the reference. r is fixed at r0 = 4
at the slow corner, in the band that holds 4.8 GHz. The pump's sampling at the reference is taken
as a delay of half a reference period.

Calibration sets the pump code from D, the oscillator's slope where the loop locks as an I-phase
count over 0.4 V and 256 reference cycles, D = Kvco x 0.4 V x 256 / (2 fref), as
code = round(KCODE / D) - 9. The logic takes D from the parabola through its counts at the 0.65,
0.85 and 1.05 V holds, at the level where that parabola reaches the target, so Kvco here is the
oscillator's local slope (the vco bench's) and not the 0.65 to 1.05 V average.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

N = 32
B = 40
R0 = 4.0
FREF = 150e6
LOGIC_PERIOD = 2 / FREF

# TIME-CONSTANT TRIM
# The logic's count target for the rccal timing, in logic cycles.
RC_TARGET = 84

# DESIGN VALUES
# Each is replaced by its bench measurement where the design point is computed from runs. C1 is
# its tt value (36 pF of MIM); R is trimmed so that R C1 is TAU2 at every corner.
TAU2 = 0.25e-6
C1 = 36e-12
R = TAU2 / C1
C2 = C1 / B
# The pump's small-signal gain, worst of codes 12, 17, 22 and 28 of the slope of net charge within
# 30 ps of zero net charge, times the oscillator's step Kvco over its static slope (0.9776 from
# `make design-point` at 6ad25a5). The 1.166 here (code 22) is the earlier reading, the slope
# between 30 and 100 ps of lead (`signoff sim signoff/clavenn.toml pump --corner ss` at 000caa2,
# schematic), which misses the steeper slope near zero charge.
GAIN = 1.166 * 0.9776

# Pump DAC: Icp = Iu (OFFSET + code), code 0 to 31. Iu is the pump bench's unit at tt and its trim
# code 13 (458 uA at code 17). IU_R is the unit times the trimmed R at ss, which the trim holds at
# every corner but for the supply.
OFFSET = 9
IU_TT = 17.6e-6
IU_R = 0.1187
CODES = range(32)
LOOP_CODE = 17

# CALIBRATION COUNT
SPAN = 0.4
WINDOW = 256
TARGET = 2048
# The logic's constant for code = round(KCODE / D) - 9, from the vco, pump and lpf benches at ss
# (C1 40.31 pF, C2 0.923 pF, GAIN and IU_R above; `make design-point` at 6ad25a5), with D the slope
# count at the lock level.
KCODE = 1321

# BENCH FIGURES
# (bench, figure, scale) for each measured input. C2 is the sum of the loads on vctrl, the filter's
# own shunt MIM and switches included.
SOURCES = {
    "kvco": ("vco", "kvco_mhz_per_v", 1e6),
    "step_ratio": ("vco", "kvco_step_ratio", 1),
    "small_gain": ("pump", "small_gain_min", 1),
    "icp_loop": ("pump", f"icp_c{LOOP_CODE}_ua", 1e-6),
    "c1": ("lpf", "c1_pf", 1e-12),
}
LOADS = {
    "oscillator": ("vco", "vctrl_load_pf", 1e-12),
    "pump": ("pump", "cout_ff", 1e-15),
    "filter": ("lpf", "vctrl_self_pf", 1e-12),
}


class DesignError(ValueError):
    pass


def pump_current(kvco, r=R, tau2=TAU2, c1=C1, c2=C2, gain=GAIN, r0=R0, n=N):
    """The pump current that puts the loop at r0 with this static oscillator gain and time constant.

    The pump reference tracks R, so Icp R and not Icp is what carries from corner to corner.
    """
    return r0 * n * (c1 + c2) / (gain * kvco * r * tau2 * c1)


def loop_r(icp, kvco, r=R, c1=C1, c2=C2, gain=GAIN, n=N):
    return gain * icp * kvco * r * (r * c1) / n * c1 / (c1 + c2)


def noise_bandwidth(r_loop, tau2=TAU2):
    """W_L in Hz, two-sided."""
    return (1 + r_loop) / (2 * tau2)


def pump_code(icp, iu=IU_TT, offset=OFFSET):
    """The DAC code nearest to icp, held inside the DAC's range."""
    return min(max(round(icp / iu - offset), CODES[0]), CODES[-1])


def count_difference(kvco, fref=FREF, span=SPAN, window=WINDOW):
    """D: I-phase cycles (half the oscillator) over `window` reference cycles, 1.05 V hold less 0.65 V."""
    return kvco * span * window / (2 * fref)


def lock_slope_count(low, middle, high, target=TARGET):
    """D at the lock level from the logic's counts: low and high over 256 reference cycles at 0.65
    and 1.05 V, middle over 128 at 0.85 V.

    The parabola through them in steps of 0.2 V has slope sqrt((D0/2)^2 + 2 C E) where it reaches
    2 target, with D0 = high - low, C = high + low - 2 M, M = 2 middle and E = 2 target - M.
    """
    mid = 2 * middle
    if not low < mid < high:
        raise DesignError(f"counts {low}, {middle}, {high} do not rise over both halves")
    gain, curve, error = high - low, high + low - 2 * mid, 2 * target - mid
    square = gain * gain + 8 * curve * error
    if square <= 0:
        raise DesignError(f"the parabola through {low}, {middle}, {high} never reaches the target")
    return math.sqrt(square)


def kcode(c1=C1, c2=C2, gain=GAIN, iu_r=IU_R, tau2=TAU2, r0=R0, n=N, fref=FREF, span=SPAN, window=WINDOW):
    """The logic's constant: pump code = round(KCODE / D) - OFFSET puts the loop at r0.

    Icp / Iu = r0 N (C1 + C2) / (g Kvco tau2 C1 Iu R), with Kvco = 2 fref D / (span window)."""
    return r0 * n * (c1 + c2) / c1 * span * window / (gain * tau2 * iu_r * 2 * fref)


def logic_code(count, k=None):
    """The pump code that the logic writes for a count difference D."""
    if count <= 0:
        raise DesignError(f"count difference {count} is not positive")
    k = kcode() if k is None else k
    return min(max(round(k / count) - OFFSET, CODES[0]), CODES[-1])


def closed_loop(icp, kvco, r=R, c1=C1, c2=C2, gain=GAIN, n=N, fref=None):
    """(-3 dB bandwidth in Hz, peaking in dB) of the phase transfer; fref adds the pump's sampling delay."""
    freq = np.logspace(4, 9, 20001)
    s = 2j * np.pi * freq
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    # Icp / 2 pi per radian of phase error, 2 pi Kvco / s radians per volt.
    open_loop = gain * icp * kvco * impedance / (n * s)
    if fref:
        open_loop = open_loop * np.exp(-s / (2 * fref))
    magnitude = np.abs(open_loop / (1 + open_loop))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if not len(below):
        raise DesignError("the closed loop never falls 3 dB in the sweep")
    return float(freq[below[0]]), float(20 * np.log10(magnitude.max()))


def design(kvco, c1=C1, c2=C2, gain=GAIN, iu_r=IU_R, tau2=TAU2):
    """Every figure of the design point from the slow corner's measured values, with R trimmed to tau2 / C1."""
    r = tau2 / c1
    icp0 = pump_current(kvco, r, tau2, c1, c2, gain)
    r_loop = loop_r(icp0, kvco, r, c1, c2, gain)
    bw, peak = closed_loop(icp0, kvco, r, c1, c2, gain)
    bw_s, peak_s = closed_loop(icp0, kvco, r, c1, c2, gain, fref=FREF)
    k = kcode(c1, c2, gain, iu_r, tau2)
    return {
        "r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "b": c1 / c2, "tau2_us": tau2 * 1e6,
        "kvco_mhz_per_v": kvco / 1e6, "gain": gain, "icp_ua": icp0 * 1e6, "icp_r_v": icp0 * r,
        "iu_r_v": iu_r, "code": pump_code(icp0 * r, iu_r), "kcode": k,
        "logic_code": logic_code(count_difference(kvco), k), "rc_target": RC_TARGET,
        "r": r_loop, "damping": math.sqrt(r_loop) / 2,
        "wl_mhz": noise_bandwidth(r_loop, tau2) / 1e6, "bw_mhz": bw / 1e6, "peaking_db": peak,
        "bw_sampled_mhz": bw_s / 1e6, "peaking_sampled_db": peak_s,
    }


# READING THE BENCHES

def figures(text):
    """name = number lines of a bench log; a later line overrides an earlier one."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise DesignError(f"{name} = {value} is not a number") from None
    return found


def measured(logs):
    """The design point's inputs from bench logs, given as {bench: log text}."""
    read = {bench: figures(text) for bench, text in logs.items()}

    def take(bench, name, scale):
        try:
            value = read[bench][name]
        except KeyError:
            raise DesignError(f"{bench} bench: no {name} in its log") from None
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{bench} bench: {name} = {value} is not usable")
        return value * scale

    values = {key: take(*source) for key, source in SOURCES.items()}
    c2 = sum(take(*source) for source in LOADS.values())
    iu_r = values["icp_loop"] / (OFFSET + LOOP_CODE) * TAU2 / values["c1"]
    return {"kvco": values["kvco"], "c1": values["c1"], "c2": c2, "iu_r": iu_r,
            "gain": values["small_gain"] * values["step_ratio"]}


def bench_log(folders, bench):
    """What a bench printed at ss: a deck's run.log and post.log, or a command bench's command.log."""
    for folder in folders:
        run = Path(folder) / "spec" / bench / "ss"
        logs = [run / name for name in ("run.log", "post.log", "command.log") if (run / name).is_file()]
        if logs:
            return "\n".join(log.read_text() for log in logs)
    raise DesignError(f"no log of the {bench} bench at ss in {' '.join(folders)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--kvco", type=float, help="static oscillator gain at the slow corner, MHz/V (design values elsewhere)")
    source.add_argument("--runs", nargs="+", help="signoff output folders holding the vco, pump and lpf benches at ss")
    args = parser.parse_args(argv)
    try:
        if args.runs:
            logs = {bench: bench_log(args.runs, bench) for bench in ("vco", "pump", "lpf")}
            inputs = measured(logs)
            table = design(inputs["kvco"], inputs["c1"], inputs["c2"], inputs["gain"], inputs["iu_r"])
        else:
            if not 0 < args.kvco < 1e4:
                raise DesignError(f"no usable oscillator gain ({args.kvco:g} MHz/V)")
            table = design(args.kvco * 1e6)
    except (OSError, DesignError) as error:
        print(f"design_point: {error}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
