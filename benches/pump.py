#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import rccal_trim
from feedback_stage import feedback_stage
from ngspice_run import BenchError, bench_main, print_figures, run, setting

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1 / 150e6
START = 3e-9
PD_RELEASE = 1.5e-9
EDGE = 50e-12
LEADS = (30e-12, 100e-12, 300e-12, 600e-12)
CODES = (0, 14, 31)
PRESET = 14
# Calibration with the present oscillator writes about 15 to 20 at tt, 24 to 26 at ss and 16 to 18
# at ff. The offset row and the design point's small-signal gain are read over a fixed spread that
# holds all of them, worst over the spread. The offset moves by under 0.5 ps a code over the spread
# at every corner, so four codes are enough, and they keep the offset bench's CPU time down. The
# small-signal gain at each code is the slope of net charge within 30 ps of zero net charge, where
# the loop sits when locked.
LOOP_CODES = (12, 17, 22, 28)
UNIT_CODE = 17  # the design point's pump unit
DC_CODES = tuple(sorted(set(CODES + LOOP_CODES + (UNIT_CODE,))))
GAIN_LEVEL = 0.85
# Near-lock sweep, one skew a cycle after the coincident start, read at the PFD's inputs
NEAR_SKEWS = tuple(step * 10e-12 for step in range(-5, 6))
NEAR_SPAN = 30e-12
NEAR_POINTS = 4
WINDOW = (0.40, 0.85, 1.30)
START_TOLERANCE = 0.05
COINCIDENT = 2
SETTLE_BAND = 0.02
WRITES = ((0, 31, 100e-9), (31, 0, 500e-9))
SETTLE_STOP = 900e-9
IDEAL_WIDTH_PS = 10
MAX_STEP = 50e-12
# The steps follow the local error with chgtol at 1e-16, so the switches' charge in a reset pulse is
# resolved. The offset, a small difference of two large charges, needs trtol at 2 as well. A fixed
# 20 ps step with the default tolerances read the offset up to 6 ps and the worst charge gain up to
# 0.007 away from fixed steps of 2.5 and 5 ps.
TRTOL_GAIN = 7
TRTOL_OFFSET = 2
# The near-lock slope is read from small net charges too. At ff with code 17 and trim 31
# (schematic, exploratory deck of the bench's chain) trtol 7 read 1.398 with 1.5 ps of scatter
# between neighbouring points, trtol 2 read 1.379 and trtol 1 read 1.376.
TRTOL_NEAR = TRTOL_OFFSET
TAIL = 100e-12
# The reference reaches the PFD through a kit buffer and refbuf, the feedback through the divider's
# output stage, which is quicker by 120 ps at tt and 167 ps at ss. A short run measures the
# difference at the corner, and the feedback source then waits for it so that the edges meet at the
# PFD. What is left is measured and taken out of the offset.
FEEDBACK_WAIT = 75e-12
ALIGN_CYCLES = 2
EDGE_NAMES = r"t[rf]_[a-z0-9]+_\d+"
# The offset and the dummy error have benches of their own, so that a fault aimed at either row
# reruns only the decks that row reads.
PARTS = ("gain", "offset")
BENCHES = ("pump", "offset", "dummy")


# MEASUREMENT

def charge_gain(q_lead, q_lag, icp, lead):
    """(Q(+t) - Q(-t)) / (2 Icp t): net charge of a reference lead against a lag of the same size."""
    if icp <= 0 or lead <= 0:
        raise BenchError(f"charge gain needs a positive current and lead, got {icp} and {lead}")
    return (q_lead - q_lag) / (2 * icp * lead)


