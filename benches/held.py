#!/usr/bin/env python3
"""Held-code bench: the model fitted at both ends of the temperature range, calibrated at each,
and run at the other with the codes that calibration left."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cases  # noqa: E402
import fit  # noqa: E402
import model as model_bench  # noqa: E402
import phase_loop  # noqa: E402
import run_model  # noqa: E402
from ngspice_run import BenchError, cpu_seconds, setting  # noqa: E402

TEMPS = (-40, 125)
FREFS = model_bench.LOOP_FREFS
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)


class HeldError(BenchError):
    pass


def name_of(temp):
    return "cold" if temp < 0 else "hot"


def header_at(source, temp, path):
    """A copy of the header with its one .temp line set to temp."""
    text = Path(source).read_text(encoding="utf-8")
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise HeldError(f"{source} holds {len(found)} .temp lines, not one")
    Path(path).write_text(TEMP_LINE.sub(f".temp {temp}", text), encoding="utf-8")
    return Path(path)


def lock_level(values, band, fref):
    """vctrl where the band's fitted curve reaches N fref, interpolated between its points."""
    volts, hertz = fit.tuning(values, band)
    target = fit.N * fref
    for index in range(len(volts) - 1):
        low, high = hertz[index], hertz[index + 1]
        if low <= target <= high and high > low:
            return float(volts[index] + (target - low) / (high - low) * (volts[index + 1] - volts[index]))
    raise HeldError(f"band {band} spans {hertz.min() / 1e9:.4f} to {hertz.max() / 1e9:.4f} GHz over "
                    f"{volts[0]:.2f} to {volts[-1]:.2f} V and does not rise through {target / 1e9:.4f} GHz: "
                    f"the loop would not hold lock there")


def operating_point(values, band, code, rtrim, level, fref):
    """(loop, bandwidth Hz, peaking dB, continuous-time bandwidth Hz) of the fitted loop."""
    try:
        loop = fit.loop_at(values, band, code, rtrim, level, fref)
    except KeyError as missing:
        raise HeldError(f"the case has no {missing}") from None
    bandwidth, peaking = phase_loop.response(loop)
    continuous, _ = phase_loop.response(loop, sampled=False)
    return loop, bandwidth, peaking, continuous


def calibrated(values, runs):
    """Each reference's operating point where it was calibrated: {fref: point}."""
    points = {}
    for fref, run in runs.items():
        band, code, rtrim = int(run["band"]), int(run["code"]), int(run["rtrim"])
        level = float(run["vctrl_lock"])
        points[fref] = dict(band=band, code=code, rtrim=rtrim, level=level,
                            response=operating_point(values, band, code, rtrim, level, fref))
    return points


def held(values, runs):
    """Each reference's operating point with the codes of `runs` on the fit `values`, locked where
    the held band's curve reaches N fref: {fref: point}, and the references that would lose lock."""
    points, lost = {}, {}
    for fref, run in runs.items():
        band, code, rtrim = int(run["band"]), int(run["code"]), int(run["rtrim"])
        try:
            level = lock_level(values, band, fref)
        except HeldError as error:
            lost[fref] = str(error)
            continue
        points[fref] = dict(band=band, code=code, rtrim=rtrim, level=level,
                            response=operating_point(values, band, code, rtrim, level, fref))
    return points, lost


def figures(points):
    """Lowest and highest bandwidth in MHz and the highest peaking over the points."""
    if not points:
        raise HeldError("no operating point")
    bandwidths = [point["response"][1] for point in points.values()]
    peakings = [point["response"][2] for point in points.values()]
    return {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6, "peaking_db": max(peakings)}


def worst(*groups):
    """The worst of several figure sets: lowest bw_min, highest bw_max and peaking."""
    return {"bw_min_mhz": min(group["bw_min_mhz"] for group in groups),
            "bw_max_mhz": max(group["bw_max_mhz"] for group in groups),
            "peaking_db": max(group["peaking_db"] for group in groups)}


def trace(label, points):
    for fref, point in points.items():
        loop, bandwidth, peaking, continuous = point["response"]
        print(f"# {label} {fref / 1e6:.1f} MHz: band {point['band']} code {point['code']} rtrim {point['rtrim']} "
              f"vctrl {point['level']:.4f} V kvco {loop.kvco / 1e6:.1f} MHz/V icp {loop.icp * 1e6:.2f} uA "
              f"gain {loop.gain:.3f} bw {bandwidth / 1e6:.3f} MHz (continuous {continuous / 1e6:.3f}) "
              f"peaking {peaking:.3f} dB")


