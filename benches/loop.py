"""Closed-loop runs of the whole transistor netlist: the lock run with the model against its step, and ten cycles started in lock.

Run by signoff as a command bench: $SIGNOFF_HEADER loads the corner's models, $SIGNOFF_NETLIST holds
the leaf blocks, and every file is written in $SIGNOFF_DIR.
"""

import dataclasses
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loopmeas  # noqa: E402
import preset  # noqa: E402
import rccal_trim  # noqa: E402
from ngspice_run import cpu_seconds  # noqa: E402
from preset import PresetError as RunError, run, setting  # noqa: E402
import step_run  # noqa: E402

FREF = preset.FREF
STEP = 5e-12
# The divider's gate opens after the oscillator has started; pd holds the PFD in reset until just
# before the first reference edge.
GATE_AT = 6e-9
PD_LEAD = 1e-9
LOCK_LEAD = 540e-12
CYCLES_LEAD = 40e-12
# With tau2 trimmed to 0.25 us the typical run reads 27.7 ps over its last ten cycles at 500 ns,
# too close to its 30 ps row. At 580 ns it reads 17.3 ps.
SETTLE = 580e-9
# Away from typical the whole loop runs for 15 reference cycles after the step, against the model
STEP_CYCLES = 15
STEP_LENGTH = (STEP_CYCLES + 0.5) / FREF
# The first feedback edge comes within 16 divider input cycles (6.7 ns) of the gate's rise. The short
# run halts every FIND_SLICE after the gate and ends at the slice in which fb_clk has risen.
FIND_LENGTH = 12e-9
FIND_SLICE = 0.5e-9
SUPPLIES = ("vdd_cp", "vdd_vco", "vdd_div", "vdd_buf")
# The corner's time-constant trim from the logic's search, set by loop_run()
TRIM = {"code": 0}


def top_netlist():
    """The top level without its .include lines: signoff's netlist supplies the leaves."""
    text = (ROOT / "ip" / "clavenn.sp").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def harness(band, code, pd_release, pump_on):
    """The top level with its coil, supplies, control levels, reset sequence and output loads."""
    controls = {"bias_pd": 0, "vco_en": 1, "div_en": 1, "buf_en": 1, "bypass": 0, "cp_en": int(pump_on), "hold0": 0,
                "hold1": 0, "trimd0": 0, "trimd1": 0, "trimd2": 1, "trimq0": 0, "trimq1": 0, "trimq2": 1}
    controls |= {f"band{index}": bit for index, bit in enumerate(preset.bits(band, 4))}
    controls |= {f"icp{index}": bit for index, bit in enumerate(preset.bits(code, 5))}
    controls |= {f"rtrim{index}": bit for index, bit in enumerate(rccal_trim.bits(TRIM["code"]))} | {"rc_start": 0}
    lines = [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'ip' / 'models' / 'coil.sp'}", top_netlist(), ""]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES] + ["vload vdd_load 0 {vdd}"]
    lines += [f"vc_{name} {name} 0 {{{level}*vdd}}" for name, level in controls.items()]
    lines += [f"vc_pd pd 0 pwl(0 {{vdd}} {pd_release:.5e} {{vdd}} {pd_release + 50e-12:.5e} 0)",
              "vgate gate 0 pwl(0 0 {gate_at} 0 {gate_at+50p} {vdd})", "xcoil tank_p tank_n vdd_vco coil"]
    # Reference through a kit buffer with real edges.
    lines += ["vrefsrc refsrc 0 pulse(0 {vdd} {ref_at} 40p 40p {0.5/fref-40p} {1/fref})", "rrefsrc refsrc refin 50",
              "xrefdrv refin 0 0 vdd_load vdd_load ref_clk sky130_fd_sc_hd__buf_4"]
    # Each output drives a kit clkinv_4 and 30 fF.
    for name in ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n"):
        lines += [f"xload_{name} {name} 0 0 vdd_load vdd_load load_{name} sky130_fd_sc_hd__clkinv_4",
                  f"cload_{name} {name} 0 30f", f"cnext_{name} load_{name} 0 5f"]
    lines += ["cfb_logic fb_clk 0 10f", "cref_logic ref_logic 0 20f", "crc_trip rc_trip 0 5f", "cvref_ok vref_ok 0 5f"]
    lines += [f"cstate{index} state{index} 0 5f" for index in range(4)] + ["cpwin pwin 0 5f"]
    ports = ("ref_clk pd bias_pd vco_en div_en buf_en bypass 0 band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4 cp_en "
             "hold0 hold1 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rc_start rc_trip vref_ok trimd0 trimd1 trimd2 trimq0 trimq1 trimq2 gate tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n "
             "fb_clk state0 state1 state2 state3 pwin 0 ref_logic vctrl vdd_cp vdd_vco vdd_div vdd_buf 0")
    lines += [f"xtop {ports} clavenn"]
    return lines


# LOOP RUNS