def worst_low(values):
    """The smallest value of a mapping, with its key."""
    if not values:
        raise BenchError("no values to pick the worst from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def worst_magnitude(values):
    """The value of largest magnitude, with its key."""
    if not values:
        raise BenchError("no values to pick the worst from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def settle_time(time, value, written, band=SETTLE_BAND):
    """Time after a write at `written` until value stays within band of its final value.

    The final value is the last sample. A trace that leaves the band in its last tenth has not
    settled, which is an error rather than a long time.
    """
    if len(time) != len(value) or len(time) < 10:
        raise BenchError("settling trace is empty or its vectors differ in length")
    final = value[-1]
    if final == 0:
        raise BenchError("settling trace ends at zero current")
    after = [index for index, moment in enumerate(time) if moment >= written]
    if len(after) < 10:
        raise BenchError(f"settling trace holds too few samples after {written:g} s")
    outside = [index for index in after if abs(value[index] - final) > band * abs(final)]
    tail = time[after[0]] + 0.9 * (time[-1] - time[after[0]])
    if outside and time[outside[-1]] > tail:
        raise BenchError(f"current still moves in the last tenth of the window after {written:g} s")
    if not outside:
        return 0.0
    last = outside[-1]
    return time[last + 1] - written


def numbers(log, pattern):
    """Every `name = value` line whose name matches pattern, as floats; a garbled value is an error."""
    found = {}
    for name, text in re.findall(rf"(?m)^\s*({pattern})\s*=\s*(\S+)", log):
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: not finite: {text!r}")
        if name in found:
            raise BenchError(f"{name}: printed twice")
        found[name] = value
    return found


def need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing from the log: {', '.join(missing)}")
    return [values[name] for name in names]


def tag(volts):
    return f"v{round(volts * 100):03d}"


def event_list():
    """Feedback delay of each reference cycle: start-up, then a lead and a lag of each size."""
    delays = [0.0]
    for lead in LEADS:
        delays += [lead, -lead]
    return delays


def offset_list():
    return [0.0] * (1 + COINCIDENT)


def near_list():
    """Start-up, then each skew of the near-lock sweep in turn."""
    return [0.0] + list(NEAR_SKEWS)


def zero_charge_gain(skews, charges, icp, span=NEAR_SPAN, points=NEAR_POINTS):
    """(gain, t0) of net charge against skew at the PFD's inputs: t0 where the charge crosses zero,
    linear between the points either side, and the least-squares slope over Icp of the points within
    span of t0. The skews may come in any order."""
    if len(skews) != len(charges) or len(skews) < points:
        raise BenchError(f"zero-charge gain needs a charge for each skew and {points} or more of them")
    if not icp > 0 or not math.isfinite(icp):
        raise BenchError(f"zero-charge gain needs a positive current, got {icp}")
    pairs = []
    for skew, charge in zip(skews, charges):
        if not isinstance(skew, (int, float)) or not isinstance(charge, (int, float)) \
                or not math.isfinite(skew) or not math.isfinite(charge):
            raise BenchError(f"zero-charge gain: garbled point {skew!r}, {charge!r}")
        pairs.append((float(skew), float(charge)))
    pairs.sort()
    if any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise BenchError("zero-charge gain: a skew is repeated")

    # Zero crossing
    zeros = []
    for (t_a, q_a), (t_b, q_b) in zip(pairs, pairs[1:]):
        if q_a == 0:
            zeros.append(t_a)
        elif q_a * q_b < 0:
            zeros.append(t_a - q_a * (t_b - t_a) / (q_b - q_a))
    if pairs[-1][1] == 0:
        zeros.append(pairs[-1][0])
    if not zeros:
        raise BenchError("the net charge does not change sign over the skew sweep")
    if len(zeros) > 1:
        raise BenchError(f"the net charge changes sign {len(zeros)} times over the skew sweep")
    zero = zeros[0]

    # Slope near zero
    near = [(skew, charge) for skew, charge in pairs if abs(skew - zero) <= span * (1 + 1e-9)]
    if len(near) < points:
        raise BenchError(f"only {len(near)} skews lie within {span * 1e12:.0f} ps of zero charge")
    mean_t = sum(skew for skew, _ in near) / len(near)
    mean_q = sum(charge for _, charge in near) / len(near)
    slope = sum((skew - mean_t) * (charge - mean_q) for skew, charge in near) \
        / sum((skew - mean_t) ** 2 for skew, _ in near)
    return slope / icp, zero


def near_gain(values, chain, icp, capacitance):
    """(gain, t0) of a near-lock chain from the charge deck's log values with edges."""
    skews, charges = [], []
    for cycle in range(1, len(near_list())):
        q, v_start, v_end, reference, feedback = need(values, [
            f"q_{chain}_{cycle}", f"v_{chain}_{cycle}", f"v_{chain}_{cycle + 1}",
            f"tr_{chain}_{cycle}", f"tf_{chain}_{cycle}"])
        skews.append(feedback - reference)
        charges.append(q + capacitance * (v_end - v_start))
    return zero_charge_gain(skews, charges, icp)


def offset_chain(volts, code):
    """The chain that gives the offset at volts and code, and its delays. It sees coincident edges only,
    so no earlier lead or lag leaves the dummy side or the filter moving."""
    return f"o{code}{tag(volts)}", offset_list()


def pump_figures(values, capacitance, parts=PARTS):
    """Charge gain, offset and their parts from the charge deck's log values and the DC deck's currents.

    values holds q_NAME_K (charge into the filter in cycle K), v_NAME_K (filter voltage at the
    start of cycle K, K up to the last cycle plus one) and the static currents icp_cCODE_vTAG.
    capacitance is the pump's own output capacitance, whose charge sits on the pump side of the
    sense source. parts names the chains that were run: "gain" (the charge gain and small-signal
    chains) and "offset".
    """
    if not parts or any(part not in PARTS for part in parts):
        raise BenchError(f"unknown chain groups {parts}")
    figures = {}
    for chain, volts in start_levels(parts):
        start = need(values, [f"v_{chain}_0"])[0]
        if abs(start - volts) > START_TOLERANCE:
            raise BenchError(f"chain {chain} starts at {start:.3f} V instead of {volts} V: "
                             "its initial conditions were lost in the operating point")

    def charge(chain, cycle, own):
        q, v_start, v_end = need(values, [f"q_{chain}_{cycle}", f"v_{chain}_{cycle}", f"v_{chain}_{cycle + 1}"])
        return q + (own * (v_end - v_start) if own else 0.0)

    if "gain" in parts:
        figures |= gain_figures(values, charge, capacitance)
    if "offset" in parts:
        figures |= offset_figures(values, charge, capacitance)
    return figures


def gain_figures(values, charge, capacitance):
    """Worst charge gain, the ideal copy's range and the small-signal gain, with each reading."""
    gains = {}
    ideal = {}
    for code in CODES:
        icp = need(values, [f"icp_c{code}_v085"])[0]
        for index, lead in enumerate(LEADS):
            cycle = 1 + 2 * index
            name = f"c{code}_t{round(lead * 1e12)}"
            gains[name] = charge_gain(charge(f"p{code}", cycle, capacitance), charge(f"p{code}", cycle + 1, capacitance),
                                      icp, lead)
            if code == PRESET:
                ideal[name] = charge_gain(charge(f"i{code}", cycle, 0), charge(f"i{code}", cycle + 1, 0), icp, lead)
    # The ideal source sees the PFD's own width error (about 5 ps at tt), so it is held to an error in
    # time rather than to a ratio.
    for index, lead in enumerate(LEADS):
        value = ideal[f"c{PRESET}_t{round(lead * 1e12)}"]
        if abs(value - 1) * lead * 1e12 > IDEAL_WIDTH_PS:
            raise BenchError(f"the ideal source reads a charge gain of {value:.4f} at {lead * 1e12:.0f} ps: the measure is broken")

    # Small-signal gain near lock
    small = {}
    zeros = {}
    for code in LOOP_CODES:
        icp = need(values, [f"icp_c{code}_v085"])[0]
        small[f"c{code}"], zeros[f"c{code}"] = near_gain(values, f"s{code}", icp, capacitance)

    figures = {"charge_gain_min": worst_low(gains)[1], "ideal_gain_min": worst_low(ideal)[1],
               "ideal_gain_max": -worst_low({name: -value for name, value in ideal.items()})[1],
               "small_gain_min": worst_low(small)[1],
               "small_gain_max": -worst_low({name: -value for name, value in small.items()})[1]}
    for name, value in small.items():
        figures[f"small_gain_{name}"] = value
        figures[f"small_t0_{name}_ps"] = zeros[name] * 1e12
    for name, value in gains.items():
        figures[f"gain_{name}"] = value
    return figures


def offset_figures(values, charge, capacitance):
    """Worst static offset over the window and the loop codes, with each reading."""
    offsets = {}
    for code in LOOP_CODES:
        for volts in WINDOW:
            chain, cycles = offset_chain(volts, code)
            icp = need(values, [f"icp_c{code}_{tag(volts)}"])[0]
            # A reference edge that reaches the PFD first by `lead` adds Icp lead to the net charge.
            errors = []
            for cycle in range(len(cycles) - COINCIDENT, len(cycles)):
                reference, feedback = need(values, [f"tr_{chain}_{cycle}", f"tf_{chain}_{cycle}"])
                errors.append(charge(chain, cycle, capacitance) / icp - (feedback - reference))
            offsets[f"c{code}_{tag(volts)}"] = sum(errors) / len(errors) * 1e12

    figures = {"offset_ps": abs(worst_magnitude(offsets)[1])}
    for name, value in offsets.items():
        figures[f"offset_{name}_ps"] = value
    return figures


def feedback_wait(values, first=FEEDBACK_WAIT):
    """The feedback source's wait that brings both edges to the PFD together, from the last cycle of
    an alignment run made with the wait `first`."""
    cycle = ALIGN_CYCLES - 1
    reference, feedback = need(values, [f"tr_a_{cycle}", f"tf_a_{cycle}"])
    wait = first + reference - feedback
    if not 0 <= wait < PERIOD / 4:
        raise BenchError(f"the feedback would have to wait {wait * 1e12:.1f} ps to meet the reference")
    return wait


def start_levels(parts=PARTS):
    """Each chain of the named groups with the filter voltage it starts from."""
    levels = []
    if "gain" in parts:
        levels += [(f"p{code}", GAIN_LEVEL) for code in CODES] + [(f"i{PRESET}", GAIN_LEVEL)]
        levels += [(f"s{code}", GAIN_LEVEL) for code in LOOP_CODES]
    if "offset" in parts:
        levels += [(offset_chain(volts, code)[0], volts) for code in LOOP_CODES for volts in WINDOW]
    return levels


# SIMULATION

def header():
    return [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]


def code_nets(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5))


# The corner's time-constant trim, which main sets from the logic's search before any deck is made.
trim = {"code": 0}


def upper_trim_nets():
    """rtrim2 to rtrim4 of the corner's trim, which the pump's self-bias resistors carry."""
    return " ".join(code_nets(trim["code"]).split()[2:])


def pfd_ports():
    text = (ROOT / "ip" / "pfd.sp").read_text()
    match = re.search(r"(?im)^\.subckt\s+pfd\s+(.*)$", text)
    if not match:
        raise BenchError("ip/pfd.sp holds no .subckt pfd line")
    return match.group(1).split()


def pfd_instance(name, ref, fb, suffix):
    nets = {"ref_d": ref, "fb_clk": fb, "pd": "pd", "pwin_clr": "0", "up": f"up_{suffix}", "upb": f"upb_{suffix}",
            "dn": f"dn_{suffix}", "dnb": f"dnb_{suffix}", "pwin": f"pwin_{suffix}", "vdd": "vdd", "vss": "0"}
    ports = pfd_ports()
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"the PFD has ports this bench does not know: {unknown}")
    return f"{name} " + " ".join(nets[port] for port in ports) + " pfd"


