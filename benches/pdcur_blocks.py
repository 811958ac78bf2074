"""Power-down current of each block, from the pdcur deck that signoff wrote, each block on its own supply.

Usage: python3 benches/pdcur_blocks.py RUN_FOLDER/spec/pdcur/CORNER/run.sp
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import FAILURE  # noqa: E402

SUPPLIES = ("vdd_cp", "vdd_vco", "vdd_div", "vdd_buf")
WINDOW = "from={1n+1/fref} to={1n+3/fref}"


class BlocksError(Exception):
    pass


def split_supplies(text):
    """The deck with every block of the top level on a global supply of its own, and the blocks' names."""
    lines = text.split("\n")
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt clavenn "))
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise BlocksError("no .subckt clavenn in the deck") from None
    names = []
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        supplies = [position for position, token in enumerate(tokens) if token in SUPPLIES]
        if not supplies:
            continue
        name = tokens[0].lower()
        for position in supplies:
            tokens[position] = f"sup_{name}"
        lines[index] = " ".join(tokens)
        names.append(name)
    if not names:
        raise BlocksError("no block of the top level sits on an IP supply")
    try:
        final = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    except ValueError:
        raise BlocksError("the deck has no .end") from None
    added = [".global " + " ".join(f"sup_{name}" for name in names)]
    for name in names:
        added += [f"vsup_{name} sup_{name} 0 {{vdd}}",
                  f".meas tran static_{name} find i(vsup_{name}) at=0",
                  f".meas tran avg_{name} avg i(vsup_{name}) {WINDOW}"]
    for supply in SUPPLIES:
        added += [f".meas tran static_{supply} find i({supply}) at=0",
                  f".meas tran avg_{supply} avg i({supply}) {WINDOW}"]
    return "\n".join(lines[:final] + added + lines[final:]), names


def read_currents(log, names):
    """Static and averaged current in uA of each block and of each supply left at the top level."""
    values = {}
    for match in re.finditer(r"^(static|avg)_(\S+)\s*=\s*(\S+)", log, re.MULTILINE):
        try:
            values[(match.group(1), match.group(2))] = -1e6 * float(match.group(3))
        except ValueError:
            raise BlocksError(f"unreadable figure {match.group(0).strip()!r}") from None
    rows = {}
    for name in (*names, *SUPPLIES):
        try:
            rows[name] = (values[("static", name)], values[("avg", name)])
        except KeyError:
            raise BlocksError(f"no current for {name} in the log") from None
    return rows


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    deck = Path(argv[1])
    try:
        text, names = split_supplies(deck.read_text())
        split = deck.with_name("blocks.sp")
        split.write_text(text)
        # signoff's own ngspice settings for the run, kept in the run folder's spice/
        init = deck.resolve().parents[3] / "spice"
        if not (init / ".spiceinit").is_file():
            raise BlocksError(f"no .spiceinit in {init}")
        done = subprocess.run(["ngspice", "-b", split.name], cwd=deck.parent, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
        log = done.stdout + done.stderr
        split.with_suffix(".log").write_text(log)
        bad = [line for line in log.split("\n") if FAILURE.search(line)]
        if done.returncode or bad:
            raise BlocksError(f"ngspice failed: {(bad or [f'exit {done.returncode}'])[0].strip()}")
        rows = read_currents(log, names)
    except (OSError, BlocksError) as error:
        print(f"pdcur_blocks: {error}", file=sys.stderr)
        return 1
    print("| Block or supply | Static (uA) | Reference running (uA) |\n|---|---|---|")
    for name, (static, average) in rows.items():
        print(f"| {name} | {round(static, 3) + 0.0:.3f} | {round(average, 3) + 0.0:.3f} |")
    print(f"| total | {sum(row[0] for row in rows.values()):.3f} | {sum(row[1] for row in rows.values()):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
