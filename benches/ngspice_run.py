"""ngspice runs inside a signoff command bench, and the log lines that void them."""

import os
import resource
import re
import subprocess
import sys
from pathlib import Path

FAILURE = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def run_deck(name, text, cosh_recovers=False):
    """Run a whole deck as NAME.sp in $SIGNOFF_DIR; its log, or BenchError on any failure line."""
    folder = Path(setting("SIGNOFF_DIR"))
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # The kit varactor's charge expression overflows cosh at some trial points of gmin stepping. Where
    # a deck holds varactors, such a message is harmless if the stepping then completes.
    recovered = cosh_recovers and "stepping completed" in log
    bad = [line for line in log.split("\n")
           if FAILURE.search(line) and not (recovered and "out of range for cosh" in line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return log


def run(name, lines, cosh_recovers=False):
    """Run the deck made of a title line, `lines` and .end."""
    return run_deck(name, f"{name}\n" + "\n".join(lines) + "\n.end\n", cosh_recovers)


def print_figures(printed):
    """Each figure as `name = value`, the form signoff reads."""
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def bench_main(main, label):
    """Run a bench's main(); a BenchError ends the bench with its reason and exit 1."""
    try:
        main()
    except BenchError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)


def cpu_seconds():
    """CPU seconds of every simulation this bench has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
