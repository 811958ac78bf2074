import os
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import crossings  # noqa: E402

MET = """pfd ss_cold: reset_s=1.9639e-10, idle_max=0.009771
row pfd_reset, met on the schematic: 196.392 ps (at least 100, at most 200) at ss_cold
row pfd_pd_clear, met on the schematic: 6.23939e-05 V (at most 0.1) at ss_cold
Not a sign-off. Schematic of pfd, cp, bias; runs in build/crossings/pfd_ss_cold/spec
exit 0
"""
MISSED = """tspc16 ff_hot_low: fmax_ghz=1.1
row tspc16_fmax, missed on the schematic: 1.1 GHz (at least 1.3) at ff_hot_low
row tspc16_count, met on the schematic: 0 (at most 0) at ff_hot_low
exit 1
"""
BROKEN = """lpf ss_cold: ngspice failed: timestep too small; see build/x/run.log
row lpf_hold, not measured: ngspice failed: timestep too small
exit 1
"""
CRASHED = """Traceback (most recent call last):
RuntimeError: no such corner
exit 2
"""


def test_configuration_adds_each_crossing(tmp_path):
    text = crossings.configuration("signoff/clavenn.toml", tmp_path).read_text()
    parsed = tomllib.loads(text)
    assert parsed["include"] == "signoff/clavenn.toml"
    corners = {corner["name"]: corner for corner in parsed["corner"]}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"}
    assert corners["ff_hot_low"]["vdd"] == 1.71 and corners["ff_hot_low"]["temp"] == 125
    assert corners["ff_hot_high"] == {"name": "ff_hot_high", "process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"}
    # the passives run against the transistors' corner
    assert corners["ss_passives_low"]["res"] == "low" and corners["ff_passives_high"]["res"] == "high"


def test_parse_met_rows():
    rows = crossings.parse(MET, "pfd", "ss_cold")
    assert rows == [("pfd", "ss_cold", "pfd_reset", "met", "196.392 ps (at least 100, at most 200)"),
                    ("pfd", "ss_cold", "pfd_pd_clear", "met", "6.23939e-05 V (at most 0.1)")]


def test_parse_missed_and_not_measured():
    assert [row[2:4] for row in crossings.parse(MISSED, "tspc16", "ff_hot_low")] == [("tspc16_fmax", "missed"), ("tspc16_count", "met")]
    assert crossings.parse(BROKEN, "lpf", "ss_cold")[0][3:] == ("not measured", "ngspice failed: timestep too small")
    crashed = BROKEN.replace("too small\nexit", "too small; see build/x/command.log\nexit")
    assert crossings.parse(crashed, "lpf", "ss_cold")[0][4] == "ngspice failed: timestep too small"


def test_parse_a_crash_is_a_failure():
    rows = crossings.parse(CRASHED, "refbuf", "ss_cold")
    assert rows[0][3] == "did not run" and "exit 2" in rows[0][4] and "no such corner" in rows[0][4]


@pytest.mark.parametrize("text", ["", MET.replace("exit 0\n", ""), MET.replace("row pfd_reset, met", "row pfd_reset, passed"),
                                  MISSED.replace("exit 1", "exit 0"), "pfd ss_cold: x=1\nexit 0\n"])
def test_parse_rejects_a_garbled_log(text):
    with pytest.raises(ValueError):
        crossings.parse(text, "pfd", "ss_cold")


def test_split_names_at_the_crossing():
    assert crossings.split("iqdiv_fmax_ss_passives_low") == ("iqdiv_fmax", "ss_passives_low")
    assert crossings.split("pfd_ff_hot_low") == ("pfd", "ff_hot_low")
    assert crossings.split("model_ff_hot_high") == ("model", "ff_hot_high")
    with pytest.raises(RuntimeError):
        crossings.split("pfd_tt")


def folder(path, commit, logs):
    path.mkdir()
    (path / "commit.txt").write_text(commit + "\n")
    for name, text in logs.items():
        (path / f"{name}.log").write_text(text)
    return path


def test_merge_two_folders_into_one_document(tmp_path):
    first = folder(tmp_path / "a", "103aaf5", {"pfd_ss_cold": MET})
    second = folder(tmp_path / "b", "e70c248", {"tspc16_ff_hot_low": MISSED})
    for order in ([first, second], [second, first]):
        outcomes, commits = crossings.gather(order)
        assert commits == {"pfd": ["103aaf5"], "tspc16": ["e70c248"]}
        assert set(outcomes) == {("pfd", "ss_cold"), ("tspc16", "ff_hot_low")}
        text = crossings.document(outcomes, commits, {"vco": "its files are being changed"})
        assert text.index("| pfd | ss_cold | pfd_reset | met |") < text.index("| tspc16 | ff_hot_low | tspc16_fmax | missed |")
        assert "- vco: its files are being changed" in text and "- pump: not run in this pass" in text
        assert "- pfd at ff_hot_low: not run in this pass" in text
        assert "- tspc16_fmax at ff_hot_low: missed" in text and "pfd_reset at ss_cold" not in text
        assert "The benches pfd, tspc16 were run at the crossings below" in text
        assert "| pfd | 103aaf5 |" in text and "| tspc16 | e70c248 |" in text


def test_merge_refuses_a_bad_folder(tmp_path):
    with pytest.raises(RuntimeError):
        crossings.gather([tmp_path / "missing"])
    first = folder(tmp_path / "a", "103aaf5", {"pfd_ss_cold": MET})
    second = folder(tmp_path / "b", "103aaf5", {"pfd_ss_cold": MET})
    with pytest.raises(RuntimeError):
        crossings.gather([first, second])
    with pytest.raises(RuntimeError):
        crossings.gather([folder(tmp_path / "empty", "103aaf5", {})])


def test_run_keeps_each_log_with_its_exit_code(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\necho "row pfd_reset, missed on the schematic: 230 ps (at least 100, at most 200) at $5"\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    folder(tmp_path / "out", "0000000", {"refbuf_ss_cold": MET})
    crossings.run("signoff/clavenn.toml", ["pfd"], tmp_path / "out")
    outcomes, commits = crossings.gather([tmp_path / "out"])
    assert len(outcomes) == len(crossings.CROSSINGS) and len(commits) == 1
    assert outcomes["pfd", "ff_hot_low"] == [("pfd", "ff_hot_low", "pfd_reset", "missed", "230 ps (at least 100, at most 200)")]
