import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402

ICP = 500e-6
CAPACITANCE = 100e-15


def charge_values(gain=1.0, offset=0.0, step=0.0, lag_scale=1.0, ideal_gain=1.0, offsets=None, leads=None):
    """Log values of the charge deck for a pump of the given charge gain and offset charge per cycle.

    step is the filter voltage change of each cycle, which the pump's own capacitance takes. leads
    gives, per offset chain, how much earlier the reference edge reaches the PFD than the feedback.
    """
    offsets = offsets or {}
    leads = leads or {}
    levels = dict(pump.start_levels())
    values = {}
    for code in pump.DC_CODES:
        for volts in pump.WINDOW:
            values[f"icp_c{code}_{pump.tag(volts)}"] = ICP
    chains = [(f"p{code}", gain, True, pump.event_list()) for code in pump.CODES]
    chains += [(f"i{pump.PRESET}", ideal_gain, False, pump.event_list())]
    chains += [(f"s{code}", gain, True, pump.near_list()) for code in pump.LOOP_CODES]
    chains += [(pump.offset_chain(volts, code)[0], gain, True, pump.offset_list())
               for code in pump.LOOP_CODES for volts in pump.WINDOW]
    for chain, chain_gain, own, delays in chains:
        extra = offsets.get(chain, offset) if own else 0.0
        volts = levels[chain]
        for cycle, delay in enumerate(delays):
            values[f"v_{chain}_{cycle}"] = volts
            if chain.startswith("o"):
                delay = leads.get(chain, 0.0)
            if chain.startswith(("o", "s")):
                values[f"tr_{chain}_{cycle}"] = 10e-9 * cycle
                values[f"tf_{chain}_{cycle}"] = 10e-9 * cycle + delay
            charge = chain_gain * ICP * delay * (lag_scale if delay < 0 and own else 1.0) + extra
            if own:
                charge -= CAPACITANCE * step
            values[f"q_{chain}_{cycle}"] = charge
            volts += step
        values[f"v_{chain}_{len(delays)}"] = volts
    return values


# KNOWN ANSWERS

def test_charge_gain_known():
    assert pump.charge_gain(60e-15, -40e-15, 500e-6, 100e-12) == pytest.approx(1.0)
    assert pump.charge_gain(30e-15, -20e-15, 500e-6, 100e-12) == pytest.approx(0.5)


def test_swapped_lead_and_lag_flips_sign():
    assert pump.charge_gain(-50e-15, 50e-15, 500e-6, 100e-12) == pytest.approx(-1.0)