def pump_instance(suffix, up, upb, dn, dnb, code, out, vdd="vdd"):
    return [f"xbias_{suffix} 0 {code_nets(trim['code'])} ibias_{suffix} vvar_{suffix} iosc_{suffix} ok_{suffix} {vdd} 0 bias",
            f"cvar_{suffix} vvar_{suffix} 0 50f",
            f"xcp_{suffix} {up} {upb} {dn} {dnb} vdd {code_nets(code)} {upper_trim_nets()} ibias_{suffix} {out} {vdd} 0 cp"]


def dc_lines(devices, readings):
    """A DC sweep of vctrl over the window with the given pumps and the readings at each point."""
    lines = header() + ["vsup vdd 0 {vdd}", "vctl vc 0 dc 0.85 ac 1"] + devices
    lines += [".options klu", ".control", "set num_threads=1", "dc vctl 0.4 1.3 0.45"]
    for index, volts in enumerate(WINDOW):
        lines += readings(index, tag(volts))
    return lines


def pair_dc_deck(code):
    """Static currents of a pump held up and one held down at one code over the window."""
    devices = []
    for side, levels in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
        suffix = f"{side}{code}"
        devices.append(f"vm_{suffix} vc out_{suffix} 0")
        devices += pump_instance(suffix, *levels.split(), code, f"out_{suffix}")

    def readings(index, name):
        return [f"let iup_c{code}_{name} = -i(vm_up{code})[{index}]",
                f"let idn_c{code}_{name} = i(vm_dn{code})[{index}]",
                f"echo \"iup_c{code}_{name} = $&iup_c{code}_{name}\"",
                f"echo \"idn_c{code}_{name} = $&idn_c{code}_{name}\""]
    return dc_lines(devices, readings) + [".endc"]


