#!/usr/bin/env python3
import math
import re

from feedback_stage import feedback_stage
from ngspice_run import BenchError, bench_main, print_figures, run, setting
import rccal_trim

REFERENCE = 150e6
# The feedback runs 1 % fast, so the phase slips through more than a whole cycle while held.
FEEDBACK = 151.5e6
FEEDBACK_DELAY = 2.3e-9
EDGE = 50e-12
PD_RELEASE = 1.5e-9
PRESET = 14
# hold1 hold0 and the ladder units of each level: 0.65 V from the start, 1.05 V, then 0.85 V.
LEVELS = (("065", (0, 1), 13), ("105", (1, 1), 21), ("085", (1, 0), 17))
LADDER = 36
SPAN = 300e-9
# Each level is read over the last two reference cycles before the next change.
READ = 2 / REFERENCE
MAX_STEP = 50e-12
# UP carries at least its reset pulses and DN the growing lead of the fast feedback.
MIN_DUTY = 0.01


# MEASUREMENT

def detector_duty(up_avg, dn_avg, vsup):
    """Mean of UP and DN as fractions of the supply; an idle detector means the clocks did not run."""
    duty = {"up_duty": up_avg / vsup, "dn_duty": dn_avg / vsup}
    for name, value in duty.items():
        if not MIN_DUTY <= value < 1:
            raise BenchError(f"{name} is {value:.4f}: the detector did not see both clocks running")
    return duty


def hold_errors(levels, vsup):
    """Error in mV of each held level from its tap of the supply, and the worst of them.

    levels maps a level's name to the lowest and highest vctrl over its reading.
    """
    taps = {name: units for name, _, units in LEVELS}
    if set(levels) != set(taps):
        raise BenchError(f"held levels {sorted(levels)} instead of {sorted(taps)}")
    if not 1.5 < vsup < 2.1:
        raise BenchError(f"supply of {vsup} V")
    figures = {}
    for name, (low, high) in levels.items():
        if low > high:
            raise BenchError(f"level {name}: lowest {low} V above highest {high} V")
        target = vsup * taps[name] / LADDER
        worst = high - target if abs(high - target) >= abs(low - target) else low - target
        figures[f"hold_{name}_err_mv"] = worst * 1e3
        figures[f"hold_{name}_ripple_mv"] = (high - low) * 1e3
    figures["hold_err_mv"] = max(abs(figures[f"hold_{name}_err_mv"]) for name in taps)
    return figures


def values(log, names):
    found = {}
    for name, text in re.findall(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", log):
        if name in names:
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"{name}: not a number: {text!r}") from None
            if not math.isfinite(value) or name in found:
                raise BenchError(f"{name}: not finite or printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing from the log: {', '.join(missing)}")
    return found


# SIMULATION

def hold_points(bit, vdd):
    """The PWL of one hold bit through the level sequence."""
    points = [f"0 {vdd * LEVELS[0][1][1 - bit]}"]
    for index, (_, code, _) in enumerate(LEVELS[1:], start=1):
        moment = index * SPAN
        before = vdd * LEVELS[index - 1][1][1 - bit]
        points += [f"{moment:.6e} {before}", f"{moment + 100e-12:.6e} {vdd * code[1 - bit]}"]
    return "pwl(" + " ".join(points) + ")"


def code_nets(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5))


