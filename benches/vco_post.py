#!/usr/bin/env python3
"""Figures of the vco bench from its log: range, overlap, band step, Kvco and its step response,
swing, supply current, vctrl load and the worst excess over a device rating."""

import math
import os
import re
import sys

BANDS = 16
SWEEP_TAGS = ("040", "085", "130")
CENTRE_TAG = "085"
TARGET_HZ = 4.8e9
LOCK_RANGE_HZ = (4.70e9, 4.90e9)
STEP_V = 0.02
LIVE_SWING_V = 0.5

LINE = re.compile(r"^\s*(f|swing|idd)_b(\d+)_v(\d+)\s*=\s*(\S+)\s*$")
SCALAR = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
STRESS = re.compile(r"^\s*stress\s+(.*)$")
SCALARS = (
    "sweep_band_nearest", "step_band", "f_held_085", "f_held_087", "f_stepped_087",
    "vctrl_charge_before", "vctrl_charge_after", "curve_v065", "curve_v105", "idd_off_ua",
    "swing_held_085", "swing_held_087", "swing_stepped_087",
)
STEP_SWINGS = ("swing_held_085", "swing_held_087", "swing_stepped_087")

# READINGS OF A DEAD TANK
# A tank swinging less than the divider needs gives frequencies of noise, so every figure read
# from such a run is withheld and the script fails.
SWEEP_FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_mhz", "band_step_mhz", "kvco_band", "curve",
                 "overstress_v")
STEP_FIGURES = ("kvco_mhz_per_v", "kvco_step_ratio", "vctrl_load_pf", "curve")
PAIRS = ("gs", "gd", "ds", "bs", "bd")

# RATINGS
# Limits on each terminal pair, as (lowest, highest) in volts. Thin-oxide devices after the kit's
# device table. The 5 V devices after the device table of the kit's xschem library (10.5 V Vds,
# 5 V Vgs), with the body junctions held to the gate's 5 V. For a PMOS the body sits above the
# source, so its window is mirrored. A varactor is rated across its oxide (c0 to c1) only.
THIN_N = {"gs": (-1.95, 1.95), "gd": (-1.95, 1.95), "ds": (-1.95, 1.95),
          "bs": (-1.95, 0.3), "bd": (-1.95, 0.3)}
THIN_P = {"gs": (-1.95, 1.95), "gd": (-1.95, 1.95), "ds": (-1.95, 1.95),
          "bs": (-0.3, 1.95), "bd": (-0.3, 1.95)}
THICK_N = {"gs": (-5.0, 5.0), "gd": (-5.0, 5.0), "ds": (-10.5, 10.5),
           "bs": (-5.0, 0.3), "bd": (-5.0, 0.3)}
VARACTOR = {"gd": (-1.95, 1.95)}
RATINGS = {
    "nfet_01v8": THIN_N, "nfet_01v8_lvt": THIN_N,
    "pfet_01v8": THIN_P, "pfet_01v8_lvt": THIN_P, "pfet_01v8_hvt": THIN_P,
    "nfet_g5v0d10v5": THICK_N, "cap_var_lvt": VARACTOR,
}

# NETLIST CHECK
# Instances of the bench and how their ports meet the bench's nets.
INSTANCES = {
    "xdut": ("ip/vco.sp", "vco", {"vdd": "vddosc"}),
    "xbias": ("ip/bias.sp", "bias", {"vdd": "vddbias"}),
}
KIT_DEVICE = re.compile(r"^(x\S+)\s+(.*?)\s+sky130_fd_pr__((?:nfet|pfet|cap_var)\S*)")


class LogError(ValueError):
    pass


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LogError(f"{name}: not finite: {text!r}")
    return value


def parse_log(text):
    """Sweep values {kind: {(band, tag): value}}, the scalars, and the stress records."""
    sweep = {"f": {}, "swing": {}, "idd": {}}
    scalars = {}
    stress = []
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            kind, band, tag, raw = match.groups()
            name = f"{kind}_b{band}_v{tag}"
            key = (int(band), tag)
            if key in sweep[kind]:
                raise LogError(f"{name}: printed twice")
            sweep[kind][key] = _number(raw, name)
            continue
        match = STRESS.match(line)
        if match:
            fields = match.group(1).split()
            if len(fields) != 9 or fields[6] not in PAIRS:
                raise LogError(f"stress line not understood: {line.strip()!r}")
            name, model, drain, gate, source, body, pair = fields[:7]
            high = _number(fields[7], f"{name} {pair}")
            low = _number(fields[8], f"{name} {pair}")
            if low > high:
                raise LogError(f"{name} {pair}: smallest {low} above largest {high}")
            stress.append({"device": name, "model": model, "nets": (drain, gate, source, body),
                           "pair": pair, "high": high, "low": low})
            continue
        match = SCALAR.match(line)
        if match and match.group(1) in SCALARS:
            name, raw = match.groups()
            if name in scalars:
                raise LogError(f"{name}: printed twice")
            scalars[name] = _number(raw, name)
    return sweep, scalars, stress