def idle_dc_deck():
    """Dummy error of the idle pump over the window, the idle and powered-down supplies and the output capacitance."""
    devices = ["vm_idle vc out_idle 0", "vsup_idle vdd_idle 0 {vdd}", "vsup_bias vdd_bias 0 {vdd}",
               f"xbias_idle 0 {code_nets(trim['code'])} ibias_idle vvar_idle iosc_idle ok_idle vdd_bias 0 bias", "cvar_idle vvar_idle 0 50f",
               f"xcp_idle 0 vdd 0 vdd vdd {code_nets(PRESET)} {upper_trim_nets()} ibias_idle out_idle vdd_idle 0 cp",
               "vm_off vc out_off 0", "vsup_off vdd_off 0 {vdd}", f"xbias_off vdd {code_nets(trim['code'])} ibias_off vvar_off iosc_off ok_off vdd_off 0 bias",
               "cvar_off vvar_off 0 50f", f"xcp_off 0 vdd 0 vdd vdd {code_nets(31)} {upper_trim_nets()} ibias_off out_off vdd_off 0 cp"]

    def readings(index, name):
        return [f"let dummy_{name} = v(xcp_idle.vdum)[{index}] - v(vc)[{index}]",
                f"echo \"dummy_{name} = $&dummy_{name}\""]
    return dc_lines(devices, readings) + [
        "let supply = -i(vsup_idle)[1]", "let bias_supply = -i(vsup_bias)[1]",
        "let off_supply = -i(vsup_off)[1]",
        "echo \"supply = $&supply\"", "echo \"bias_supply = $&bias_supply\"",
        "echo \"off_supply = $&off_supply\"",
        "ac lin 1 100meg 100meg",
        "let cout = imag(i(vm_idle))/(2*pi*frequency)",
        "echo \"cout = $&cout\"", ".endc"]


