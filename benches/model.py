#!/usr/bin/env python3
"""Model bench: fit the model to the corner's own block decks, write its case file, run the
model from cold start and fold the fitted loop through the noise budget."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cases  # noqa: E402
import fit  # noqa: E402
import noise  # noqa: E402
import phase_loop  # noqa: E402
import run_model  # noqa: E402
from ngspice_run import BenchError, cpu_seconds, setting  # noqa: E402

# Lock time and settling are read at the edges of the reference range; bandwidth and peaking over
# every band, code and lock level that calibration leaves, from references 0.5 MHz apart. The noise
# budget's decks cost about 80 s of CPU, so it runs at one operating point, mid-range.
LOCK_FREFS = (147e6, 150e6, 153e6)
NOISE_FREF = 150e6
LOOP_FREFS = tuple(147e6 + 0.5e6 * index for index in range(13))
RUN_KEYS = ("lock_time_us", "settle_time_us", "band", "code", "rtrim", "d_count", "d_lock",
            "vctrl_lock", "cal_fail", "locked")
# The names that model/run_model.py prints for some of them
RUN_NAMES = {"code": "icp", "d_count": "kvco_d", "vctrl_lock": "vctrl_lock_v", "locked": "lock_seen"}


class ModelError(BenchError):
    pass


def check_run(fref, result):
    """The cold-start result of one reference under RUN_KEYS, every key present and the loop locked."""
    result = {key: result[RUN_NAMES[key]] if key not in result and RUN_NAMES.get(key) in result
              else result.get(key) for key in RUN_KEYS}
    absent = [key for key, value in result.items() if value is None]
    if absent:
        raise ModelError(f"cold start at {fref / 1e6:.1f} MHz returned no {', '.join(absent)}")
    if result["cal_fail"] or not result["locked"] or float(result["settle_time_us"]) < 0:
        raise ModelError(f"cold start at {fref / 1e6:.1f} MHz did not lock and settle (cal_fail {result['cal_fail']}, "
                         f"settle time {result['settle_time_us']} us)")
    for key in RUN_KEYS:
        if not math.isfinite(float(result[key])):
            raise ModelError(f"cold start at {fref / 1e6:.1f} MHz: {key} is {result[key]}")
    return result


def loop_figures(values, runs):
    """Lowest and highest bandwidth and the highest peaking over the runs' operating points."""
    if not runs:
        raise ModelError("no operating point to fold through the loop")
    responses = {}
    for fref, run in runs.items():
        loop = fit.loop_at(values, int(run["band"]), int(run["code"]), int(run["rtrim"]), float(run["vctrl_lock"]), fref)
        responses[fref] = phase_loop.response(loop) + (loop,)
    return {
        "bw_min_mhz": min(bw for bw, _, _ in responses.values()) / 1e6,
        "bw_max_mhz": max(bw for bw, _, _ in responses.values()) / 1e6,
        "peaking_db": max(peak for _, peak, _ in responses.values()),
    }, responses


def main():
    work = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    values = fit.measure(work)
    part_cpu = values.pop("fit_cpu")
    case = work / f"logic_{corner}.case"
    fit.write_case(values, case, [f"# written by the model bench (benches/model.py) at corner {corner} from its own decks",
                                  f"# ip sha256 {cases.ip_digest(ROOT)}"])

    print(f"# model fit at {corner}: schematic block decks")
    for part, seconds in part_cpu.items():
        print(f"# cpu {part}: {seconds:.1f} s")
    for name in ("lpf_r_kohm", "lpf_r_trimmed_kohm", "rtrim_step", "lpf_c1_pf", "lpf_self_pf", "vco_load_pf",
                 "pump_cout_pf", "lpf_c2_pf", "vco_step_fraction", "vco_step_tau_ns", "vco_step_ratio",
                 "pfd_reset_ps", "pfd_window_ps", "refbuf_delay_ps", "divider_delay_ps", "rccal_k",
                 "rccal_bench_rtrim", "vref_startup_ns", "pump_unit_ua"):
        print(f"fit_{name} = {values[name]:.6g}")

    fit_cpu = cpu_seconds()

    # MODEL FROM COLD START
    runs = {}
    for fref in sorted(set(LOCK_FREFS + LOOP_FREFS)):
        folder = work / f"cold_{fref / 1e6:.1f}"
        folder.mkdir(exist_ok=True)
        runs[fref] = check_run(fref, run_model.cold_start(case, fref, folder))
    for fref, run in runs.items():
        print(f"# model cold start {fref / 1e6:.1f} MHz: band {int(run['band'])} code {int(run['code'])} "
              f"rtrim {int(run['rtrim'])} D {float(run['d_count']):.1f} D_lock {float(run['d_lock']):.1f} "
              f"vctrl {float(run['vctrl_lock']):.3f} V lock {float(run['lock_time_us']):.2f} us "
              f"settle {float(run['settle_time_us']):.2f} us")
    figures, responses = loop_figures(values, runs)
    for fref, (bw, peak, loop) in responses.items():
        print(f"# model loop {fref / 1e6:.1f} MHz: kvco {loop.kvco / 1e6:.1f} MHz/V icp {loop.icp * 1e6:.1f} uA "
              f"gain {loop.gain:.3f} r {loop.ratio:.2f} bw {bw / 1e6:.3f} MHz peaking {peak:.3f} dB")
    print("# from the model: lock and settling worst of 147, 150 and 153 MHz; loop over every run")
    print(f"lock_time_us = {max(float(runs[fref]['lock_time_us']) for fref in LOCK_FREFS):.4f}")
    print(f"settle_time_us = {max(float(runs[fref]['settle_time_us']) for fref in LOCK_FREFS):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    model_cpu = cpu_seconds() - fit_cpu

    # NOISE BUDGET
    run = runs[NOISE_FREF]
    folder = work / "noise"
    folder.mkdir(exist_ok=True)
    budget = noise.budget(responses[NOISE_FREF][2], int(run["band"]), float(run["vctrl_lock"]), int(run["code"]),
                          int(run["rtrim"]), folder, values["pfd_reset_ps"] * 1e-12)
    jitter = float(budget["jitter_ps"])
    if not math.isfinite(jitter) or jitter <= 0:
        raise ModelError(f"the noise budget gives {jitter} ps")
    print(f"# noise budget from the model's operating point at {NOISE_FREF / 1e6:.1f} MHz")
    noise.print_budget(budget)
    noise_cpu = cpu_seconds() - fit_cpu - model_cpu
    print(f"# cpu fit {fit_cpu:.1f} s, model runs {model_cpu:.1f} s, noise budget {noise_cpu:.1f} s")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase_loop.LoopError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
