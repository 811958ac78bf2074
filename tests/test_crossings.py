import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import crossings  # noqa: E402


def test_configuration_adds_each_crossing(tmp_path):
    text = crossings.configuration("signoff/clavenn.toml", tmp_path).read_text()
    parsed = tomllib.loads(text)
    assert parsed["include"] == "signoff/clavenn.toml"
    corners = {corner["name"]: corner for corner in parsed["corner"]}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"}
    assert corners["ff_hot_low"]["vdd"] == 1.71 and corners["ff_hot_low"]["temp"] == 125
    # the passives run against the transistors' corner
    assert corners["ss_passives_low"]["res"] == "low" and corners["ff_passives_high"]["res"] == "high"


def test_results_need_the_values_table(tmp_path):
    with pytest.raises(RuntimeError):
        crossings.results(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npfd_reset,ss_cold,171.2,ps,schematic\n")
    assert crossings.results(tmp_path) == [("pfd_reset", "ss_cold", "171.2", "ps", "schematic")]