def show(printed):
    for name, value in printed.items():
        if not math.isfinite(value):
            raise HeldError(f"{name} is {value}")
        print(f"{name} = {value:.4f}")


def main():
    work = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    source = setting("SIGNOFF_HEADER")

    # FIT AT EACH END
    values = {}
    for temp in TEMPS:
        folder = work / f"fit_{name_of(temp)}"
        folder.mkdir(exist_ok=True)
        header = header_at(source, temp, folder / "header.spice")
        before = cpu_seconds()
        values[temp] = fit.measure(folder, header=header)
        values[temp].pop("fit_cpu")
        fit.write_case(values[temp], folder / f"logic_{corner}_{name_of(temp)}.case",
                       [f"# written by the held-code bench (benches/held.py) at corner {corner}, {temp} C, "
                        f"from its own decks", f"# ip sha256 {cases.ip_digest(ROOT)}"])
        print(f"# model fit at {corner} and {temp} C: schematic block decks, cpu {cpu_seconds() - before:.1f} s")
    fit_cpu = cpu_seconds()

    # CALIBRATION FROM COLD START AT EACH END
    runs, failed = {}, {}
    for temp in TEMPS:
        runs[temp], failed[temp] = {}, {}
        case = work / f"fit_{name_of(temp)}" / f"logic_{corner}_{name_of(temp)}.case"
        for fref in FREFS:
            folder = work / f"cold_{name_of(temp)}_{fref / 1e6:.1f}"
            folder.mkdir(exist_ok=True)
            try:
                runs[temp][fref] = model_bench.check_run(fref, run_model.cold_start(case, fref, folder))
            except model_bench.ModelError as error:
                failed[temp][fref] = str(error)
    model_cpu = cpu_seconds() - fit_cpu

    # CALIBRATED WHERE IT RUNS
    cold, hot = TEMPS
    print(f"# model at {corner}'s process, supply and passives, references {FREFS[0] / 1e6:.1f} to "
          f"{FREFS[-1] / 1e6:.1f} MHz; ends: calibrated and run at {cold} and at {hot} C")
    for temp in TEMPS:
        for fref, reason in failed[temp].items():
            print(f"# calibration at {temp} C, {fref / 1e6:.1f} MHz: {reason}")
    ends = {temp: calibrated(values[temp], runs[temp]) for temp in TEMPS}
    for temp in TEMPS:
        trace(f"calibrated and run at {temp} C", ends[temp])
    show(gather("ends", ends))

    # CODES HELD
    print(f"# held_hot: calibrated at {cold} C, run at {hot} C; held_cold: calibrated at {hot} C, run at {cold} C")
    kept, lost = {}, {}
    for calibration, run in ((cold, hot), (hot, cold)):
        kept[run], lost[run] = held(values[run], runs[calibration])
        trace(f"calibrated at {calibration} C, run at {run} C", kept[run])
        for fref, reason in lost[run].items():
            print(f"# calibrated at {calibration} C, run at {run} C, {fref / 1e6:.1f} MHz: {reason}")
    show(gather("held", kept))
    print(f"# cpu fits {fit_cpu:.1f} s, model runs {model_cpu:.1f} s")
    print(f"cpu_s = {cpu_seconds():.1f}")

    # A reference that did not calibrate or would lose lock leaves the figures incomplete
    problems = [f"{len(failed[temp])} references did not calibrate at {temp} C" for temp in TEMPS if failed[temp]]
    problems += [f"{len(lost[temp])} references would not hold lock at {temp} C with the codes held" for temp in TEMPS if lost[temp]]
    if problems:
        raise HeldError("; ".join(problems))


def gather(prefix, points):
    """The figures of each temperature's points and the worst of both, under prefix."""
    printed = {}
    for temp in TEMPS:
        if points[temp]:
            printed.update({f"{prefix}_{name_of(temp)}_{name}": value for name, value in figures(points[temp]).items()})
    done = [figures(points[temp]) for temp in TEMPS if points[temp]]
    if done:
        printed.update({f"{prefix}_{name}": value for name, value in worst(*done).items()})
    return printed


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase_loop.LoopError, run_model.ModelError) as error:
        print(f"held-code bench: {error}", file=sys.stderr)
        sys.exit(1)