def loop_deck(calibration, ref_at, pd_release, stop, save, pump_on=True, until_feedback=False):
    """The loop from a reset: PFD held by pd, divider held by its gate, vctrl preset on the filter.

    With until_feedback the run ends early, at the slice after the gate in which fb_clk has risen.
    """
    lines = harness(calibration.band, calibration.code, pd_release, pump_on)
    lines += [f".param gate_at={GATE_AT} ref_at={ref_at} fref={FREF}",
              f".ic v(vctrl)={calibration.vlock} v(tank_p)={{vdd+0.15}} v(tank_n)={{vdd-0.15}}",
              # A gmin of 0.1 nS keeps the kit varactor's charge expression in range while the
              # operating point of the whole top level is searched.
              ".options method=trap gmin=1e-10 klu", f".save {' '.join(save)}"]
    if not until_feedback:
        return lines + [f".tran {STEP} {stop} 0 {STEP}", ".control", "set num_threads=1", "run",
                        f"wrdata loop.dat {' '.join(save)}", ".endc"]
    return lines + [".control", "set num_threads=1"] + feedback_halts(stop) + [f"wrdata loop.dat {' '.join(save)}", ".endc"]


def feedback_halts(stop, gate_at=GATE_AT, slice_=FIND_SLICE):
    """Control lines that run to stop but end at the first slice after gate_at in which fb_clk has been
    below half supply and ends above it."""
    half = float(setting("SIGNOFF_VDD")) / 2
    return [f"let gate_at = {gate_at:.5e}", f"let half = {half:.5f}", f"let tnext = {gate_at:.5e}",
            "stop when time > $&tnext", f"tran {STEP} {stop:.5e} 0 {STEP}",
            "let risen = 0",
            f"while risen = 0 & tnext < {stop - slice_:.5e}",
            f"  let tnext = tnext + {slice_:.5e}",
            "  delete all", "  stop when time > $&tnext", "  resume",
            "  let late = time gt gate_at",
            "  let low = vecmin(v(fb_clk) + 10*(1 - late))",
            "  let last = v(fb_clk)[length(time) - 1]",
            "  if low < half & last > half", "    let risen = 1", "  end",
            "end",
            "if risen = 0", "  delete all", "  resume", "end"]


def first_feedback_edge(calibration, name):
    """The first feedback edge and the reference path's delay, from a short run with the pump disabled."""
    save = ["v(xtop.ref_d)", "v(fb_clk)", "v(refsrc)"]
    run(name, loop_deck(calibration, 2e-9, 1e-9, GATE_AT + FIND_LENGTH, save, pump_on=False, until_feedback=True))
    time, (ref_d, fb, source) = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / "loop.dat", 3)
    half = float(setting("SIGNOFF_VDD")) / 2
    # fb_clk may settle upwards from its operating point before the gate opens (1.4 ns at ff), which
    # is no divided edge.
    fb_edges = loopmeas.rising_edges(time, fb, half)
    fb_edges = fb_edges[fb_edges > GATE_AT]
    if not len(fb_edges):
        raise RunError("the divider produced no feedback edge after its gate opened")
    # From the source's own mid-edge, through the kit buffer and refbuf, to the PFD input.
    delay = loopmeas.rising_edges(time, ref_d, half)[0] - loopmeas.rising_edges(time, source, half)[0]
    return fb_edges[0], delay


def step_error(step, frequency=preset.TARGET):
    """Share of the tank frequency that trapezoidal integration loses at this time step."""
    return (2 * math.pi * frequency * step) ** 2 / 12


def step_shift(kvco):
    """vctrl that the loop's 5 ps step needs above the preset's 4 ps lock voltage for the same frequency."""
    return preset.TARGET * (step_error(STEP) - step_error(preset.STEP)) / kvco


def calibrate():
    """The preset at its own step, with the lock voltage moved to where the loop's coarser step runs on frequency.

    The preset's decks do not converge at the loop's 5 ps step at every corner, and the loop at the
    preset's 4 ps would cost a quarter more CPU. The loop needs no fitted dynamics.
    """
    start = cpu_seconds()
    calibration = preset.preset(dynamics=False)
    calibration = dataclasses.replace(calibration, vlock=calibration.vlock + step_shift(calibration.kvco))
    print(f"preset_band = {calibration.band}\npreset_code = {calibration.code}\n"
          f"preset_vctrl = {calibration.vlock:.4f}\npreset_kvco_mhz_per_v = {calibration.kvco / 1e6:.2f}")
    for volts, hertz in calibration.curve:
        print(f"preset_curve_{round(volts * 100):03d}_ghz = {hertz / 1e9:.6f}")
    print(f"preset_cpu_s = {cpu_seconds() - start:.1f}")
    return calibration


def loop_run(name, lead, length, save):
    """Calibrate, find the first feedback edge, then run the loop with the reference `lead` ahead of it.

    Returns the time axis, the saved vectors and the calibration.
    """
    calibration = calibrate()
    TRIM["code"] = rccal_trim.trim_code()
    fb_first, delay = first_feedback_edge(calibration, f"{name}_find")
    # The source's mid-edge is 20 ps after its delay.
    ref_at = fb_first - lead - delay - 20e-12
    run(f"{name}_run", loop_deck(calibration, ref_at, ref_at - PD_LEAD, fb_first + length, save))
    time, vectors = loopmeas.read_wrdata(Path(setting("SIGNOFF_DIR")) / "loop.dat", len(save))
    return time, vectors, calibration