def dc_figures(log, codes=DC_CODES):
    values = numbers(log, r"(?:iup|idn)_c\d+_v\d{3}|dummy_v\d{3}|supply|bias_supply|off_supply|cout")
    figures = {}
    for code in codes:
        for volts in WINDOW:
            up, down = need(values, [f"iup_c{code}_{tag(volts)}", f"idn_c{code}_{tag(volts)}"])
            if up <= 0 or down <= 0:
                raise BenchError(f"code {code} at {volts} V: up {up} A, down {down} A")
            figures[f"icp_c{code}_{tag(volts)}"] = (up + down) / 2
            figures[f"mismatch_c{code}_{tag(volts)}"] = (up - down) / ((up + down) / 2)
    dummy = need(values, [f"dummy_{tag(volts)}" for volts in WINDOW])
    figures["dummy_error_mv"] = max(abs(value) for value in dummy) * 1e3
    names = ["supply", "bias_supply", "off_supply"]
    figures.update({f"{name}_ua": value * 1e6 for name, value in zip(names, need(values, names))})
    figures["cout_ff"] = need(values, ["cout"])[0] * 1e15
    if not 0 < figures["cout_ff"] < 5000:
        raise BenchError(f"pump output capacitance {figures['cout_ff']} fF")
    return figures


