"""The logic's time-constant trim at the corner: rtrim from the rccal sensor, MSB first."""

import re
import sys
from pathlib import Path

from ngspice_run import BenchError, run, setting

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from design_point import LOGIC_PERIOD, RC_TARGET  # noqa: E402

BITS = 5
START = 100e-9
EDGE = 100e-12
# The longest trip, code 31 at ss, is about 1.9 us.
WINDOW = 2.6e-6
# 2 ns steps move the trip by under 1 ns (0.1 %) against 0.5 ns steps, at a quarter of the CPU.
STEP = 2e-9
TRIAL = re.compile(r"(?m)^\s*trial\s+(\d+)\s+code\s*=\s*(\S+)\s+trip\s*=\s*(\S+)\s+count\s*=\s*(\S+)\s*$")
CHOSEN = re.compile(r"(?m)^\s*rtrim_code\s*=\s*(\S+)\s*$")


def count(trip, start=START, period=LOGIC_PERIOD):
    """Logic cycles from the edge that raises start to the first edge that samples trip high."""
    if trip <= start:
        raise BenchError(f"trip at {trip:g} s is not after start at {start:g} s")
    return int((trip - start) // period) + 1


def search(counts, target=RC_TARGET, bits=BITS):
    """The logic's successive approximation, MSB first, over a mapping code -> count.

    A bit is set, and cleared again when the count exceeds the target. Returns the code and the
    trial codes in order."""
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        trials.append(trial)
        if trial not in counts:
            raise BenchError(f"no count for trial code {trial}")
        if counts[trial] <= target:
            code = trial
    return code, trials


def sensor_lines(vdd):
    """The sensor with its trim and start driven through 500 ohm, its trip into a logic input."""
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             "vsup vdd 0 {vdd}", "vpd pd 0 0",
             f"vst st 0 pwl(0 0 {START - EDGE / 2:.4e} 0 {START + EDGE / 2:.4e} {vdd})", "rst st start 500"]
    for bit in range(BITS):
        lines += [f"vr{bit} r{bit}s 0 0", f"rr{bit} r{bit}s rtrim{bit} 500"]
    lines += ["xsense pd start rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 trip vdd 0 rccal",
              "ctrip trip 0 5f ; a logic input"]
    return lines


def search_deck(vdd, target=RC_TARGET):
    """One deck whose control loop makes the logic's search: a timing for each bit, MSB first."""
    lines = sensor_lines(vdd)
    lines += [".options method=trap", ".control", "set num_threads=1",
              "let code = 0", f"let bit = {2 ** (BITS - 1)}", "let trial_index = 0",
              "while bit > 0.5",
              "  let trial = code + bit"]
    for bit in range(BITS):
        lines += [f"  let level = {vdd}*(floor(trial/{2 ** bit}) - 2*floor(trial/{2 ** (bit + 1)}))",
                  f"  alter vr{bit} = $&level"]
    lines += [f"  tran {STEP:.3e} {START + WINDOW:.4e}",
              f"  meas tran trip_at when v(trip)={vdd / 2:.4f} rise=1",
              f"  let cycles = floor((trip_at - {START:.4e})/{LOGIC_PERIOD:.6e}) + 1",
              "  echo \"trial $&trial_index code = $&trial trip = $&trip_at count = $&cycles\"",
              f"  if cycles <= {target}",
              "    let code = trial",
              "  end",
              "  let bit = bit/2",
              "  let trial_index = trial_index + 1",
              "end",
              "echo \"rtrim_code = $&code\"", ".endc"]
    return lines


def read_search(log):
    """Trials (code, trip, count) in order and the chosen code from the deck's log; checked against the
    search made again here."""
    trials = [(int(float(code)), float(trip), int(float(cycles))) for _, code, trip, cycles in TRIAL.findall(log)]
    chosen = CHOSEN.findall(log)
    if len(trials) != BITS or len(chosen) != 1:
        raise BenchError(f"the sensor deck printed {len(trials)} trials and {len(chosen)} codes")
    for code, trip, cycles in trials:
        if cycles != count(trip):
            raise BenchError(f"code {code}: count {cycles} for a trip at {trip:g} s")
    code, order = search({code: cycles for code, _, cycles in trials})
    if order != [trial for trial, _, _ in trials] or code != int(float(chosen[0])):
        raise BenchError(f"the deck's search does not follow the logic's (trials {trials}, code {chosen[0]})")
    return code, trials


def trim_code(name="rccal_trim"):
    """rtrim that the logic sets at this corner."""
    vdd = float(setting("SIGNOFF_VDD"))
    code, _ = read_search(run(name, search_deck(vdd)))
    return code


def bits(code):
    """rtrim0 to rtrim4 of a code, LSB first."""
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
    return [code >> bit & 1 for bit in range(BITS)]
