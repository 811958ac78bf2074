#!/usr/bin/env python3
"""Case files of the logic bench's model, one a corner, from that corner's block bench logs."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_post  # noqa: E402

CORNERS = ("tt", "ss", "ff")
BANDS = 16
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)")

# Figures each bench must print, by the names its log uses
NEEDED = {
    "pump": ("icp_c0_ua", "icp_c14_ua", "icp_c31_ua", "gain_c14_t30", "gain_c14_t100",
             "gain_c14_t300", "gain_c14_t600", "cout_ff", "rtrim_code"),
    "pfd": ("reset_ps", "pwin_window_ps"),
    "lpf": ("r_kohm", "c1_pf", "vctrl_self_pf", "hold_065_v", "hold_085_v", "hold_105_v",
            "hold_settle_ns"),
    "refbuf": ("ref_d_delay_rise_ps",),
    "vref": ("startup_ns",),
    "rccal": ("rtrim_code", "count", "trip_per_tau2"),
}
PUMP_CODES = (0, 14, 31)
GAIN_WIDTHS_PS = (30, 100, 300, 600)

# TIME-CONSTANT TRIM
# Every trimmed resistor is Rb (1 + RTRIM_STEP code): the filter's R, the pump reference and the
# sensor's replica. The replica R C is 4.0 R C1 and trips at two thirds of vdd, so the trip is
# RCCAL_K R C1 after the start.
RTRIM_STEP = 0.0239
RCCAL_K = 4.0 * math.log(3.0)

HOLD_STEP_V = 0.40
HOLD_BAND_V = 0.002
# Start-up drift after the oscillator's amplitude loop settles, from the note on that drift
# (band 7, tt): 0.8 MHz lost from 20 to 40 ns after start.
DRIFT_TAU_NS = 15.0
DRIFT_MHZ = 0.8 / (math.exp(-20 / DRIFT_TAU_NS) - math.exp(-40 / DRIFT_TAU_NS))
STEP_WINDOW_NS = (5.0, 25.0)
IQ = {
    "tt": {"iq_duty_base_pct": -3.3, "iq_quad_base_deg": -6.2},
    "ss": {"iq_duty_base_pct": -4.4, "iq_quad_base_deg": -8.3},
    "ff": {"iq_duty_base_pct": -2.2, "iq_quad_base_deg": -4.1},
}
IQ_COMMON = {"iq_duty_step_pct": 1.0, "iq_quad_step_deg": 2.0, "iq_duty_offset_pct": 0.3,
             "iq_quad_offset_deg": 0.6, "iq_decide_ns": 3.0}
MODEL = {"model_refresh_ps": 1000.0, "lpf_start_v": 0.9}


class CaseError(ValueError):
    pass


def figures(text, names, source):
    """The named `name = number` figures of a log; each must appear exactly once and be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise CaseError(f"{source}: {name} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise CaseError(f"{source}: {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise CaseError(f"{source}: {name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CaseError(f"{source}: missing {', '.join(missing)}")
    return found


def step_tau_ns(ratio, window=STEP_WINDOW_NS):
    """Time constant of a first-order step response whose mean over the window is ratio of final."""
    start, stop = window

    def mean(tau):
        return 1 - tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))

    if not 0 < ratio < 1:
        return 0.01
    low, high = 1e-3, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mean(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def oscillator(text, source):
    try:
        sweep, scalars, _ = vco_post.parse_log(text)
        tuning = vco_post.tuning_figures(sweep["f"], BANDS)
        step = vco_post.step_figures(scalars)
    except vco_post.LogError as error:
        raise CaseError(f"{source}: {error}") from None
    values = {}
    for band, points in tuning_points(sweep["f"], scalars, tuning["kvco_band"], source).items():
        for tag, hz in points.items():
            values[f"vco_f_b{band:02d}_v{tag}"] = hz
    values["vco_kvco_band"] = tuning["kvco_band"]
    values["vco_kvco_mhz_per_v"] = step["kvco_mhz_per_v"]
    values["vco_step_ratio"] = step["kvco_step_ratio"]
    values["vco_step_tau_ns"] = step_tau_ns(step["kvco_step_ratio"])
    values["vco_load_pf"] = step["vctrl_load_pf"]
    values["vco_drift_mhz"] = DRIFT_MHZ
    values["vco_drift_ns"] = DRIFT_TAU_NS
    return values


def tuning_points(frequencies, scalars, shape_band, source):
    """Five points of each band's curve, {band: {tag: Hz}}.

    The sweep gives every band at 0.40, 0.85 and 1.30 V, and the band nearest 4.8 GHz also at 0.65
    and 1.05 V. The varactor's curve is steepest near the middle, so a parabola through three
    points reads the gain between the held levels 8 to 12 % low. Every other band takes its two
    inner points from the shape of that band within each half of the sweep."""
    inner = {}
    for tag in ("065", "105"):
        name = f"curve_v{tag}"
        if name not in scalars:
            raise CaseError(f"{source}: missing {name}")
        inner[tag] = scalars[name]

    def fraction(tag, low, high):
        start, stop = frequencies[(shape_band, low)], frequencies[(shape_band, high)]
        value = (inner[tag] - start) / (stop - start)
        if not 0 < value < 1:
            raise CaseError(f"{source}: curve_v{tag} lies outside its band's sweep")
        return value

    share = {"065": fraction("065", "040", "085"), "105": fraction("105", "085", "130")}
    points = {}
    for band in range(BANDS):
        low, mid, high = (frequencies[(band, tag)] for tag in vco_post.SWEEP_TAGS)
        points[band] = {"040": low, "065": low + share["065"] * (mid - low), "085": mid,
                        "105": mid + share["105"] * (high - mid), "130": high}
    return points


def pump_sides(texts, source):
    """Up and down current units Iu at each swept vctrl, {(side, tag): uA}, from the pump's DC
    decks at the printed codes, each fitted through the origin as Icp = Iu (9 + code)."""
    names = [f"{side}_c{code}_v{tag}" for code in PUMP_CODES for side in ("iup", "idn")
             for tag in vco_post.SWEEP_TAGS]
    found = {}
    for code in PUMP_CODES:
        if code not in texts:
            raise CaseError(f"{source}: no DC log of code {code}")
        wanted = [name for name in names if name.split("_")[1] == f"c{code}"]
        found.update(figures(texts[code], wanted, f"{source} code {code}"))
    weights = {code: 9 + code for code in PUMP_CODES}
    units = {}
    for side in ("iup", "idn"):
        for tag in vco_post.SWEEP_TAGS:
            top = sum(weights[code] * abs(found[f"{side}_c{code}_v{tag}"]) * 1e6 for code in PUMP_CODES)
            units[(side, tag)] = top / sum(weight * weight for weight in weights.values())
    return units


def untrimmed(code):
    """Factor that takes a pump current measured at trim code `code` to trim code 0.

    The pump reference is a trimmed resistor, so the unit falls as 1 / (1 + RTRIM_STEP code)."""
    if code != int(code) or not 0 <= code <= 31:
        raise CaseError(f"trim code {code} is not a code from 0 to 31")
    return 1.0 + RTRIM_STEP * code


def pump_unit(pump):
    """Icp = Iu (9 + code), fitted through the origin over the printed codes (uA)."""
    weights = [9 + code for code in PUMP_CODES]
    currents = [abs(pump[f"icp_c{code}_ua"]) for code in PUMP_CODES]
    return sum(w * i for w, i in zip(weights, currents)) / sum(w * w for w in weights)


def case(corner, logs):
    """Every number of one corner's case file from the text of its logs {bench: text}."""
    for bench in ("vco", "pump_dc") + tuple(NEEDED):
        if bench not in logs:
            raise CaseError(f"{corner}: no {bench} log")
    values = oscillator(logs["vco"], f"{corner} vco")
    got = {bench: figures(logs[bench], names, f"{corner} {bench}") for bench, names in NEEDED.items()}
    pump, pfd, lpf = got["pump"], got["pfd"], got["lpf"]

    # The pump bench runs at its corner's trim code; the case holds every current at code 0.
    scale = untrimmed(pump["rtrim_code"])
    unit = pump_unit(pump) * scale
    if unit <= 0:
        raise CaseError(f"{corner} pump: no current")
    values["pump_unit_ua"] = unit
    for (side, tag), value in pump_sides(logs["pump_dc"], f"{corner} pump").items():
        values[f"pump_{side[1:]}_ua_v{tag}"] = value * scale
    for code in PUMP_CODES:
        values[f"pump_icp_c{code}_ua"] = abs(pump[f"icp_c{code}_ua"]) * scale
    values["pump_bench_rtrim"] = pump["rtrim_code"]
    for width in GAIN_WIDTHS_PS:
        values[f"pump_gain_t{width:03d}"] = pump[f"gain_c14_t{width}"]
    values["pump_cout_pf"] = pump["cout_ff"] * 1e-3

    values["pfd_reset_ps"] = pfd["reset_ps"]
    values["pfd_window_ps"] = pfd["pwin_window_ps"]

    # The filter bench reads R at trim code 0.
    values["lpf_r_kohm"] = lpf["r_kohm"]
    values["lpf_c1_pf"] = lpf["c1_pf"]
    values["lpf_self_pf"] = lpf["vctrl_self_pf"]
    values["lpf_c2_pf"] = lpf["vctrl_self_pf"] + values["vco_load_pf"] + values["pump_cout_pf"]
    for tag in ("065", "085", "105"):
        values[f"lpf_hold_{tag}_v"] = lpf[f"hold_{tag}_v"]
    values["lpf_hold_settle_ns"] = lpf["hold_settle_ns"]
    values["lpf_hold_tau_ns"] = lpf["hold_settle_ns"] / math.log(HOLD_STEP_V / HOLD_BAND_V)

    values["refbuf_delay_ps"] = got["refbuf"]["ref_d_delay_rise_ps"]
    values["vref_startup_ns"] = got["vref"]["startup_ns"]

    rccal = got["rccal"]
    untrimmed(rccal["rtrim_code"])
    values["rccal_k"] = RCCAL_K
    values["rtrim_step"] = RTRIM_STEP
    values["rccal_bench_rtrim"] = rccal["rtrim_code"]
    values["rccal_bench_count"] = rccal["count"]
    values["rccal_bench_trip_per_tau2"] = rccal["trip_per_tau2"]
    values.update(IQ[corner])
    values.update(IQ_COMMON)
    values.update(MODEL)
    for name, value in values.items():
        if not math.isfinite(value):
            raise CaseError(f"{corner}: {name} is not finite")
    return values


def log_path(runs, prefix, bench, corner):
    """A command bench keeps its script's output in command.log, a deck in run.log."""
    folder = Path(runs) / f"{prefix}_{bench}_{corner}" / "spec" / bench / corner
    command = folder / "command.log"
    return command if command.is_file() else folder / "run.log"


def read_logs(runs, prefixes, corner):
    """Logs {bench: text} of one corner, each bench from the runs named by prefixes[bench]."""
    logs = {}
    for bench in ("vco",) + tuple(NEEDED):
        path = log_path(runs, prefixes[bench], bench, corner)
        try:
            logs[bench] = path.read_text(encoding="utf-8", errors="replace")
        except OSError as error:
            raise CaseError(f"{corner}: cannot read the {bench} log: {error}") from None
    folder = log_path(runs, prefixes["pump"], "pump", corner).parent
    logs["pump_dc"] = {}
    for code in PUMP_CODES:
        path = folder / f"pump_dc_c{code}.log"
        try:
            logs["pump_dc"][code] = path.read_text(encoding="utf-8", errors="replace")
        except OSError as error:
            raise CaseError(f"{corner}: cannot read the pump's DC log: {error}") from None
    return logs


def render(corner, values, command, commits):
    """The case file; commits maps each bench to the commit of the tree that ran it."""
    benches = {}
    for bench, commit in commits.items():
        benches.setdefault(commit, []).append(bench)
    sources = "; ".join(f"{', '.join(names)} at commit {commit}" for commit, names in benches.items())
    lines = [f"# generated by `{command}` from the {corner} logs of `signoff sim signoff/clavenn.toml "
             f"BENCH --corner {corner}`; do not edit",
             f"# bench logs: {sources}",
             f"# pump currents and lpf_r_kohm are at trim code 0; the pump bench ran at rtrim "
             f"{values.get('pump_bench_rtrim', 0):.0f} and its currents are scaled by "
             f"1 + {RTRIM_STEP} rtrim"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def source(text):
    """BENCH=PREFIX@COMMIT of --from."""
    bench, _, rest = text.partition("=")
    prefix, _, commit = rest.partition("@")
    if bench not in ("vco",) + tuple(NEEDED) or not prefix or not commit:
        raise argparse.ArgumentTypeError(f"{text!r} is not BENCH=PREFIX@COMMIT")
    return bench, prefix, commit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/runs", help="folder RUNS of the signoff sim runs")
    parser.add_argument("--prefix", default="model", help="runs are PREFIX_BENCH_CORNER")
    parser.add_argument("--commit", required=True, help="commit of the tree that made the PREFIX runs")
    parser.add_argument("--from", dest="sources", action="append", type=source, default=[],
                        metavar="BENCH=PREFIX@COMMIT", help="take BENCH from other runs")
    parser.add_argument("--out", default="tests/cases", help="folder of the case files")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    args = parser.parse_args(argv)
    prefixes = {bench: args.prefix for bench in ("vco",) + tuple(NEEDED)}
    commits = dict.fromkeys(prefixes, args.commit)
    command = f"python3 scripts/write_cases.py --runs {args.runs} --prefix {args.prefix} --commit {args.commit}"
    for bench, prefix, commit in args.sources:
        prefixes[bench], commits[bench] = prefix, commit
        command += f" --from {bench}={prefix}@{commit}"
    try:
        for corner in args.corner or CORNERS:
            values = case(corner, read_logs(args.runs, prefixes, corner))
            path = Path(args.out) / f"logic_{corner}.case"
            path.write_text(render(corner, values, command, commits), encoding="utf-8")
            print(f"{path}: {len(values)} numbers")
    except CaseError as error:
        print(f"write_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