def reference_lines(chain):
    """The reference as the top level gets it: a kit buffer into refbuf, whose ref_d drives the PFD."""
    return [f"rsrc_ref_{chain} ref_src in_ref_{chain} 50",
            f"xbuf_ref_{chain} in_ref_{chain} 0 0 vdd vdd refclk_{chain} sky130_fd_sc_hd__buf_4",
            f"cw_refclk_{chain} refclk_{chain} 0 8f",
            f"xrefbuf_{chain} refclk_{chain} pd ref_{chain} reflogic_{chain} vdd 0 refbuf",
            f"cw_ref_{chain} ref_{chain} 0 8f", f"creflogic_{chain} reflogic_{chain} 0 20f"]


def feedback_lines(chain):
    """The feedback as the divider gives it: the last toggle stage's output through its own output stage."""
    return ([f"rsrc_fb_{chain} fb_src out3_{chain} 50"]
            + feedback_stage(f"out3_{chain}", f"fb_{chain}", "vdd", suffix=f"_{chain}")
            + [f"cw_fb_{chain} fb_{chain} 0 20f", f"cfblogic_{chain} fb_{chain} 0 10f"])


def feedback_pwl(delays, vdd, wait):
    """The last toggle stage's output, which falls where fb_clk is to rise."""
    points = [f"0 {vdd}"]
    for cycle, delay in enumerate(delays):
        rise = START + cycle * PERIOD + delay + wait
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} {vdd}", f"{rise + EDGE:.6e} 0", f"{fall:.6e} 0", f"{fall + EDGE:.6e} {vdd}"]
    return "pwl(" + " ".join(points) + ")"


def chain_lines(chain, code, icp, vdd, with_ideal):
    lines = reference_lines(chain) + feedback_lines(chain)
    lines.append(pfd_instance(f"xpfd_{chain}", f"ref_{chain}", f"fb_{chain}", chain))
    lines += [f"cw_up_{chain} up_{chain} 0 3f", f"cw_upb_{chain} upb_{chain} 0 3f",
              f"cw_dn_{chain} dn_{chain} 0 3f", f"cw_dnb_{chain} dnb_{chain} 0 3f"]
    lines += pump_instance(chain, f"up_{chain}", f"upb_{chain}", f"dn_{chain}", f"dnb_{chain}", code, f"out_{chain}")
    lines += filter_lines(chain)
    if with_ideal:
        ideal = f"i{code}"
        lines.append(f"bsrc_{ideal} 0 out_{ideal} i={icp:.6e}*(v(up_{chain})-v(dn_{chain}))/{vdd}")
        lines += filter_lines(ideal)
    return lines


def filter_lines(name):
    return [f"vs_{name} out_{name} vc_{name} 0", f"xlpf_{name} vc_{name} 0 0 {code_nets(trim['code'])} vdd 0 lpf",
            f"cosc_{name} vc_{name} 0 0.6p ; oscillator vctrl load, measured in the vco bench"]