def tuning_figures(frequencies, bands=BANDS):
    """Range, overlap and band step from {(band, tag): Hz} at the sweep's three points."""
    for band in range(bands):
        for tag in SWEEP_TAGS:
            if (band, tag) not in frequencies:
                raise LogError(f"band {band}: no frequency at tag {tag}")
            if frequencies[(band, tag)] <= 0:
                raise LogError(f"band {band} tag {tag}: frequency is not positive")
    extra = sorted(set(band for band, _ in frequencies) - set(range(bands)))
    if extra:
        raise LogError(f"bands {extra} beyond 0 to {bands - 1}")

    low = {b: min(frequencies[(b, t)] for t in SWEEP_TAGS) for b in range(bands)}
    high = {b: max(frequencies[(b, t)] for t in SWEEP_TAGS) for b in range(bands)}
    centre = {b: frequencies[(b, CENTRE_TAG)] for b in range(bands)}

    pairs = [(b, b + 1) for b in range(bands - 1)]
    overlap = min(min(high[a], high[b]) - max(low[a], low[b]) for a, b in pairs)

    def reaches(band):
        return low[band] <= LOCK_RANGE_HZ[1] and high[band] >= LOCK_RANGE_HZ[0]

    steps = [abs(centre[a] - centre[b]) for a, b in pairs if reaches(a) or reaches(b)]
    if not steps:
        raise LogError("no band reaches 4.70 to 4.90 GHz, so the band step is undefined")
    nearest = min(range(bands), key=lambda b: (abs(centre[b] - TARGET_HZ), b))
    return {
        "fmin_ghz": min(low.values()) / 1e9,
        "fmax_ghz": max(high.values()) / 1e9,
        "overlap_mhz": overlap / 1e6,
        "band_step_mhz": max(steps) / 1e6,
        "kvco_band": nearest,
    }


def step_figures(scalars):
    """Static Kvco at 0.85 V, the step response over it, and the vctrl load."""
    missing = [name for name in ("f_held_085", "f_held_087", "f_stepped_087",
                                 "vctrl_charge_before", "vctrl_charge_after") if name not in scalars]
    if missing:
        raise LogError(f"missing from the log: {', '.join(missing)}")
    static = scalars["f_held_087"] - scalars["f_held_085"]
    if static <= 0:
        raise LogError(f"frequency does not rise with vctrl: {static / 1e6:.3f} MHz over 20 mV")
    dynamic = scalars["f_stepped_087"] - scalars["f_held_085"]
    charge = abs(scalars["vctrl_charge_after"] - scalars["vctrl_charge_before"])
    return {
        "kvco_mhz_per_v": static / STEP_V / 1e6,
        "kvco_step_ratio": dynamic / static,
        "vctrl_load_pf": charge / STEP_V * 1e12,
    }


def excess(record):
    """How far a stress record goes beyond its rating (negative when inside)."""
    table = RATINGS.get(record["model"])
    if table is None:
        raise LogError(f"{record['device']}: no rating for model {record['model']}")
    if record["pair"] not in table:
        return None
    lowest, highest = table[record["pair"]]
    return max(record["high"] - highest, lowest - record["low"])


def worst_stress(stress):
    """The record with the largest excess over its rating, and that excess."""
    worst, worst_value = None, -math.inf
    for record in stress:
        value = excess(record)
        if value is not None and value > worst_value:
            worst, worst_value = record, value
    if worst is None:
        raise LogError("no stress records in the log")
    return worst, worst_value


def netlist_devices(path, subckt):
    """{device: (model, [nets])} of the kit devices in one subcircuit, and its ports."""
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, devices, inside = None, {}, False
    for line in joined:
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == subckt:
            ports, inside = words[2:], True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            match = KIT_DEVICE.match(" ".join(words))
            if match:
                devices[match.group(1)] = (match.group(3), match.group(2).split())
    if ports is None:
        raise LogError(f"{path}: no subcircuit {subckt}")
    return ports, devices


def check_coverage(stress, root="."):
    """Every kit device of the oscillator, and every listed one of the bias block, is in the
    stress records with the model and nets of its netlist."""
    seen = {}
    for record in stress:
        seen.setdefault(record["device"], record)
    for instance, (path, subckt, renamed) in INSTANCES.items():
        ports, devices = netlist_devices(os.path.join(root, path), subckt)

        def bench_net(net):
            if net in ports:
                return renamed.get(net, net)
            return f"{instance}.{net}"

        for name, (model, nets) in devices.items():
            key = f"{instance}.{name}"
            if key not in seen:
                if instance == "xdut":
                    raise LogError(f"{key} ({model}) has no stress records")
                continue
            record = seen[key]
            if record["model"] != model:
                raise LogError(f"{key}: stress records say {record['model']}, netlist {model}")
            if model.startswith("cap_var"):
                expected = (bench_net(nets[0]), bench_net(nets[1]))
                found = record["nets"][:2]
            else:
                expected = tuple(bench_net(net) for net in nets[:4])
                found = record["nets"]
            if tuple(found) != expected:
                raise LogError(f"{key}: stress nets {found}, netlist {expected}")
        for key in seen:
            if key.startswith(instance + ".") and key.split(".", 1)[1] not in devices:
                raise LogError(f"{key}: in the stress records but not in {path}")


