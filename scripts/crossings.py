"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Slow and cold, fast and hot at either supply, and the passives against the transistors.
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot_low": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_hot_high": dict(process="ff", vdd=1.89, temp=125, res="low", cap="low"),
    "ss_passives_low": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_passives_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
}
BENCHES = ("vco", "vco_start", "drift", "pump", "pump_offset", "pump_dummy", "hold", "pfd", "tspc16", "refbuf", "lpf", "iqdiv_fmax",
           "iqbuf_fmax", "bypass", "vref", "rccal", "pdcur")

ROW = re.compile(r"row (?P<row>[\w.+-]+), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: (?P<detail>.*)")
EXIT = re.compile(r"exit (-?\d+)")
UNMET = ("missed", "not measured", "did not run")


def configuration(config, folder):
    """The project's configuration with the crossing corners added."""
    lines = [f'include = "{config}"', ""]
    for name, corner in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()] + [""]
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def commit():
    """The checked-out commit, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True)
    return head.stdout.strip() + " with local changes" * bool(changed.stdout.strip())


def parse(text, bench, corner):
    """Outcome of one signoff run from its log: rows of (bench, corner, row, status, detail)."""
    lines = text.rstrip("\n").split("\n")
    ending = EXIT.fullmatch(lines[-1].strip())
    if not ending:
        raise ValueError(f"{bench} at {corner}: the log does not end with the exit code")
    code = int(ending.group(1))
    rows = []
    for line in lines:
        if not line.startswith("row "):
            continue
        found = ROW.fullmatch(line.strip())
        if not found:
            raise ValueError(f"{bench} at {corner}: unread verdict {line!r}")
        # The run folders are temporary, so signoff's pointer into them is dropped.
        detail = re.sub(rf"; see \S+$| at {re.escape(corner)}$", "", found["detail"])
        rows.append((bench, corner, found["row"], found["status"], detail))
    if code and not any(status in UNMET for *_, status, _ in rows):
        said = [line for line in lines[:-1] if line.startswith(f"{bench} ") or "rror" in line] or lines[-2:-1]
        rows.append((bench, corner, "", "did not run", f"exit {code}: " + " ".join(said).strip()))
    elif not code and any(status in UNMET for *_, status, _ in rows):
        raise ValueError(f"{bench} at {corner}: exit 0 with a row missed")
    elif not rows:
        raise ValueError(f"{bench} at {corner}: no verdict was printed")
    return rows


def gather(folders):
    """Every outcome in the run folders, and each bench's commits."""
    outcomes, commits = {}, {}
    for folder in folders:
        stamp = folder / "commit.txt"
        if not stamp.is_file():
            raise RuntimeError(f"{stamp} was not written")
        made = stamp.read_text().strip()
        logs = sorted(folder.glob("*.log"))
        if not logs:
            raise RuntimeError(f"{folder} holds no run")
        for log in logs:
            bench, corner = split(log.stem)
            if (bench, corner) in outcomes:
                raise RuntimeError(f"{bench} at {corner} was run twice ({log})")
            outcomes[bench, corner] = parse(log.read_text(), bench, corner)
            commits.setdefault(bench, set()).add(made)
    return outcomes, {bench: sorted(made) for bench, made in commits.items()}


def split(stem):
    """BENCH_CROSSING of a log's name, split at the crossing."""
    for corner in CROSSINGS:
        if stem.endswith("_" + corner) and len(stem) > len(corner) + 1:
            return stem[: -len(corner) - 1], corner
    raise RuntimeError(f"{stem}.log is not named BENCH_CROSSING")


def run(config, benches, folder):
    """Runs each bench at each crossing into folder, a log each ending with signoff's exit code."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.log"):
        stale.unlink()
    (folder / "commit.txt").write_text(commit() + "\n")
    config = configuration(config, folder)
    for bench in benches:
        for corner in CROSSINGS:
            done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner,
                                   "--out", str(folder / f"{bench}_{corner}")], cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr + f"exit {done.returncode}\n")


def document(outcomes, commits, reasons):
    """Text of doc/crossings.md."""
    ran = list(dict.fromkeys(bench for bench, _ in sorted(outcomes, key=order)))
    text = ["# Crossings", "",
            "This file is generated by scripts/crossings.py, which `make crossings` calls. Edits are lost on the next run.", "",
            "Each block's shortest bench is run once at the crossings of the specification's ranges, on the "
            "schematic with its wire loads. The verdicts are signoff's, against the rows of the project's "
            f"configuration. The benches {', '.join(ran)} were run at the crossings below, each from the commit given "
            "under Commits.", "",
            "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    text += [f"| {name} | {c['process']} | {c['vdd']} | {c['temp']} | {c['res']} |" for name, c in CROSSINGS.items()]
    text += ["", "## Results", "", "| Bench | Crossing | Row | Status | Value and limits |", "|---|---|---|---|---|"]
    for key in sorted(outcomes, key=order):
        text += [f"| {bench} | {corner} | {row} | {status} | {detail.replace('|', '/')} |" for bench, corner, row, status, detail in outcomes[key]]
    unmet = [row for key in sorted(outcomes, key=order) for row in outcomes[key] if row[3] in UNMET]
    if unmet:
        text += ["", "## Open", "", "These rows are missed or were not measured at a crossing, and stay open until the block is mended:", ""]
        text += [f"- {row or bench} at {corner}: {status}" for bench, corner, row, status, _ in unmet]
    gaps = [(bench, corner) for bench in ran for corner in CROSSINGS if (bench, corner) not in outcomes]
    left = [bench for bench in BENCHES if bench not in ran]
    if gaps or left:
        text += ["", "## Not run", ""]
        text += [f"- {bench}: {reasons.get(bench, 'not run in this pass')}" for bench in left]
        text += [f"- {bench} at {corner}: not run in this pass" for bench, corner in gaps]
    text += ["", "## Commits", "", "| Bench | Commit |", "|---|---|"]
    text += [f"| {bench} | {' and '.join(commits[bench])} |" for bench in ran]
    notes = sorted((ROOT / "doc" / "notes").glob("*-crossing-*.md"))
    if notes:
        text += ["", "## Notes", "", "A crossing that a block does not pass is explained in its own note:", ""]
        text += [f"- doc/notes/{note.name}" for note in notes]
    return "\n".join(text) + "\n"


def order(key):
    bench, corner = key
    return (BENCHES.index(bench) if bench in BENCHES else len(BENCHES), bench, list(CROSSINGS).index(corner))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/clavenn.toml")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--out", default="build/crossings", help="run folder")
    parser.add_argument("--merge", nargs="+", metavar="FOLDER", help="write the document from these run folders, and run nothing")
    parser.add_argument("--left-out", action="append", default=[], metavar="BENCH=REASON", help="why a bench was not run")
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args(argv)
    if any("=" not in one for one in args.left_out):
        parser.error("--left-out takes BENCH=REASON")
    reasons = dict(one.split("=", 1) for one in args.left_out)
    if args.merge:
        folders = [ROOT / folder for folder in args.merge]
    else:
        folders = [ROOT / args.out]
        run(args.config, args.benches, folders[0])
    outcomes, commits = gather(folders)
    (ROOT / args.doc).write_text(document(outcomes, commits, reasons))
    unmet = [row for rows in outcomes.values() for row in rows if row[3] in UNMET]
    print(f"wrote {args.doc}: {sum(map(len, outcomes.values()))} results, {len(unmet)} not met or not run")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())
