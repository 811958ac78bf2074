"""Tuning curves at tt: every band at the control window's ends and its middle, drawn from the vco bench."""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_post  # noqa: E402


def run_bench(config, work):
    """The vco bench at tt through signoff; its log."""
    subprocess.run(["signoff", "sim", config, "vco", "--corner", "tt", "--out", str(work)], cwd=ROOT, check=True)
    return work / "spec" / "vco" / "tt" / "run.log"


def curves(frequencies):
    """{band: [(vctrl, GHz), ...]} from the bench's {(band, tag): Hz}."""
    table = {}
    for (band, tag), hertz in frequencies.items():
        table.setdefault(band, []).append((int(tag) / 100, hertz / 1e9))
    if not table:
        raise vco_post.LogError("no band frequencies in the log")
    return {band: sorted(points) for band, points in table.items()}


def plot(table, target):
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    last = max(table)
    for band, points in sorted(table.items()):
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, ".-", markersize=3, linewidth=0.9, color=colours(band / max(last, 1)),
                  label=f"band {band}" if band in (0, last) else None)
    axes.axhspan(4.704, 4.896, color="tab:orange", alpha=0.15, linewidth=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Oscillator tuning curves, tt, transistors (schematic); orange: lock range", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/clavenn.toml")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "plot_tuning"), help="work folder")
    args = parser.parse_args(argv[1:])
    log = run_bench(args.config, Path(args.out).resolve())
    try:
        sweep, _, _ = vco_post.parse_log(log.read_text(errors="replace"))
        table = curves(sweep["f"])
    except (OSError, vco_post.LogError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    target = ROOT / "doc" / "plots" / "tuning_curves.png"
    plot(table, target)
    print(f"wrote {target.relative_to(ROOT)} from {sum(len(points) for points in table.values())} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