def test_ideal_pump_reads_unity():
    figures = pump.pump_figures(charge_values(), CAPACITANCE)
    assert figures["charge_gain_min"] == pytest.approx(1.0)
    assert figures["offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_half_gain_reads_half():
    figures = pump.pump_figures(charge_values(gain=0.5), CAPACITANCE)
    assert figures["charge_gain_min"] == pytest.approx(0.5)


def test_offset_known():
    # 2.5 fC a coincident cycle at 500 uA is 5 ps
    figures = pump.pump_figures(charge_values(offset=2.5e-15), CAPACITANCE)
    assert figures["offset_ps"] == pytest.approx(5.0)
    assert figures["offset_c12_v085_ps"] == pytest.approx(5.0)
    assert figures["offset_c28_v130_ps"] == pytest.approx(5.0)
    assert figures["charge_gain_min"] == pytest.approx(1.0)


def test_edge_skew_is_taken_out():
    # a reference 20 ps ahead at the PFD gives 20 ps of charge, which is no offset of the pump
    figures = pump.pump_figures(charge_values(leads={"o22v085": 20e-12}), CAPACITANCE)
    assert figures["offset_ps"] == pytest.approx(0.0, abs=1e-9)
    figures = pump.pump_figures(charge_values(offset=2.5e-15, leads={"o22v085": 20e-12}), CAPACITANCE)
    assert figures["offset_c22_v085_ps"] == pytest.approx(5.0)


def test_edge_skew_sign():
    values = charge_values(offset=2.5e-15)
    for cycle in range(len(pump.offset_list())):
        values[f"tf_o28v040_{cycle}"] = values[f"tr_o28v040_{cycle}"] + 3e-12
    assert pump.pump_figures(values, CAPACITANCE)["offset_c28_v040_ps"] == pytest.approx(2.0)
    for cycle in range(len(pump.offset_list())):
        values[f"tf_o28v040_{cycle}"] = values[f"tr_o28v040_{cycle}"] - 3e-12
    assert pump.pump_figures(values, CAPACITANCE)["offset_c28_v040_ps"] == pytest.approx(8.0)


def test_missing_edge_fails():
    values = charge_values()
    del values["tf_o17v130_2"]
    with pytest.raises(pump.BenchError):
        pump.pump_figures(values, CAPACITANCE)


def test_lost_initial_condition_fails():
    values = charge_values()
    values["v_o22v130_0"] = 0.008
    with pytest.raises(pump.BenchError, match="initial"):
        pump.pump_figures(values, CAPACITANCE)


def test_own_capacitance_is_added_back():
    figures = pump.pump_figures(charge_values(step=1e-3), CAPACITANCE)
    assert figures["charge_gain_min"] == pytest.approx(1.0)
    assert figures["offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_small_gain_known():
    figures = pump.pump_figures(charge_values(gain=0.96), CAPACITANCE)
    assert figures["small_gain_min"] == pytest.approx(0.96)
    assert figures["small_gain_max"] == pytest.approx(0.96)
    assert figures["small_gain_c12"] == pytest.approx(0.96)
    assert figures["small_gain_c28"] == pytest.approx(0.96)
    assert figures["small_t0_c17_ps"] == pytest.approx(0.0, abs=1e-9)


def test_small_gain_ignores_offset_and_own_capacitance():
    # 3 fC a cycle at 500 uA is 6 ps of lead, so the charge crosses zero 6 ps into the lag
    figures = pump.pump_figures(charge_values(offset=3e-15, step=1e-3), CAPACITANCE)
    assert figures["small_gain_min"] == pytest.approx(1.0)
    assert figures["small_t0_c22_ps"] == pytest.approx(-6.0)


def scaled_near(values, code, scale):
    """A near-lock chain whose charge has the slope `scale`."""
    for cycle in range(1, len(pump.near_list())):
        values[f"q_s{code}_{cycle}"] *= scale


def test_small_gain_worst_either_order():
    values = charge_values()
    scaled_near(values, 12, 1.3)
    scaled_near(values, 28, 1.4)
    first = pump.pump_figures(values, CAPACITANCE)
    values = charge_values()
    scaled_near(values, 12, 1.4)
    scaled_near(values, 28, 1.3)
    second = pump.pump_figures(values, CAPACITANCE)
    for figures in (first, second):
        assert figures["small_gain_min"] == pytest.approx(1.0)
        assert figures["small_gain_max"] == pytest.approx(1.4)


def test_small_gain_reads_the_edges_at_the_pfd():
    # the feedback reaches the PFD 5 ps later than imposed in every cycle: the same charge is read
    # against skews 5 ps larger, so zero charge moves by 5 ps and the slope stays
    values = charge_values()
    for cycle in range(len(pump.near_list())):
        values[f"tf_s17_{cycle}"] += 5e-12
    figures = pump.pump_figures(values, CAPACITANCE)
    assert figures["small_t0_c17_ps"] == pytest.approx(5.0)
    assert figures["small_gain_c17"] == pytest.approx(1.0)


def test_short_lag_lowers_gain():
    # a lag that delivers 0.8 of its charge: (1 + 0.8) / 2
    figures = pump.pump_figures(charge_values(lag_scale=0.8), CAPACITANCE)
    assert figures["charge_gain_min"] == pytest.approx(0.9)


# ZERO-CHARGE GAIN

def line_charges(slope, offset_ps, skews=pump.NEAR_SKEWS):
    return [ICP * (slope * skew + offset_ps * 1e-12) for skew in skews]


def test_zero_charge_gain_known():
    gain, zero = pump.zero_charge_gain(list(pump.NEAR_SKEWS), line_charges(1.4, 7.0), ICP)
    assert gain == pytest.approx(1.4, rel=0.01)
    assert zero == pytest.approx(-5e-12)


def test_zero_charge_gain_reads_the_centre_not_the_chord():
    # slope 1.5 within 12 ps of zero and 1.0 beyond, zero at +4 ps: the chord over the sweep reads
    # about 1.1, the centre slope 1.5 minus what the points at +-20 and +-30 ps pull down
    def steep(skew):
        t = skew - 4e-12
        core = 1.5 * max(-12e-12, min(12e-12, t))
        return ICP * (core + (t - max(-12e-12, min(12e-12, t))))
    skews = [step * 2e-12 for step in range(-25, 26)]
    gain, zero = pump.zero_charge_gain(skews, [steep(skew) for skew in skews], ICP, span=10e-12)
    assert gain == pytest.approx(1.5, rel=0.01)
    assert zero == pytest.approx(4e-12)
    gain, _ = pump.zero_charge_gain(list(pump.NEAR_SKEWS), [steep(skew) for skew in pump.NEAR_SKEWS], ICP)
    chord = (steep(50e-12) - steep(-50e-12)) / (ICP * 100e-12)
    assert gain > chord + 0.15


def test_zero_charge_gain_either_order():
    skews = list(pump.NEAR_SKEWS)
    charges = line_charges(1.2, -3.0)
    ascending = pump.zero_charge_gain(skews, charges, ICP)
    descending = pump.zero_charge_gain(skews[::-1], charges[::-1], ICP)
    assert descending == pytest.approx(ascending)
    assert ascending[0] == pytest.approx(1.2)


def test_zero_charge_gain_swapped_sign_reads_negative():
    gain, zero = pump.zero_charge_gain(list(pump.NEAR_SKEWS), [-q for q in line_charges(1.2, 6.0)], ICP)
    assert gain == pytest.approx(-1.2)
    assert zero == pytest.approx(-5e-12)


def test_zero_charge_gain_window():
    # zero at -42 ps: only -50, -40, -30 and -20 ps lie within 30 ps, exactly the fewest allowed
    gain, zero = pump.zero_charge_gain(list(pump.NEAR_SKEWS), line_charges(1.1, 46.2), ICP)
    assert zero == pytest.approx(-42e-12)
    assert gain == pytest.approx(1.1)
    # 20 ps steps with zero at -5 ps leave only -20, 0 and 20 ps
    sparse = [step * 20e-12 for step in range(-3, 4)]
    with pytest.raises(pump.BenchError, match="within"):
        pump.zero_charge_gain(sparse, line_charges(1.0, 5.0, sparse), ICP)


def test_zero_charge_gain_without_sign_change_fails():
    with pytest.raises(pump.BenchError, match="sign"):
        pump.zero_charge_gain(list(pump.NEAR_SKEWS), line_charges(1.0, 60.0), ICP)
    with pytest.raises(pump.BenchError, match="sign"):
        pump.zero_charge_gain(list(pump.NEAR_SKEWS), line_charges(1.0, -60.0), ICP)


def test_zero_charge_gain_garbled_fails():
    skews = list(pump.NEAR_SKEWS)
    charges = line_charges(1.0, 0.0)
    for broken in (float("nan"), float("inf"), None, "1e-15"):
        bad = list(charges)
        bad[3] = broken
        with pytest.raises(pump.BenchError):
            pump.zero_charge_gain(skews, bad, ICP)
    with pytest.raises(pump.BenchError):
        pump.zero_charge_gain(skews, charges[:-1], ICP)
    with pytest.raises(pump.BenchError):
        pump.zero_charge_gain(skews, charges, 0.0)
    with pytest.raises(pump.BenchError, match="repeated"):
        pump.zero_charge_gain(skews[:5] + skews[4:5], charges[:6], ICP)
    wobbly = list(charges)
    wobbly[1] = -wobbly[1]
    with pytest.raises(pump.BenchError, match="times"):
        pump.zero_charge_gain(skews, wobbly, ICP)


def test_near_list_known():
    assert pump.near_list() == pytest.approx([0.0] + [step * 10e-12 for step in range(-5, 6)])


# CODES READ

def test_loop_codes_cover_calibration():
    # calibration writes about 15 to 20 at tt, 24 to 26 at ss and 16 to 18 at ff
    assert min(pump.LOOP_CODES) <= 12 and max(pump.LOOP_CODES) >= 28
    assert all(later - earlier <= 6 for earlier, later in zip(pump.LOOP_CODES, pump.LOOP_CODES[1:]))


def test_design_point_unit_code_is_printed():
    sys.path.insert(0, str(ROOT / "model"))
    import design_point
    assert design_point.LOOP_CODE == pump.UNIT_CODE
    assert pump.UNIT_CODE in pump.DC_CODES


# WORST PICKED

def test_worst_offset_either_order():
    first = pump.pump_figures(charge_values(offsets={"o28v040": -4e-15, "o12v130": 1e-15}), CAPACITANCE)
    second = pump.pump_figures(charge_values(offsets={"o28v040": 1e-15, "o12v130": -4e-15}), CAPACITANCE)
    assert first["offset_ps"] == pytest.approx(8.0)
    assert second["offset_ps"] == pytest.approx(8.0)


def test_worst_offset_at_an_inner_code():
    first = pump.pump_figures(charge_values(offsets={"o17v085": 3e-15, "o22v085": -1e-15}), CAPACITANCE)
    second = pump.pump_figures(charge_values(offsets={"o17v085": -1e-15, "o22v085": 3e-15}), CAPACITANCE)
    assert first["offset_ps"] == pytest.approx(6.0)
    assert second["offset_ps"] == pytest.approx(6.0)


def test_small_gain_worst_at_an_inner_code():
    for low in (17, 22):
        values = charge_values()
        scaled_near(values, low, 0.9)
        figures = pump.pump_figures(values, CAPACITANCE)
        assert figures["small_gain_min"] == pytest.approx(0.9)
        assert figures[f"small_gain_c{low}"] == pytest.approx(0.9)


def test_worst_low_either_order():
    assert pump.worst_low({"a": 0.97, "b": 0.93}) == ("b", 0.93)
    assert pump.worst_low({"a": 0.93, "b": 0.97}) == ("a", 0.93)


def test_worst_magnitude_either_order():
    assert pump.worst_magnitude({"a": -6.0, "b": 4.0}) == ("a", -6.0)
    assert pump.worst_magnitude({"a": 4.0, "b": -6.0}) == ("b", -6.0)


def test_settle_known():
    time = [index * 1e-9 for index in range(400)]
    value = [1.0 if moment < 100e-9 else (2.0 * 1.5 if moment < 130e-9 else 2.0) for moment in time]
    assert pump.settle_time(time, value, 100e-9) * 1e9 == pytest.approx(30.0)


def test_settle_figures_worst_either_order():
    time = [index * 1e-9 for index in range(900)]

    def trace(first, second):
        result = []
        for moment in time:
            if moment < 100e-9:
                result.append(1.0)
            elif moment < 500e-9:
                result.append(5.0 if moment < 100e-9 + first else 2.0)
            else:
                result.append(5.0 if moment < 500e-9 + second else 1.0)
        return result

    one = pump.settle_figures(time, trace(40e-9, 10e-9), trace(20e-9, 70e-9))
    two = pump.settle_figures(time, trace(20e-9, 70e-9), trace(40e-9, 10e-9))
    assert one["code_settle_ns"] == pytest.approx(70.0)
    assert two["code_settle_ns"] == pytest.approx(70.0)


# MISSING OR GARBLED INPUT

def test_unsettled_trace_fails():
    time = [index * 1e-9 for index in range(400)]
    value = [1.0 + (0.1 if index % 2 else 0.0) for index in range(400)]
    with pytest.raises(pump.BenchError):
        pump.settle_time(time, value, 100e-9)


def test_missing_charge_fails():
    values = charge_values()
    del values["q_p14_5"]
    with pytest.raises(pump.BenchError):
        pump.pump_figures(values, CAPACITANCE)


def test_missing_small_chain_fails():
    values = charge_values()
    del values["q_s22_3"]
    with pytest.raises(pump.BenchError):
        pump.pump_figures(values, CAPACITANCE)
    values = charge_values()
    del values["tf_s12_7"]
    with pytest.raises(pump.BenchError):
        pump.pump_figures(values, CAPACITANCE)


def test_missing_offset_code_fails():
    values = {name: value for name, value in charge_values().items() if "o22" not in name}
    with pytest.raises(pump.BenchError):
        pump.pump_figures(values, CAPACITANCE)


def test_missing_loop_code_current_fails():
    values = charge_values()
    del values["icp_c17_v040"]
    with pytest.raises(pump.BenchError):
        pump.pump_figures(values, CAPACITANCE)


def test_broken_measure_fails():
    with pytest.raises(pump.BenchError):
        pump.pump_figures(charge_values(ideal_gain=0.8), CAPACITANCE)


def test_garbled_number_fails():
    with pytest.raises(pump.BenchError):
        pump.numbers("q_p0_1 = 1.2e-15\nq_p0_2 = nan\n", r"q_[a-z0-9]+_\d+")
    with pytest.raises(pump.BenchError):
        pump.numbers("q_p0_1 = 1.2x-15\n", r"q_[a-z0-9]+_\d+")


def test_duplicate_number_fails():
    with pytest.raises(pump.BenchError):
        pump.numbers("q_p0_1 = 1e-15\nq_p0_1 = 2e-15\n", r"q_[a-z0-9]+_\d+")


def test_missing_dc_value_fails():
    log = "\n".join(f"iup_c{code}_v085 = 1e-4" for code in pump.CODES)
    with pytest.raises(pump.BenchError):
        pump.dc_figures(log)


def test_outside_signoff_exits_nonzero():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pump.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0



# BENCHES OF THE SPLIT

def only(values, prefixes):
    """The values of the chains whose names start with one of prefixes, with every static current."""
    return {name: value for name, value in values.items()
            if name.startswith("icp_") or name.split("_")[1].startswith(prefixes)}


def test_offset_part_alone():
    values = only(charge_values(offset=2.5e-15), ("o",))
    figures = pump.pump_figures(values, CAPACITANCE, ("offset",))
    assert figures["offset_ps"] == pytest.approx(5.0)
    assert "charge_gain_min" not in figures


def test_gain_part_alone():
    values = only(charge_values(gain=0.5), ("p", "i", "s"))
    figures = pump.pump_figures(values, CAPACITANCE, ("gain",))
    assert figures["charge_gain_min"] == pytest.approx(0.5)
    assert not any(name.startswith("offset") for name in figures)


def test_part_without_its_chains_fails():
    with pytest.raises(pump.BenchError):
        pump.pump_figures(only(charge_values(), ("p", "i", "s")), CAPACITANCE, ("offset",))
    with pytest.raises(pump.BenchError):
        pump.pump_figures(only(charge_values(), ("o",)), CAPACITANCE, ("gain",))


def test_unknown_part_fails():
    with pytest.raises(pump.BenchError):
        pump.pump_figures(charge_values(), CAPACITANCE, ("offsets",))
    with pytest.raises(pump.BenchError):
        pump.pump_figures(charge_values(), CAPACITANCE, ())
    with pytest.raises(pump.BenchError, match="no part"):
        pump.main("dummies")


def test_dummy_error_from_the_idle_deck_alone():
    log = "dummy_v040 = -2e-4\ndummy_v085 = 1e-5\ndummy_v130 = 3e-4\nsupply = 1.4e-3\nbias_supply = 5.4e-5\n" \
          "off_supply = 7e-8\ncout = 2.3e-13"
    assert pump.dc_figures(log, ())["dummy_error_mv"] == pytest.approx(0.3)
    assert pump.dc_figures(log.replace("dummy_v040 = -2e-4", "dummy_v040 = -5e-4"), ())["dummy_error_mv"] == \
        pytest.approx(0.5)
    with pytest.raises(pump.BenchError):
        pump.dc_figures(log.replace("dummy_v130 = 3e-4\n", ""), ())
    with pytest.raises(pump.BenchError):
        pump.dc_figures(log, pump.LOOP_CODES)


@pytest.mark.parametrize("part", ["offset", "dummy"])
def test_split_outside_signoff_exits_nonzero(part):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pump.py"), part], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


# DECKS

def test_event_list_known():
    assert pump.event_list() == [0.0, 30e-12, -30e-12, 100e-12, -100e-12, 300e-12, -300e-12, 600e-12, -600e-12]


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def deck_times(lines):
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
    moments = [float(field.split("=")[1]) for line in lines if line.startswith(".meas")
               for field in line.split() if field.startswith(("at=", "to=", "td="))]
    return stop, moments


def test_charge_deck_stops_after_last_window(signoff_env):
    chain = [("o", pump.PRESET, 0.85, None)]
    lines = pump.charge_deck(chain, pump.offset_list(), 100e-12, edges=True)
    stop, moments = deck_times(lines)
    last = pump.START + (len(pump.offset_list()) - 0.25) * pump.PERIOD
    assert max(moments) == pytest.approx(last, abs=1e-13)
    assert last < stop < last + pump.PERIOD / 10
    assert sum(line.startswith(".meas tran q_o_") for line in lines) == len(pump.offset_list())
    assert "klu" in next(line for line in lines if line.startswith(".options")).split()


def test_align_deck_reads_edges_only(signoff_env):
    lines = pump.charge_deck([("a", pump.PRESET, 0.85, None)], [0.0] * pump.ALIGN_CYCLES, 75e-12,
                             edges=True, charges=False)
    stop, moments = deck_times(lines)
    names = [line.split()[2] for line in lines if line.startswith(".meas")]
    assert names == ["tr_a_0", "tf_a_0", "tr_a_1", "tf_a_1"]
    assert pump.START + (pump.ALIGN_CYCLES - 1) * pump.PERIOD < stop < pump.START + pump.ALIGN_CYCLES * pump.PERIOD
    assert max(moments) < stop


def test_dc_figures_from_group_logs():
    logs = []
    for code in pump.DC_CODES:
        logs.append("\n".join(f"iup_c{code}_{pump.tag(volts)} = 5.1e-4\nidn_c{code}_{pump.tag(volts)} = 4.9e-4"
                              for volts in pump.WINDOW))
    logs.append("dummy_v040 = -2e-4\ndummy_v085 = 1e-5\ndummy_v130 = 3e-4\nsupply = 1.4e-3\n"
                "bias_supply = 5.4e-5\noff_supply = 7e-8\ncout = 2.3e-13")
    figures = pump.dc_figures("\n".join(logs))
    assert figures["icp_c14_v085"] == pytest.approx(5e-4)
    assert figures["mismatch_c31_v130"] == pytest.approx(0.04)
    assert figures["dummy_error_mv"] == pytest.approx(0.3)
    assert figures["cout_ff"] == pytest.approx(230)
    with pytest.raises(pump.BenchError):
        pump.dc_figures("\n".join(logs[1:]))


# ALIGNMENT

def test_feedback_wait_known():
    # the feedback reached the PFD 92.1 ps before the reference, so it must wait that much longer
    values = {"tr_a_1": 3.30475e-9, "tf_a_1": 3.21264e-9}
    assert pump.feedback_wait(values, 75e-12) == pytest.approx(167.11e-12)


def test_feedback_wait_late_feedback():
    values = {"tr_a_1": 3.30e-9, "tf_a_1": 3.34e-9}
    assert pump.feedback_wait(values, 75e-12) == pytest.approx(35e-12)


def test_feedback_wait_out_of_range_fails():
    with pytest.raises(pump.BenchError):
        pump.feedback_wait({"tr_a_1": 3.30e-9, "tf_a_1": 3.50e-9}, 75e-12)


def test_feedback_wait_missing_edge_fails():
    with pytest.raises(pump.BenchError):
        pump.feedback_wait({"tr_a_1": 3.30e-9}, 75e-12)
