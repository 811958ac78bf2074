"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Slow and cold, fast and hot at low supply, and the passives against the transistors.
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot_low": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "ss_passives_low": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_passives_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
}
BENCHES = ("vco", "pump", "pfd", "tspc16", "refbuf", "lpf", "iqdiv_fmax")


def configuration(config, folder):
    """The project's configuration with the crossing corners added."""
    lines = [f'include = "{config}"', ""]
    for name, corner in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()] + [""]
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def results(out):
    """Rows of signoff's values table for one run: (row, corner, value, unit, netlist)."""
    table = out / "spec" / "values.csv"
    if not table.is_file():
        raise RuntimeError(f"{table} was not written")
    with table.open() as handle:
        return [(row["row"], row["where"], row["value"], row["unit"], row["netlist"]) for row in csv.DictReader(handle)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/clavenn.toml")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(args.config, folder)
    rows, failures = [], []
    for bench in args.benches:
        for corner in CROSSINGS:
            out = folder / f"{bench}_{corner}"
            done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)],
                                  cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
            verdicts = [line for line in done.stdout.split("\n") if line.startswith("row ")]
            if done.returncode:
                failures.append(f"| {bench} | {corner} | the bench failed to run (exit {done.returncode}) |")
                continue
            rows += [f"| {bench} | {corner} | {line[4:]} |" for line in verdicts]
            if not verdicts:
                rows += [f"| {bench} | {corner} | {name} = {value} {unit} ({netlist}) |"
                         for name, _, value, unit, netlist in results(out)]
    text = ["# Crossings", "",
            "Each block's shortest bench was run once at the crossings of the specification's ranges by "
            "`make crossings` (scripts/crossings.py), on the schematic with wire loads. The verdicts are "
            "signoff's, against the rows of the project's configuration.", "",
            "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    text += [f"| {name} | {c['process']} | {c['vdd']} | {c['temp']} | {c['res']} |" for name, c in CROSSINGS.items()]
    text += ["", "| Bench | Corner | Result |", "|---|---|---|"] + rows + failures + [""]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(text))
    print(f"wrote doc/crossings.md: {len(rows)} results, {len(failures)} benches that did not run")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
