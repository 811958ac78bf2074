#!/usr/bin/env python3
import math
import re

from ngspice_run import BenchError, bench_main, print_figures, run, setting
from rccal_trim import BITS, EDGE, LOGIC_PERIOD, RC_TARGET, START, STEP, WINDOW, bits, read_search, search_deck, sensor_lines

TAU2 = 0.25e-6
LEVEL = 0.85
FIGURE = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def numbers(log):
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise BenchError(f"{name}: not a number: {text!r}") from None
    return found


def need(values, names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"missing from the log: {', '.join(missing)}")
    return [values[name] for name in names]


def element_values(y_low, y_mid, y_high, f_low, f_mid, f_high):
    """R and C1 of the filter from its admittance at vctrl, and the rest of its load.

    The rest is what is left at f_high once the R C1 branch is removed; R and C1 then come from
    f_mid with the rest taken out."""
    w_low, w_mid, w_high = (2 * math.pi * f for f in (f_low, f_mid, f_high))
    c_low = y_low.imag / w_low
    r_high = 1 / y_high.real
    rest = y_high.imag / w_high - c_low / (1 + (w_high * r_high * c_low) ** 2)
    branch = y_mid - 1j * w_mid * rest
    impedance = 1 / branch
    if impedance.real <= 0 or impedance.imag >= 0:
        raise BenchError(f"the filter's branch at {f_mid:g} Hz is not a series R C ({impedance})")
    c1 = -1 / (w_mid * impedance.imag)
    if abs(c1 + rest - c_low) > 0.02 * c_low:
        raise BenchError(f"C1 at {f_mid:g} Hz ({c1:g} F) and the rest do not add up to C at {f_low:g} Hz ({c_low:g} F)")
    return impedance.real, c1, rest


def filter_deck(codes):
    """The released filter at each code, vctrl driven at 0.85 V, admittance at 1 kHz, 1 MHz and 100 MHz."""
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             "vsup vdd 0 {vdd}"]
    for code in codes:
        nets = " ".join("vdd" if bit else "0" for bit in bits(code))
        lines += [f"vf{code} vc{code} 0 dc {LEVEL} ac 1", f"xlpf{code} vc{code} 0 0 {nets} vdd 0 lpf"]
    lines += [".control", "set num_threads=1", "ac dec 1 1k 100meg"]
    for code in codes:
        for index in (0, 3, 5):
            lines += [f"let yr_{code}_{index} = -real(i(vf{code}))[{index}]",
                      f"let yi_{code}_{index} = -imag(i(vf{code}))[{index}]",
                      f"echo \"yr_{code}_{index} = $&yr_{code}_{index}\"",
                      f"echo \"yi_{code}_{index} = $&yi_{code}_{index}\""]
    return lines + [".endc"]


def filter_values(log, code):
    values = numbers(log)
    admittance = [complex(*need(values, [f"yr_{code}_{index}", f"yi_{code}_{index}"])) for index in (0, 3, 5)]
    return element_values(*admittance, 1e3, 1e6, 1e8)


def check_deck(vdd, code):
    """The sensor at the chosen code: trip, the moment vs crosses the threshold, and the supply in power-down."""
    lines = sensor_lines(vdd)
    lines = [line.replace("vpd pd 0 0", f"vpd pd 0 pwl(0 0 {START + WINDOW:.4e} 0 {START + WINDOW + EDGE:.4e} {vdd})")
             for line in lines]
    for bit, level in enumerate(bits(code)):
        lines = [f"vr{bit} r{bit}s 0 {vdd * level}" if line == f"vr{bit} r{bit}s 0 0" else line for line in lines]
    # Power-down lasts long enough for the threshold's capacitor to charge to vdd.
    stop = START + WINDOW + 1e-6
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran {STEP:.3e} {stop:.4e}",
              f"meas tran trip_at when v(trip)={vdd / 2:.4f} rise=1",
              "meas tran cross_at when v(xsense.vs)=v(xsense.thr) fall=1",
              # Averaged, because trapezoidal steps ring in the current of a source that feeds a capacitor.
              f"meas tran off_supply avg i(vsup) from={stop - 500e-9:.4e} to={stop:.4e}",
              f"meas tran on_supply avg i(vsup) from={START - 60e-9:.4e} to={START - 10e-9:.4e}",
              f"meas tran trip_off max v(trip) from={START + WINDOW + 50e-9:.4e} to={stop:.4e}",
              "echo \"trip_at = $&trip_at\"", "echo \"cross_at = $&cross_at\"",
              "echo \"off_supply = $&off_supply\"", "echo \"on_supply = $&on_supply\"",
              "echo \"trip_off = $&trip_off\"", ".endc"]
    return lines


def main():
    vdd = float(setting("SIGNOFF_VDD"))
    code, trials = read_search(run("rccal_search", search_deck(vdd)))
    sensor = numbers(run("rccal_check", check_deck(vdd, code)))
    trip_at, cross_at, off_supply, on_supply, trip_off = need(
        sensor, ["trip_at", "cross_at", "off_supply", "on_supply", "trip_off"])
    searched = {trial: trip for trial, trip, _ in trials}
    if code in searched and abs(searched[code] - trip_at) > 2 * STEP:
        raise BenchError(f"the check's trip ({trip_at:g} s) differs from the search's ({searched[code]:g} s)")
    neighbours = [one for one in (code - 1, code, code + 1) if 0 <= one < 2 ** BITS]
    log = run("rccal_filter", filter_deck(neighbours))
    elements = {one: filter_values(log, one) for one in neighbours}
    r, c1, rest = elements[code]
    tau2 = r * c1
    timing = trip_at - START
    steps = [elements[high][0] / elements[low][0] - 1 for low, high in zip(neighbours, neighbours[1:])]
    printed = {
        "rtrim_code": code, "rc_target": RC_TARGET, "count": int(timing // LOGIC_PERIOD) + 1,
        "trip_us": timing * 1e6, "trip_per_tau2": timing / tau2,
        "r_kohm": r * 1e-3, "c1_pf": c1 * 1e12, "vctrl_rest_pf": rest * 1e12, "tau2_us": tau2 * 1e6,
        "tau2_err_pct": 100 * abs(tau2 / TAU2 - 1), "tau2_signed_pct": 100 * (tau2 / TAU2 - 1),
        "trip_lsb_pct": 100 * LOGIC_PERIOD / timing,
        "comparator_pct": 100 * (trip_at - cross_at) / timing,
        "step_pct": 100 * max(steps),
        "on_supply_ua": -on_supply * 1e6, "off_supply_na": -off_supply * 1e9, "trip_in_pd_v": trip_off,
    }
    for index, (trial, trip, cycles) in enumerate(trials):
        printed[f"trial{index}_code"] = trial
        printed[f"trial{index}_count"] = cycles
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "rccal bench")