def deck(trim):
    vdd = float(setting("SIGNOFF_VDD"))
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             "vsup vdd 0 {vdd}"]

    # LOGIC INPUTS
    # Each is a PWL source through a resistor into a kit buffer, as the logic drives it.
    lines += [f"vpd pd_src 0 pwl(0 {vdd} {PD_RELEASE:.3e} {vdd} {PD_RELEASE + EDGE:.3e} 0)",
              "rpd pd_src pd_in 500", "xpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1",
              "xen 0 0 0 vdd vdd en sky130_fd_sc_hd__buf_1 ; cp_en low while held",
              "xclr 0 0 0 vdd vdd pwin_clr sky130_fd_sc_hd__buf_1"]
    for bit in range(2):
        lines += [f"vhold{bit} hold{bit}_src 0 {hold_points(bit, vdd)}", f"rhold{bit} hold{bit}_src hold{bit}_in 50",
                  f"xhold{bit} hold{bit}_in 0 0 vdd vdd hold{bit} sky130_fd_sc_hd__buf_4"]

    # CLOCKS
    lines += [f"vref ref_src 0 pulse(0 {vdd} 3n {EDGE:.3e} {EDGE:.3e} {0.5 / REFERENCE - EDGE:.6e} {1 / REFERENCE:.6e})",
              "rref ref_src ref_in 50", "xrefdrv ref_in 0 0 vdd vdd ref_clk sky130_fd_sc_hd__buf_4",
              "cw_ref_clk ref_clk 0 8f",
              "xrefbuf ref_clk pd ref_d ref_logic vdd 0 refbuf", "cw_ref_d ref_d 0 8f", "cref_logic ref_logic 0 20f"]
    # The divider's last stage falls where fb_clk is to rise.
    lines += [f"vfb fb_src 0 pulse({vdd} 0 {FEEDBACK_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} {0.5 / FEEDBACK - EDGE:.6e} "
              f"{1 / FEEDBACK:.6e})", "rfb fb_src out3 50"]
    lines += feedback_stage("out3", "fb_clk", "vdd") + ["cw_fb_clk fb_clk 0 20f", "cfb_logic fb_clk 0 10f"]

    # DETECTOR, PUMP AND FILTER
    lines += ["xpfd ref_d fb_clk pd pwin_clr up upb dn dnb pwin vdd 0 pfd", "cpwin pwin 0 5f"]
    lines += [f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")]
    trim_nets = code_nets(trim)
    lines += [f"xcp up upb dn dnb en {code_nets(PRESET)} {' '.join(trim_nets.split()[2:])} ibias vctrl vdd 0 cp",
              f"xbias 0 {trim_nets} ibias vvar iosc vref_ok vdd 0 bias", "cvar vvar 0 50f", "cw_ibias ibias 0 12f",
              f"xlpf vctrl hold0 hold1 {trim_nets} vdd 0 lpf", "cw_vctrl vctrl 0 15f",
              "cosc vctrl 0 0.6p ; oscillator vctrl load, measured in the vco bench"]

    stop = len(LEVELS) * SPAN
    lines += [".options method=trap klu", f".tran 10p {stop:.6e} 0 {MAX_STEP:.3e}", ".save v(vctrl) v(vdd) v(up) v(dn)"]
    lines.append(f".meas tran vsup find v(vdd) at={SPAN / 2:.6e}")
    lines += [f".meas tran {net}_avg avg v({net}) from={PD_RELEASE:.6e} to={stop:.6e}" for net in ("up", "dn")]
    for index, (name, _, _) in enumerate(LEVELS):
        end = (index + 1) * SPAN - 1e-9
        lines += [f".meas tran low_{name} min v(vctrl) from={end - READ:.6e} to={end:.6e}",
                  f".meas tran high_{name} max v(vctrl) from={end - READ:.6e} to={end:.6e}"]
    return lines


def main():
    names = ["vsup", "up_avg", "dn_avg"] + [f"{kind}_{name}" for name, _, _ in LEVELS for kind in ("low", "high")]
    trim = rccal_trim.trim_code("hold_rccal")
    found = values(run("hold", deck(trim)), names)
    levels = {name: (found[f"low_{name}"], found[f"high_{name}"]) for name, _, _ in LEVELS}
    figures = {f"hold_{name}_v": (low + high) / 2 for name, (low, high) in levels.items()}
    figures |= hold_errors(levels, found["vsup"])
    figures |= detector_duty(found["up_avg"], found["dn_avg"], found["vsup"])
    print(f"rtrim_code = {trim}")
    print_figures(figures)


if __name__ == "__main__":
    bench_main(main, "hold bench")
