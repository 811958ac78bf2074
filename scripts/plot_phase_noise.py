"""Phase noise by source at tt, drawn from the spectra that the model bench prints."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "doc" / "plots" / "phase_noise.png"


class LogError(ValueError):
    pass


def run_bench(config, bench, work):
    """The bench at tt through signoff; its command log."""
    subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", "--out", str(work)], cwd=ROOT, check=True)
    return work / "spec" / bench / "tt" / "command.log"


def spectra(text):
    """(Hz, {source: dBc/Hz}) from the `spectrum_hz` and `spectrum NAME` lines of a log."""
    axis = re.findall(r"(?m)^spectrum_hz\s+(.+)$", text)
    if len(axis) != 1:
        raise LogError("the log holds no single spectrum_hz line")
    try:
        freq = np.array([float(value) for value in axis[0].split()])
        table = {name.replace("_", " "): np.array([float(value) for value in values.split()])
                 for name, values in re.findall(r"(?m)^spectrum\s+(\S+)\s+(.+)$", text)}
    except ValueError:
        raise LogError("a spectrum value is not a number") from None
    if "total" not in table or any(len(values) != len(freq) for values in table.values()):
        raise LogError("the spectra are missing the total or differ in length from the frequency axis")
    if not np.all(np.isfinite(freq)) or any(not np.all(np.isfinite(values)) for values in table.values()):
        raise LogError("a spectrum holds a value that is not finite")
    return freq, table


def figure_value(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not match:
        raise LogError(f"the log has no {name}")
    return float(match.group(1))


def plot(freq, table, jitter, commit, target=TARGET):
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for name, values in table.items():
        if name == "total":
            continue
        axes.semilogx(freq, values, linewidth=0.9, label=name)
    axes.semilogx(freq, table["total"], "k", linewidth=1.6, label=f"total, {jitter:.2f} ps rms")
    top = math.ceil(max(values.max() for values in table.values()) / 10) * 10 + 5
    axes.set_ylim(top - 90, top)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 4.8 GHz (dBc/Hz)")
    axes.set_title(f"Locked phase noise by source, tt, schematic; estimate from simulated sensitivities\n"
                   f"and device noise (model bench at {commit}); outputs at 2.4 GHz read 6.02 dB lower",
                   fontsize=7.5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/clavenn.toml")
    parser.add_argument("--bench", default="model", help="the command bench that runs model/noise.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "plot_noise"), help="work folder")
    args = parser.parse_args(argv[1:])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "an unknown commit"
    log = run_bench(args.config, args.bench, Path(args.out).resolve())
    try:
        text = log.read_text()
        freq, table = spectra(text)
        plot(freq, table, figure_value(text, "jitter_ps"), commit)
    except (OSError, LogError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