def analyse(text, root=".", bands=BANDS):
    """Every figure of the bench from the text of its log."""
    sweep, scalars, stress = parse_log(text)
    if not sweep["f"]:
        raise LogError("no f_bNN_vNNN lines in the log")
    result = tuning_figures(sweep["f"], bands)
    for kind in ("swing", "idd"):
        if set(sweep[kind]) != set(sweep["f"]):
            raise LogError(f"{kind}_ lines do not match the f_ lines")
    for name in ("sweep_band_nearest", "step_band"):
        if name not in scalars:
            raise LogError(f"missing from the log: {name}")
        if scalars[name] != result["kvco_band"]:
            raise LogError(f"{name} is {scalars[name]:g}, the sweep's nearest band is {result['kvco_band']}")
    result.update(step_figures(scalars))

    result["swing_v"] = min(sweep["swing"].values())
    result["swing_max_v"] = max(sweep["swing"].values())
    # the supply source sinks the current, so ngspice reports it negative
    result["idd_ma"] = max(abs(value) for value in sweep["idd"].values()) * 1e3
    result["idd_band_ma"] = abs(sweep["idd"][(result["kvco_band"], CENTRE_TAG)]) * 1e3

    band = result["kvco_band"]
    curve = {"040": sweep["f"][(band, "040")], "085": sweep["f"][(band, "085")],
             "130": sweep["f"][(band, "130")]}
    for tag in ("065", "105"):
        name = f"curve_v{tag}"
        if name not in scalars:
            raise LogError(f"missing from the log: {name}")
        curve[tag] = scalars[name]
    result["curve"] = {tag: curve[tag] for tag in ("040", "065", "085", "105", "130")}

    check_coverage(stress, root)
    worst, value = worst_stress(stress)
    result["overstress_v"] = value
    result["overstress_at"] = f"{worst['device']} ({worst['model']}) v{worst['pair']}"
    result["idd_off_ua"] = scalars.get("idd_off_ua")
    result["void"] = dead_readings(sweep["swing"], scalars)
    return result


def dead_readings(swings, scalars):
    """{figure: reason} for every figure read where the tank swings less than LIVE_SWING_V."""
    missing = [name for name in STEP_SWINGS if name not in scalars]
    if missing:
        raise LogError(f"missing from the log: {', '.join(missing)}")
    void = {}
    dead = sorted(key for key, swing in swings.items() if swing < LIVE_SWING_V)
    if dead:
        band, tag = dead[0]
        reason = (f"{len(dead)} sweep points swing under {LIVE_SWING_V} V, first band {band} at "
                  f"{tag[0]}.{tag[1:]} V ({swings[(band, tag)]:.4f} V)")
        void.update((name, reason) for name in SWEEP_FIGURES + STEP_FIGURES)
    low = [name for name in STEP_SWINGS if scalars[name] < LIVE_SWING_V]
    if low:
        reason = ", ".join(f"{name} {scalars[name]:.4f} V" for name in low) + f", under {LIVE_SWING_V} V"
        for name in STEP_FIGURES:
            void.setdefault(name, reason)
    return void


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("vco_post: give a log path or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            result = analyse(handle.read())
    except (OSError, LogError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    void = result["void"]
    for name in ("fmin_ghz", "fmax_ghz", "overlap_mhz", "band_step_mhz", "kvco_mhz_per_v",
                 "kvco_step_ratio", "vctrl_load_pf", "swing_v", "swing_max_v"):
        if name not in void:
            print(f"{name} = {result[name]:.4f}")
    if "kvco_band" not in void:
        print(f"kvco_band = {result['kvco_band']}")
    if "curve" not in void:
        for tag, value in result["curve"].items():
            print(f"tuning_v{tag}_ghz = {value / 1e9:.5f}")
    print(f"idd_ma = {result['idd_ma']:.3f}")
    print(f"idd_band_ma = {result['idd_band_ma']:.3f}")
    if "overstress_v" not in void:
        print(f"overstress_v = {result['overstress_v']:.4f}")
        print(f"worst stress at {result['overstress_at']}")
    for name, reason in void.items():
        print(f"vco_post: {name} withheld: {reason}", file=sys.stderr)
    return 1 if void else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
