import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402
import preset  # noqa: E402
from ngspice_run import cpu_seconds  # noqa: E402
from preset import instance  # noqa: E402
import rccal_trim  # noqa: E402
from feedback_stage import feedback_stage  # noqa: E402

# The corner's time-constant trim from the logic's search, set by settle()
TRIM = {"code": 0}

FREF = preset.FREF
N = preset.N
LEAD = 540e-12
FIRST_FEEDBACK = 5e-9
PD_BEFORE = 1e-9
SETTLE = 660e-9
# In the settling run the step follows the local error, with chgtol at 1e-16 so that the switches'
# charge in each pump pulse is checked and trtol at 2 for the timing of the edges. The short run
# that places the reference keeps a 10 ps ceiling, because at the coarser step the first feedback
# edge came 4.7 ps early at ss.
MAX_STEP = 100e-12
TOLERANCES = "chgtol=1e-16 trtol=2"
FIND_MAX_STEP = 10e-12
# tanh gain of the behavioural out3 edge: about 40 ps from 10 to 90 %
EDGE_GAIN = 60
PHASE_CAP = 1e-12
SUPPLIES = ("vdd_cp", "vdd_div", "vdd_load")


def oscillator_model(fit):
    """Phase of the feedback clock integrated on a capacitor, in cycles of fb_clk.

    The frequency follows the fitted tuning curve through a fast part and a lag. The edges stand in
    for the last toggle stage's output and drive the divider's own output stage to fb_clk.
    """
    points = ", ".join(f"{volts:.4f}, {hertz / N * PHASE_CAP:.9e}" for volts, hertz in fit.curve)
    # The phase starts a quarter cycle before a rising edge of out3, so the first rising edge of
    # fb_clk, which follows a falling out3, comes at FIRST_FEEDBACK and fb_clk starts high.
    start = 0.5 - FIRST_FEEDBACK * FREF
    return [
        "elag lag_in 0 vctrl 0 1",
        "rlag lag_in vlag 1k",
        f"clag vlag 0 {fit.step_tau / 1e3:.6e}",
        f"bmix vmix 0 v = {1 - fit.step_fraction:.6f}*v(vctrl) + {fit.step_fraction:.6f}*v(vlag)",
        # In the operating point run is low, so the phase node is held at zero by a conductance
        # instead of integrating. Any resistor left on the node would leak phase over the run.
        "vrun run 0 pwl(0 0 1p 1)",
        f"bphase 0 phase i = v(run)*pwl(v(vmix), {points}) - (1 - v(run))*1e-3*v(phase)",
        f"cphase phase 0 {PHASE_CAP}",
        f"bdiv out3_src 0 v = 0.5*vdd*(1 + tanh({EDGE_GAIN}*sin(2*pi*(v(phase) + {start:.6f}))))",
        "rdiv out3_src out3 50",
    ] + feedback_stage("out3", "fb_clk", "vdd_div")


