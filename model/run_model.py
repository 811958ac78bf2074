#!/usr/bin/env python3
"""Cold start of the real-number model with the real logic, in Icarus, at one reference frequency."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "model" / "cold_start_tb.sv"
IMAGE = "cold_start_tb.vvp"
LINE = re.compile(r"^([a-z_]+) = (\S+)$")
# name: (type, lowest, highest)
FIGURES = {
    "fref_mhz": (float, 1.0, 1000.0),
    "lock_seen": (int, 0, 1),
    "cal_fail": (int, 0, 1),
    "lock_time_us": (float, -1.0, 1000.0),
    "settled": (int, 0, 1),
    "settle_time_us": (float, -1.0, 1000.0),
    "error_after_lock_ps": (float, 0.0, 1e6),
    "band": (int, 0, 15),
    "icp": (int, 0, 31),
    "rtrim": (int, 0, 31),
    "kvco_d": (int, 0, 16383),
    "d_lock": (float, 0.0, 16384.0),
    "vctrl_lock_v": (float, -1.0, 10.0),
    "vctrl_end_v": (float, -100.0, 100.0),
}


class ModelError(RuntimeError):
    pass


def parse(text):
    """Every figure of the testbench's output, each exactly once and within its range."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, raw = match.groups()
        kind, lowest, highest = FIGURES[name]
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            value = kind(raw)
        except ValueError:
            raise ModelError(f"{name} = {raw} is not a number of its kind") from None
        if not lowest <= value <= highest:
            raise ModelError(f"{name} = {raw} is outside {lowest} to {highest}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the output")
    if found["lock_seen"] and found["lock_time_us"] < 0:
        raise ModelError("lock seen without a lock time")
    return found


def sources():
    model = sorted(path for path in (ROOT / "model").glob("*.sv") if not path.stem.endswith("_tb"))
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not model or not rtl:
        raise ModelError("no model or logic sources")
    return [str(path) for path in (*model, *rtl)]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def compile_once(workdir):
    """The testbench's image in workdir, compiled when it is missing."""
    image = Path(workdir) / IMAGE
    if image.is_file():
        return image
    Path(workdir).mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", f"-I{ROOT / 'model'}", "-s", "cold_start_tb",
                             "-o", str(image), str(TESTBENCH), *sources()], capture_output=True, text=True)
    if result.returncode != 0:
        image.unlink(missing_ok=True)
        raise ModelError(f"compile failed:\n{result.stdout}{result.stderr}")
    return image


def cold_start(case_path, fref_hz, workdir):
    """Figures of one cold start at fref_hz on the case file's blocks."""
    case = Path(case_path)
    if not case.is_file():
        raise ModelError(f"{case} is missing")
    image = compile_once(workdir)
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+case={case.resolve()}", f"+fref_hz={fref_hz:.6e}"],
                            capture_output=True, text=True, cwd=workdir)
    output = result.stdout + result.stderr
    (Path(workdir) / f"cold_start_{fref_hz / 1e6:.3f}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        raise ModelError(f"the simulation failed (exit status {result.returncode}):\n{output}")
    return parse(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", help="case file of the corner")
    parser.add_argument("--fref", type=float, nargs="+", default=[150e6], help="reference frequencies in Hz")
    parser.add_argument("--workdir", default="build/model", help="folder for the image and logs")
    args = parser.parse_args(argv)
    try:
        for fref in args.fref:
            figures = cold_start(args.case, fref, args.workdir)
            for name, value in figures.items():
                print(f"{name} = {value}")
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
