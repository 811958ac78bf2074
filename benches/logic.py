#!/usr/bin/env python3
"""Logic bench: the control logic in its self-checking testbench around the model at each corner's
case file, and the logic's reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import cases  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CASES = Path("tests/cases")
TESTBENCH = Path("benches/logic_tb.sv")
RESET_TESTBENCH = Path("benches/logic_reset_tb.sv")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(-?\d+)\s*$")
TESTBENCH_FIGURES = ("checks", "failures", "cal_fail_flagged")
RESET_FIGURES = ("unknown_outputs",)


class BenchError(RuntimeError):
    pass


def figures(text, names, source):
    """Integer figures `name = N` from a simulation's output, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise BenchError(f"{source}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} line")
    return found


def combine(per_corner):
    """Bench figures from each corner's testbench figures {corner: {name: value}}."""
    if not per_corner:
        raise BenchError("no corner ran")
    for corner, values in per_corner.items():
        if values["cal_fail_flagged"] not in (0, 1):
            raise BenchError(f"{corner}: cal_fail_flagged is {values['cal_fail_flagged']}")
        if values["checks"] <= 0 or values["failures"] < 0:
            raise BenchError(f"{corner}: {values['checks']} checks, {values['failures']} failures")
    return {
        "checks": sum(values["checks"] for values in per_corner.values()),
        "failures": sum(values["failures"] for values in per_corner.values()),
        "cal_fail_flagged": min(values["cal_fail_flagged"] for values in per_corner.values()),
    }


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, source):
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        sys.stdout.write(output)
        raise BenchError(f"{source}: exit status {result.returncode}")
    if re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        sys.stdout.write(output)
        raise BenchError(f"{source}: the simulator reported an error")
    return output


def rtl_sources():
    sources = sorted(Path("rtl").glob("*.sv"))
    if not any(path.name == "clavenn_ctrl.sv" for path in sources):
        raise BenchError("rtl/clavenn_ctrl.sv is missing")
    return [str(path) for path in sources]


def model_sources():
    """The model's blocks and its top level, without the testbenches kept beside them."""
    sources = sorted(path for path in Path("model").glob("*.sv") if not path.stem.endswith("_tb"))
    if not any(path.name == "clavenn_model.sv" for path in sources):
        raise BenchError("model/clavenn_model.sv is missing")
    return [str(path) for path in sources]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        try:
            cases.check_current(CASES / f"logic_{corner}.case", Path("."))
        except cases.CaseError as error:
            raise BenchError(str(error)) from None
    iverilog, vvp = tool("iverilog"), tool("vvp")
    rtl = rtl_sources()
    model = model_sources()

    # CLOSED-LOOP TESTBENCH
    image = work / "logic_tb.vvp"
    run([iverilog, "-g2012", "-Imodel", "-s", "logic_tb", "-o", str(image), str(TESTBENCH), *model, *rtl],
        "testbench compile")
    per_corner = {}
    for corner in CORNERS:
        case = CASES / f"logic_{corner}.case"
        if not case.is_file():
            raise BenchError(f"{case} is missing")
        output = run([vvp, "-n", str(image), f"+case={case}"], f"testbench at {corner}")
        (work / f"logic_tb_{corner}.log").write_text(output)
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"{corner}: {line}")
        per_corner[corner] = figures(output, TESTBENCH_FIGURES, f"testbench at {corner}")
    bench = combine(per_corner)

    # RESET TEST
    if not RESET_TESTBENCH.is_file():
        raise BenchError(f"{RESET_TESTBENCH} is missing")
    image = work / "logic_reset_tb.vvp"
    run([iverilog, "-g2012", "-s", "logic_reset_tb", "-o", str(image), str(RESET_TESTBENCH), *rtl],
        "reset test compile")
    output = run([vvp, "-n", str(image)], "reset test")
    (work / "logic_reset_tb.log").write_text(output)
    reset = figures(output, RESET_FIGURES, "reset test")

    for corner, values in per_corner.items():
        print(f"{corner}: {values['checks']} checks, {values['failures']} failed, "
              f"cal_fail flagged {values['cal_fail_flagged']}")
    for name, value in {**bench, **reset}.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