def charge_deck(chains, delays, wait, edges=False, charges=True, trtol=TRTOL_GAIN):
    """PFD, pump and filter chains of (name, code, vctrl, Icp of an ideal copy or None) driven by one pair of
    clocks. With edges, the half-supply crossings of each chain's PFD inputs in every cycle are printed too;
    without charges, only those crossings."""
    vdd = float(setting("SIGNOFF_VDD"))
    stop = START + (len(delays) - (0.25 if charges else 0.75)) * PERIOD + TAIL
    lines = header() + ["vsup vdd 0 {vdd}",
                        f"vpd pd 0 pwl(0 {vdd} {PD_RELEASE:.3e} {vdd} {PD_RELEASE + EDGE:.3e} 0)",
                        f"vref ref_src 0 pulse(0 {vdd} {START:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
                        f"vfb fb_src 0 {feedback_pwl(delays, vdd, wait)}"]
    initial = []
    names = []
    for chain, code, volts, ideal in chains:
        lines += chain_lines(chain, code, ideal, vdd, ideal is not None)
        names.append(chain)
        if ideal is not None:
            names.append(f"i{code}")
    for name in names:
        volts = [volts for chain, code, volts, ideal in chains if name in (chain, f"i{code}")][0]
        initial += [f"v(vc_{name})={volts}"]
    lines.append(".ic " + " ".join(initial))
    # With the sparse solver or the default gmin, the operating point of a chain at 0.40 V at tt fails
    # every stepping, and the transient operating point that follows drops the initial conditions of
    # the filters. KLU and the larger gmin reach it by gmin stepping at every corner.
    lines += [f".options method=trap gmin=1e-11 klu trtol={trtol} chgtol=1e-16", f".tran 2p {stop:.6e} 0 {MAX_STEP:.3e}"]
    lines.append(".save " + " ".join(f"v(vc_{name}) i(vs_{name})" for name in names))
    for name in names if charges else []:
        for cycle in range(len(delays) + 1):
            moment = START + cycle * PERIOD - PERIOD / 4
            lines.append(f".meas tran v_{name}_{cycle} find v(vc_{name}) at={moment:.6e}")
        for cycle in range(len(delays)):
            begin = START + cycle * PERIOD - PERIOD / 4
            lines.append(f".meas tran q_{name}_{cycle} integ i(vs_{name}) from={begin:.6e} to={begin + PERIOD:.6e}")
    if edges:
        for chain, code, volts, ideal in chains:
            for cycle in range(len(delays)):
                begin = START + cycle * PERIOD - PERIOD / 4
                for kind, net in (("tr", f"ref_{chain}"), ("tf", f"fb_{chain}")):
                    lines.append(f".meas tran {kind}_{chain}_{cycle} when v({net})={vdd / 2:.4f} rise=1 td={begin:.6e}")
    return lines


def gain_chains(dc):
    return [(f"p{code}", code, GAIN_LEVEL, dc[f"icp_c{code}_v085"] if code == PRESET else None) for code in CODES]


def near_deck(chain, wait):
    """The near-lock sweep of one chain, with its edges."""
    return charge_deck([chain], near_list(), wait, edges=True, trtol=TRTOL_NEAR)


def small_chains():
    return [(f"s{code}", code, GAIN_LEVEL, None) for code in LOOP_CODES]


def offset_chains():
    return [(offset_chain(volts, code)[0], code, volts, None) for code in LOOP_CODES for volts in WINDOW]


def settle_deck():
    """Two pumps held up and held down at 0.85 V through code writes."""
    vdd = float(setting("SIGNOFF_VDD"))
    lines = header() + ["vsup vdd 0 {vdd}", "vctl vc 0 0.85"]
    for bit in range(5):
        points = ["0", f"{vdd if (WRITES[0][0] >> bit) & 1 else 0}"]
        for old, new, moment in WRITES:
            before = vdd if (old >> bit) & 1 else 0
            after = vdd if (new >> bit) & 1 else 0
            points += [f"{moment:.6e}", f"{before}", f"{moment + 100e-12:.6e}", f"{after}"]
        lines += [f"vcode{bit} code{bit}_src 0 pwl({' '.join(points)})", f"rcode{bit} code{bit}_src code{bit} 500"]
    codes = " ".join(f"code{bit}" for bit in range(5))
    for side, levels in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
        lines += [f"vm_{side} vc out_{side} 0", f"xbias_{side} 0 {code_nets(trim['code'])} ibias_{side} vvar_{side} iosc_{side} ok_{side} vdd 0 bias",
                  f"cvar_{side} vvar_{side} 0 50f",
                  f"xcp_{side} {levels} vdd {codes} {upper_trim_nets()} ibias_{side} out_{side} vdd 0 cp"]
    lines += [".options method=trap klu", f".tran 0.5n {SETTLE_STOP:.6e} 0 0.5n",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "wrdata settle.dat i(vm_up) i(vm_dn)", ".endc"]
    return lines


