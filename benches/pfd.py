#!/usr/bin/env python3
import math
import re
from pathlib import Path

from ngspice_run import BenchError, bench_main, print_figures, run, run_deck, setting

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1 / 150e6
FIRST_EDGE = 1e-9
EDGE = 50e-12
# The error grows by one step a cycle from the first, over the window at every corner.
FIRST_ERROR = 150e-12
STEP = 15e-12
CYCLES = 24
# The logic samples pwin and then clears it for part of a logic cycle.
CLEAR_AT = 3.3e-9
CLEAR_WIDTH = 1.5e-9
HELD_FROM = 1.6e-9
# The clear takes 0.5 ns from the logic's source at ss.
CLEARED_FROM = 4.3e-9
SIGNS = (("lead", 1), ("lag", -1))


# MEASUREMENT

def measures(deck):
    return re.findall(r"(?im)^\.meas\s+tran\s+(\w+)", deck)


def numbers(log, names):
    """The `name = value` lines of an ngspice log for every name, as floats; a missing, garbled or
    repeated value is an error."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", log):
        if name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: not finite: {text!r}")
        if name in found:
            raise BenchError(f"{name}: printed twice")
        found[name] = value
    need(found, names)
    return found


def need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing from the log: {', '.join(missing)}")
    return [values[name] for name in names]


def window_figures(errors, held, peak, cleared, vdd):
    """The window edge of one sign of error and the flag's levels on either side of it.

    errors, held, peak and cleared are per cycle: the phase error, the lowest pwin between the end
    of the pulses and the clear, the highest pwin over the cycle, and the highest pwin after the
    clear. Cycles before the first that sets the flag are inside the window, the rest outside. The
    error must grow from cycle to cycle and the first cycle must be inside, the last outside.
    """
    count = len(errors)
    if count < 3 or any(len(values) != count for values in (held, peak, cleared)):
        raise BenchError("window cycles are missing or their lists differ in length")
    if any(later <= earlier for earlier, later in zip(errors, errors[1:])):
        raise BenchError("the phase error does not grow from cycle to cycle")
    first = next((index for index, level in enumerate(held) if level > vdd / 2), None)
    if first is None:
        raise BenchError(f"pwin never set up to {errors[-1] * 1e12:.0f} ps of error")
    if first == 0:
        raise BenchError(f"pwin already set at {errors[0] * 1e12:.0f} ps of error")
    return {"window_ps": (errors[first - 1] + errors[first]) / 2 * 1e12,
            "outside_v": min(held[first:]),
            "inside_v": max(peak[:first]),
            "cleared_v": max(cleared)}


# SIMULATION

def header():
    return [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]


def block_deck():
    """benches/pfd.sp with the run's header and netlist in place of its own includes."""
    lines = (ROOT / "benches" / "pfd.sp").read_text().split("\n")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0]] + header() + body)


def clock_source(name, out, delay, cycle):
    """A pulse source through a series resistor into a kit buf_4, with the input's wire."""
    return [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {cycle / 2 - EDGE:.6e} {cycle:.6e})",
            f"r{name} {name}_src {name}_in 500", f"x{name} {name}_in 0 0 vdd vdd {out} sky130_fd_sc_hd__buf_4",
            f"cw_{name} {out} 0 8f"]


def logic_source(name, out, points):
    """A logic output: a PWL source through a series resistor into a kit buf_1."""
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name}_in 500",
            f"x{name} {name}_in 0 0 vdd vdd {out} sky130_fd_sc_hd__buf_1", f"cw_{name} {out} 0 4f"]


def clear_points(vdd):
    points = ["0", "0"]
    for cycle in range(CYCLES):
        rise = FIRST_EDGE + cycle * PERIOD + CLEAR_AT
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{rise + CLEAR_WIDTH:.6e} {vdd}",
                   f"{rise + CLEAR_WIDTH + EDGE:.6e} 0"]
    return points


