"""Lock transient plot: runs the typical lock bench and draws vctrl and the phase error against time."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402


def run_lock(config, out):
    """The lock bench at tt. signoff sim exits non-zero while a row of the bench (the model's
    agreement) is not measured yet, so the bench's own figures decide whether the run worked."""
    subprocess.run(["signoff", "sim", config, "lock", "--corner", "tt", "--out", str(out)], cwd=ROOT)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/clavenn.toml")
    parser.add_argument("--replot", action="store_true", help="draw again from this script's last run")
    args = parser.parse_args(argv[1:])
    out = ROOT / "build" / "runs" / "plot_lock"
    if not args.replot:
        run_lock(args.config, out)
    folder = out / "spec" / "lock" / "tt"
    try:
        printed = (folder / "command.log").read_text()
    except OSError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    if "phase_err_ps" not in printed:
        print(f"plot_lock: the lock run printed no phase error; see {folder / 'command.log'}", file=sys.stderr)
        return 1
    time, (ref_d, fb, vctrl) = loopmeas.read_wrdata(folder / "loop.dat", 3)
    ref_edges = loopmeas.rising_edges(time, ref_d, 0.9)
    errors = loopmeas.phase_errors(ref_edges, loopmeas.rising_edges(time, fb, 0.9))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(time * 1e9, vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot(ref_edges * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.8)
    lower.axhline(30, color="grey", linestyle=":", linewidth=0.8)
    lower.axhline(-30, color="grey", linestyle=":", linewidth=0.8)
    lower.set_ylabel("fb_clk - ref_d (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title("Lock from a preset phase error, tt, transistors (schematic)", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    target = ROOT / "doc" / "plots" / "lock_transient.png"
    figure.savefig(target)
    print(f"wrote {target.relative_to(ROOT)}; final error {errors[-1] * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
