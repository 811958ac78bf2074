"""The real-number loop's answer to a reference phase step, and its difference from the transistors'."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402

TESTBENCH = ROOT / "model" / "step_tb.sv"
BLOCKS = ("pfd_model.sv", "pump_model.sv", "lpf_model.sv", "vco_model.sv", "divider_model.sv")
FREF = 150e6
# The filter starts from this key of the case file; the copy that the testbench reads puts the
# preset in front of the fitted value, and the testbench checks that vctrl starts there.
START_KEY = "lpf_start_v"
EDGE = re.compile(r"^(ref|fb) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
PRINTED = re.compile(r"^(start_vctrl|fb_period_ps|step_lead_ps) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
# Relative spacing of the two series' reference edges that still counts as one cycle each
SPACING_TOLERANCE = 0.02


class StepError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise StepError(f"{name} is not on PATH")
    return path


def step_case(case_path, vctrl0, workdir):
    """A copy of the case file that starts the filter at vctrl0."""
    case_path = Path(case_path)
    if not case_path.is_file():
        raise StepError(f"no case file {case_path}")
    path = Path(workdir) / "step.case"
    path.write_text(f"{START_KEY} {vctrl0:.6f}\n" + case_path.read_text())
    return path


def parse(output, vctrl0, lead_s):
    """Reference and feedback edge times (s) at the detector from the testbench's output."""
    edges = {"ref": [], "fb": []}
    printed = {}
    finished = False
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        edge = EDGE.match(line)
        value = PRINTED.match(line)
        if edge:
            edges[edge.group(1)].append(float(edge.group(2)) * 1e-12)
        elif value and value.group(1) not in printed:
            printed[value.group(1)] = float(value.group(2))
        elif line == "step_done":
            finished = True
        elif re.match(r"^\S+:\d+: \$finish called at \d+ \(\d+[fp]s\)$", line):
            continue
        else:
            raise StepError(f"step testbench line not understood: {line}")
    missing = [name for name in ("start_vctrl", "fb_period_ps", "step_lead_ps") if name not in printed]
    if not finished or missing:
        raise StepError(f"the step testbench did not finish (missing {missing or 'step_done'})")
    if not math.isclose(printed["start_vctrl"], vctrl0, abs_tol=1e-5):
        raise StepError(f"the filter started at {printed['start_vctrl']:.6f} V, not at {vctrl0:.6f} V")
    if not math.isclose(printed["step_lead_ps"] * 1e-12, lead_s, abs_tol=1e-15):
        raise StepError(f"the testbench placed a lead of {printed['step_lead_ps']} ps, not {lead_s * 1e12} ps")
    return edges["ref"], edges["fb"]


def phase_step(case_path, band, code, rtrim, vctrl0, lead_s, cycles, workdir, fref_hz=FREF):
    """(reference edge time s, feedback minus reference edge s) at the detector for the step and `cycles`
    reference cycles after it, on the real-number blocks with fixed controls.

    The loop starts at vctrl0 with the reference edge lead_s ahead of the feedback edge.
    """
    if not 0 < lead_s < 0.5 / fref_hz or cycles < 1 or not 0 <= band < 16 or not 0 <= code < 32 or not 0 <= rtrim < 32:
        raise StepError(f"step not understood: band {band}, code {code}, rtrim {rtrim}, lead {lead_s}, cycles {cycles}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    case = step_case(case_path, vctrl0, workdir)
    image = workdir / "step_tb.vvp"
    sources = [str(TESTBENCH)] + [str(ROOT / "model" / name) for name in BLOCKS]
    compiled = subprocess.run([tool("iverilog"), "-g2012", f"-I{ROOT / 'model'}", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode or compiled.stdout.strip() or compiled.stderr.strip():
        raise StepError(f"step testbench compile: {(compiled.stdout + compiled.stderr).strip() or compiled.returncode}")
    arguments = [f"+case={case}", f"+band={band}", f"+code={code}", f"+rtrim={rtrim}", f"+vctrl0={vctrl0:.6f}",
                 f"+lead_ps={lead_s * 1e12:.6f}", f"+cycles={cycles}", f"+fref_hz={fref_hz:.6f}"]
    done = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True, cwd=workdir)
    output = done.stdout + done.stderr
    (workdir / "step_tb.log").write_text(output)
    if done.returncode:
        raise StepError(f"step testbench exit status {done.returncode}: {output.strip().splitlines()[-1:]}")
    ref_edges, fb_edges = parse(output, vctrl0, round(lead_s * 1e12, 6) * 1e-12)
    # The testbench runs 1 ps past half a period after the last reference edge.
    series = loopmeas.edge_series(ref_edges, fb_edges, ref_edges[-1] + 0.5 / fref_hz + 1e-12)
    if len(series) != cycles + 1:
        raise StepError(f"the model gave {len(series)} reference cycles, {cycles + 1} asked")
    return series


def step_error_pct(model_series, transistor_series, step_s):
    """Largest |model - transistor| feedback error over the transistor run, paired by reference edge
    index, in % of the step.

    The model must cover every cycle of the transistor run, and each pair's reference edges must lie
    equally far after the step.
    """
    if not step_s > 0 or not math.isfinite(step_s):
        raise StepError(f"the step is {step_s}")
    for name, series in (("model", model_series), ("transistor", transistor_series)):
        if len(series) < 2 or any(len(pair) != 2 or not all(math.isfinite(value) for value in pair) for pair in series):
            raise StepError(f"the {name} series is missing or garbled")
    if len(model_series) < len(transistor_series):
        raise StepError(f"the model covers {len(model_series)} reference edges of the transistors' {len(transistor_series)}")
    model_start, transistor_start = model_series[0][0], transistor_series[0][0]
    period = (transistor_series[-1][0] - transistor_start) / (len(transistor_series) - 1)
    worst = 0.0
    for index, ((model_at, model_error), (transistor_at, transistor_error)) in enumerate(zip(model_series, transistor_series)):
        if abs((model_at - model_start) - (transistor_at - transistor_start)) > SPACING_TOLERANCE * period:
            raise StepError(f"reference edge {index} lies {(model_at - model_start) * 1e9:.3f} ns after the step in the "
                            f"model and {(transistor_at - transistor_start) * 1e9:.3f} ns in the transistors")
        worst = max(worst, abs(model_error - transistor_error))
    return 100 * worst / step_s