def read_table(path, columns):
    try:
        rows = [[float(field) for field in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if len(rows) < 10 or any(len(row) != columns for row in rows):
        raise BenchError(f"{path}: expected rows of {columns} columns")
    return [list(column) for column in zip(*rows)]


def settle_figures(time, up, down):
    """Settling of both currents after each write, each judged up to the next write."""
    figures = {}
    worst = 0.0
    ends = [moment for _, _, moment in WRITES[1:]] + [SETTLE_STOP]
    for (old, new, moment), end in zip(WRITES, ends):
        inside = [index for index, value in enumerate(time) if value < end - 1e-12]
        for side, trace in (("up", up), ("dn", down)):
            window_time = [time[index] for index in inside]
            window_value = [abs(trace[index]) for index in inside]
            settle = settle_time(window_time, window_value, moment)
            figures[f"settle_{side}_c{old}_c{new}_ns"] = settle * 1e9
            worst = max(worst, settle)
    figures["code_settle_ns"] = worst * 1e9
    return figures


def main(bench="pump"):
    # Each pair of pumps and each chain runs in a deck of its own. Solved together, three chains took
    # six times the CPU of one chain for the same time points and iterations.
    if bench not in BENCHES:
        raise BenchError(f"no part {bench!r}; the parts are {', '.join(BENCHES)}")
    trim["code"] = rccal_trim.trim_code("pump_rccal")
    codes = {"pump": DC_CODES, "offset": LOOP_CODES, "dummy": ()}[bench]
    decks = [(f"c{code}", pair_dc_deck(code)) for code in codes] + [("idle", idle_dc_deck())]
    dc = dc_figures("\n".join(run(f"pump_dc_{name}", deck) for name, deck in decks), codes)
    if bench == "dummy":
        print_figures({"rtrim_code": trim["code"], "dummy_error_mv": dc["dummy_error_mv"]})
        return

    align = [("a", PRESET, GAIN_LEVEL, None)]
    wait = feedback_wait(numbers(run("pump_align", charge_deck(align, [0.0] * ALIGN_CYCLES, FEEDBACK_WAIT, edges=True,
                                                               charges=False, trtol=TRTOL_OFFSET)), EDGE_NAMES))
    values = dict(dc)
    if bench == "offset":
        for chain in offset_chains():
            deck = charge_deck([chain], offset_list(), wait, edges=True, trtol=TRTOL_OFFSET)
            values.update(numbers(run(f"pump_offset_{chain[0]}", deck), rf"(?:[qv]_[a-z0-9]+_\d+|{EDGE_NAMES})"))
        offset = pump_figures(values, dc["cout_ff"] * 1e-15, ("offset",))
        print_figures({"rtrim_code": trim["code"], **offset, "feedback_wait_ps": wait * 1e12})
        return

    run("pump_settle", settle_deck())
    time, up, down = read_table(Path(setting("SIGNOFF_DIR")) / "settle.dat", 3)
    settle = settle_figures(time, up, down)
    for chain in gain_chains(dc):
        values.update(numbers(run(f"pump_gain_{chain[0]}", charge_deck([chain], event_list(), wait)),
                              r"[qv]_[a-z0-9]+_\d+"))
    for chain in small_chains():
        values.update(numbers(run(f"pump_small_{chain[0]}", near_deck(chain, wait)),
                              rf"(?:[qv]_[a-z0-9]+_\d+|{EDGE_NAMES})"))
    charge = pump_figures(values, dc["cout_ff"] * 1e-15, ("gain",))

    printed = {"rtrim_code": trim["code"], **charge, **settle, "feedback_wait_ps": wait * 1e12}
    printed |= {name: dc[name] for name in ("supply_ua", "bias_supply_ua", "off_supply_ua", "cout_ff")}
    for code in DC_CODES:
        printed[f"icp_c{code}_ua"] = dc[f"icp_c{code}_v085"] * 1e6
        printed[f"mismatch_c{code}_pct"] = 100 * max(abs(dc[f"mismatch_c{code}_{tag(volts)}"]) for volts in WINDOW)
    print_figures(printed)


if __name__ == "__main__":
    bench_main(lambda: main(*sys.argv[1:2]), "pump bench")