def window_deck():
    """Two PFDs with the pump as load, the reference leading in one and lagging in the other by an
    error that grows a step every cycle, and pwin cleared every cycle after it has been sampled."""
    vdd = float(setting("SIGNOFF_VDD"))
    lines = header() + ["vsup vdd 0 {vdd}"]
    lines += logic_source("pd", "pd", ["0", f"{vdd}", "0.5n", f"{vdd}", "0.55n", "0"])
    for sign, direction in SIGNS:
        # The later clock runs slow by a step a cycle.
        slow = PERIOD + STEP
        late = FIRST_EDGE + FIRST_ERROR
        ref = (late, slow) if direction < 0 else (FIRST_EDGE, PERIOD)
        fb = (FIRST_EDGE, PERIOD) if direction < 0 else (late, slow)
        lines += clock_source(f"ref_{sign}", f"ref_{sign}", *ref)
        lines += clock_source(f"fb_{sign}", f"fb_{sign}", *fb)
        lines += logic_source(f"clr_{sign}", f"clr_{sign}", clear_points(vdd))
        lines += [f"xdut_{sign} ref_{sign} fb_{sign} pd clr_{sign} up_{sign} upb_{sign} dn_{sign} dnb_{sign} "
                  f"pwin_{sign} vdd 0 pfd",
                  f"cin_pwin_{sign} pwin_{sign} 0 2f ; the logic's synchroniser input"]
        lines += [f"cw_{net}_{sign} {net}_{sign} 0 3f" for net in ("up", "upb", "dn", "dnb")]
        lines += [f"xcp_{sign} up_{sign} upb_{sign} dn_{sign} dnb_{sign} vdd vdd vdd 0 vdd 0 0 0 0 ibias_{sign} "
                  f"vctrl_{sign} vdd 0 cp",
                  f"xbias_{sign} 0 0 0 0 0 0 ibias_{sign} vvar_{sign} iosc_{sign} ok_{sign} vdd 0 bias",
                  f"rhold_{sign} vctrl_{sign} hold_{sign} 8k", f"chold_{sign} vctrl_{sign} 0 31p",
                  f"vhold_{sign} hold_{sign} 0 0.85"]
    stop = FIRST_EDGE + CYCLES * PERIOD
    lines += [".options method=trap klu", f".tran 10p {stop:.6e}"]
    for sign, _ in SIGNS:
        for cycle in range(CYCLES):
            edge = FIRST_EDGE + cycle * PERIOD
            lines += [f".meas tran held_{sign}_{cycle} min v(pwin_{sign}) from={edge + HELD_FROM:.6e} "
                      f"to={edge + CLEAR_AT:.6e}",
                      f".meas tran peak_{sign}_{cycle} max v(pwin_{sign}) from={edge - 0.2e-9:.6e} "
                      f"to={edge + PERIOD - 0.2e-9:.6e}",
                      f".meas tran cleared_{sign}_{cycle} max v(pwin_{sign}) from={edge + CLEARED_FROM:.6e} "
                      f"to={edge + PERIOD:.6e}"]
    return lines


def errors():
    return [FIRST_ERROR + cycle * STEP for cycle in range(CYCLES)]


def main():
    deck = block_deck()
    block = numbers(run_deck("pfd_block", deck), measures(deck))
    lines = window_deck()
    values = numbers(run("pfd_window", lines), measures("\n".join(lines)))
    vdd = float(setting("SIGNOFF_VDD"))

    printed = dict(block)
    sides = {}
    for sign, _ in SIGNS:
        held, peak, cleared = ([need(values, [f"{kind}_{sign}_{cycle}"])[0] for cycle in range(CYCLES)]
                               for kind in ("held", "peak", "cleared"))
        sides[sign] = window_figures(errors(), held, peak, cleared, vdd)
        printed[f"pwin_window_{sign}_ps"] = sides[sign]["window_ps"]
    printed["pwin_outside_v"] = min(side["outside_v"] for side in sides.values())
    printed["pwin_inside_v"] = max(side["inside_v"] for side in sides.values())
    printed["pwin_cleared_v"] = max(side["cleared_v"] for side in sides.values())
    printed["pwin_outside_frac"] = printed["pwin_outside_v"] / vdd
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "pfd bench")