def loop_deck(fit, ref_at, stop, save, name, pump=True, fine=False):
    code_bits = preset.bits(fit.code, 5)
    controls = {"bias_pd": 0, "hold0": 0, "hold1": 0} | {f"icp{index}": bit for index, bit in enumerate(code_bits)}
    controls |= {f"rtrim{index}": bit for index, bit in enumerate(rccal_trim.bits(TRIM["code"]))}
    release = ref_at - PD_BEFORE
    lines = [f".include {preset.setting('SIGNOFF_HEADER')}", f".include {preset.setting('SIGNOFF_NETLIST')}", "",
             f".param fref={FREF}"]
    lines += [f"v{supply} {supply} 0 {{vdd}}" for supply in SUPPLIES]
    lines += [f"vc_{control} {control} 0 {{{level}*vdd}}" for control, level in controls.items()]

    # Reset and enable: pd holds the PFD and the reference gate until just before the first edges.
    lines += [f"vc_pd pd 0 pwl(0 {{vdd}} {release:.5e} {{vdd}} {release + 50e-12:.5e} 0)",
              f"vc_cp_en cp_en 0 pwl(0 0 {release:.5e} 0 {release + 50e-12:.5e} {{{int(pump)}*vdd}})"]

    lines += ["vrefsrc refsrc 0 pulse(0 {vdd} " + f"{ref_at:.6e}" + " 40p 40p {0.5/fref-40p} {1/fref})",
              "rrefsrc refsrc ref_in 50",
              "xrefdrv ref_in 0 0 vdd_load vdd_load ref_clk sky130_fd_sc_hd__buf_4"]
    lines += oscillator_model(fit)

    nets = {"ref_clk": "ref_clk", "ref_d": "ref_d", "ref_logic": "ref_logic", "fb_clk": "fb_clk", "pd": "pd",
            "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "pwin": "pwin", "pwin_clr": "0", "en": "cp_en", "ibias": "ibias",
            "vctrl": "vctrl", "vvar": "vvar", "hold0": "hold0", "hold1": "hold1", "vdd": "vdd_cp", "vss": "0"}
    nets |= {f"icp{index}": f"icp{index}" for index in range(5)} | {f"rtrim{index}": f"rtrim{index}" for index in range(5)}
    if "pd" not in preset.netlist_ports("pfd"):
        raise preset.PresetError("the PFD has no pd input, so the run cannot start from its reset")
    lines += [instance("xrefbuf", "refbuf", nets), instance("xpfd", "pfd", nets),
              instance("xcp", "cp", nets), instance("xbias", "bias", nets | {"pd": "bias_pd", "iosc": "iosc", "vref_ok": "vref_ok"}),
              instance("xlpf", "lpf", nets)]

    # Loads: the oscillator's measured vctrl load, the top level's wires and the logic's inputs.
    lines += [f"cvco_vctrl vctrl 0 {fit.vctrl_load:.4e}", "cw_vctrl vctrl 0 15f", "cw_vvar vvar 0 10f",
              "cw_ibias ibias 0 12f", "cw_ref_d ref_d 0 8f", "cw_fb_clk fb_clk 0 20f", "cfb_logic fb_clk 0 10f",
              "cref_logic ref_logic 0 20f",
              "cpwin pwin 0 5f"] + [f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")]

    options, ceiling = ("", FIND_MAX_STEP) if fine else (f" {TOLERANCES}", MAX_STEP)
    lines += [f".ic v(vctrl)={fit.vlock:.5f}", f".options method=trap klu{options}",
              f".save {' '.join(save)}", ".control", "set num_threads=1",
              f"tran 5p {stop:.5e} 0 {ceiling}", f"wrdata {name}.dat {' '.join(save)}", "quit", ".endc"]
    return lines


def first_edges(fit):
    """The first feedback edge and the reference path's delay, from a short run with the pump off."""
    name = "settle_find"
    save = ["v(refsrc)", "v(ref_d)", "v(fb_clk)"]
    preset.run(name, loop_deck(fit, 2e-9 + PD_BEFORE, FIRST_FEEDBACK + 2e-9, save, name, pump=False, fine=True))
    time, (source, ref_d, fb) = loopmeas.read_wrdata(Path(preset.setting("SIGNOFF_DIR")) / f"{name}.dat", 3)
    half = float(preset.setting("SIGNOFF_VDD")) / 2
    fb_edges = loopmeas.rising_edges(time, fb, half)
    ref_edges = loopmeas.rising_edges(time, ref_d, half)
    source_edges = loopmeas.rising_edges(time, source, half)
    if not len(fb_edges) or not len(ref_edges) or not len(source_edges):
        raise preset.PresetError("the short run shows no feedback or reference edge")
    return fb_edges[0], ref_edges[0] - source_edges[0]


def settle():
    fit = preset.preset()
    TRIM["code"] = rccal_trim.trim_code()
    preset_cpu = cpu_seconds()
    for name, value in [("band", fit.band), ("code", fit.code), ("kvco_mhz_per_v", fit.kvco / 1e6),
                        ("vlock", fit.vlock), ("step_fraction", fit.step_fraction),
                        ("step_tau_ns", fit.step_tau * 1e9), ("vctrl_load_pf", fit.vctrl_load * 1e12)]:
        print(f"{name} = {value:.6g}")
    for volts, hertz in fit.curve:
        print(f"curve_{round(volts * 100):03d}_ghz = {hertz / 1e9:.6f}")

    fb_first, delay = first_edges(fit)
    # The source's mid-edge is 20 ps after its delay.
    ref_at = fb_first - LEAD - delay - 20e-12
    name = "settle_run"
    save = ["v(ref_d)", "v(fb_clk)", "v(vctrl)"]
    preset.run(name, loop_deck(fit, ref_at, fb_first + SETTLE, save, name))
    time, (ref_d, fb, vctrl) = loopmeas.read_wrdata(Path(preset.setting("SIGNOFF_DIR")) / f"{name}.dat", 3)
    half = float(preset.setting("SIGNOFF_VDD")) / 2
    ref_edges = loopmeas.rising_edges(time, ref_d, half)
    figures = loopmeas.loop_figures(ref_edges, loopmeas.rising_edges(time, fb, half))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    # Mean over the last reference cycle, because a single sample can fall inside a pump pulse
    print(f"vctrl_last_cycle = {loopmeas.average(time, vctrl, ref_edges[-2], ref_edges[-1]):.4f}")
    print(f"preset_cpu_s = {preset_cpu:.1f}\nloop_cpu_s = {cpu_seconds() - preset_cpu:.1f}\ncpu_s = {cpu_seconds():.1f}")


def main():
    try:
        settle()
    except (preset.PresetError, loopmeas.MeasureError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