def case_for_corner(workdir):
    """The model's case file at this corner, fitted to this run's own block decks."""
    missing = [name for name in ("fit.py", "cases.py") if not (ROOT / "model" / name).is_file()]
    if missing:
        raise RunError(f"model/{missing[0]} is missing, so the model has no case file fitted at this corner")
    import cases
    import fit
    folder = Path(workdir) / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    path = Path(workdir) / "lock.case"
    header = [f"# ip sha256 {cases.ip_digest(ROOT)}",
              f"# fitted by model/fit.py for the lock bench at corner {setting('SIGNOFF_CORNER')}"]
    fit.write_case(fit.measure(folder), path, header)
    if not path.is_file():
        raise RunError(f"the fit wrote no case file {path}")
    return path


def model_comparison(case, calibration, transistor, workdir):
    """step_err_pct of the model started from the transistor run's preset, in % of the transistors' start error.

    Both runs place the reference LOCK_LEAD ahead of the feedback edge that the loop would give with
    the pump idle. The model's curves come from 4 ps decks like the preset's, so it starts at the
    preset's own lock voltage, without the shift that the loop's 5 ps step needs.
    """
    model = step_run.phase_step(case, calibration.band, calibration.code, TRIM["code"],
                                calibration.vlock - step_shift(calibration.kvco), LOCK_LEAD, len(transistor) - 1, workdir)
    for index, ((_, mine), (_, theirs)) in enumerate(zip(model, transistor)):
        print(f"cycle {index:3d}: transistors {theirs * 1e12:9.3f} ps, model {mine * 1e12:9.3f} ps")
    return step_run.step_error_pct(model, transistor, transistor[0][1])


def lock(case=None):
    """Whole transistor loop from the preset: to settling at typical, 15 cycles elsewhere, and the model against it.

    case names a case file in place of the model's fit, for development only.
    """
    workdir = Path(setting("SIGNOFF_DIR"))
    case = Path(case) if case else case_for_corner(workdir)
    fit_cpu = cpu_seconds()
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    typical = setting("SIGNOFF_CORNER") == "tt"
    time, (ref_d, fb, vctrl), calibration = loop_run("lock", LOCK_LEAD, SETTLE if typical else STEP_LENGTH,
                                                     ["v(xtop.ref_d)", "v(fb_clk)", "v(vctrl)"])
    transistor_cpu = cpu_seconds() - fit_cpu
    half = float(setting("SIGNOFF_VDD")) / 2
    ref_edges, fb_edges = loopmeas.rising_edges(time, ref_d, half), loopmeas.rising_edges(time, fb, half)
    if typical:
        figures = loopmeas.loop_figures(ref_edges, fb_edges)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    transistor = loopmeas.edge_series(ref_edges, fb_edges, time[-1])
    if len(transistor) < STEP_CYCLES + 1:
        raise RunError(f"the transistor run holds {len(transistor) - 1} cycles after the step, not {STEP_CYCLES}")
    print(f"vctrl_end = {vctrl[-1]:.4f}\nstep_ps = {transistor[0][1] * 1e12:.4f}\nstep_cycles = {len(transistor) - 1}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    print(f"step_err_pct = {model_comparison(case, calibration, transistor, workdir):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def cycles():
    save = ["v(xtop.ref_d)", "v(fb_clk)", "v(vctrl)", "v(tank_p)", "v(tank_n)", *(f"i(v{name})" for name in SUPPLIES)]
    time, vectors, _ = loop_run("cycles", CYCLES_LEAD, 10.2 / FREF, save)
    ref_d, fb, vctrl, tank_p, tank_n, *currents = vectors
    vdd = float(setting("SIGNOFF_VDD"))
    fb_edges = loopmeas.rising_edges(time, fb, vdd / 2)
    tank_edges = loopmeas.rising_edges(time, tank_p - tank_n, 0.0)
    for count in loopmeas.counts_between(tank_edges, fb_edges):
        print(f"osc_cycles = {count}")
    start = fb_edges[0]
    print(f"correction_sign = {loopmeas.correction_sign(time, vctrl, start - 0.5e-9, start + 2e-9)}")
    window = (fb_edges[0], fb_edges[-1])
    powers = [loopmeas.average(time, -current * vdd, *window) for current in currents]
    print(f"power_mw = {sum(powers) * 1e3:.3f}")
    for name, power in zip(SUPPLIES, powers):
        print(f"power_{name}_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def main(argv):
    try:
        if argv[1:3] == ["lock", "--development-case"] and len(argv) == 4:
            lock(argv[3])
        elif len(argv) == 2:
            {"lock": lock, "cycles": cycles}[argv[1]]()
        else:
            raise IndexError
    except (IndexError, KeyError):
        print("usage: loop.py lock [--development-case PATH] | cycles", file=sys.stderr)
        return 2
    except (RunError, loopmeas.MeasureError, step_run.StepError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
